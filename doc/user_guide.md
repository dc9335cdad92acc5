# AURIC user guide

## The comparator

The cell `comparator` is the switched-capacitor dynamic comparator of the sub-ADC (Low-Power Mixed-Architecture ADC, Section 5, Fig. 9). Each side has an input capacitor Ci of four unit MIM capacitors and a reference capacitor Cr of one unit. The top plates of both meet at the latch input, xp or xn. In the sample phase the bottom plates of Ci follow the input and those of Cr take the reference, while the top plates are held at vcm. In the redistribution phase the bottom plates of p and n are shorted, so

    v(xp) - v(xn) = [Cr (Vrefp - Vrefn) - Ci (Vinp - Vinn)] / Ctot

and the comparator trips at Vinp - Vinn = (Cr/Ci)(Vrefp - Vrefn) = +0.2 V for the 0.8 V reference. The lower comparator of the sub-ADC is the same cell with refp and refn swapped at its pins, and it trips at -0.2 V. A StrongARM latch decides on the rising edge of clkl, and an SR latch of two NAND gates holds the decision while the StrongARM resets.

### Ports

| Port | Direction | Nominal | Description |
|---|---|---|---|
| inp, inn | in | 0.9 V common mode, 0.8 V differential full scale | sampled input |
| refp, refn | in | 1.3 V and 0.5 V | reference (swapped on the lower comparator) |
| vcm | in | 0.9 V | top-plate reset and bottom-plate common mode |
| clk1 | in | high from 0.2 ns to 4.8 ns | bottom-plate sampling phase |
| clk1a | in | high from 0.2 ns to 4.6 ns | top-plate sampling edge (falling) |
| clk2 | in | high from 5.2 ns to 9.8 ns | redistribution phase |
| clkl | in | high from 5.8 ns to 9.6 ns | latch clock |
| q, qb | out | CMOS levels, at most 20 fF load each | decision, q high when Vinp - Vinn is above the trip point |
| vdd, vss | supply | 1.8 V, 0 V | |

The clock times are the starts of 100 ps edges within a 10 ns period. The outputs are specified for a load of up to 20 fF on each of q and qb, which covers the selection logic that the outputs drive in a 1.5-bit stage. Every bench puts exactly this load on both outputs, so the decision time and the supply current are signed off with it.

### Circuit

Every clock pin enters the cell through two local inverters powered from vdd, which give the true and complement drive of the switches (s1 and s1b from clk1, s1a and s1ab from clk1a, s2 and s2b from clk2, sl from clkl). The switch drive is therefore part of the measured supply current.

Every switch that passes a voltage near mid-supply is a transmission gate of nfet_01v8_lvt and pfet_01v8_lvt. This includes the reference switches. The lower comparator has 1.3 V on its refn pin and 0.5 V on its refp pin, so a single nfet_01v8 on refn or pfet_01v8 on refp would stay off at ss_cold. The test `test_single_device_reference_switches_fail_lower_comparator` applies that variant to a copy and shows the lower cell deciding -0.15 V as below its trip point at ss_cold.

The bottom plates of each side are shorted p to n in the redistribution phase, as in the plan, and each bottom plate is also connected through a small transmission gate (the common-mode anchors, `switch.anchor`) to vcmb, a node inside the cell. Without the anchors the shorted bottom plates float, so nothing but junction capacitance holds the common mode of xp and xn, and the gate charge of the input pair pulls it down when the tail turns on. In `test_floating_bottom_plates_lose_the_common_mode` (a copy without anchors, schematic at tt) the common mode of xp and xn 0.5 ns after the clkl edge was 0.62 V to 0.66 V, against 0.73 V to 0.77 V with the anchors (`test_anchored_common_mode_holds_the_input_pair`, which also gives 0.74 V to 0.78 V at ss_cold). A low-Vt input pair near 0.6 V at ss_cold has little overdrive left. The differential charge, and so the trip point, is the same as with the short alone, because the anchors move both sides alike.

The anchors conduct from the end of sampling to the start of the next one (s1b and s1), so the bottom plates, and through them the top plates, are back at the common mode when the latch has reset and sampling starts. vcmb is fed from vcm through a long-channel nfet_01v8_lvt (`common_mode.isolation`, 0.42/4 um, gate on vdd) and held by a MOS capacitor of about 100 um2 of gate (`common_mode.decoupling`). The common-mode charge that the latch throws out when it fires and resets therefore stays on the decoupling capacitor instead of reaching the vcm pin. With the anchors on vcm during clk2 alone, `signoff sim signoff/comparator.toml kickback --corner tt --schematic` at commit cb136eb gave 63.0 mV, nearly all of it at vcm.

The StrongARM latch has an nfet_01v8_lvt input pair, a clocked NMOS tail split into two mirrored halves, cross-coupled inverters and four PMOS reset devices. Its outputs op and on reach the SR latch of two NAND gates through two inverters each (`buffer` in the sizing file). A NAND gate driven straight from op or on loads it with a pull-up whose drain sits on the held output, so the load depends on the previous decision and the latch repeats that decision within about a millivolt. The buffers keep the load on op and on the same whatever the SR latch holds (`test_decision_does_not_follow_the_previous_one`, and `test_unbuffered_sr_latch_makes_the_latch_repeat_itself` on a copy without buffers). Two output inverters (`output`) drive q and qb, so the NAND gates do not drive the 20 fF load.

