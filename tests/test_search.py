"""Sizing search."""

import csv
import importlib.util
import multiprocessing
import re
import shutil
import time
from pathlib import Path

import optuna
import pytest
from optuna.trial import TrialState

from auric import ROOT, search, simulate, sizing

CASES = Path(__file__).resolve().parent / "cases"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot")


def case_module(name):
    spec = importlib.util.spec_from_file_location(name, CASES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


HAND = case_module("search_hand")
WIRING = case_module("search_wiring").load()
TABLE = search.rows()
TARGETS = {row.name: row for row in TABLE}


class FailingHand:
    ERROR = HAND.ERROR

    def __init__(self, failure):
        self.failure = failure

    def predict(self, data, corner):
        figures = HAND.predict(data, corner)
        if corner != "ss_cold":
            return figures
        if self.failure == "error":
            raise HAND.EquationError("regeneration has no real root")
        if self.failure == "missing":
            figures.pop("noise_mv")
        if self.failure == "nan":
            figures["decision_time_ns"] = float("nan")
        if self.failure == "negative":
            figures["supply_current_ua"] = -3.0
        if self.failure == "infinite":
            figures["noise_mv"] = float("inf")
        if self.failure == "never":
            figures["decision_time_ns"] = float("inf")
        return figures


def fake_batch(figures=None, failures=None, raises=None):
    """A stand-in for simulate.simulate_batch that returns given figures, or given failures, for every candidate."""
    calls = []

    def run(bench, candidates, corner, folder, workers, timeout):
        calls.append((bench, corner, sorted(candidates)))
        if raises and bench in raises:
            raise simulate.SimulationError(raises[bench])
        outcomes = []
        for label, data in candidates.items():
            assert set(search.WIRED_NETS) <= set(data["wiring"])
            failure = (failures or {}).get((label, bench, corner))
            if failure:
                outcomes.append(simulate.Outcome(label, reason=failure))
                continue
            printed = dict((figures or {}).get(bench, {"threshold": {"upper_error_mv": 4.0, "lower_error_mv": -2.0},
                                                        "decision": {"decision_time_ns": 0.9},
                                                        "power": {"supply_current_ua": 25.0}}[bench]))
            printed.update((figures or {}).get((label, bench), {}))
            outcomes.append(simulate.Outcome(label, figures=printed))
        return simulate.Batch(outcomes, [simulate.Process("", 0, 1.5, False, Path(folder) / "batch1.log")])

    run.calls = calls
    return run


def settings(tmp_path, **changes):
    values = dict(seed=1, batches=2, batch_size=4, finalists=0, corners=("tt",), folder=tmp_path / "study",
                  csv_path=tmp_path / "search-seed1.csv", summary_path=tmp_path / "search-seed1.md", workers=1,
                  command="auric search --seed 1 (test)")
    values.update(changes)
    return search.Settings(**values)


# failures at each level

@pytest.mark.parametrize("failure, words", [
    ("error", "EquationError: regeneration has no real root"),
    ("missing", "gave no noise_mv"),
    ("nan", "decision_time_ns = nan, not a finite number"),
    ("negative", "negative supply_current_ua"),
    ("infinite", "noise_mv = inf, not a finite number"),
])
def test_hand_level_failure_names_its_reason(failure, words):
    print(f"search: hand model that fails with {failure} at ss_cold", flush=True)
    figures, reason = search.hand_level(FailingHand(failure), sizing.load(), CORNERS)
    assert figures is None
    assert "at ss_cold" in reason and words in reason


def test_decision_time_that_never_comes_misses_its_row():
    figures, reason = search.hand_level(FailingHand("never"), sizing.load(), CORNERS)
    assert reason is None
    margins, worst = search.judge(*search.evidence({1: (figures, search.hand_slack(HAND))}), TABLE)
    assert margins["decision_time"] == float("-inf") and worst["decision_time"][1] == "ss_cold"
    assert not search.feasible(margins)


def test_hand_model_that_can_not_load_its_parts_stops_the_search():
    class Unready:
        ERROR = HAND.ERROR

        def predict(self, data, corner):
            raise ImportError("cannot import name 'devices' from 'auric'")

    with pytest.raises(search.SearchError, match="can't load its parts"):
        search.hand_level(Unready(), sizing.load(), CORNERS)


def test_hand_model_without_figures_for_the_committed_sizing_stops_the_search():
    with pytest.raises(search.SearchError, match="committed sizing, hand model at ss_cold: EquationError"):
        search.check_hand(FailingHand("error"), sizing.load(), CORNERS)
    assert search.check_hand(HAND, sizing.load(), CORNERS)["noise_mv@tt"] > 0


def test_hand_model_without_an_error_for_a_figure_is_refused():
    class Partial:
        ERROR = {name: value for name, value in HAND.ERROR.items() if name != "memory_mv"}
        predict = staticmethod(HAND.predict)

    with pytest.raises(search.SearchError, match="memory_mv"):
        search.hand_level(Partial, sizing.load(), CORNERS)


@pytest.mark.parametrize("failure, words", [
    ({("t1", "decision", "tt"): "time-out: ngspice ran past 600 s, so no run of this deck is trusted"},
     "decision at tt: time-out"),
    ({("t1", "threshold", "tt"): "measure upper_error_mv failed"}, "threshold at tt: measure upper_error_mv failed"),
    ({("t1", "power", "tt"): "ngspice: Error: unknown subckt"}, "power at tt: ngspice: Error"),
])
def test_simulated_level_failure_names_its_reason(failure, words, tmp_path):
    candidates = {"t0": sizing.load(), "t1": sizing.load()}
    result = search.simulated_level(candidates, WIRING, ("tt",), tmp_path, 1, 600, fake_batch(failures=failure))
    assert list(result.reasons) == ["t1"]
    assert words in result.reasons["t1"]
    assert result.figures["t0"]["supply_current_ua@tt"] == 25.0


@pytest.mark.parametrize("keep_going, benches", [(False, 1), (True, 3)])
def test_failed_candidate_leaves_later_decks_unless_told(keep_going, benches, tmp_path):
    run = fake_batch(failures={("t0", "threshold", "tt"): "measure upper_error_mv failed"})
    result = search.simulated_level({"t0": sizing.load()}, WIRING, ("tt",), tmp_path, 1, 600, run, keep_going)
    assert len(run.calls) == benches
    assert result.reasons["t0"] == "threshold at tt: measure upper_error_mv failed"


def test_simulated_level_missing_figure_fails(tmp_path):
    run = fake_batch(figures={"decision": {"delay_ns": 0.9}})
    result = search.simulated_level({"t0": sizing.load()}, WIRING, ("tt",), tmp_path, 1, 600, run)
    assert result.reasons["t0"] == "decision at tt: decision_time_ns was not printed"


def test_simulated_level_error_of_a_bench_fails_every_candidate(tmp_path):
    run = fake_batch(raises={"power": "simulate: ngspice is not on PATH"})
    result = search.simulated_level({"t0": sizing.load(), "t1": sizing.load()}, WIRING, ("tt",), tmp_path, 1, 600,
                                    run)
    assert set(result.reasons) == {"t0", "t1"}
    assert "ngspice is not on PATH" in result.reasons["t0"]


def test_simulated_level_garbled_wiring_fails(tmp_path):
    class Broken:
        def capacitance(self, net, data):
            return 23.9 if net == "xp" else 1e-15

    result = search.simulated_level({"t0": sizing.load()}, Broken(), ("tt",), tmp_path, 1, 600, fake_batch())
    assert "wiring of xp" in result.reasons["t0"] and "farads" in result.reasons["t0"]


class CoupledWiring:
    nets = ("xp", "xn", "xp-xn", "xp-cip", "s1", "s1b", "s1a", "s1ab", "s2", "s2b", "sl", "slb", "op", "on", "dp",
            "dn", "cip", "cin", "opb")
    values = {"xp": 26.0, "xn": 25.0, "xp-xn": 3.0, "xp-cip": 5.0, "cip": 39.0, "cin": 38.0, "opb": 1.2}

    def capacitance(self, net, data):
        return self.values.get(net, 2.0) * 1e-15


def test_couplings_are_written_between_their_nets():
    wired = search.with_wiring(sizing.load(), CoupledWiring())["wiring"]
    femto = {net: round(value * 1e15, 9) for net, value in wired.items()}
    assert femto["xp__xn"] == 3.0 and femto["xp__cip"] == 5.0 and femto["xn__cin"] == 5.0
    assert femto["xp"] == 26.0 - 3.0 - 5.0 and femto["xn"] == 25.0 - 3.0 - 5.0
    assert femto["cip"] == 39.0 - 5.0 and femto["cin"] == 38.0 - 5.0
    assert femto["onb"] == femto["opb"] == 1.2
    assert "xn__xp" not in femto


def test_wiring_fit_without_a_net_of_the_search_is_refused():
    class Short(CoupledWiring):
        nets = tuple(net for net in CoupledWiring.nets if net != "slb")

    with pytest.raises(search.SearchError, match="no net slb"):
        search.with_wiring(sizing.load(), Short())


def test_coupling_larger_than_its_net_is_refused():
    class Large(CoupledWiring):
        values = dict(CoupledWiring.values, **{"xp-cip": 30.0})

    with pytest.raises(search.SearchError, match="less wiring than its couplings"):
        search.with_wiring(sizing.load(), Large())


def values_csv(rows):
    lines = ["row,where,value,unit,netlist"] + [f"{row},\"{where}\",{value},unit,layout" for row, where, value in rows]
    return "\n".join(lines) + "\n"


class FakeSignoff:
    """A stand-in for the commands of level 3 that writes what signoff would have."""

    def __init__(self, values, timeout_on=None, exit_on=None, area=2380.0, printed=None):
        self.values = values
        self.printed = printed or {}
        self.timeout_on = timeout_on
        self.exit_on = exit_on
        self.area = area
        self.calls = []

    def __call__(self, arguments, cwd, log, timeout):
        step = Path(log).stem
        self.calls.append(step)
        Path(log).parent.mkdir(parents=True, exist_ok=True)
        text = f"layout: 42.12 x 56.51 um, {self.area} um2\n" if step == "layout" else ""
        text += "".join(line + "\n" for line in self.printed.get(step, []))
        Path(log).write_text(text)
        if step == self.timeout_on:
            return search.Command(None, 1.0, True, Path(log))
        if step == self.exit_on:
            return search.Command(1, 1.0, False, Path(log))
        if step in ("threshold", "benches"):
            spec = Path(cwd) / "build" / "search-sim" / step / "spec"
            spec.mkdir(parents=True)
            (spec / "values.csv").write_text(self.values[step])
        return search.Command(0, 1.0, False, Path(log))


def good_values(corners=("tt", "ss_cold")):
    threshold, benches = [], []
    for corner in corners:
        threshold += [("threshold_error_upper", f"{corner}, 3sigma of 40 samples", value) for value in (-20.0, 28.0)]
        threshold += [("threshold_error_lower", f"{corner}, 3sigma of 40 samples", value) for value in (-25.0, 23.0)]
        threshold += [("threshold_nominal_upper", corner, 4.0), ("threshold_nominal_lower", corner, -1.0)]
        benches += [("decision_time", corner, 0.9), ("supply_current", corner, 30.0), ("kickback", corner, 5.0),
                    ("range", corner, 0), ("input_capacitance_stretch", corner, 150.0)]
    return {"threshold": threshold, "benches": benches}


def layout_level(tmp_path, values, **fake):
    runner = FakeSignoff({step: values_csv(rows) for step, rows in values.items()}, **fake)
    level = search.LayoutLevel(("tt", "ss_cold"), run=runner)
    return level(sizing.load(), tmp_path / "finalist"), runner


def test_layout_level_reads_signoff_figures(tmp_path):
    outcome, runner = layout_level(tmp_path, good_values())
    assert outcome.reason is None
    assert runner.calls == ["netlist", "views", "layout", "extract", "threshold", "benches"]
    assert outcome.figures["upper_mean_mv@tt"] == pytest.approx(4.0)
    assert outcome.figures["upper_sigma_mv@tt"] == pytest.approx(8.0)
    assert outcome.figures["decision_time_ns@ss_cold"] == 0.9
    assert outcome.figures["area_um2@cell"] == 2380.0
    written = sizing.load(tmp_path / "finalist" / "project" / "designs" / "comparator" / "sizing.toml")
    assert written == sizing.load()


def test_layout_level_missing_measure_fails(tmp_path):
    values = good_values()
    values["benches"] = [row for row in values["benches"] if row[:2] != ("decision_time", "ss_cold")]
    outcome, _ = layout_level(tmp_path, values)
    assert outcome.reason.startswith("signoff sim gave no decision_time at ss_cold")
    assert outcome.figures["supply_current_ua@ss_cold"] == 30.0


def test_layout_level_too_few_samples_fails(tmp_path):
    values = good_values()
    values["threshold"] = [(row, where.replace("40 samples", "39 samples"), value)
                           for row, where, value in values["threshold"]]
    outcome, _ = layout_level(tmp_path, values)
    assert "threshold_error_upper of 40 samples at tt" in outcome.reason


def test_layout_level_time_out_fails(tmp_path):
    outcome, runner = layout_level(tmp_path, good_values(), timeout_on="extract")
    assert outcome.reason.startswith("extract: time-out")
    assert runner.calls[-1] == "extract"


def test_layout_level_error_fails(tmp_path):
    outcome, _ = layout_level(tmp_path, good_values(), exit_on="layout")
    assert outcome.reason.startswith("layout exited with 1")


def test_layout_level_garbled_values_fail(tmp_path):
    values = good_values()
    outcome, _ = layout_level(tmp_path, {"threshold": values["threshold"],
                                         "benches": [("supply_current", "tt", "lots")]})
    assert "'lots' is not a number" in outcome.reason


def test_printed_noise_point_estimate_is_read(tmp_path):
    log = tmp_path / "benches.log"
    log.write_text("noise tt: input_noise_mv=0.61, sigma_mv=0.52, standard_error_percent=9.1\n"
                   "row noise, met: 0.61 mV rms (at most 0.8) at tt\n")
    assert search.printed(log)[("noise", "tt")][0]["sigma_mv"] == 0.52


def test_figure_left_out_of_values_is_read_from_its_printed_line(tmp_path):
    values = good_values()
    values["benches"] = [row for row in values["benches"] if row[0] != "decision_time"]
    lines = ["decision tt: upper_offset=0.0045837, decision_time_ns=0.91521",
             "decision ss_cold: the measure upper_plus, upper_plus_held and 9 more found nothing, and other "
             "figures rest on it; see build/search-sim/benches/spec/decision/ss_cold/run.log"]
    outcome, _ = layout_level(tmp_path, values, printed={"benches": lines})
    assert outcome.figures["decision_time_ns@tt"] == 0.91521
    assert "decision_time_ns@ss_cold" not in outcome.figures
    assert outcome.reason.startswith("signoff sim: decision ss_cold: the measure upper_plus")


# guard bands

def inside():
    """Figures at every corner well inside every row."""
    figures = {}
    for corner in CORNERS:
        figures.update({f"noise_mv@{corner}": 0.3, f"upper_mean_mv@{corner}": 2.0, f"upper_sigma_mv@{corner}": 4.0,
                        f"lower_mean_mv@{corner}": -2.0, f"lower_sigma_mv@{corner}": 4.0,
                        f"upper_nominal_mv@{corner}": 2.0, f"lower_nominal_mv@{corner}": -2.0,
                        f"decision_time_ns@{corner}": 1.0, f"supply_current_ua@{corner}": 20.0,
                        f"kickback_mv@{corner}": 3.0, f"wrong_decisions@{corner}": 0.0,
                        f"memory_mv@{corner}": 0.2})
    figures["area_um2@cell"] = 2000.0
    return figures


EDGES = {
    "noise": ("noise_mv", 0.46),
    "decision_time": ("decision_time_ns", 2.0),
    "supply_current": ("supply_current_ua", 40.0),
    "kickback": ("kickback_mv", 10.0),
    "area": ("area_um2", 2500.0),
    "memory": ("memory_mv", 1.0),
    "threshold_nominal_upper": ("upper_nominal_mv", 30.0),
    "threshold_nominal_lower": ("lower_nominal_mv", -30.0),
}


@pytest.mark.parametrize("row", sorted(EDGES))
@pytest.mark.parametrize("step, expected", [(-1e-6, True), (1e-6, False)])
def test_a_figure_just_past_its_guard_band_is_infeasible(row, step, expected):
    name, edge = EDGES[row]
    figures = inside()
    corner = "cell" if row == "area" else "ss_cold"
    figures[f"{name}@{corner}"] = edge + step * (1 if edge >= 0 else -1)
    margins, worst = search.judge(figures, {}, TABLE)
    print(f"search: {row} at {figures[f'{name}@{corner}']:.7g}, margin {margins[row]:.3g}", flush=True)
    assert search.feasible(margins) is expected
    assert worst[row][1] == corner


def test_guard_bands_are_those_of_the_specification():
    assert TARGETS["noise"].target == 0.46
    assert TARGETS["threshold_error_upper"].target == 30.0
    assert search.THRESHOLD_SIGMAS == pytest.approx(3.61875)


@pytest.mark.parametrize("side", ["upper", "lower"])
@pytest.mark.parametrize("mean", [5.0, -5.0])
@pytest.mark.parametrize("step, expected", [(-1e-6, True), (1e-6, False)])
def test_threshold_error_just_past_its_guard_band_is_infeasible(side, mean, step, expected):
    figures = inside()
    sigma = (30.0 - abs(mean)) / search.THRESHOLD_SIGMAS + step
    figures[f"{side}_mean_mv@ff_hot"] = mean
    figures[f"{side}_sigma_mv@ff_hot"] = sigma
    margins, _ = search.judge(figures, {}, TABLE)
    assert search.feasible(margins) is expected
    assert (margins[f"threshold_error_{side}"] < 0) is not expected


def test_range_with_one_wrong_decision_is_infeasible():
    figures = inside()
    figures["wrong_decisions@tt"] = 1.0
    margins, _ = search.judge(figures, {}, TABLE)
    assert margins["range"] == -1.0 and not search.feasible(margins)


PREDICTED = {"decision_time": ("decision_time_ns", 2.0, search.DECISION_MARGIN),
             "supply_current": ("supply_current_ua", 40.0, search.SUPPLY_MARGIN)}


@pytest.mark.parametrize("row", sorted(PREDICTED))
@pytest.mark.parametrize("level", [1, 2, 3])
@pytest.mark.parametrize("step, expected", [(-1e-6, True), (1e-6, False)])
def test_predicted_figure_is_held_to_its_margin(row, level, step, expected):
    name, limit, margin = PREDICTED[row]
    error = HAND.ERROR[name] if level == 1 else 0.0
    edge = limit * (1 + error) * (1 - margin if level < 3 else 1)
    figures = {f"{name}@ff_hot": edge + step, f"{name}@tt": 0.5 * edge}
    levels = {level: (figures, search.hand_slack(HAND) if level == 1 else {})}
    margins, _ = search.judge(*search.evidence(levels), TABLE)
    print(f"search: {row} of {edge + step:.7g} at level {level}, margin {margins[row]:.3g}", flush=True)
    assert search.feasible(margins) is expected


@pytest.mark.parametrize("level, edge", [(1, 0.535 * (1 + HAND.ERROR["noise_mv"])), (3, 0.46)])
@pytest.mark.parametrize("step, expected", [(-1e-6, True), (1e-6, False)])
def test_predicted_noise_is_held_to_the_true_noise_bound(level, edge, step, expected):
    figures = {"noise_mv@ss_hot": edge + step, "noise_mv@tt": 0.5 * edge}
    levels = {level: (figures, search.hand_slack(HAND) if level == 1 else {})}
    margins, _ = search.judge(*search.evidence(levels), TABLE)
    assert search.feasible(margins) is expected


def test_simulated_figure_replaces_hand_figure_and_its_slack():
    hand = inside()
    hand["supply_current_ua@tt"] = 40.0
    simulated = {"supply_current_ua@tt": 35.0, "decision_time_ns@tt": 1.0}
    figures, factors = search.evidence({1: (hand, search.hand_slack(HAND)), 2: (simulated, {})})
    assert figures["supply_current_ua@tt"] == 35.0
    assert factors["supply_current_ua@tt"] == pytest.approx(1 / (1 - search.SUPPLY_MARGIN))
    assert "memory_mv@tt" not in figures and "memory_mv@ss_hot" in figures
    margins, _ = search.judge(figures, factors, TABLE)
    assert margins["supply_current"] == pytest.approx(40.0 - 35.0 / (1 - search.SUPPLY_MARGIN))


def test_unjudged_rows_give_no_margin():
    margins, _ = search.judge({"noise_mv@tt": 0.3}, {}, TABLE)
    assert margins["noise"] == pytest.approx(0.16)
    assert margins["kickback"] is None and margins["area"] is None
    assert search.constraints(margins, TABLE, failed=False) == {row.name: 0.0 for row in TABLE} | {
        "noise": pytest.approx(-0.16 / 0.46), "failed": 0.0}
    assert search.constraints(margins, TABLE, failed=True)["failed"] == 1.0


def test_infinite_violation_is_capped():
    margins = {"decision_time": float("-inf"), "memory": -26.0, "noise": 0.1}
    values = search.constraints(margins, TABLE, failed=False)
    assert values["decision_time"] == search.CONSTRAINT_CAP
    assert values["memory"] == 26.0 and values["noise"] < 0


@pytest.mark.parametrize("order", [1, -1])
def test_worst_corner_is_taken_whichever_order(order):
    pairs = [("supply_current_ua@tt", 30.0), ("supply_current_ua@ff_hot", 33.0)][::order]
    margins, worst = search.judge(dict(pairs), {}, TABLE)
    assert worst["supply_current"] == (33.0, "ff_hot")
    assert search.objectives(dict(pairs) | {"noise_mv@tt": 0.4}) == [33.0, 0.4]


def entry(number, supply, noise, width, feasible=True, level=2):
    return {"trial": number, "objectives": [supply, noise], "feasible": feasible, "level": level,
            "sizes": {"latch.tail.w": width}}


@pytest.mark.parametrize("first, second", [
    (entry(0, 30.0, 0.40, 2.0), entry(1, 31.0, 0.41, 2.5)),
    (entry(0, 30.0, 0.45, 2.0), entry(1, 33.0, 0.30, 2.5)),
    (entry(0, 30.0, 0.40, 2.0, feasible=False), entry(1, 35.0, 0.44, 2.5)),
    (entry(0, 30.0, 0.40, 2.0, level=2), entry(1, 35.0, 0.44, 2.5, level=3)),
    (entry(0, 30.0, 0.40, 2.0), entry(1, 30.0, 0.40, 2.5)),
])
def test_ranking_does_not_depend_on_arrival(first, second):
    forward = [item["sizes"]["latch.tail.w"] for item in search.ranked([first, second], TABLE)]
    swapped = dict(second, trial=0), dict(first, trial=1)
    backward = [item["sizes"]["latch.tail.w"] for item in search.ranked(list(swapped), TABLE)]
    print(f"search: ranked {forward} and {backward}", flush=True)
    assert forward == backward


@pytest.mark.parametrize("order", [1, -1])
def test_closest_trial_misses_the_fewest_rows(order):
    one = dict(entry(0, 30.0, 0.4, 2.0, feasible=False), margins={"noise": -0.1, "memory": -2.0}, reason="")
    two = dict(entry(1, 35.0, 0.5, 2.5, feasible=False), margins={"noise": -0.3, "memory": 0.5}, reason="")
    three = dict(entry(2, 20.0, 0.3, 1.5, feasible=False), margins={"noise": 0.1}, reason="level 2: time-out")
    assert search.closest([one, two, three][::order], TABLE)["trial"] == 1


def test_best_is_none_without_a_feasible_trial():
    assert search.best([entry(0, 30.0, 0.4, 2.0, feasible=False)], TABLE) is None


# space

def test_space_ties_and_counts():
    space = search.load_space()
    names = {variable.name: variable for variable in space.variables}
    assert names["latch.input_n.fingers"].choices == (4, 8) and not names["latch.input_n.w"].count
    values = {name: variable.greatest for name, variable in names.items()}
    data = space.sizing(values)
    assert data["latch"]["input_p"] == data["latch"]["input_n"]
    assert data["capacitor"]["unit_l"] == data["capacitor"]["unit_w"] == 5.0
    assert data["buffer"] == sizing.load()["buffer"]
    assert data["latch"]["tail"]["l"] == sizing.load()["latch"]["tail"]["l"]


@pytest.mark.parametrize("text, words", [
    ('[range]\n"latch.tail.w" = [2.0, 1.0]\n', "not below greatest"),
    ('[range]\n"latch.tail.nothing" = [1.0, 2.0]\n', "latch.tail.nothing"),
    ('[range]\n"latch.input_n.fingers" = [2.0, 8]\n', "whole bounds"),
    ('[range]\n"latch.tail.w" = [1.0, 2.0]\n[choice]\n"latch.input_n.fingers" = [4, 4.5]\n', "whole counts"),
    ('[range]\n"latch.tail.w" = [1.0, 2.0]\n[choice]\n"latch.tail.w" = [1.0, 2.0]\n', "given twice"),
    ('[range]\n"latch.tail.w" = [1.0, 2.0]\n[choice]\n"latch.tail.l" = [0.15]\n', "two or more"),
    ('[range]\n"latch.tail.w" = [1.0]\n', "least, greatest"),
    ('[topology]\n"latch.kind" = ["nmos", "pmos"]\n', "[topology]"),
    ('[range\n', "can't read"),
])
def test_garbled_space_is_refused(text, words, tmp_path):
    path = tmp_path / "space.toml"
    path.write_text(text)
    with pytest.raises(search.SearchError) as failure:
        search.load_space(path)
    assert words in str(failure.value)


def test_sizing_file_reads_back(tmp_path):
    data = search.load_space().sizing({variable.name: variable.least for variable in search.load_space().variables})
    path = tmp_path / "sizing.toml"
    path.write_text(search.sizing_file(data, "test"))
    assert sizing.load(path) == data


# study

def quick_evaluate(log):
    """A fast objective that records which trials it ran."""
    def evaluate(batch, study):
        results = {}
        with open(log, "a") as stream:
            for number, sizes in batch.items():
                stream.write(f"{number}\n")
                supply = 10 * sizes["latch.tail.w"] + sizes["switch.top.wn"]
                noise = 1.0 / sizes["capacitor.unit_w"]
                margins = {row.name: None for row in TABLE}
                margins["supply_current"] = 36.0 - supply
                attributes = {"sizes": sizes, "level": 2, "screen": "pass", "margins": margins,
                              "feasible": margins["supply_current"] >= 0,
                              "constraints": search.constraints(margins, TABLE, False)}
                results[number] = (attributes, [supply, noise])
        return results
    return evaluate


def worker(folder, number, trials, start):
    study_settings = settings(Path(folder), worker=number, batches=trials // 4, batch_size=4)
    space = search.load_space()
    study = search.open_study(study_settings)
    evaluate = quick_evaluate(Path(folder) / f"worker{number}.txt")

    # wait for the other worker and take a little time a batch, so that a loaded machine cannot let one
    # worker run the whole study before the other asks for its first batch
    def paced(batch, study):
        time.sleep(0.05)
        return evaluate(batch, study)

    start.wait(60)
    search.run_trials(study_settings, study, space, paced, say=lambda line: None)


def test_two_workers_share_one_journal(tmp_path):
    trials = 40
    context = multiprocessing.get_context("fork")
    start = context.Barrier(2)
    processes = [context.Process(target=worker, args=(str(tmp_path), number, trials, start)) for number in (0, 1)]
    for process in processes:
        process.start()
    for process in processes:
        process.join(300)
        assert process.exitcode == 0
    study = optuna.load_study(study_name="comparator-seed1",
                              storage=search.journal_storage(tmp_path / "study" / "journal.log"))
    runs = [int(line) for number in (0, 1) for line in (tmp_path / f"worker{number}.txt").read_text().split()]
    numbers = [trial.number for trial in study.trials]
    print(f"search: two workers ran {len(runs)} trials, the study holds {len(numbers)}", flush=True)
    assert sorted(runs) == sorted(numbers) == list(range(len(numbers)))
    assert len(numbers) >= trials
    assert all(trial.state == TrialState.COMPLETE for trial in study.trials)
    assert {trial.user_attrs["worker"] for trial in study.trials} == {"worker 0", "worker 1"}


def test_resumed_study_takes_up_its_running_trials(tmp_path):
    study_settings = settings(tmp_path, batches=2, batch_size=4)
    space = search.load_space()
    study = search.open_study(study_settings)
    log = tmp_path / "runs.txt"

    def interrupted(batch, study):
        raise KeyboardInterrupt

    with pytest.raises(KeyboardInterrupt):
        search.run_trials(study_settings, study, space, interrupted, say=lambda line: None)
    assert [trial.state for trial in study.trials] == [TrialState.RUNNING] * 4
    search.run_trials(study_settings, search.open_study(study_settings), space, quick_evaluate(log), say=print)
    study = search.open_study(study_settings)
    assert [trial.state for trial in study.trials] == [TrialState.COMPLETE] * 8
    assert [int(line) for line in log.read_text().split()] == list(range(8))


def test_study_with_other_settings_is_refused(tmp_path):
    search.open_study(settings(tmp_path))
    with pytest.raises(search.SearchError, match="holds a study"):
        search.open_study(settings(tmp_path, batch_size=6))


def test_same_seed_draws_the_same_trials(tmp_path):
    drawn = []
    for name in ("first", "second"):
        study_settings = settings(tmp_path / name, batches=2, batch_size=4)
        study = search.open_study(study_settings)
        search.run_trials(study_settings, study, search.load_space(), quick_evaluate(tmp_path / f"{name}.txt"),
                          say=lambda line: None)
        drawn.append([trial.params for trial in study.trials])
    assert drawn[0] == drawn[1]


def small_study(tmp_path, run=None, hand=HAND):
    study_settings = settings(tmp_path, batches=2, batch_size=6)
    space = search.load_space()
    searcher = search.Search(study_settings, space, hand, WIRING, simulate=run or fake_batch())
    study = search.open_study(study_settings)
    search.run_trials(study_settings, study, space, searcher.evaluate, say=print)
    return study_settings, study, searcher


def test_every_trial_is_in_the_csv_and_summary(tmp_path):
    study_settings, study, searcher = small_study(tmp_path)
    search.record_run(study, study_settings, "abc1234")
    entries = search.write_reports(study_settings, study, searcher.table, searcher.space.base)
    with open(study_settings.csv_path) as stream:
        lines = list(csv.DictReader(stream))
    assert [int(line["trial"]) for line in lines] == list(range(12))
    for name in ("level", "reason", "feasible", "latch.input_n.w", "latch.input_p.w", "margin_noise",
                 "margin_supply_current", "level1_noise_mv@ss_hot", "level2_supply_current_ua@tt", "level2_cpu_s"):
        assert name in lines[0], name
    assert {line["screen"] for line in lines} <= {"pass", "reject"}
    text = study_settings.summary_path.read_text()
    assert "Generated by `auric search --seed 1 (test)` at commit abc1234" in text
    assert "false-reject rate" in text
    assert len(entries) == 12


def test_failed_simulation_is_never_feasible(tmp_path):
    failures = {(f"t{number}", "decision", "tt"): "measure decision_time_ns failed" for number in range(12)}
    _, study, _ = small_study(tmp_path, run=fake_batch(failures=failures))
    simulated = [trial for trial in study.trials if trial.user_attrs["level"] == 2]
    assert simulated
    for trial in simulated:
        assert trial.user_attrs["reason"] == "level 2: decision at tt: measure decision_time_ns failed"
        assert not trial.user_attrs["feasible"]
        assert trial.constraints["failed"] == 1.0


def test_failed_hand_model_fails_the_trial(tmp_path):
    _, study, _ = small_study(tmp_path, hand=FailingHand("error"))
    assert all(trial.state == TrialState.FAIL for trial in study.trials)
    assert all("EquationError" in trial.user_attrs["reason"] for trial in study.trials)


def test_every_fifth_reject_goes_on(tmp_path):
    _, study, _ = small_study(tmp_path)
    rejects = [trial for trial in study.trials if trial.user_attrs.get("screen") == "reject"]
    sent = [trial.user_attrs["sent_on"] for trial in rejects]
    assert sent == [(index + 1) % search.REJECT_SHARE == 0 for index in range(len(rejects))]
    assert all(trial.user_attrs["level"] == 2 for trial in rejects if trial.user_attrs["sent_on"])


# level 3 against the sign-off

def signoff_figures(path=ROOT / "runs" / "signoff-comparator.md"):
    """Figures of each row and corner in the sign-off report, None where it has no value."""
    figures, corners = {}, None
    for line in Path(path).read_text().splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if cells[:2] == ["Row", "Limit"] and "tt" in cells:
            corners = cells[2:-1]
            continue
        if corners and len(cells) == len(corners) + 3:
            for corner, text in zip(corners, cells[2:-1]):
                match = re.fullmatch(r"(-?[0-9.]+) \S+", text)
                figures[(cells[0], corner)] = float(match.group(1)) if match else None
    if not figures:
        raise AssertionError(f"no figure table in {path}")
    return figures


@pytest.fixture(scope="module")
def committed_layout(tmp_path_factory):
    for tool in ("signoff", "magic", "ngspice", "git"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    folder = tmp_path_factory.mktemp("layout")
    print(f"search: level 3 on the committed sizing at tt and ss_cold in {folder}", flush=True)
    level = search.LayoutLevel(("tt", "ss_cold"), benches=("decision", "power"), samples=0)
    outcome = level(sizing.load(), folder)
    print(f"search: level 3 gave {outcome.figures}, {outcome.runs} runs, {outcome.cpu_seconds:.0f} CPU s, "
          f"reason {outcome.reason}", flush=True)
    return outcome


@pytest.mark.parametrize("corner", ["tt", "ss_cold"])
def test_layout_level_reproduces_signoff_supply_current(committed_layout, corner):
    expected = signoff_figures()[("supply_current", corner)]
    measured = committed_layout.figures.get(f"supply_current_ua@{corner}")
    assert measured is not None, committed_layout.reason
    assert measured == pytest.approx(expected, rel=0.10)


def test_layout_level_reproduces_signoff_decision_time_tt(committed_layout):
    expected = signoff_figures()[("decision_time", "tt")]
    measured = committed_layout.figures.get("decision_time_ns@tt")
    assert measured is not None, committed_layout.reason
    assert measured == pytest.approx(expected, rel=0.10)


def test_layout_level_reproduces_signoff_decision_time_ss_cold(committed_layout):
    expected = signoff_figures()[("decision_time", "ss_cold")]
    measured = committed_layout.figures.get("decision_time_ns@ss_cold")
    assert measured is not None and expected is not None, (
        f"decision time at ss_cold: level 3 gave {measured}, the sign-off {expected}; {committed_layout.reason}")
    assert measured == pytest.approx(expected, rel=0.10)


@pytest.mark.parametrize("order", [1, -1])
def test_finalists_while_none_is_feasible_are_the_nearest_in_either_order(order):
    one = dict(entry(0, 30.0, 0.4, 2.0, feasible=False), margins={"noise": -0.1, "memory": -2.0}, reason="")
    two = dict(entry(1, 35.0, 0.5, 2.5, feasible=False), margins={"noise": -0.3, "memory": 0.5}, reason="")
    three = dict(entry(2, 20.0, 0.3, 1.5, feasible=False), margins={"noise": 0.1}, reason="level 2: time-out")
    assert [item["trial"] for item in search.nearest([one, two, three][::order], TABLE)] == [1, 0, 2]


def test_a_trial_already_laid_out_fills_the_finalists_of_a_resumed_study(tmp_path, monkeypatch):
    study_settings, study, searcher = small_study(tmp_path)
    laid = dict(entry(3, 40.0, 0.9, 2.0, feasible=False, level=3), margins={"noise": -0.4}, reason="")
    waiting = dict(entry(5, 35.0, 0.8, 2.5, feasible=False), margins={"noise": -0.1}, reason="")
    monkeypatch.setattr(search, "trial_entries", lambda study: [waiting, laid])
    monkeypatch.setattr(searcher.settings, "finalists", 1)
    assert [item["trial"] for item in searcher.finalists(study)] == [3]


# baseline and benchmark

def recording_batch(supply=25.0):
    """A stand-in for simulate.simulate_batch that records each call and whether its candidates carry wiring."""
    calls = []

    def run(bench, candidates, corner, folder, workers, timeout):
        wired = {"wiring" in data for data in candidates.values()}
        assert len(wired) == 1, "a batch mixes wired and plain candidates"
        calls.append({"bench": bench, "corner": corner, "labels": sorted(candidates), "wired": wired.pop(),
                      "folder": Path(folder)})
        printed = {"threshold": {"upper_error_mv": 4.0, "lower_error_mv": -2.0},
                   "decision": {"decision_time_ns": 0.9}, "power": {"supply_current_ua": supply}}[bench]
        outcomes = [simulate.Outcome(label, figures=dict(printed)) for label in candidates]
        return simulate.Batch(outcomes, [simulate.Process("", 0, 1.5, False, Path(folder) / "batch1.log")])

    run.calls = calls
    return run


class FakeLayout:
    """A stand-in for level 3 that gives the same figures, runs and CPU seconds for every finalist."""

    def __init__(self, figures, reason=None, runs=7, cpu=100.0):
        self.figures, self.reason, self.runs, self.cpu = figures, reason, runs, cpu
        self.folders = []

    def __call__(self, data, folder):
        self.folders.append(Path(folder))
        return search.Layout(dict(self.figures), self.reason, self.runs, self.cpu, Path(folder))


def refuse(*args, **kwargs):
    raise AssertionError("the baseline called a level it does not have")


def test_baseline_never_calls_the_hand_model_nor_adds_wiring(tmp_path, monkeypatch):
    monkeypatch.setattr(search, "hand_level", refuse)
    monkeypatch.setattr(search, "with_wiring", refuse)
    run = recording_batch()
    study_settings = settings(tmp_path, batches=2, batch_size=6, finalists=1, baseline=True)
    entries = search.run_baseline(study_settings, search.load_space(), FakeLayout(inside()), "abc1234", run=run,
                                  say=print)
    print(f"search: the baseline ran {len(run.calls)} batches, none with wiring", flush=True)
    assert len(entries) == 12 and all(entry["level"] >= 2 for entry in entries)
    assert run.calls and not any(call["wired"] for call in run.calls)
    assert all(not entry["figures"][1] and entry["cost"][1] == (0, 0.0) for entry in entries)
    study = optuna.load_study(study_name="comparator-baseline-seed1", storage=search.journal_storage(
        study_settings.journal))
    assert len(study.directions) == 1
    assert "Plain TPE baseline" in study_settings.summary_path.read_text()


@pytest.mark.parametrize("order", [1, -1])
def test_baseline_finalist_has_the_least_supply_current_in_either_order(order, tmp_path, monkeypatch):
    low = dict(entry(0, 31.0, 0.0, 2.0), reason="", objectives=[31.0])
    high = dict(entry(1, 33.0, 0.0, 1.0), reason="", objectives=[33.0])
    monkeypatch.setattr(search, "trial_entries", lambda study: [low, high][::order])
    baseline = search.Baseline(settings(tmp_path, finalists=1, baseline=True), search.load_space())
    assert [item["trial"] for item in baseline.finalists(None)] == [0]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_supply_current_is_the_greatest_in_either_order(order):
    pairs = [("supply_current_ua@tt", 30.0), ("supply_current_ua@ff_hot", 33.0), ("noise_mv@tt", 40.0)][::order]
    assert search.worst_supply(dict(pairs)) == 33.0
    assert search.worst_supply({"noise_mv@tt": 0.4}) is None


def run_benchmark(tmp_path, figures, noise=True):
    run = recording_batch()
    layout = FakeLayout(figures)
    study_settings = settings(tmp_path, batches=2, batch_size=6, finalists=1, noise=noise,
                              command="auric search --benchmark --seed 1 (test)")
    path = tmp_path / "search-benchmark.md"
    results = search.benchmark(study_settings, search.load_space(), HAND, WIRING, layout, "abc1234", path, run=run,
                               say=print)
    return results, run, layout, path.read_text()


def test_benchmark_counts_simulations_and_cpu_seconds_per_level(tmp_path):
    results, run, layout, text = run_benchmark(tmp_path, inside())
    assert [result.name for result in results] == ["search", "baseline"]
    for result in results:
        calls = [call for call in run.calls if call["folder"].is_relative_to(result.settings.folder)]
        counts = search.spent(result.entries)
        print(f"search: {result.name} made {len(calls)} batch calls, counted {counts}", flush=True)
        assert calls and all(call["wired"] is (result.name == "search") for call in calls)
        assert counts[2]["runs"] == pytest.approx(sum(len(call["labels"]) for call in calls))
        assert counts[2]["cpu"] == pytest.approx(1.5 * len(calls))
        assert counts[3] == {"trials": 1, "runs": 7, "cpu": 100.0}
        lines = [line for line in text.splitlines() if line.startswith(f"| {result.name.capitalize()} | 2, ")]
        assert lines == [f"| {result.name.capitalize()} | {search.LEVEL_NAMES[result.name][2]} | "
                         f"{counts[2]['trials']} | {counts[2]['runs']:.0f} simulations | {counts[2]['cpu']:.1f} |"]
    search_counts, baseline_counts = (search.spent(result.entries) for result in results)
    assert search_counts[1]["trials"] == 12 and search_counts[1]["runs"] == 12 * len(CORNERS)
    assert baseline_counts[1] == {"trials": 0, "runs": 0, "cpu": 0.0} and baseline_counts[2]["trials"] == 12
    assert text.startswith("Generated by `auric search --benchmark --seed 1 (test)` at commit abc1234")
    assert len(layout.folders) == 2


def test_benchmark_with_a_pass_in_each_method_gives_the_ratio(tmp_path):
    results, _, _, text = run_benchmark(tmp_path, inside())
    for result in results:
        laid = [item for item in result.entries if item["level"] == 3]
        found = search.first_pass(result.entries, TABLE)
        assert found is not None and found["trial"] == laid[0]["trial"]
        upto = search.spent(result.entries, found["trial"])
        assert upto[1]["trials"] == (found["trial"] + 1 if result.name == "search" else 0)
        assert f"| trial {found['trial']} | {found['trial'] + 1} |" in text
    assert "times the simulations" in text and "against a goal of ten" in text


def test_report_says_no_candidate_passed(tmp_path):
    figures = inside()
    figures["supply_current_ua@ss_hot"] = 45.0
    _, _, _, text = run_benchmark(tmp_path, figures)
    print(text.split("## Result")[1].split("##")[0], flush=True)
    assert "No candidate passed level 3 in either method within 12 trials, so no ratio" in text
    assert "times the" not in text
    assert "supply_current by 5 uA" in text


def test_baseline_without_the_noise_bench_can_not_pass(tmp_path):
    figures = {name: value for name, value in inside().items() if not name.startswith("noise_mv")}
    results, _, _, text = run_benchmark(tmp_path, figures, noise=False)
    baseline = results[1]
    laid = [item for item in baseline.entries if item["level"] == 3]
    assert laid and laid[0]["feasible"] and search.unjudged(laid[0], TABLE) == ["noise"]
    assert search.first_pass(baseline.entries, TABLE) is None
    assert "no baseline candidate can pass level 3 in this run" in text
    assert "| Baseline | 12 | 12 | 1 | none |" in text


def benchmark_entry(number, level=2, margins=None, cost3=(0, 0.0), reason=""):
    margins = {row.name: 1.0 for row in TABLE} if margins is None else margins
    return {"trial": number, "state": "complete", "level": level, "screen": "", "sent_on": False,
            "feasible": not reason and search.feasible(margins), "reason": reason,
            "sizes": {"latch.tail.w": 1.0 + number}, "figures": {1: {}, 2: {}}, "margins": margins,
            "objectives": [30.0], "cost": {1: (5, 0.01), 2: (9, 70.0), 3: cost3}, "feasible2": False}


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("passing, first", [((7,), 7), ((3, 7), 3)])
def test_first_pass_is_counted_at_its_trial_in_either_order(order, passing, first):
    missed = {row.name: 1.0 for row in TABLE} | {"supply_current": -2.0}
    entries = [benchmark_entry(number) for number in range(10) if number not in (3, 7)]
    entries += [benchmark_entry(number, 3, None if number in passing else missed, (200, 3000.0)) for number in (3, 7)]
    found = search.first_pass(entries[::order], TABLE)
    upto = search.spent(entries[::order], found["trial"])
    print(f"search: first pass at trial {found['trial']}, {search.cost_text(upto)}", flush=True)
    assert found["trial"] == first
    layouts = len([number for number in (3, 7) if number <= first])
    assert search.simulations(upto) == (first + 1) * 9 + layouts * 200
    assert search.cpu_seconds(upto) == pytest.approx((first + 1) * 70.01 + layouts * 3000.0)


@pytest.mark.parametrize("margin, expected", [(0.0, True), (-1e-9, False), (None, False), (float("nan"), False)])
def test_pass_at_level_3_needs_every_row_met_and_judged(margin, expected):
    margins = {row.name: 1.0 for row in TABLE} | {"noise": margin}
    item = benchmark_entry(0, 3, margins)
    item["feasible"] = margin is None or margin >= 0
    assert search.passed(item, TABLE) is expected
    assert not search.passed(benchmark_entry(0, 2), TABLE)
    assert not search.passed(benchmark_entry(0, 3, reason="level 3: extract exited with 1"), TABLE)


@pytest.mark.parametrize("cost", [(-1, 2.0), (3, float("nan")), (3, "lots"), (None, 1.0)])
def test_garbled_cost_stops_the_benchmark(cost):
    item = benchmark_entry(4)
    item["cost"][2] = cost
    with pytest.raises(search.SearchError, match="trial 4 has a level-2 cost"):
        search.spent([benchmark_entry(0), item])


def level2_figures(supply):
    figures = {}
    for corner in search.SIMULATED_CORNERS:
        figures.update({f"upper_mean_mv@{corner}": 4.0, f"upper_nominal_mv@{corner}": 4.0,
                        f"lower_mean_mv@{corner}": -2.0, f"lower_nominal_mv@{corner}": -2.0,
                        f"decision_time_ns@{corner}": 0.9, f"supply_current_ua@{corner}": 20.0})
    figures["supply_current_ua@ff_hot"] = supply
    return figures


def sent_on(number, supply, reason=""):
    item = benchmark_entry(number, margins={"noise": -0.5})
    item.update(screen="reject", sent_on=True, reason=reason, feasible=False)
    item["figures"][2] = level2_figures(supply)
    return item


@pytest.mark.parametrize("step, rate", [(-1e-6, "1 in 2 (50 %)"), (1e-6, "0 in 2 (0 %)")])
def test_false_reject_rate_just_past_the_supply_guard_band(step, rate):
    edge = 40.0 * (1 - search.SUPPLY_MARGIN)
    entries = [sent_on(0, edge + step), sent_on(1, 50.0), benchmark_entry(2)]
    verdicts = search.screened(entries, TABLE)
    print(f"search: sent-on rejects at level 2: {[text for _, _, text in verdicts]}", flush=True)
    assert [met for _, met, _ in verdicts] == [step < 0, False]
    runs = [search.MethodRun("search", settings(Path("/tmp")), entries, 1.0),
            search.MethodRun("baseline", settings(Path("/tmp"), baseline=True), [benchmark_entry(0)], 1.0)]
    text = search.benchmark_report("auric search --benchmark (test)", "abc1234", settings(Path("/tmp")), runs, TABLE)
    assert f"false-reject rate of level 1 is therefore {rate}" in text


def test_sent_on_reject_that_failed_at_level_2_is_no_false_reject():
    verdicts = search.screened([sent_on(0, 20.0, reason="level 2: decision at ss_cold: measure upper_plus failed")],
                               TABLE)
    assert verdicts[0][1] is None and "measure upper_plus failed" in verdicts[0][2]


def test_sent_on_reject_without_a_level_2_figure_stops_the_report():
    item = sent_on(5, 20.0)
    del item["figures"][2]["decision_time_ns@tt"], item["figures"][2]["decision_time_ns@ss_cold"]
    del item["figures"][2]["decision_time_ns@ff_hot"]
    with pytest.raises(search.SearchError, match="trial 5 has no level-2 figure for decision_time"):
        search.screened([item], TABLE)


def test_baseline_and_benchmark_are_modes_apart():
    with pytest.raises(SystemExit):
        search.main(["--baseline", "--benchmark", "--seed", "1"])


@pytest.mark.parametrize("order", [1, -1])
def test_failures_are_counted_by_reason_most_first(order):
    ss_cold = "level 2: decision at ss_cold: measure upper_plus failed"
    entries = [benchmark_entry(0, reason=ss_cold), benchmark_entry(1, reason="level 2: power at tt: time-out"),
               benchmark_entry(2, reason=ss_cold), benchmark_entry(3)]
    assert search.failures(entries[::order]) == [(ss_cold, 2), ("level 2: power at tt: time-out", 1)]


def test_report_lists_the_failures_of_each_method():
    ss_cold = "level 2: decision at ss_cold: measure upper_plus failed"
    runs = [search.MethodRun("search", settings(Path("/tmp")), [benchmark_entry(0, reason=ss_cold)], 1.0),
            search.MethodRun("baseline", settings(Path("/tmp"), baseline=True),
                             [benchmark_entry(0, reason=ss_cold), benchmark_entry(1, reason=ss_cold)], 1.0)]
    text = search.benchmark_report("auric search --benchmark (test)", "abc1234", settings(Path("/tmp")), runs, TABLE)
    assert f"| Search | {ss_cold} | 1 |" in text and f"| Baseline | {ss_cold} | 2 |" in text
    assert "No candidate passed level 3 in either method" in text


def test_false_reject_rate_is_not_measured_when_level_2_decided_none():
    failed = "level 2: decision at ss_cold: measure upper_plus failed"
    entries = [sent_on(0, 20.0, reason=failed), sent_on(1, 20.0, reason=failed)]
    runs = [search.MethodRun("search", settings(Path("/tmp")), entries, 1.0),
            search.MethodRun("baseline", settings(Path("/tmp"), baseline=True), [benchmark_entry(0)], 1.0)]
    text = search.benchmark_report("auric search --benchmark (test)", "abc1234", settings(Path("/tmp")), runs, TABLE)
    assert "Level 2 decided none of them, so the false-reject rate of level 1 was not measured" in text
    assert "false-reject rate of level 1 is therefore" not in text


class SizedHand:
    ERROR = dict(HAND.ERROR, area_um2=0.0)

    def __init__(self, area):
        self.area = area

    def predict(self, data, corner):
        return dict(HAND.predict(data, corner), area_um2=self.area)


@pytest.mark.parametrize("area, met", [(2499.0, True), (2501.0, False)])
def test_hand_area_just_past_its_limit_misses_the_area_row(area, met):
    hand = SizedHand(area)
    figures, reason = search.hand_level(hand, search.load_space().base, ["tt"])
    assert reason is None
    margins, _ = search.judge(*search.evidence({1: (figures, search.hand_slack(hand))}), TABLE)
    assert (margins["area"] >= 0) == met
