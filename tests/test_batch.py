"""Batch simulation."""

import copy
import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from auric import measure, mismatch, netlist, simulate, sizing

CASES = Path(__file__).resolve().parent / "cases"
SHORT = ("delay_ns",)


def variant(**changes):
    data = sizing.load()
    for dotted, value in changes.items():
        *groups, leaf = dotted.split("__")
        node = data
        for part in groups:
            node = node[part]
        node[leaf] = value
    return data


# three sizings of the search space, the current one first
CANDIDATES = {
    "current": variant(),
    "tail_wide": variant(latch__tail__w=3.0, latch__cross_n__w=1.4),
    "pair_long": variant(latch__input_p__l=0.35, latch__input_n__l=0.35, switch__top__wn=6.0),
}


def last_digit(value):
    """One unit of the sixth significant digit, the last that ngspice prints of a measure."""
    return 0.0 if value == 0 else 1.0001 * 10 ** (math.floor(math.log10(abs(value))) - 5)


def single_figures(bench, data, folder):
    return measure.read(simulate.run(simulate.single_deck(bench, data, "tt"), folder))


def batch_against_single(bench, tmp_path):
    """Run the batch deck and one deck per candidate, three ngspice processes at a time."""
    print(f"batch: {bench} bench, {len(CANDIDATES)} candidates in one deck and one deck each", flush=True)
    with ThreadPoolExecutor(3) as pool:
        batch = pool.submit(simulate.simulate_batch, bench, CANDIDATES, "tt", tmp_path / "batch")
        singles = {label: pool.submit(single_figures, bench, data, tmp_path / label)
                   for label, data in CANDIDATES.items()}
        batch = batch.result()
        singles = {label: future.result() for label, future in singles.items()}
    print(f"batch: {len(batch.processes)} process, {batch.cpu_seconds:.1f} CPU s", flush=True)
    return batch, singles


@pytest.mark.parametrize("bench", ["threshold", "decision"])
def test_batch_figures_equal_single_runs(bench, tmp_path):
    batch, singles = batch_against_single(bench, tmp_path)
    assert len(batch.processes) == 1
    for label, single in singles.items():
        outcome = batch.outcome(label)
        assert not outcome.failed, outcome.reason
        print(f"batch: {label} " + ", ".join(f"{name} {outcome.figures[name]:.6g}"
                                             for name in simulate.BENCH_FIGURES[bench]), flush=True)
        # Each run is the same circuit after its reset. The benchmark saw one candidate of 20 whose four
        # decision delays all differed by 1 fs, one unit of the sixth printed digit, so that is the tolerance.
        assert outcome.figures.keys() == single.keys(), label
        for name, value in single.items():
            assert abs(outcome.figures[name] - value) <= last_digit(value), (label, name)
    values = [batch.outcome(label).figures[simulate.BENCH_FIGURES[bench][0]] for label in CANDIDATES]
    assert len(set(values)) == len(values), "the candidates must differ for the comparison to mean anything"


def short_bench():
    return simulate.split_deck((CASES / "batch_short.sp").read_text())


@pytest.fixture(scope="module")
def broken_batch(tmp_path_factory):
    """Four candidates: a good one, one whose measure fails, one whose deck errors, and a good one after it."""
    title, body = short_bench()
    runs = [
        simulate.Run("current", variant()),
        # 16 Ci units put the trip point at 50 mV, so the 0.1 V cycle keeps q high and q_fall fails
        simulate.Run("trip_low", variant(capacitor__ci_units=16)),
        # no model bin holds a 30 um channel, though the sizing file allows it
        simulate.Run("tail_too_long", variant(latch__tail__l=30.0)),
        simulate.Run("tail_wide", variant(latch__tail__w=3.0)),
    ]
    print("batch: short bench, four candidates with a failed measure and a deck error", flush=True)
    return simulate.run_batch(title, simulate.corner_header("tt"), body, runs,
                              tmp_path_factory.mktemp("broken"), SHORT)


