# Input-pair length against offset and decision time

This study looks for the devices that set the mismatch spread of the trip points, and for what a lower spread costs in decision time. Every figure comes from the schematic netlist of the sizing at commit 39c960d with the overrides given, through `python3 -m auric.mismatch`. The spread was taken at tt with 40 mismatch seeds of the `tt_mm` models, and the decision time at ss_cold without mismatch:

    python3 -m auric.mismatch --samples 40 [overrides]
    python3 -m auric.mismatch --bench decision --samples 0 --corner ss_cold [overrides]

The `_mm` model sections use nominal resistor and capacitor models, so the res and cap settings of the corners are not applied in this study.

| Input pair (per side) | Cross-coupled pair | Sigma upper, mV | Sigma lower, mV | Mean + 3 sigma upper, mV | Decision time at ss_cold, ns |
|---|---|---|---|---|---|
| 4 fingers of 2/0.3 um (the sizing) | 1/0.15 um | 14.81 | 12.37 | 46.84 | 1.652 |
| 4 fingers of 2/0.45 um | 1/0.15 um | 12.87 | 10.78 | 40.55 | 1.74 |
| 4 fingers of 2/0.6 um | 1/0.15 um | 11.72 | 9.94 | 36.75 | 1.843 |
| 6 fingers of 2/0.6 um | 1/0.15 um | 12.58 | 10.54 | 39.50 | 1.932 |
| 8 fingers of 2/0.3 um | 1/0.15 um | 16.17 | 13.33 | 51.22 | not run |
| 2 fingers of 2/1.2 um | 1/0.15 um | 9.90 | 9.03 | 30.04 | not run |
| 2 fingers of 2/1.2 um | 1/0.5 um | 8.43 | 7.02 | 26.15 | no edge within half a period (run fails) |

The spread falls with the length of the input pair and rises with its width, so a short-channel low-Vt pair matches worse than its area predicts. Once the pair is long, the cross-coupled pair matters too. A spread low enough for the 30 mV rows (sigma under about 9 mV with a mean near zero) comes only with a pair so weak that the decision at 1 mV no longer completes within half a period at ss_cold. The sizing therefore keeps the 0.3 um pair, which holds the decision time, and the threshold rows with mismatch stay open in `signoff/pending`. A larger Ci or a pair with more gate area needs the search, because it also moves the supply current and the kickback.
