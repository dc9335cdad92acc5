# Synthetic wiring table for tests/test_wiring.py, written by hand
# xp = 5.0 + 0.5 input_row + 2.0 second_inverter
# s2 = 3.0 + 0.25 short_switch - 0.5 second_inverter, a slope that the fit must hold at zero
# input_row = (2 fingers + 2)(0.15 + 0.85) um, second_inverter = wn + wp, short_switch = max(wn, wp)

command = "written by hand"
seed = 0
sizings = 7
commit = "none"
generator_sha256 = "none"
generator_files = []

[[sizing]]
name = "a"
status = "good"
[sizing.sizes]
"latch.input_n.l" = 0.15
"latch.input_n.fingers" = 2
"clock.second.wn" = 0.5
"clock.second.wp" = 1.0
"switch.input_short.wn" = 4.0
"switch.input_short.wp" = 3.0
[sizing.wiring_ff]
xp = 11.0
s2 = 3.25

[[sizing]]
name = "b"
status = "good"
[sizing.sizes]
"latch.input_n.l" = 0.15
"latch.input_n.fingers" = 4
"clock.second.wn" = 1.0
"clock.second.wp" = 2.0
"switch.input_short.wn" = 6.0
"switch.input_short.wp" = 8.0
[sizing.wiring_ff]
xp = 16.0
s2 = 3.5

[[sizing]]
name = "c"
status = "good"
[sizing.sizes]
"latch.input_n.l" = 0.15
"latch.input_n.fingers" = 6
"clock.second.wn" = 0.5
"clock.second.wp" = 2.5
"switch.input_short.wn" = 10.0
"switch.input_short.wp" = 5.0
[sizing.wiring_ff]
xp = 18.0
s2 = 4.0

[[sizing]]
name = "d"
status = "good"
[sizing.sizes]
"latch.input_n.l" = 0.15
"latch.input_n.fingers" = 8
"clock.second.wn" = 1.5
"clock.second.wp" = 1.5
"switch.input_short.wn" = 12.0
"switch.input_short.wp" = 12.0
[sizing.wiring_ff]
xp = 20.0
s2 = 4.5

[[sizing]]
name = "e"
status = "good"
[sizing.sizes]
"latch.input_n.l" = 0.15
"latch.input_n.fingers" = 2
"clock.second.wn" = 1.0
"clock.second.wp" = 3.0
"switch.input_short.wn" = 8.0
"switch.input_short.wp" = 6.0
[sizing.wiring_ff]
xp = 16.0
s2 = 3.0

[[sizing]]
name = "f"
status = "good"
[sizing.sizes]
"latch.input_n.l" = 0.15
"latch.input_n.fingers" = 4
"clock.second.wn" = 0.5
"clock.second.wp" = 0.5
"switch.input_short.wn" = 5.0
"switch.input_short.wp" = 5.0
[sizing.wiring_ff]
xp = 12.0
s2 = 3.75

[[sizing]]
name = "g"
status = "good"
[sizing.sizes]
"latch.input_n.l" = 0.15
"latch.input_n.fingers" = 6
"clock.second.wn" = 2.0
"clock.second.wp" = 2.0
"switch.input_short.wn" = 3.0
"switch.input_short.wp" = 9.0
[sizing.wiring_ff]
xp = 20.0
s2 = 3.25

[[sizing]]
name = "h"
status = "failed"
reason = "layout exited with 1: made-up failure"
[sizing.sizes]
"latch.input_n.l" = 0.15
"latch.input_n.fingers" = 3
"clock.second.wn" = 1.0
"clock.second.wp" = 1.0
"switch.input_short.wn" = 4.0
"switch.input_short.wp" = 4.0
