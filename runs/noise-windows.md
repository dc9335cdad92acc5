# Windowed against full noise sources at ss_cold

The noise bench gives each device's Gaussian source a new value every 10 ps only inside the windows where that source matters: the sampling window opens five time constants of the corner's slowest sampling loop before the clk1a fall, and the redistribution and integration windows run from the end of their clock edge to the latch reset. The full form gives every source a new value every 10 ps through every cycle of the run, settling cycles included, from the same generator. If a window opened too late, the windowed form would read the sampled noise low (finding P4 of the design review).

Both forms ran with the noise bench of commit b88dba0 on the netlist that `signoff extract signoff/comparator.toml` wrote at commit dfdca35 (capacitance only, the layout of the last sign-off), at ss_cold, with 200 decisions each:

    python -m auric.noise --netlist build/study/extracted_dfdca35.spice --corner ss_cold --seed S --folder ...
    python -m auric.noise --netlist build/study/extracted_dfdca35.spice --corner ss_cold --seed S --folder ... --full-sources

The bench found the slowest sampling loop at 0.899 ns, so the sampling window opened 4.496 ns before the clk1a fall. Every static check passed in all four runs.

| Seed | Windowed sigma | SE | Full sigma | SE | Full minus windowed | Combined SE |
|---|---|---|---|---|---|---|
| 1 | 0.872 mV | 13.2 % | 0.971 mV | 12.6 % | +0.099 mV | 0.168 mV |
| 2 | 0.962 mV | 12.6 % | 0.996 mV | 12.4 % | +0.034 mV | 0.172 mV |

The two forms agree within the standard error of the fit at both seeds. Over both seeds the full form reads 7 % higher (0.984 mV against 0.917 mV), against a standard error of that difference of about 0.12 mV, so a bias of the windows below about 25 % in sigma cannot be told from scatter with these counts. A sharper comparison would need about four times as many decisions for each halving of that bound.

The full form took about the same time as the windowed one (3 min 17 s to 4 min 11 s a run on one core while other jobs ran), because the bench steps at 10 ps through the whole run in both forms. The sign-off keeps the windowed form.

This comparison is a study run from the command line and is not part of CI.
