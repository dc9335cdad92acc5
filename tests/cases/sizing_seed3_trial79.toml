# Comparator sizing of trial 79 of seed 3 of auric search (runs/search-seed3.csv), as auric.search wrote it
# for its layout level; a case for the noise bench's static checks

[capacitor]
unit_w = 2.52
unit_l = 2.52
ci_units = 4
cr_units = 1

[latch.tail]
w = 2.36
l = 0.15

[latch.input_p]
w = 3.53
l = 0.25
fingers = 8

[latch.input_n]
w = 3.53
l = 0.25
fingers = 8

[latch.cross_n]
w = 1.69
l = 0.2

[latch.cross_p]
w = 1.79
l = 0.17

[latch.reset_p]
w = 0.99
l = 0.15

[buffer]
wn = 0.5
wp = 1.0
l = 0.15

[sr.nand_n]
w = 1.0
l = 0.15

[sr.nand_p]
w = 1.0
l = 0.15

[output]
wn = 1.0
wp = 2.0
l = 0.15

[switch.input]
wn = 4.9
ln = 0.15
wp = 7.66
lp = 0.35

[switch.reference]
wn = 1.0
ln = 0.15
wp = 1.0
lp = 0.35

[switch.input_short]
wn = 4.69
ln = 0.15
wp = 6.36
lp = 0.35

[switch.reference_short]
wn = 1.8
ln = 0.15
wp = 1.57
lp = 0.35

[switch.anchor]
wn = 2.6
ln = 0.15
wp = 1.98
lp = 0.35

[switch.top]
wn = 9.87
ln = 0.15
wp = 7.53
lp = 0.35

[common_mode.isolation]
w = 0.42
l = 4.0

[common_mode.decoupling]
w = 10.0
l = 2.5
fingers = 4

[clock.first]
wn = 0.5
wp = 1.0
l = 0.15

[clock.second]
wn = 0.61
wp = 1.18
l = 0.15
