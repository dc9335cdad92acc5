* loads with no comparator
vdd vdd 0 1.8
cupper_q upper_q 0 20f
cupper_qb upper_qb 0 20f
.end