The bottom-plate short of Ci is about six times as wide as that of Cr. The latch fires 0.6 ns after clk2 rises, before the redistribution has settled at ss_cold. When the Ci and Cr plates settle with one time constant, the part still unsettled is proportional to the charge that is still to move, which is zero at the trip point, so the trip point does not depend on the settling. With equal shorts of 4 um the Ci plates were the slower ones, and the sign-off run of commit c67af6e put the extracted trip points 38.7 mV above and 42.3 mV below nominal at ss_cold.

### First-cut sizing

The sizes live in `designs/comparator/sizing.toml`. The netlist template and the layout generator both read it, so a change there moves schematic and layout together. A device of several fingers or units is written with `mult` equal to `m`, because the sky130 models scale their mismatch with `mult`, and `m` alone would give all fingers one sample with the spread of a single finger (`test_rendered_multiple_matches_like_separate_fingers` shows 5.75 mV for the rendered 4 x 2/0.3 um pair against 5.36 mV for four separate instances and 11.5 mV with `m` alone). The first cut was sized by hand as follows.

| Group | Size | Reason |
|---|---|---|
| unit capacitor | 2.8 x 2.8 um | about 17 fF at 2 fF/um2, so Ci is about 70 fF and the kT/C noise sqrt(2kT Ctot)/Ci is about 0.5 mV at 125 C with Ctot near 100 fF, which leaves room for the latch noise under 0.8 mV |
| input and top-plate switches | 5 um n and p | about 25 kOhm um for a low-Vt gate at ss_cold gives 5 kOhm each, so the Ci loop settles with a time constant near 0.7 ns, six of them in the 4.4 ns clk1a phase |
| bottom-plate shorts | 7.5 um (Ci) and 1.2 um (Cr), n and p | Ci settles through a short whose time constant is near 100 ps at ss_cold, against the 0.6 ns before clkl, and the Cr short is scaled so that both plates settle alike |
| reference switches | 1 um n and p | Cr is one unit, so 25 kOhm settles it within 1 ns |
| anchors | 2 um n and p | they restore the bottom plates within the 0.6 ns between the latch reset and sampling at ss_cold |
| common-mode link | 0.42/4 um nfet_01v8_lvt | long enough that the latch charge stays on vcmb |
| common-mode decoupling | 4 fingers of 10/2.5 um nfet_01v8 | about 0.9 pF, so the latch charge moves vcmb by a few millivolts |
| input pair | 4 fingers of 2/0.3 um per side | Pelgrom offset of 7.21 mV um / sqrt(2.4 um2), 4.65 mV at xp or about 7.5 mV at the input with Ctot/Ci near 1.6 on the schematic; the mismatch study (`runs/mismatch-study.md`) measured 8.72 mV (upper) and 6.72 mV (lower) at tt on the schematic, so three sigma stays under 30 mV there, while the first extracted layout reached 13.8 mV through its wiring at xp and xn |
| tail | 2/0.15 um | |
| cross-coupled pair | 1/0.15 um n and p | |
| reset devices | 0.5/0.15 um | |
| buffers | 0.5 and 1 um | they only drive the NAND inputs |
| NAND gates | 1/0.15 um | |
| output drivers | 1 and 2 um | they drive the 20 fF output load |
| clock gates | 0.5 and 1 um, then 1 and 2 um | |

A missing, unknown or garbled key stops the generator with a message that names it, and so does a group or sub-table that no device owns (`[foo]`, `[latch.extra]`).

## The auric command

`make setup` installs the package into `.venv`, and `.venv/bin/auric` (or `auric` once you activate the environment) is the main entry to the tool. The Makefile targets call the same commands. `auric` alone prints the list of commands, and `auric COMMAND --help` prints every option of one command with its default.