def test_a_candidate_whose_deck_errors_leaves_the_others_their_figures(broken_batch):
    failed = broken_batch.outcome("tail_too_long")
    assert failed.failed and failed.figures == {}
    assert "could not find a valid modelname" in failed.reason
    for label in ["current", "tail_wide"]:
        outcome = broken_batch.outcome(label)
        assert not outcome.failed, outcome.reason
        assert 0.1 < outcome.figures["delay_ns"] < 2.0
    # the candidate after the error ran again in a new process
    assert len(broken_batch.processes) == 2
    assert broken_batch.outcome("tail_wide").log == broken_batch.processes[1].log


def test_a_failed_measure_marks_its_candidate_with_the_reason(broken_batch):
    outcome = broken_batch.outcome("trip_low")
    assert outcome.failed and outcome.figures == {}
    assert outcome.reason == "measure q_fall failed"
    assert [item.label for item in broken_batch.outcomes] == ["current", "trip_low", "tail_too_long", "tail_wide"]


def test_a_batch_with_counts_as_parameters_equals_single_runs(broken_batch, tmp_path):
    title, body = short_bench()
    print("batch: short bench, the good candidates of the broken batch in one deck each", flush=True)

    def single(data, name):
        deck = "\n".join([title, simulate.corner_header("tt"), netlist.cell(data), body, ".end", ""])
        return measure.read(simulate.run(deck, tmp_path / name))

    with ThreadPoolExecutor(2) as pool:
        current = pool.submit(single, variant(), "current")
        wide = pool.submit(single, variant(latch__tail__w=3.0), "tail_wide")
        assert broken_batch.outcome("current").figures == current.result()
        assert broken_batch.outcome("tail_wide").figures == wide.result()


def test_a_time_out_fails_every_candidate_of_the_batch(tmp_path):
    title, body = short_bench()
    runs = [simulate.Run("current", variant()), simulate.Run("tail_wide", variant(latch__tail__w=3.0))]
    print("batch: short bench with a 0.5 s limit a run, less than the models take to load", flush=True)
    batch = simulate.run_batch(title, simulate.corner_header("tt"), body, runs, tmp_path, SHORT, timeout=0.5)
    assert len(batch.processes) == 1 and batch.processes[0].timed_out
    for outcome in batch.outcomes:
        assert outcome.failed and outcome.figures == {}
        assert outcome.reason.startswith("time-out: ngspice ran past 1 s")


def test_mismatch_samples_equal_single_decks_with_their_seeds(tmp_path):
    title, body = short_bench()
    data = sizing.load()
    runs = [simulate.Run(f"sample{seed}", data, seed) for seed in (1, 2)]
    print("batch: two mismatch samples in one deck and one deck each", flush=True)

    def single(seed):
        deck = "\n".join([title, mismatch.header("tt", seed), netlist.cell(data), body, ".end", ""])
        return measure.read(simulate.run(deck, tmp_path / f"seed{seed}"))

    with ThreadPoolExecutor(3) as pool:
        batch = pool.submit(simulate.run_batch, title, simulate.mismatch_header("tt"), body, runs,
                            tmp_path / "batch", SHORT)
        singles = {seed: pool.submit(single, seed) for seed in (1, 2)}
        batch = batch.result()
        singles = {seed: future.result() for seed, future in singles.items()}
    for seed, figures in singles.items():
        assert batch.outcome(f"sample{seed}").figures == figures
    assert singles[1]["delay_ns"] != singles[2]["delay_ns"], "each sample must draw its own mismatch"


# reading the output

RUNS = [simulate.Run("first", {}), simulate.Run("second", {}), simulate.Run("third", {})]


def read_case(name, runs=RUNS[:2], returncode=0, timed_out=False):
    output = (CASES / name).read_text() if name else ""
    process = simulate.Process(output, returncode, 1.0, timed_out, CASES / (name or "none"))
    return simulate.read_batch(process, runs, SHORT)


def test_complete_output_gives_every_figure():
    outcomes, rest = read_case("batch_complete.txt")
    assert rest is None
    assert [outcome.figures["delay_ns"] for outcome in outcomes] == [0.390684, 0.382538]


def test_a_run_without_its_end_fails_and_the_rest_runs_again():
    outcomes, rest = read_case("batch_missing_end.txt", RUNS, returncode=-11)
    assert [outcome.failed for outcome in outcomes] == [False, True]
    assert "stopped before the end" in outcomes[1].reason and "-11" in outcomes[1].reason
    assert rest == 2


