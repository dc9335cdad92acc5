* test netlist
.subckt comparator inp inn refp refn q qb vdd vss
X0 dp xp tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.3
X1 dn xn tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.3
X2 op on dp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X3 on op dn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
C0 xp cip 20.0f
C1 xn cin 20.0f
C2 xp crp 5.0f
C3 xn crn 5.0f
C4 cip inp 2.5f
C5 cin inn 2.5f
C6 dp tail 2.0f
C7 dn tail 2.0f
C8 op sl 1.5f
C9 on sl 1.5f
C10 op dp 0.4f
C11 on dn 0.4f
C12 op xp 0.30000000000000004f
C13 on xn 0.2f
C14 op qb 0.3f
C15 on q 0.3f
C16 op qbi 0.3f
C17 on qi 0.3f
C18 crp refn 0.6f
C19 crn refp 0.6f
C20 op on 0.7f
.ends comparator
