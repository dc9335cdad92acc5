# Hand model against ngspice on the extracted cell

The hand model (`auric.hand`) predicts every binding row of the committed sizing in about 2 ms a corner. It takes gate charge, junction charge, on-resistance, drain current and gm from the device table that `make devices` simulates at every corner (`auric.devices`), the wiring of each net from the fit over 21 laid-out sizings (`runs/wiring-fit.toml`), and A_VT from `runs/avt-fit.toml`. The hand figures below were printed by

    python -m auric.hand

at commit a001a46 with the delay factors of this report. The ngspice figures are the sign-off's, on the extracted netlist of the same layout (capacitance only): supply current, decision time and threshold spread from the CI run of commit 3c62a04 (doc/comparator_datasheet.md), noise sigma from the CI run of commit 932739f, and the stage times of one decision from `bash runs/decision-stages.sh CORNER`, which reruns the sign-off's decision deck with measures on the nets inside the cell. The specification asks for noise and offset within 30 % on the chosen sizing. The other rows are reported with their ratio.

## Rows at tt and ss_cold

| Row | tt hand | tt ngspice | Ratio | ss_cold hand | ss_cold ngspice | Ratio |
|---|---|---|---|---|---|---|
| supply current | 32.7 uA | 37.0 uA | 0.88 | 27.9 uA | 31.4 uA | 0.89 |
| decision time | 0.915 ns | 0.915 ns | 1.00 (fitted here) | no decision | no value | both fail |
| threshold sigma, upper cell | 11.7 mV | 10.4 mV | 1.12 | 10.2 mV | 9.88 mV | 1.03 |
| threshold sigma, lower cell | 11.7 mV | 9.77 mV | 1.20 | 10.2 mV | 9.28 mV | 1.10 |
| noise sigma | 1.36 mV | 1.10 mV | 1.23 | 1.03 mV | 0.90 mV | 1.15 |

Noise and offset agree within 30 % at tt and ss_cold. The noise bench at ss_cold on the same layout read 0.872 mV and 0.962 mV at two seeds (runs/noise-windows.md), so the hand figure there lies 7 % to 18 % high.

## Every corner

| Row | ss_hot | ff_cold | ff_hot |
|---|---|---|---|
| supply current, hand against ngspice | 30.6 / 35.2 uA (0.87) | 35.4 / 39.7 uA (0.89) | 38.3 / 47.2 uA (0.81) |
| decision time | 1.38 / 1.33 ns (1.04) | 0.673 / 0.671 ns (1.00) | 0.734 / 0.738 ns (0.99) |
| threshold sigma, upper and lower cell | 12.0 / 10.5 and 10.1 mV (1.15, 1.19) | 11.6 / 10.8 and 9.93 mV (1.08, 1.17) | 14.5 / 10.9 and 10.3 mV (1.33, 1.41) |
| noise sigma | 1.57 / 1.38 mV (1.14) | 1.22 / 0.87 mV (1.40) | 1.88 / 1.19 mV (1.58) |

At ff_cold and ff_hot the hand noise and the hand offset at ff_hot lie outside 30 %. Both come from one term. The model ends the integration when the drains have fallen by the threshold of the cross-coupled nfet, and at the fast corners that threshold is low, so the integration gain gm/I x V_th drops to 3.8 at ff_hot against 5.6 at tt. The latch keeps amplifying the input after the cross-coupled pair turns on, so the real gain falls less. The cross-coupled term of the offset (11.7 mV at ff_hot) and the input-pair term of the noise (1.78 mV) are divided by that gain and read high. The noise bench's own hand figure, which takes gm and the drain capacitance from ngspice operating points, read 27 % high at ff_hot for the same reason (runs/noise-agreement.md).

## Supply current

The hand current counts C V f of the eight local clock nets (switch gates at the voltages they pass, the second inverter, the driving drains and the fitted wiring), the two drains and one output of the StrongARM that discharge in every decision, and the two buffer nets on the side that falls. Of the 32.7 uA at tt the clock nets take 26.7 uA. It reads 11 % to 13 % low at four corners and 19 % low at ff_hot. The model leaves out the crowbar current of the clock inverters and the latch, and leakage. At ff_hot the device table gives the pfet_01v8 0.21 uA per um off-current at 1.98 V, so leakage adds a few microamps there.

