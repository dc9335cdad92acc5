* noise no xn, a test input of tests/test_noise.py
.subckt comparator inp inn refp refn vcm clk1 clk1a clk2 clkl q qb vdd vss
X0 xp__a s1__b vcm__c vss__d sky130_fd_pr__nfet_01v8_lvt ad=0.7 pd=5.5 as=0.7 ps=5.5 w=2.5 l=0.15
X1 dp__a xp__b tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.3
X2 dn xm tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.3
X3 op on dp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X4 on op dn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X5 xp cip sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
X6 xm cin sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
X7 xp crp sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
X8 xm crn sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
Rw0 xp__a xp__b 12.5
Rw1 xp__b xp 3.1
Rw2 vss__d vss 2e13
C0 xp__a xp__b 1e-16
C1 xp__a xm 1e-15
.ends
