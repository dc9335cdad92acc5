* two comparators with their loads, one split over two lines and one load in pF
vdd vdd 0 1.8
vss vss 0 0
xupper upper_inp upper_inn refp refn vcm clk1 clk1a clk2 clkl upper_q upper_qb vdd vss comparator
cupper_q upper_q 0 {cload}
cupper_qb upper_qb vss 20f
xlower lower_inp lower_inn refn refp vcm clk1 clk1a clk2 clkl
* a comment between a line and its continuation
+ lower_q lower_qb vdd vss comparator
clower_q lower_q 0 0.02p
CLOWER_QB 0 LOWER_QB 20F
coffset upper_offset 0 1p
.tran 10p 100n
.end