def test_a_garbled_figure_fails_its_run_only():
    outcomes, rest = read_case("batch_garbled.txt")
    assert outcomes[0].failed and "3.9068.4e-01" in outcomes[0].reason
    assert not outcomes[1].failed and rest is None


def test_a_missing_figure_fails_its_run():
    outcomes, _ = read_case("batch_missing_figure.txt")
    assert outcomes[0].reason == "delay_ns was not printed"
    assert not outcomes[1].failed


def test_a_failed_measure_leaves_the_next_runs_in_the_process():
    outcomes, rest = read_case("batch_failed_measure.txt")
    assert outcomes[0].reason == "measure q_fall failed"
    assert not outcomes[1].failed and rest is None


def test_figures_after_an_error_are_not_trusted():
    outcomes, rest = read_case("batch_stale.txt", RUNS)
    assert [outcome.label for outcome in outcomes] == ["first", "second"]
    assert "could not find a valid modelname" in outcomes[1].reason
    assert rest == 2


def test_an_error_of_the_first_parse_is_the_first_run_s():
    outcomes, rest = read_case("batch_first_parse_error.txt", returncode=1)
    assert len(outcomes) == 1 and "valid modelname" in outcomes[0].reason
    assert rest == 1


def test_a_step_too_small_fails_its_run():
    outcomes, rest = read_case("batch_timestep.txt")
    assert outcomes[0].failed and "Timestep too small" in outcomes[0].reason
    assert rest == 1


def test_a_run_that_printed_nothing_fails_without_a_list_of_figures():
    process = simulate.Process("auric batch begin 0\nauric batch end 0\n", 0, 1.0, False, None)
    outcomes, rest = simulate.read_batch(process, RUNS[:1], ())
    assert outcomes[0].reason == "no figure was printed" and rest is None


def test_no_output_fails_the_first_run():
    outcomes, rest = read_case(None, returncode=1)
    assert len(outcomes) == 1 and outcomes[0].failed and rest == 1


def test_a_crash_after_every_run_trusts_none():
    outcomes, rest = read_case("batch_complete.txt", returncode=139)
    assert all(outcome.failed for outcome in outcomes) and rest is None


def test_a_time_out_trusts_none():
    outcomes, rest = read_case("batch_complete.txt", timed_out=True)
    assert all(outcome.reason.startswith("time-out") for outcome in outcomes) and rest is None


def test_last_digit_is_one_unit_of_six_significant_digits():
    assert last_digit(0.707099) == pytest.approx(1.0001e-6)
    assert last_digit(-3.47899e-01) == pytest.approx(1.0001e-6)
    assert last_digit(2.90499e-08) == pytest.approx(1.0001e-13)
    assert abs(0.7071 - 0.707099) <= last_digit(0.707099)
    assert abs(0.707101 - 0.707099) > last_digit(0.707099)


# worst over corners

def outcome(label, value):
    return simulate.Outcome(label, {"decision_time_ns": value})


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_picked_in_either_order(order):
    outcomes = [outcome("tt", 1.26), outcome("ss_cold", 2.01), outcome("ff_hot", 1.02)][::order]
    assert simulate.worst(outcomes, "decision_time_ns") == 2.01
    assert simulate.worst(outcomes, "decision_time_ns", larger_is_worse=False) == 1.02


def test_worst_of_a_failed_or_missing_outcome_fails():
    failed = simulate.Outcome("ss_cold", reason="measure upper_plus failed")
    with pytest.raises(simulate.SimulationError, match="ss_cold failed"):
        simulate.worst([outcome("tt", 1.0), failed], "decision_time_ns")
    with pytest.raises(simulate.SimulationError, match="no upper_error_mv"):
        simulate.worst([outcome("tt", 1.0)], "upper_error_mv")
    with pytest.raises(simulate.SimulationError):
        simulate.worst([], "decision_time_ns")


# the batch deck

def fill(text, values):
    return re.sub(r"\{(auric_\w+)\}", lambda match: values[match.group(1)], text)