| Command | What it does | Options |
|---|---|---|
| `auric netlist` | renders `designs/comparator/comparator.spice` and every deck in `benches/` from the sizing file | `--sizing FILE`, `--out FILE` |
| `auric layout` | writes the Magic script, runs Magic and leaves the GDS, the .mag and the LEF in `build/` | `--sizing FILE`, `--build FOLDER` |
| `auric rules GDS` | checks the guard ring and the common centroid of the input pair | `--cell NAME` |
| `auric views` | writes the xschem symbol, and with `--datasheet` the datasheet of the last sign-off run | `--symbol FILE`, `--datasheet`, `--run FOLDER` |
| `auric report` | writes `runs/signoff-comparator.md` from the last sign-off run | `--run FOLDER`, `--out FILE` |
| `auric trip NETLIST` | computes the nominal trip point by hand from the capacitances of an extracted netlist | |
| `auric symmetry NETLIST` | compares the parasitic coupling of every p net with that of its n image | |
| `auric mismatch [GROUP.KEY=VALUE ...]` | runs a bench on the schematic with mismatch samples, with sizing overrides | `--corner`, `--samples`, `--bench`, `--workers`, `--batch`, `--folder` |
| `auric simulate [SIZING ...]` | runs a bench on many sizings, or on mismatch samples of one, in one ngspice deck a worker (see Batch simulation) | `--bench`, `--corner`, `--samples`, `--workers`, `--timeout`, `--folder` |
| `auric benchmark` | measures batch ngspice against one process per candidate in CPU seconds and writes `runs/batch-benchmark.md` | `--candidates`, `--seed`, `--corner`, `--processes`, `--copies`, `--timeout`, `--folder`, `--out` |
| `auric equations` | prints the fitted A_VT, and with `--fit` fits it again | `--fit`, `--folder FOLDER` |
| `auric loading` | evaluates the total-loading model of Eq. (6) over the SA ADC bits, and the lines of the pure pipeline (2-bit flash last stage, taken as Eq. (6) at two bits with Csubadc in place of the SA array) and of the pure SA ADC (its 2^8 x 20 fF array) | `--subadc-ff VALUE` |
| `auric noise` | the noise bench on a netlist at one corner, as the sign-off runs it | `--netlist`, `--corner`, `--folder`, `--decisions`, `--seed`, `--full-sources` |
| `auric devices` | simulates the per-um device figures of the hand model at every corner into `build/devices/device-table.json` (`make devices`), or prints a summary of it | `--table`, `--output FILE` |
| `auric wiring` | lays out and extracts sizings drawn over the search space and fits the wiring of every net into `runs/wiring-fit.toml`, or refits from the stored figures | `--fit`, `--refit`, `--sizings N`, `--seed N` |
| `auric hand` | prints the hand figure of every row for a sizing at every corner, or scans sizings drawn over the search space | `--sizing FILE`, `--corner NAME`, `--scan N`, `--seed N` |
| `auric search` | runs the sizing search of one seed over three levels and writes `runs/search-seedN.csv` and `.md` (see Sizing search) | `--seed`, `--batches`, `--batch-size`, `--finalists`, `--noise`, `--short`, `--workers`, `--worker`, `--fresh`, `--report`, `--agreement`, `--baseline`, `--benchmark` |

Every command works on the checkout that holds the current folder, wherever the package was installed from, and `auric --help` names that checkout. Outside a checkout, the commands fall back to the tree the package lies in, and the help says so.

The commands that simulate or draw need `PDK_ROOT` to point at the folder that holds `sky130A`. When it is unset or holds no kit, they stop with a message that names the variable. Every ngspice run of the tool gets the same start-up settings as the sign-off (`set num_threads=1`, `set ngbehavior=hsa` and the rest of `auric.pdk.SPICEINIT`), because `ngbehavior=hsa` alone moved the decision time at ss_hot from 1.841 ns to 1.886 ns.

## Layout

`auric layout` (or `make layout`) writes a Magic Tcl script from `sizing.toml` to `build/layout/comparator.tcl`, runs Magic 8.3 in batch, and leaves `build/gds/comparator.gds`, `build/mag/comparator.mag` and `build/lef/comparator.lef`. Every device comes from Magic's sky130 device generators, and no kit cell is copied. The top cell `comparator` is flat apart from the generator cells, so every port is a labelled pin on metal in the top cell.

The floorplan has four parts, from top to bottom.

1. The capacitor array. Ci and Cr of both sides sit in one common-centroid array of two active rows (`Cip Cin Crp Cip Cin` over `Cin Cip Crn Cin Cip` for four Ci units), with a ring of dummy units whose plates are tied to vss. The capm top plates face xp and xn. They join metal4 lines in three channels, above, between and below the active rows; a short search chooses the channel of every plate so that the xp and xn lines never run in one channel over the same stretch and never cross, and each net leaves the array in a gap between columns.
2. The switch rows. The transmission gates are grouped by clock: the anchors, the sampling switches split around the top-plate switches on the cell axis, and the shorts. Each group's gates meet a metal2 line beside their pads, and the few runs of one clock are joined one track further out. The common-mode link sits at the end of the n row, and the decoupling capacitor of vcmb is centred below the capacitor array on the substrate tap of the switch rows. It is wired in local interconnect only, so the risers of the array pass over it, and it adds no area. The bottom-plate tracks in the gap between the rows nest (`cip crn crp cin`), so each net of a pair has its image's neighbours.
3. The clock gates. The two inverters of clk1, clk1a and clk2 sit in a row under the switch rows, each pair under the group it drives, and their outputs rise straight to that group's lines; the outputs of clk1 and clk2 sit far from the top-plate trunks and that of clk1a on the axis, so the clock edges after sampling move xp and xn alike. The clock pins enter from the cell edges, and a clock line that passes one trunk runs on to the mirror image of its far end.
4. The latch block, about 23.7 um wide, centred under the switch rows. The input pair sits at the bottom: fingers in an ABBAABBA pattern with a dummy finger at each end, inside a closed p+ guard ring tied to vss, neighbouring gates of one input joined on poly, and the gate risers collected on two rows that trade places between the middle fingers. The StrongARM core sits right above the pair (the n cross pair, then the p cross pair and the output resets in one well, the drain resets beside the n cross pair), and the buffers, the NAND SR latch and the output drivers sit in a mirrored logic row over the vdd rail. The gates of clkl stand beside the core on the right. xp and xn rise straight from the input rows on metal4, under the top-plate trunks, and run on as those trunks past the clock gates and the top-plate switches to the array. The supply pins of the block are carried out to the vdd and vss risers near the cell edges.

