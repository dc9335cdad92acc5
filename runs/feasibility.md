# Feasibility chain of the comparator

The comparator misses noise, threshold error, decision time at ss_cold and supply current at ff_hot after extraction. This report closes the chain between those rows by hand, corner by corner, before any search: the noise row sets Ci and the integration charge, the sampling memory at ss_cold sets the switch resistance, the switch resistance sets the switch gate charge, and gates and wiring set the supply current at ff_hot (1.98 V). The figures of the present cell come from `python -m auric.hand` at commit 9e6bcb1 (runs/agreement.md compares them with ngspice), and the count of drawn sizings from `python -m auric.hand --scan 2000 --seed 1` at the same commit. Every step below is arithmetic on those figures.

## Noise sets Ci and the integration charge

The hottest corners set the noise, because every term grows with kT. At ss_hot the present cell reads 1.57 mV by hand and 1.38 mV in sign-off. The hand terms are 0.518 mV from the top plates, 0.388 mV and 0.139 mV from the input and reference shorts, and 1.424 mV from the input pair. The search holds the true noise at 0.535 mV, so that the sign-off's upper bound of 200 decisions passes with 95 % probability (a point pass needs 0.654 mV).

Top plates. The term is sqrt(2 kT Ctot) / Ci. Of the 136.7 fF at xp, Ci is 74.9 fF, Cr a quarter of Ci, and about 43 fF is wiring, the input-pair gates and the top-switch drains. Allowing 0.3 mV for this term at 398 K gives 0.3 mV x Ci = sqrt(2 kT (1.25 Ci + 43 fF)), so Ci = 182 fF, 2.4 times the present Ci. A unit capacitor of 4.6 um a side does it (the space allows 5 um), and Ctot / Ci falls from 1.83 to 1.49.

Input pair. Its term is sqrt(4 kT gamma / (gm T_int)) x Ctot / Ci with gm T_int = (gm / I) C_d V_th, where C_d is the capacitance of each drain (10.3 fF at ss_hot) and V_th the threshold of the cross-coupled nfet. With Ctot / Ci at 1.49 the term is 1.16 mV. If the shorts are brought down to 0.2 mV together, 0.395 mV is left for the input pair, so gm T_int must grow 8.7 times. The input pair now works at gm / I = 8.5 with a 246 uA tail at ss_hot. Weak inversion gives at most about 20 at 125 C (2.35 times), so C_d must still grow 3.7 times, to about 38 fF.

Both drains discharge to ground in every decision, so the drains alone then draw 2 x 38 fF x 1.98 V x 100 MHz = 15 uA at ff_hot, against 3.6 uA today. A lower tail current for weak inversion also lengthens T_int. With C_d 3.7 times larger and a quarter of the drain current, the integration part of the decision time (155 ps at ss_hot) grows about 15 times, to about 2.3 ns, past the 2 ns row. Only a much wider input pair keeps the current at weak inversion, and its gates add to Ctot and its drains to C_d.

## Sampling memory at ss_cold sets the switches

A full-scale cycle leaves (Ci + Cr) / Ctot x 1 V = 0.685 V between the top plates. The next sample removes it with the loop time constant, 954 ps at ss_cold today, so 12.4 mV stays at the input after the 4.4 ns window and the 1 mV decision of the next cycle goes the wrong way (runs/agreement.md). For a residue of 0.1 mV, 1255 mV x exp(-4.4 ns / tau) must stay below 0.1 mV, so tau must be at most 0.47 ns, half of today's. With the 2.4 times larger Ci of the noise step, the top-plate and input switches must be 4.7 times wider.

## The switches and the wiring set the current at ff_hot

The hand model puts 31.8 uA of the 38.3 uA at ff_hot into the eight local clock nets (47.2 uA in sign-off, runs/agreement.md). Of that, the gates of the input and top-plate switches take 4.3 uA and the wiring of the clock nets 9.5 uA. The rest is the second clock inverters and the drains of both inverters, the shorts, anchors and reference switches, and the latch clock.

