* short batch bench: a full-scale cycle, then one at 0.1 V, where q falls only if the trip point is above 0.1 V
vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 0.9
vrefp refp 0 1.3
vrefn refn 0 0.5

* clocks: 10.0 ns period, 0.1 ns edges
vclk1 clk1 0 pulse(0 {vdd} 0.2n 0.1n 0.1n 4.5n 10.0n)
vclk1a clk1a 0 pulse(0 {vdd} 0.2n 0.1n 0.1n 4.3n 10.0n)
vclk2 clk2 0 pulse(0 {vdd} 5.2n 0.1n 0.1n 4.5n 10.0n)
vclkl clkl 0 pulse(0 {vdd} 5.8n 0.1n 0.1n 3.7n 10.0n)

* +0.8 V, then 0.1 V from the second sample on; the nominal trip point is 0.2 V
vinp inp 0 pwl(0 1.3 9.9n 1.3 10n 0.95)
vinn inn 0 pwl(0 0.5 9.9n 0.5 10n 0.85)
xcell inp inn refp refn vcm clk1 clk1a clk2 clkl q qb vdd vss comparator
cq q 0 20f
cqb qb 0 20f
.tran 10p 20n 0 50p

.meas tran clkl_rise when v(clkl)='vdd / 2' rise=2
.meas tran q_fall when v(q)='vdd / 2' fall=1 from=15.8n
.meas tran delay_ns param='(q_fall - clkl_rise) * 1e9'

.end
