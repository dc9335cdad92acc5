Design review of the comparator
===============================

Findings R1 to R8 and the minor ones (R9 to R12 here) come from the design review of the plan that preceded the design work. The S cases were found later by reading the plan and the specification, and the D findings came up while the cell was sized, laid out and signed off. Each finding is kept here with its fix and the test or run that covers it. A finding without a covering test or run has an ``auric:review:R<n>`` row in ``signoff/pending``. No limit was changed for any of them.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Standard-Vt transmission gates near mid-supply stall at ss_cold and keep the previous sample
     - serious
     - Every mid-supply switch is a low-Vt transmission gate, sized for full-scale settling at ss_cold
     - ``test_mid_supply_switches_are_low_vt_gates``, the decision bench (full-scale history before each measured cycle) and the range bench (alternating order), both signed off at ss_cold
   * - R2
     - Gate noise sources on devices that are off reach volts
     - serious
     - Sources only in the conducting phase, none on off devices, any source above 20 mV rms fails the run
     - ``test_no_source_on_a_device_that_is_off``, ``test_group_with_no_inverted_device_gets_no_source``, ``test_device_below_one_percent_of_its_group_is_off``, ``test_source_just_above_twenty_millivolts_fails_and_just_below_passes`` in ``tests/test_noise.py``, and the noise bench in sign-off, whose full-scale cycles of both signs must decide correctly with every source on (``test_wrong_full_scale_decision_fails``)
   * - R3
     - The probit noise figure scatters more than the margin
     - serious
     - One-sided 95 % upper bound, ramp must cross 5 % and 95 %
     - ``tests/test_probit.py`` (fit on synthetic ramps of known sigma, a ramp that misses a tail fails), ``test_probit_finds_a_known_injected_noise`` and ``test_doubled_injected_noise_reads_twice_as_large`` (the bench's ramp on the cell with a known input noise), ``test_ramp_that_misses_a_tail_fails_the_run``, and the noise bench in sign-off, which prints the upper bound as ``input_noise_mv``
   * - R4
     - The decision bench finds no edge when the SR latch already holds the answer
     - serious
     - A full-scale cycle of the opposite sign before each measured cycle, the later of q and qb within half a period, a missing edge or wrong final state fails the run
     - ``test_decision_fails_on_missing_edge``, ``test_decision_edges_match_waveform``
   * - R5
     - A kickback window that ends before sampling starts cannot see the latch
     - serious
     - Two cells behind 1 kOhm pins, one with clkl held low, compared up to the next fall of clk1a
     - ``test_kickback_window_ends_at_clk1a_fall``, ``test_kickback_agrees_with_waveforms``, and the fault ``input_switch_in_decide``, which fails the kickback row; ``test_kickback_moves_with_unbalanced_latch`` is a listed miss since the decoupled anchor node (D3), because an unbalanced latch no longer moves the figure by 1 mV
   * - R6
     - Noise and threshold rows cannot close inside a 25 fF input capacitance
     - serious
     - Ci sized by noise and threshold, the input capacitance printed as a stretch row
     - ``test_load_against_hand_value``, the load bench in sign-off, and the second loading-model run in ``runs/loading-measured.md``; a test of it waits for a signed-off comparator, ``auric:review:R6``
   * - R7
     - The hand noise equation misses the bottom-plate shorts
     - serious
     - min(kT/C_sw, 2kT R_on / T_int) for every switch that conducts during integration
     - ``equations.switch_noise_v2`` and ``equations.comparator_noise_v`` with their tests in ``tests/test_equations.py``; the bench prints the hand figure beside the measured one at every corner, and ``runs/noise-agreement.md`` compares them at tt and ss_cold
   * - R8
     - The CI budget was too low
     - serious
     - Budget table from measured run times, windowed noise sources as the first lever
     - the timed two-core CI run in the user guide's budget table
   * - R9
     - The full-scale swing at xp and xn reaches 0.4 V a node
     - minor
     - Switches and input pair must work from vcm - 0.4 V to vcm + 0.4 V
     - the range bench at every corner
   * - R10
     - A search that leaves its window reads the window edge
     - minor
     - Fourteen agreeing decisions fail the run
     - ``test_threshold_fails_outside_window``
   * - R11
     - The first cycle starts from an undefined DC point
     - minor
     - Two settling cycles before the first decision
     - every bench (``settle_cycles`` in ``auric/netlist.py``)
   * - R12
     - ``.noise`` cannot refer to inp in the decide phase, and the decide-phase check misses the sampling switches
     - minor
     - Refer at xp and xn scaled by Ctot/Ci, and a sample-phase static case
     - the static checks of the noise bench at every corner in sign-off, ``test_static_checks_of_the_schematic``, ``test_latch_sources_twice_too_large_fail_the_integration_check``, ``test_missing_shorts_fail_the_redistribution_check``

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Single-device reference switches cannot pass the swapped references of the lower comparator
     - serious
     - Both reference switches are low-Vt transmission gates
     - ``test_lower_comparator_samples_its_references``, ``test_single_device_reference_switches_fail_lower_comparator``
   * - S2
     - Input-pair noise sources sized at the metastable point, where the pair is in triode
     - serious
     - Size the input-pair sources and their ``.noise`` check at the integration bias (clkl high, drains and outputs near their precharge level)
     - the integration case of the noise bench (top plates at their level as the latch starts, dp, dn, op and on held at vdd) and its check against ``.noise`` at every corner, ``test_latch_sources_twice_too_large_fail_the_integration_check``
   * - S3
     - The sample-phase check compares the voltage on xp, not the sampled charge, with 2kT/Ctot
     - serious
     - Integrate the noise of [Ctot v(x) - Ci v(Ci bottom) - Cr v(Cr bottom)] / Ctot, p side minus n side
     - the sample case of the noise bench at every corner, ``test_switch_sources_twice_too_large_fail_the_sample_check``
   * - S4
     - Decision time signed off with no load on q and qb
     - serious
     - At most 20 fF on each output, stated in the port table, and on both outputs in every bench
     - the ``cell`` macro of ``auric/templates/harness.j2``, the decision and power benches in sign-off

Findings while sizing the first cut
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - With the bottom plates only shorted p to n, the common mode of xp and xn floats and the input pair's gate charge pulls it to about 0.6 V
     - serious
     - Common-mode anchors from each bottom plate to vcm in the redistribution phase
     - ``test_anchored_common_mode_holds_the_input_pair``, ``test_floating_bottom_plates_lose_the_common_mode``
   * - D2
     - The NAND pull-ups load op and on by an amount that depends on the held decision, so the latch repeats its previous decision within about a millivolt
     - serious
     - Two inverters buffer op and on before the SR latch, and output inverters drive the load
     - ``test_decision_does_not_follow_the_previous_one``, ``test_unbuffered_sr_latch_makes_the_latch_repeat_itself``
   * - D3
     - The anchors of D1, on vcm, carried the latch's common-mode charge to the vcm pin (63.0 mV of kickback at tt on the schematic of commit cb136eb), and the plates of the firing cell still held part of that charge when sampling started, because the latch resets only 0.2 ns before clk2 falls
     - serious
     - The anchors conduct from the end of sampling to the next one, on the decoupled node vcmb, which reaches vcm through a long channel
     - the kickback bench in sign-off, ``test_anchored_common_mode_holds_the_input_pair``
   * - D4
     - With equal bottom-plate shorts the Ci plates settle more slowly than the Cr plates, and the extracted cell tripped 38.7 mV above and 42.3 mV below nominal at ss_cold in the sign-off run of commit c67af6e
     - serious
     - The Ci short is about six times the Cr short, so both settle with one time constant and the unsettled charge cancels at the trip point
     - the threshold_nominal rows in sign-off at every corner
   * - D5
     - The latch block had op routed beside the latch clock and the tail reached from one side, so the extracted cell of commit 44fe2fc tripped 49.4 mV (upper) and 51.8 mV (lower) below nominal at tt
     - serious
     - Mirrored latch block, twisted p and n tracks, and a check of the extracted couplings of every p and n pair
     - ``python3 -m auric.symmetry`` and ``tests/test_symmetry.py``, the threshold_nominal rows in sign-off
   * - D6
     - The kickback deck's 50 ps step cut the 100 ps peak at vcm: tt read 4.99 mV (CI run 932739f), 5.64 mV at 10 ps (CI run 322deed)
     - minor
     - A 10 ps step in the kickback deck
     - ``test_kickback_step_resolves_the_peak``

Findings of the review of the plan's second part
------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The search's guard bands were looser than the sign-off's scatter: a true noise of 0.61 mV passes a corner's 200-decision bound only about 70 % of the time, and a 7.9 mV threshold sigma met the rows only with no mean error
     - serious
     - The search holds a 400-decision noise estimate to 0.46 mV and a predicted true noise to 0.535 mV, and each threshold row to its mean error plus 3.62 sigma (3 + 1.65 x 0.375) within 30 mV at every corner. Decision time and supply current from the hand model or the schematic are held 16 % and 8 % under their limits, the largest shortfall of the schematic against the sign-off on the committed sizing (runs/search-agreement.md)
     - ``test_a_figure_just_past_its_guard_band_is_infeasible``, ``test_threshold_error_just_past_its_guard_band_is_infeasible``, ``test_predicted_noise_is_held_to_the_true_noise_bound`` and ``test_guard_bands_are_those_of_the_specification`` in ``tests/test_search.py``
   * - P3
     - Wiring terms fitted on one layout cannot show how wiring grows with the devices, and those of the first layout (106 fF on the clock nets, 40.7 fF on xp) would have made the hand model reject cells that meet the current and noise rows before any simulation, with no count of such rejects
     - serious
     - The wiring of every net is fitted on 21 sizings drawn over the search space, each laid out by ``auric.layout`` and extracted by ``signoff extract``. The fit stores a hash of the layout generator, so a changed generator fails a test until the fit is made again. The search screens with a slack equal to the hand model's measured error and passes a fixed share of its rejects to simulation
     - ``runs/wiring-fit.toml`` with its command (``python -m auric.wiring --fit --sizings 20 --seed 1``), ``tests/test_wiring.py`` (``test_fixture_matches_the_layout_generator`` among them), ``runs/agreement.md`` for the errors that set the slack, and the false-reject rate in each seed report (``runs/search-seed1.md`` to ``-seed3.md``: of the 24 rejects of each seed that went on to level 2, level 2 decided 6, 15 and 11, and none of those met every row) and in ``runs/search-benchmark.md`` (not measured there, because every reject sent on failed at level 2)
   * - P4
     - Noise sources that switch on only shortly before the clk1a fall catch part of the sampled noise, because its variance grows as 1 - exp(-2t/tau) from that moment. At the 1.04 ns loop of the first cell at ss_cold, a 0.5 ns window keeps 62 % of the variance, and neither the static checks nor the injected-noise test would notice
     - serious
     - Each sampling window opens five time constants of that corner's slowest sampling loop before the clk1a fall, and never later than the rise of clk1, and closes at the rise of clk2, after the local clock gates have opened the top-plate switches; the shorts and anchors carry noise from the fall of clk1 to the latch reset
     - ``test_windowed_rc_sampler_reads_kt_over_c`` (windows of five time constants give kT/C within 10 %), ``test_window_of_half_a_time_constant_reads_low`` (the failing case), ``test_windows_open_five_loop_constants_before_the_sample_and_never_overlap``, and the bench's line that prints the slowest sampling loop and the window at every corner (0.974 ns and 4.869 ns at ss_cold); and runs/noise-windows.md, where windowed and full sources on the extracted cell at ss_cold agree within the fit's standard error at two seeds (0.872 against 0.971 mV and 0.962 against 0.996 mV), a study run from the command line and not part of CI
   * - P5
     - A search level that extracted and judged the finalists itself could differ from the sign-off by more than 5 %, and a seed could leave the pending list on figures that the sign-off never measured
     - serious
     - Level 3 lays each finalist out in a copy of the project, extracts it with ``signoff extract`` and measures it with ``signoff sim`` at every corner, so the search writes no extraction or figure of its own there
     - ``test_layout_level_reproduces_signoff_supply_current`` (tt and ss_cold) and ``test_layout_level_reproduces_signoff_decision_time_tt`` in ``tests/test_search.py``, within 10 % of the sign-off on the committed sizing; at ss_cold neither gives a decision time (``auric:miss:layout_level_reproduces_signoff_decision_time_ss_cold``). The seed reports ``runs/search-seedN.md`` give the level-3 figures of each seed's nearest trial
   * - Minor
     - No hand current budget was closed before the search, so three seeds could have been run against rows that no sizing can meet together
     - minor
     - A feasibility chain by hand comes before the search: noise sets Ci and the integration charge, memory at ss_cold sets the switches, and the switches and wiring set the current at ff_hot
     - ``runs/feasibility.md``, which finds that this topology cannot meet noise and supply current together and lists the topology changes for the search to explore, and ``python -m auric.hand --scan 2000 --seed 1``