## Decision time

The hand decision time is the sum of four parts, each a step-input figure (0.69 R_eq C for a gate, C V_th / I for the integration, tau ln(swing / initial difference) for the regeneration) times a factor, `DELAY_SCALE` in `auric/hand.py`. The factors were set so that each part equals the measured stage time at tt, so the tt figure agrees by construction. The other corners check the model.

| Part (ps) | tt hand / ngspice | ss_hot | ff_cold | ff_hot | Factor |
|---|---|---|---|---|---|
| clkl to sl (two clock inverters) | 121 / 121 | 173 / 168 | 93 / 91 | 104 / 101 | 1.95 |
| sl to dp 0.45 V below vdd (integration) | 104 / 104 | 155 / 148 | 70 / 70 | 73 / 83 | 3.0 |
| dp to on at vdd/2 (regeneration) | 228 / 228 | 430 / 368 | 133 / 165 | 168 / 217 | 1.67 |
| on to q at vdd/2 (two buffers, two NAND stages, driver into 20 fF) | 462 / 462 | 625 / 641 | 376 / 354 | 389 / 342 | 3.10 |
| total | 915 / 915 | 1384 / 1325 | 673 / 680 | 734 / 743 | |

The step-input figures are two to three times short, because each stage drives the next with a slow edge. The total stays within 5 % at the three corners that were not fitted, while single parts are off by up to 22 %. The factors hold for this sizing. For other sizings their error is not known until the search measures them at its second level.

At ss_cold the extracted cell makes the wrong decision in the cycle 1 mV above the trip point: op falls 546 ps after clkl instead of on. The hand model finds a residue of the full-scale history of 12.4 mV at the input, more than the 1 mV overdrive, and gives no decision time.

## Sampling memory

The hand sampling loop is the worst on-resistance of the top-plate switch times Ctot plus that of the input switch times Ci, each transmission gate taken at the node voltage it passes (0.9 V for the top plates, 0.5 V to 1.3 V for the inputs). At ss_cold it is 954 ps, against the 899 ps that the noise bench's sample case found from ngspice operating points on the same layout (runs/noise-windows.md), 6 % longer. The residue after the 4.4 ns window is (Ci + Cr) / Ctot x 1 V x exp(-4.4 ns / tau), referred to the input by Ctot / Ci. At ss_cold it is 12.4 mV, and a 6 % error of tau moves it by about 30 %.

## Threshold error

| Term at tt | Sensitivity | Pair sigma | At the input |
|---|---|---|---|
| input pair, 4 x 2/0.3 nfet_01v8_lvt | Ctot / Ci = 1.82 | 4.65 mV | 8.48 mV |
| cross-coupled nfets, 1/0.15 nfet_01v8 | (Ctot / Ci) / 5.56 | 24.5 mV | 8.01 mV |
| cross-coupled pfets, 1/0.15 pfet_01v8 | (Ctot / Ci) / 5.56^2 | 14.4 mV | 0.85 mV |
| root sum of squares | | | 11.7 mV |

Ctot counts Ci and Cr with the wiring from xp to its own bottom plates, the wiring from xp to everything else, the xp-xn coupling once more for the differential signal, the input-pair gates at their threshold and the top-plate switch drains. The mean error of the hand model is only the trip shift from the wiring beside Ci and Cr (+1.36 mV). The sign-off's mean at tt is +5.0 mV for the upper cell and +0.6 mV for the lower, so the mean is not modelled and the search takes it from simulation.

## Errors used by the search

`auric.hand.ERROR` holds the largest relative error of each figure over the five corners, which the search's first level uses as its slack: 19 % for supply current, 5 % for decision time on this sizing, 41 % for the threshold sigma and 58 % for noise. The memory figure carries 50 % from the 6 % error of its time constant.
