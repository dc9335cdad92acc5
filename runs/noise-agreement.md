# Hand noise equation against the noise bench

This report compares the input-referred noise that the hand equation of `auric.equations` predicts with the probit sigma that the noise bench measures. Both come from one run of

    signoff sim signoff/comparator.toml noise -j 3

on the branch noise after commit e207442, with `parasitics = "rc"` in the cell configuration and the layout that `auric layout` draws from the committed sizing. The bench joins the pieces of every net and drops the 2173 wire resistors, and prints the hand figure beside the measured one at every corner. The specification asks the two to agree within 30 %.

The hand figure is sqrt(2 kT Ctot)/Ci for the top plates, min(kT/C, 2kT R/T_int) for the Ci and Cr bottom-plate networks (each short in parallel with its two anchors in series), and 4kT gamma/(gm T_int) for the input pair, referred by Ctot/Ci. Ctot, Ci, Cr, R, gm, gamma and T_int come from the bench's own static cases at that corner.

| Corner | Hand figure | Measured sigma | SE | Hand against measured | Upper bound printed |
|---|---|---|---|---|---|
| tt | 0.943 mV | 0.735 mV | 15.3 % | +28 % | 0.920 mV |
| ss_hot | 1.124 mV | 1.185 mV | 13.2 % | -5 % | 1.443 mV |
| ss_cold | 0.722 mV | 0.878 mV (decided cycles only, see below) | 12.5 % | -18 % | no value |
| ff_cold | 0.854 mV | 0.799 mV | 14.0 % | +7 % | 0.983 mV |
| ff_hot | 1.350 mV | 0.944 mV | 16.1 % | +43 % | 1.196 mV |

At tt and ss_cold, the corners that the issue names, the hand figure lies within 30 % of the measured sigma. At ff_hot it is 43 % high, outside the agreement, and that gap stands in `signoff/pending` under `auric:agreement:*`. The input-pair term carries most of the hand figure (0.81 mV of 0.94 mV at tt), and it takes T_int as the time for dp to fall by the threshold of the cross-coupled nfet. The latch keeps integrating input-pair noise after that, with less gain, so a single T_int is the weakest part of the equation.

At ss_cold the bench gave no value. In ramp cycle 69 the latch outputs op and on were still only 0.333 V apart 50 ps before the latch reset, so that cycle had no decision, and the bench fails such a run. Two more cycles (105 and 154) were late in the same way. The sigma in the table is a probit fit of the other 197 decisions of that run, made by hand from its log for this report only. It is not a sign-off figure. The same slow regeneration at ss_cold keeps the decision_time row open.

Every static check passed at every corner of the same run. The sample case compares the sampled charge of the switch sources with 2kT/Ctot (uV rms), the other two compare densities at xp - xn referred to the input (nV/rtHz) with `.noise`, and the percentages are in power.

| Corner | Sample case | 2kT/Ctot | | Redistribution | .noise | | Integration | .noise | |
|---|---|---|---|---|---|---|---|---|---|
| tt | 230.9 | 237.2 | -5.2 % | 1.933 | 1.939 | -0.6 % | 11.86 | 11.86 | -0.0 % |
| ss_hot | 256.8 | 258.6 | -1.4 % | 2.784 | 2.775 | +0.7 % | 16.45 | 16.46 | -0.0 % |
| ss_cold | 199.4 | 198.9 | +0.5 % | 2.053 | 2.039 | +1.4 % | 9.518 | 9.518 | -0.0 % |
| ff_cold | 212.8 | 220.8 | -7.1 % | 1.127 | 1.140 | -2.3 % | 8.833 | 8.834 | -0.0 % |
| ff_hot | 277.2 | 287.6 | -7.1 % | 1.785 | 1.799 | -1.5 % | 15.68 | 15.68 | -0.0 % |

The integration case sizes each drain current from the kit's noise of that device alone, so it checks the transfer and the referral to xp - xn, and it agrees by construction where those are right. The kit's own `.noise` of the sampled charge read 160 uV rms at ss_cold against 199 uV rms from the sources, because the kit gives a switch at zero drain voltage 0.70 to 0.85 of the 4kT/R_on that equilibrium requires.