The cell measures 42.12 x 56.51 um (2380 um2). The parasitic report of its extraction (`signoff extract signoff/comparator.toml`, then `python -m auric.parasitics build/extracted/comparator.spice`) gives 23.9 fF of wiring on xp and 23.5 fF on xn, 2.85 fF from xp to xn, 46.9 fF on the switch clock nets together, at most 2.90 fF on op, on, dp and dn, and every p/n pair within 3.9 %. The xp, xp-xn and switch-clock targets are still missed. Every clock net couples to xp and to xn within 0.03 fF of each other, so the clock edges after sampling move both inputs alike.

`auric rules build/gds/comparator.gds` checks on the GDS that the guard ring is closed and tied to vss and that the gate centroids of the two input devices coincide within 0.01 um. It traces the labels `xp`, `xn` and `vss` through poly, diffusion, li1 and met1 with KLayout. `make signoff` runs it before `signoff`.

## Views

`make netlist` also writes the xschem symbol `designs/comparator/comparator.sym` with `auric views`. Its pins follow the port order of the cell, and `tests/test_views.py` netlists a testbench with it in xschem. After a sign-off run, `make datasheet` writes the datasheet `doc/comparator_datasheet.md` with `auric views --datasheet`, and the report `runs/signoff-comparator.md` with `auric report`. The datasheet holds the ports, the clocks, the verdict line of the run and a table of its checks. Every figure has three significant digits and its unit, and every row is marked met or open against its limit. An open row is listed with what is missing or outside the limit and with its reason from `signoff/pending`. A stretch row is marked against its own limit but gates nothing. The datasheet also says whether the input files of the run still match the checkout and its commit. Beside the datasheet, `doc/comparator_trip_points.png` shows the trip point error of each mismatch sample at each corner, and `doc/comparator_decision_time.png` the decision time at each corner against the 2 ns limit. Both commands read the run's `build/signoff/comparator/report.json`, its `spec/values.csv` and the log of each bench run. Without a finished run they stop and tell you to run `make signoff` first, and they also stop when an open row has no reason in `signoff/pending`. `make layout` writes the LEF view with Magic to `build/lef/comparator.lef`, and a copy is committed as `designs/comparator/comparator.lef`. The sign-off checks the LEF against the layout and that the committed copy equals the one just built, so after a layout change you copy the new LEF into `designs/comparator/`.

## Benches

Every bench is a plain ngspice deck in `benches/`, rendered by `auric netlist` from `auric/templates/bench_*.sp.j2` and the shared macros of `harness.j2`. Each deck instantiates `comparator` by name, feeds it from `{vdd}`, loads q and qb with 20 fF and prints its figures as `name = value`. `signoff` supplies the models, the corner, the mismatch seed and the extracted cell. The differential input vd is applied as inp = vcm + vd/2 and inn = vcm - vd/2, and every bench runs two settling cycles first.

| Bench | Prints | Method |
|---|---|---|
| threshold | upper_error_mv, lower_error_mv | an upper and a lower cell in one deck, each with a 14-step successive-approximation search in a window of plus or minus 100 mV, made by a behavioural integrator whose step halves every cycle; a search whose decisions all agree fails the run |
| decision | decision_time_ns | the same search, then the found trip point plus 1 mV after a -0.8 V cycle and minus 1 mV after a +0.8 V cycle, on both cells; the larger delay from the 50 % point of clkl to the 50 % point of the later of q and qb within half a period, and a missing edge or a wrong final state fails the run |
| power | supply_current_ua | one cell, the average vdd current over 16 cycles with the input stepping from -0.8 V to +0.8 V |
| kickback | kickback_mv | two cells on the same sources, every pin behind its own 1 kOhm, one with clkl held low; the largest difference of corresponding pins from the rise of clkl to the next fall of clk1a, at 1 mV beyond the trip point and at full scale, both signs; a maximum step of 10 ps, against 50 ps in the other deck benches, because the peak at vcm lasts about 100 ps after the rise of clkl |
| range | wrong_decisions | both cells, -0.8 V to +0.8 V in 0.1 V steps without the points within 50 mV of a trip point, alternating far and near values; a decision that is not a clean logic level fails the run |
| load | input_capacitance_ff | the charge drawn from inp during the sample phase for a 0.1 V step, minus the same charge without a step, divided by the step |
| noise | input_noise_mv | a command bench (`auric noise`), described below |

### Noise bench

ngspice has no device noise in a transient, so the noise bench adds a Gaussian source for every device that conducts in its phase and reads the spread of the decisions along a slow ramp. It is the command `.venv/bin/python -m auric.noise` in `signoff/comparator.toml`, because it must read the extracted netlist. Under `signoff` it takes the corner, the models and the netlist from the `SIGNOFF_*` variables. While you design, you can run it yourself on any netlist that holds the subcircuit `comparator`.

    auric noise --netlist build/extracted/comparator.spice --corner ss_cold
    auric noise --netlist designs/comparator/comparator.spice --corner tt --decisions 400

A run at one corner takes these steps, each in its own ngspice run in the run folder. Their decks come from `auric/templates/noise_*.sp.j2` through the macros of `harness.j2`, like the other benches, but they are rendered at run time into the run folder and not into `benches/`, because each holds the sources, levels and trip point of that netlist and corner.

