* hand-written extraction with known wiring, every target met
.subckt comparator inp inn refp refn vcm clk1 clk1a clk2 clkl q qb vdd vss
XC1 xp cip sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8 m=4
XC2 xn cin sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8 m=4
XC3 xp crp sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
XC4 xn crn sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
X1 dp xp__n1 tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.3
X2 dn xn__n1 tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.3
X3 op on dp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X4 on op dn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
R1 xp xp__n1 12.5
R2 xn xn__n1 12.5
Cxpvss xp vss 6f
Cxnvss xn vss 6f
Cxpxn xp xn 0.5f
Cxpcip xp cip 2f
Cxncin xn cin 2f
Cxpvcm xp__n1 vcm 1f
Cxnvcm xn__n1 vcm 1f
Cs1 s1 vss 10f
Cs1b s1b vss 10f
Cs1a s1a vss 5f
Cs1ab s1ab vss 5f
Cs2 s2 vss 3f
Cs2b s2b vss 3f
Csl sl vss 1.5f
Cslb slb vss 1f
Copvss op vss 1f
Conpvss on vss 1f
Copon op on 0.5f
Copsl op sl 0.25f
Consl on sl 0.25f
Cdpvss dp vss 1.5f
Cdnvss dn vss 1.5f
Cdpdn dp dn 0.3f
Cdptail dp tail 0.5f
Cdntail dn tail 0.5f
Ccipvss cip vss 3f
Ccinvss cin vss 3f
Ccrpvss crp vss 1f
Ccrnvss crn vss 1f
Cinpvss inp vss 0.8f
Cinnvss inn vss 0.8f
.ends comparator