| Step at ff_hot | Added current |
|---|---|
| present cell, sign-off | 47.2 uA |
| drains of 38 fF for the noise row | +11 uA |
| top-plate and input switches 4.7 times wider for memory (gates only, 4.3 uA today) | +16 uA |
| wiring of s1, s1b, s1a and s1ab over the wider switch row (0.29 fF a finger on s1 alone) | a few uA more |
| estimate | about 75 uA |

The review's figures, 39 uA at tt and 43 uA at 1.98 V with 40 fF of clock wiring before the wider switches and the larger Ci, are of the same size as the starting point of this table. The estimate is about twice the 40 uA limit. Even at the point-pass noise of 0.654 mV (Ci of 140 fF and drains of 24 fF, about 6 uA more for the drains and 12 uA more for the switches) it stays near 65 uA before the extra wiring.

The scan of 2000 sizings drawn over the search space agrees. By hand, 44 of them meet the supply current at every corner, 5 the noise, 79 the decision time and 1015 the threshold error, and none meets all four. The least noise it found, 0.775 mV at ff_hot, costs 55 uA. The hand model reads noise 14 % to 58 % high at the hot corners, which moves single sizings across the limit but not the factor of two above.

## What the chain says

This topology cannot meet the noise row and the supply row together at 100 MHz. The integration charge that the noise row needs and the switch charge that memory at ss_cold needs with a larger Ci each take a large share of the 40 uA, while the clock nets of today already take about 32 uA at ff_hot. The threshold rows alone are within reach (half of the scan meets them by hand), and the decision time at ss_cold is a memory problem, not a latch problem: at ss_cold the extracted latch decides within 0.55 ns of clkl, the wrong way.

The search should therefore explore these topology changes as choices, each of which frees current for the integration charge:

1. Equalise xp and xn after the decision. An xp-to-xn switch that closes once the SR latch holds the decision (or clk1a rising about 2.2 ns after clkl) removes the full-scale history, so the top-plate and input switches only need to settle the present input to about 1 % (tau about 0.96 ns, the present value at the present Ci). With the larger Ci they grow 2.4 times instead of 4.7 times, about 8 uA less at ff_hot. What stays unsettled depends on the present input alone and moves the nominal trip point, which the threshold_nominal rows then check.
2. Reset the top plates to a low level through nfets only, with a PMOS input pair. At 0.6 V a low-Vt nfet gives 2.5 kOhm from 0.15 um2 of gate at ss_cold, against 26 kOhm from 0.35 um2 for the low-Vt pfet at 0.9 V (architecture, section Circuit), about 24 times less gate for the same resistance. The top-plate switches and their clock nets s1a and s1ab (6.1 uA today at tt with their wiring) shrink to a fraction, and the PMOS latch suits the low input common mode.
3. Keep either the anchors or the bottom-plate shorts as transmission gates and make the other single devices where the voltage allows. The anchors hold the bottom plates at vcmb between samples and carry the eight gates on s1 and s1b that take 0.66 uA at tt with their share of 3.6 uA of s1 and s1b wiring.
4. Size the local clock inverters by their load. Their own drains and the second inverter's gates take about a third of the clock current today.

Each change needs its own layout and faults before the search can take it as a categorical variable. Until then the search runs on the present topology with noise and current as its two objectives, and it is expected to find no sizing that meets every binding row.

## What the search found

The three seed studies of `auric search` (runs/search-seed1.md to -seed3.md, 120 trials each) found no feasible trial, as this chain predicts. The trial of each seed that missed the fewest rows at level 2 was laid out in the loop and measured with signoff sim. All three drew 58.9 uA to 62.1 uA at ff_hot and covered 3193 um2 to 3545 um2, against the area limit of 2500 um2, and the best noise point estimate was 0.654 mV at tt with an input pair of 8 fingers of 3.53/0.25 um. The area row therefore caps Ci and the input pair as well, which the chain above leaves out, and makes the noise row harder still.