| Step | What it does |
|---|---|
| search | the noise-free upper trip point, by the 14-decision search of the threshold bench, and the levels of xp and xn as the latch starts |
| capacitance | Ctot, Ci and Cr of each side from the current into a source that holds xp or xn, with clk1a high and then low |
| sample case | clk1 and clk1a high, sources on the input, reference and top-plate switches that conduct |
| redistribution case | clk2 high and the latch in reset, sources on the bottom-plate shorts, the anchors and the common-mode link |
| integration case | clk2 and clkl high, xp and xn at their searched levels, dp, dn, op and on held at vdd, sources on the StrongARM devices that carry current |
| devices | each device that gets a source, alone at its operating point, for the kit's own drain noise |
| ramp | 200 decisions across the trip point with every source on, then a full-scale cycle of each sign |

A device conducts in a case when some device between the same two nets is inverted and it carries at least 1 % of their conductance. A device that is off gets no source, so the reset devices, which are off while the latch integrates, get none. A switch gets 4kT R_on in series with its channel, on the side that stays driven while the switch is off. A saturated StrongARM device gets 4kT gamma/gm, with gamma from the kit's own drain noise of that device alone at its bias (about 1.6 for the input pair). The bench applies this density as the drain current gm v that it stands for. A voltage in series with the gate moves the charge of the floating top plate, and in the integration case with xp and xn free it reached the drain only 0.90 times (tt, first extraction of this layout). A source whose rms at the gate exceeds 20 mV fails the run.

Three static checks come before the transient, and each prints both figures. A check that misses fails the run.

| Check | Sources | Against | Limit |
|---|---|---|---|
| sample case | noise of [Ctot v(x) - Ci v(Ci bottom) - Cr v(Cr bottom)] / Ctot, p side minus n side, integrated from 1 kHz to 1 THz | 2kT/Ctot, with Ctot while the top plates sample | 10 % in power |
| redistribution case | density at xp - xn from 10 MHz to 10 GHz, referred to the input by Ctot/Ci | `.noise` | 10 % in power |
| integration case | density at xp - xn from 10 MHz to 10 GHz, through the drain currents, referred to the input by Ctot/Ci | `.noise` | 10 % in power |

The kit's drain noise of a switch at zero drain voltage is 0.70 to 0.84 of the 4kT/R_on that equilibrium requires (tt, first extraction of this layout), so `.noise` of the sampled charge reads about 17 % below 2kT/Ctot in power. The transient keeps 4kT R_on, which the sample check holds to 2kT/Ctot, and the two checks against `.noise` size every source with the kit's gamma of that device. They therefore check the transfer and the set of sources, and the sample check checks the size of the switch sources.

In the transient the sources are seeded piecewise-linear values, a new Gaussian value every 10 ps with the rms that a `trrandom` source of the same density would have (one-sided density 2 rms^2 10 ps). XSPICE `filesource` elements read them from files in the run folder, so they set no breakpoint, and the run keeps a 10 ps maximum step. A `trrandom` source cuts the step after every one of its 10 ps values, and on a plain RC it took 4.4 times the time points of a `filesource` for the same 20 ns. `filesource` reads only about 500 characters of a line and merely warns about the rest, so the bench writes at most 24 sources a file and fails a run whose log holds that warning. The sampling switches carry noise in a window that opens five time constants of the slowest sampling loop before the fall of clk1a, and never later than the rise of clk1. It closes at the rise of clk2, not at the fall of clk1a, because the local clock gates open the top-plate switches later than the pin edge, and a series source injects nothing once its switch is off. The shorts and anchors carry noise from the end of the clk1 fall to the latch reset, and the latch devices while clkl is high, so no source acts while its device is off.

The ramp spans 4 times the hand figure on each side of the searched trip point. A probit fit of the decisions (`auric.probit`) gives sigma and its relative standard error SE, and the bench prints `input_noise_mv` as sigma (1 + 1.65 SE), with `sigma_mv`, `standard_error_percent` and `hand_noise_mv` beside it. The run fails when the ramp misses probabilities below 5 % or above 95 %, when an output is no clean logic level, when the latch outputs have not split before reset, and when a full-scale input decides wrongly.

The bench joins the pieces of every net of an extraction with wire resistance (`parasitics = "rc"`) and drops the wire resistors, and it prints how many. Wire resistors carry no noise in a transient, and the rc extraction of this layout holds 2173 of them, 1700 on vdd and vss, some above 1e13 Ohm. Those made a cycle about six times slower, and their `.noise` reached the static checks as noise of islands that no source covers. On the joined netlist the static figures equal those of the extraction without wire resistance.

The hand figure of `auric.equations` adds the top-plate term sqrt(2 kT Ctot)/Ci, the term min(kT/C, 2kT R/T_int) of the Ci and Cr bottom-plate networks (the short in parallel with the two anchors in series), and the input-pair term 4kT gamma/(gm T_int) referred by Ctot/Ci. T_int is the time for dp to fall by the threshold of the cross-coupled nfet, from the drain capacitance and current at the integration bias. `runs/noise-agreement.md` compares it with the bench.

### Batch simulation