def test_parameterised_cell_is_the_cell_with_its_numbers():
    runs = [simulate.Run(label, data) for label, data in CANDIDATES.items()]
    keys = simulate.varying_keys(runs)
    assert keys == {"latch.tail.w", "latch.cross_n.w", "latch.input_p.l", "latch.input_n.l", "switch.top.wn"}
    for item in runs:
        text = simulate.parameterised_cell(item.sizing, keys)
        assert "{auric_latch_input_p_l}" in text and "{auric_latch_tail_l}" not in text
        assert fill(text, simulate.parameter_values(item.sizing, keys)) == netlist.cell(item.sizing)


def test_counts_that_differ_are_parameters_too():
    runs = [simulate.Run("a", CANDIDATES["current"]), simulate.Run("b", variant(capacitor__ci_units=16))]
    keys = simulate.varying_keys(runs)
    assert keys == {"capacitor.ci_units"}
    data = runs[1].sizing
    text = simulate.parameterised_cell(data, keys)
    assert "m={auric_capacitor_ci_units} mult={auric_capacitor_ci_units}" in text
    # a single device with its count as a parameter carries m=1 mult=1, which the plain cell leaves out
    assert fill(text, simulate.parameter_values(data, keys)) == netlist.cell(data)


def test_a_batch_of_one_sizing_has_the_plain_cell():
    runs = [simulate.Run(f"sample{seed}", CANDIDATES["current"], seed) for seed in (1, 2)]
    deck = simulate.batch_deck("* title", "* header\n", "* body\n", runs)
    assert netlist.cell(CANDIDATES["current"]).rstrip() in deck
    assert "alterparam" not in deck and ".param" not in deck
    assert deck.count("\nsetseed ") == 2 and deck.count("\nreset\n") == 2


def test_batch_deck_resets_each_run_with_its_own_sizes():
    title, body = short_bench()
    runs = [simulate.Run("a", CANDIDATES["current"]), simulate.Run("b", CANDIDATES["tail_wide"], seed=7)]
    deck = simulate.batch_deck(title, "* header\n", body, runs)
    control = deck[deck.index(".control"):]
    assert control.count("\nreset\n") == 2 and control.count("\nrun\n") == 2
    second = control[control.index("begin 1"):]
    assert "alterparam auric_latch_tail_w=3.0" in second and "setseed 7" in second
    assert ".param auric_latch_tail_w=2.0" in deck
    assert deck.rstrip().endswith("quit\n.endc\n.end")


def test_runs_with_other_sizing_keys_are_refused():
    other = copy.deepcopy(CANDIDATES["current"])
    del other["latch"]["tail"]["w"]
    title, body = short_bench()
    with pytest.raises(simulate.SimulationError, match="other sizing keys"):
        simulate.batch_deck(title, "", body, [simulate.Run("a", CANDIDATES["current"]), simulate.Run("b", other)])


def test_two_runs_with_one_label_are_refused(tmp_path):
    title, body = short_bench()
    runs = [simulate.Run("a", CANDIDATES["current"])] * 2
    with pytest.raises(simulate.SimulationError, match="share a label"):
        simulate.run_batch(title, "", body, runs, tmp_path)


def test_a_deck_without_end_is_refused():
    with pytest.raises(simulate.SimulationError, match=".end"):
        simulate.split_deck("* title\nvdd vdd 0 1.8\n")


def test_unknown_bench_and_corner_fail(tmp_path):
    with pytest.raises(simulate.SimulationError, match="bench_noise"):
        simulate.simulate_batch("noise", CANDIDATES, "tt", tmp_path)
    with pytest.raises(simulate.SimulationError, match="hot_typical"):
        simulate.simulate_batch("threshold", CANDIDATES, "hot_typical", tmp_path)


def test_a_control_line_that_does_not_parse_fails_the_run(monkeypatch, tmp_path):
    output = "PPerror: syntax error in line segment\n   (1 +\nv(a) = 1.000000e+00\n"
    monkeypatch.setattr(simulate, "execute", lambda *args, **kwargs: simulate.Process(output, 0, 0.1, False, tmp_path / "run.log"))
    with pytest.raises(simulate.SimulationError, match="PPerror"):
        simulate.run("* deck\n.end\n", tmp_path)
