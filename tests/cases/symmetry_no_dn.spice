* test netlist
.subckt comparator inp inn refp refn q qb vdd vss
C0 xp cip 20.0f
C1 xn cin 20.0f
C2 xp crp 5.0f
C3 xn crn 5.0f
C4 cip inp 2.5f
C5 cin inn 2.5f
C6 dp tail 2.0f
C7 op sl 1.5f
C8 on sl 1.5f
C9 op dp 0.4f
C10 op xp 0.2f
C11 on xn 0.2f
C12 op qb 0.3f
C13 on q 0.3f
C14 op qbi 0.3f
C15 on qi 0.3f
C16 crp refn 0.6f
C17 crn refp 0.6f
C18 op on 0.7f
.ends comparator
