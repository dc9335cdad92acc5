* test netlist
.subckt comparator inp inn refp refn q qb vdd vss
X0 dp xp tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.3
X1 dn xn tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.3
X2 op on dp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X3 on op dn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends comparator