`auric simulate` runs one bench on many sizings at one corner in one ngspice process, so that the sky130 models load once for all of them. The deck holds the models, the cell rendered from its template with every size that differs between the candidates as a parameter, and the bench body rendered from the same template as `benches/`, so a batch measures exactly what the sign-off measures. A control loop then takes each candidate in turn: `alterparam` sets its sizes, `reset` rebuilds the circuit, and `run` runs the bench. Each worker has its own run folder under `build/batch/` with the sign-off's `.spiceinit`, and runs one ngspice process with one thread at a time.

    auric simulate --bench threshold --corner ss_cold a.toml b.toml c.toml
    auric simulate --bench decision --workers 3 candidates/*.toml
    auric simulate --bench threshold --samples 40 --workers 3
    auric mismatch --batch --samples 40 --workers 3 latch.input_p.l=0.45 latch.input_n.l=0.45

Each candidate prints its figures or `failed` with the reason, and the command ends with the number of ngspice processes and their CPU seconds. It exits with 1 when any candidate failed. With `--samples N`, the one sizing runs N mismatch samples, each with `setseed` before its reset. Those samples draw the same mismatch as the one-sample decks of `auric mismatch` with `.option seed` 1 to N, and `auric mismatch --batch` gives their mean and spread. From Python you call `auric.simulate.simulate_batch(bench, {label: sizing}, corner, folder, workers)` or `mismatch_batch(...)`, and read `outcome.figures` or `outcome.reason` for each candidate.

A candidate fails with its reason, never as a pass or a zero, in each of these cases.

| What went wrong | Reason | The other candidates |
|---|---|---|
| ngspice error in its part of the run, such as a size with no model bin | ngspice's message | those after it run again in a new process, because a failed reset can leave the old circuit and its figures in place |
| a measure failed | `measure NAME failed` | keep their figures |
| a figure is missing or does not parse | `NAME was not printed`, `... is not a number` | keep their figures |
| ngspice stopped during its run | `ngspice stopped before the end of the run (exit N)` | those after it run again |
| the process ran past its time-out (600 s a candidate by default) | `time-out: ...` | every candidate of that process fails |

On the threshold and decision benches the batch prints the same figures as a deck of each candidate alone, to the last printed digit or within one unit of it (`tests/test_batch.py` and `runs/batch-benchmark.md`).

A batch saves only the model loading of every candidate but the first, less the reset of each. In the benchmark of `runs/batch-benchmark.md` (20 candidates at tt, made with `python -m auric.benchmark` at commit 415540f), the batch ran 1.52 times (threshold) and 1.48 times (decision) as many candidate-corner simulations per CPU second as one process per candidate, against a goal of 10. A threshold deck of one candidate spent 8.3 of its 18.9 CPU s outside the analysis, so no batch of that bench can reach more than 1.79 times (1.62 for the decision bench), and the batch spent 12.4 CPU s a candidate against those 10.6 s of analysis. The candidates are not placed side by side in one transient, because with three copies of the cell in one deck the analysis took 20.9 s a copy against 11.8 s for one copy alone.

### Hand model

`auric hand` gives the figure of every binding row for one sizing in about 2 ms a corner, for a first look at a sizing and for the first level of the search. It adds up the charge that each local clock net, the StrongARM drains and outputs and the buffers draw from vdd in a cycle, the decision time as four parts (the clock gates, the integration to the threshold of the cross-coupled nfet, the regeneration and the output logic), the residue of a full-scale history on the top plates after the 4.4 ns sampling window, the threshold sigma as the root sum of squares of the input pair and the cross-coupled pairs, and the noise equation of the noise bench. Its parts come from three places.

| Source | Made by | What it holds |
|---|---|---|
| `build/devices/device-table.json` | `make devices` (`python -m auric.devices --table`, about 2 min on two cores) | on-resistance, gate charge, junction charge, drain current, gm and gate capacitance of the four device types per um at every corner |
| `runs/wiring-fit.toml` | `python -m auric.wiring --fit --sizings 20 --seed 1` | the wiring of every net and the layout's area as linear fits over 21 sizings drawn over `designs/comparator/space.toml`, each laid out and run through `signoff extract` |
| `runs/avt-fit.toml` | `python -m auric.equations --fit` | A_VT of the input pair and the cross-coupled devices |

The wiring fit records a hash of `auric/layout`, and `tests/test_wiring.py` fails when the generator changes without a refit. The layout generator draws the input pair with 4 or 8 fingers only, so the search space offers those two counts.

`runs/agreement.md` compares every hand figure with ngspice on the extracted cell. Noise and offset agree within 30 % at tt and ss_cold, the decision time within 5 % at the corners not used to set its four delay factors, and the supply current reads 11 % to 19 % low. `auric hand --scan 2000 --seed 1` counts the drawn sizings that meet each row by hand, and `runs/feasibility.md` uses it with the hand terms to show that this topology cannot meet the noise and supply current rows together.

### Sizing search

`auric search --seed N` runs an Optuna study (NSGA-II, sampler seed N) over the sizes of `designs/comparator/space.toml`, with supply current and noise as its two objectives and every binding row as a constraint. Each batch of trials climbs three levels, and a level runs only on the trials that passed the one below.

| Level | What it runs | Corners |
|---|---|---|
| 1 | the hand model, with a slack equal to its measured error (`auric.hand.ERROR`); every fifth reject by count goes on to level 2, so that the false-reject rate is measured | every corner |
| 2 | batch ngspice of the threshold, decision and power benches on the schematic with the fitted wiring written into the cell as capacitors | tt, ss_cold, ff_hot |
| 3 | the finalist laid out in a copy of the project, `signoff extract`, and `signoff sim` of every bench with 40 mismatch samples for the threshold rows (with `--noise`, the noise bench with 400 decisions) | every corner |

The guard bands follow the sign-off's scatter. A predicted noise is held to 0.535 mV and a 400-decision estimate to 0.46 mV, each threshold row to its mean error plus 3.62 sigma within 30 mV, and a decision time or supply current from level 1 or 2 to 16 % or 8 % under its limit, because level 2 read that much low against the sign-off on the committed sizing (`runs/search-agreement.md`). Level 3 gives the sign-off's own figures and is held to the limits. While no trial is feasible, level 3 takes the simulated trials that miss the fewest rows.

The study keeps its trials in an Optuna journal under `build/search/seedN/`, so it can be resumed, opened with Optuna's dashboard, or shared by several workers (`--worker K`). It writes `runs/search-seedN.csv` with every trial and `runs/search-seedN.md` with the cost of each level and the best or nearest sizing. `auric search --short` runs two batches of 8 at tt without level 3, as CI does, and `make study` runs seeds 1, 2 and 3. `--report` writes the CSV and summary again from a journal without running anything. `--baseline` runs plain Optuna TPE over the same variables with every trial simulated on the schematic without wiring, and `--benchmark` runs the study and the baseline afresh with one seed and the same counts and writes `runs/search-benchmark.md`.

The three seed studies found no feasible sizing (`runs/search-seed1.md` to `-seed3.md`). The trial of each seed that missed the fewest rows was laid out in the loop, and each drew about 59 uA to 62 uA at ff_hot on 3193 um2 to 3545 um2, so the committed sizing stays. `runs/feasibility.md` explains why.

## Sign-off

`make signoff` (or `signoff run signoff/comparator.toml`) checks DRC in Magic and in the kit's KLayout deck, LVS in netgen, extraction in Magic, and every row of the specification on the extracted netlist at the five corners, 40 mismatch samples for the threshold rows with mismatch. Only a last line of `SIGNOFF PASS` is signed off. While rows are unmet the verdict is `SIGNOFF OPEN`, and every failure is listed in `signoff/pending` with its reason and best figure. After a run, `auric report` writes the verdict line, the checks and the figures of every row and corner to `runs/signoff-comparator.md`, with the same marks and reasons as the datasheet.

### Results

The figures of every row at every corner are in `runs/signoff-comparator.md` and in the datasheet `doc/comparator_datasheet.md`, from the CI run of commit 322deed on a clean clone (`bash .ci/run` with CI=true, an empty HOME and six cores, `taskset -c 2-7`). Every row but kickback gave the figures of the CI run of commit 932739f, and the deck benches those of the CI run of commit 10af449, which the table below names. The kickback bench now steps at 10 ps and reads 5.64 mV at tt and 6.38 mV at ff_hot, where the 50 ps step of the earlier runs read 4.99 mV and 5.68 mV. The verdict was `SIGNOFF OPEN`. DRC, LVS, extraction, the LEF and the lock pass, the area is 2380 um2, and the nominal threshold, kickback and range rows pass at every corner. The faults cr_ci_half and input_switch_in_decide are caught.

| Row | First layout (commit 08aae99) | Reworked layout (commit 10af449) | Limit |
|---|---|---|---|
| threshold_error_upper, worst corner | -42.2 to 48.4 mV | -25.3 to 40.1 mV | 30 mV |
| threshold_error_lower, worst corner | -43.7 to 37.5 mV | -31.1 to 30.5 mV | 30 mV |
| decision_time | 1.26 ns at tt, no value at ss_cold | 0.915 ns at tt, no value at ss_cold | 2 ns |
| supply_current, on the power bench's slow ramp | 51.0 uA at tt, 63.1 uA at ff_hot | 37.0 uA at tt, 47.2 uA at ff_hot; with a decision that changes every cycle the row also fails at tt, ss_hot and ff_cold, a pattern that no bench of the project runs | 40 uA |
| noise, 95 % upper bound | not measured | 1.34 mV at tt, 1.67 mV at ss_hot (CI run of commit 932739f, windows closing at the rise of clk2) | 0.8 mV |

The threshold rows with mismatch, the decision time at ss_cold, the supply current at ff_hot and the noise row are open, each with its reason in `signoff/pending`. `runs/noise-agreement.md` compares the hand noise figure with the bench on the first layout, and the agreement row of `signoff/pending` gives the same comparison on the reworked one.

### Parasitics

`auric parasitics NETLIST` reads an extracted netlist (the one that the sign-off simulates is `build/signoff/comparator/netlists/comparator.spice`, and `signoff extract signoff/comparator.toml` writes the same netlist to `build/extracted/comparator.spice` in seconds). It prints the wiring capacitance of every net, to vss and to every other net from 0.05 fF up, the wiring of each p net against its n image, the input-referral gain Ctot/Ci of each top plate from the capacitors of the netlist, and the layout targets below. Net pieces of an rc extraction (`xp__label2xt2`) are added to their net. With `--check` the command exits 1 when a target is missed. CI prints the report after the sign-off.

| Target | Limit |
|---|---|
| wiring on each of xp and xn | at most 15 fF |
| coupling from xp to xn | at most 1 fF |
| wiring on all switch clock nets together (s1, s1b, s1a, s1ab, s2, s2b, sl, slb) | at most 40 fF |
| wiring on each of op, on, dp and dn | at most 3 fF |
| total wiring of each p net against its n image | within 5 % |

The coupling from xp to xn is counted twice in Ctot, because a differential signal moves the two plates apart. Ctot/Ci leaves out the gate of the input pair and the junctions of the top-plate switches, which the netlist holds as device parameters and not as capacitors. `tests/test_layout_targets.py` extracts the built layout and checks each target, and `tests/test_parasitics.py` checks the report on a hand-written netlist whose sums are known.

### Hand checks

The nominal trip point can be checked by hand from the extracted netlist with `auric trip build/signoff/comparator/netlists/comparator.spice`. It adds the coupling of each top plate to its own bottom plates to Ci or Cr and subtracts the coupling to the far side's plates, because those move the opposite way when the plates are shorted. On the netlist of the CI run of commit 10af449 it gives 203.87 mV. The threshold bench of that run at tt gave errors of +4.58 mV (upper) and -1.78 mV (lower). Half their difference is the part that scales with the reference, so the bench's trip point is 203.18 mV, and the common part, +1.40 mV, is the latch offset. On the first layout (commit 4e20210) the same check gave 201.97 mV against 201.51 mV.

The input capacitance was summed by hand from the netlist of the first layout (commit 4e20210). The capacitance from inp and the Ci bottom plate to every net that does not move with them is 106.5 fF, of which 74.3 fF is Ci itself. The input switch adds about 22 fF of gate capacitance (2.5 um2 of channel), and its junctions about 10 fF (5.5 um2 and 42.6 um of perimeter), so about 139 fF against the 150.3 fF that the load bench measured at tt.

### Deliberate faults

Each fault is a patch in `tests/faults/` whose first lines say that it is a deliberate test bug. `signoff` applies it to a copy, rebuilds with `make netlist layout` and runs the named row.

| Fault | Patch | Must fail |
|---|---|---|
| clock_tail_half | tail width halved in `sizing.toml` | spec:decision_time |
| latch_input_wide | minn twice as wide as minp | spec:threshold_nominal_upper |
| cr_ci_half | two Ci units against one Cr unit, trip points at plus and minus Vref/2 | spec:threshold_nominal_upper |
| input_switch_in_decide | input switches on s2 and s2b in schematic and layout, placed beside the shorts so that the s2 lines reach them, so inp stays connected while the latch decides | spec:kickback |

A fault that the design cannot catch yet stays in `signoff/pending` with the figure it reached. The patches `reference_single_device.patch`, `no_common_mode_anchor.patch` and `sr_without_buffers.patch` are used by `tests/test_review.py` only.

### Run time

The sign-off runs every bench as a separate ngspice run, one thread each, on every core it is given. Loading the sky130 models from `libs.tech/combined/sky130.lib.spice` takes 3.5 s to 4.6 s a run. The table gives the elapsed time of one run of each deck bench on the extracted first layout at tt, read from the logs of the two-core CI run at commit 4e20210, and of one noise run on the same layout at commit e207442 (`signoff sim signoff/comparator.toml noise -j 3` on the 8-core machine at a load average near 5).

| Bench | Runs in sign-off | One run at tt |
|---|---|---|
| threshold, nominal | 5 | 10.8 s |
| threshold, mismatch | 200 | 7.7 s |
| decision | 5 | 15.2 s |
| power | 5 | 5.9 s |
| kickback | 5 | 6.1 s at a 50 ps step; 19.6 s at the present 10 ps step on the reworked layout, in the sign-off of the CI run of commit 322deed on six cores |
| range | 5 | 13.9 s |
| load | 5 | 1.9 s |
| noise, 200 decisions | 5 | 6 min 48 s |

The CI run of commit 10af449 on a clean clone took 37 min 8 s of wall time on six cores (`taskset -c 2-7`), of which the tests took 11 min 6 s and the sign-off about 25 min. The same clone on two cores (`taskset -c 0,1`) took 63 min 57 s, with the other six cores of the machine busy with other runs: the tests took 13 min 5 s (453 tests, against 3 min 20 s for 258 tests before), and its noise runs about 12 min each, two at a time. The project's CI on its own two-core machine passed the same work (stop 13) in 1678 s. A clean clone of commit 21ea434 with `taskset -c 0,1` and the other six cores idle took 62 min 4 s, over the 60-minute budget: the tests took 18 min 20 s (687 tests), the spec rows 36 min 17 s and the faults 3 min 15 s (`auric:review:P2`). The largest terms are the noise bench, the tests that simulate (the noise, batch, bench and review tests) and the 200 threshold runs. A noise run at ss_cold on the present layout took 3 min 17 s on one core of the 8-core machine (runs/noise-windows.md).

The sign-off extracts capacitance only. With `parasitics = "rc"` a two-cycle threshold deck on the reworked layout, whose extraction has 1973 wire resistors, took 51 s of CPU against about 1.5 s with capacitance only, so the deck benches with wire resistance do not fit in CI (`auric:layout:rc`). The noise bench is not affected, because it joins the pieces of every net.
