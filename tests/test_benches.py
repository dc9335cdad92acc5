"""Threshold, decision and power benches against a second method."""

import copy
import math
import shutil
import subprocess

import numpy as np
import pytest

from auric import ROOT, measure, netlist, pdk, sizing

VDD = 1.8
BENCHES = ["threshold", "decision", "power"]

# fixed-input sweep, one cell per input, each deciding once after the settling cycles
SWEEP = """\
* fixed-input sweep of the trip points
{% import "harness.j2" as harness with context %}
{{ harness.supplies() }}
{{ harness.clocks() }}
{% for name, nominal, offset in inputs %}
vdiff_{{ name }} {{ name }}_diff 0 {{ nominal + offset }}
e{{ name }}_inp {{ name }}_inp vcm {{ name }}_diff 0 0.5
e{{ name }}_inn {{ name }}_inn vcm {{ name }}_diff 0 -0.5
{% if nominal > 0 %}
{{ harness.cell(name, name ~ "_inp", name ~ "_inn") }}
{% else %}
{{ harness.cell(name, name ~ "_inp", name ~ "_inn", refp="refn", refn="refp") }}
{% endif %}
{% endfor %}
.tran 10p {{ end }}n 0 {{ bench.max_step_ps }}p
{% for name, _, _ in inputs %}
.meas tran {{ name }}_decision find v({{ name }}_q) at={{ end }}n
{% endfor %}
.end
"""


def render(name, bench=None):
    return netlist.render(f"bench_{name}.sp.j2", name=name, bench=bench or netlist.BENCH, clock=netlist.CLOCK)


def read_raw(path):
    lines = path.read_text().splitlines()
    count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
    first = lines.index("Variables:") + 1
    names = [lines[first + k].split()[1].lower() for k in range(count)]
    values = " ".join(lines[lines.index("Values:") + 1:]).split()
    if len(values) % (count + 1):
        pytest.fail(f"{path} holds a partial point")
    table = np.array(values, dtype=float).reshape(-1, count + 1)[:, 1:]
    return {name: table[:, k] for k, name in enumerate(names)}


def simulate(folder, text, cell=netlist.CELL_NETLIST, waves=()):
    """Run one deck at tt on the schematic; return its measures and the waveforms asked for."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    title, body = text.split("\n", 1)
    header = [title, f".lib {pdk.models()} tt", f".include {cell}", f".param vdd={VDD}", ".temp 27"]
    body = body.removesuffix(".end\n")
    # Write waveforms from a control block and run without -b, because batch mode skips the measures when -r is given.
    if waves:
        body += f".control\nset filetype=ascii\nrun\nwrite wave.raw {' '.join(waves)}\nquit\n.endc\n"
    (folder / "deck.sp").write_text("\n".join(header) + "\n" + body + ".end\n")
    pdk.write_spiceinit(folder)
    command = ["ngspice", "deck.sp"] if waves else ["ngspice", "-b", "deck.sp"]
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (folder / "ngspice.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        pytest.fail(f"ngspice exited with {done.returncode}, see {folder / 'ngspice.log'}")
    results = measure.read(done.stdout + "\n" + done.stderr)
    return results, read_raw(folder / "wave.raw") if waves else None


def measured(results, name):
    """One measured, finite figure; a missing one fails the test with no AssertionError, so no listed miss hides it."""
    try:
        value = measure.figure(results, name)
    except measure.MeasureError as error:
        pytest.fail(str(error))
    if not math.isfinite(value):
        pytest.fail(f"measure: {name} = {value} is not finite")
    return value


def crossing(time, values, level, start, stop, rising):
    """First crossing of level inside [start, stop], linearly interpolated, or None."""
    above = values >= level
    edges = np.flatnonzero(~above[:-1] & above[1:]) if rising else np.flatnonzero(above[:-1] & ~above[1:])
    for index in edges:
        fraction = (level - values[index]) / (values[index + 1] - values[index])
        moment = time[index] + fraction * (time[index + 1] - time[index])
        if start <= moment <= stop:
            return moment
    return None


def value_at(time, values, moment):
    return float(np.interp(moment, time, values))


@pytest.fixture(scope="module")
def offset_search(tmp_path_factory):
    # Raise refp by 10 mV so that each trip point moves 2.5 mV from nominal while the nominal stays.
    print("benches: threshold search with refp at 1.31 V")
    text = render("threshold").replace("vrefp refp 0 1.3\n", "vrefp refp 0 1.31\n")
    if "vrefp refp 0 1.31\n" not in text:
        pytest.fail("the threshold bench has no vrefp source at 1.3 V to raise")
    results, _ = simulate(tmp_path_factory.mktemp("search"), text)
    return results


def test_rendered_benches_are_current():
    print("benches: comparing benches/*.sp with their templates")
    for name in BENCHES:
        assert (ROOT / "benches" / f"{name}.sp").read_text() == render(name), f"benches/{name}.sp is stale"


def test_threshold_search_finds_hand_trip(offset_search):
    upper = measured(offset_search, "upper_error_mv")
    lower = measured(offset_search, "lower_error_mv")
    print(f"benches: trip errors {upper:.4f} mV and {lower:.4f} mV against 2.5 mV by hand")
    assert upper == pytest.approx(2.5, abs=0.1)
    assert lower == pytest.approx(-2.5, abs=0.1)


@pytest.fixture(scope="module")
def nominal_search(tmp_path_factory):
    print("benches: threshold search with refp at 1.3 V")
    results, _ = simulate(tmp_path_factory.mktemp("nominal"), render("threshold"))
    return results


def test_threshold_search_moves_with_the_reference(offset_search, nominal_search):
    # The cell's own offset is in both searches, so only the move is compared with the hand figure.
    moves = [measure.figure(offset_search, name) - measure.figure(nominal_search, name)
             for name in ("upper_error_mv", "lower_error_mv")]
    print(f"benches: trip points moved {moves[0]:.4f} mV and {moves[1]:.4f} mV against 2.5 mV by hand")
    assert moves[0] == pytest.approx(2.5, abs=0.1)
    assert moves[1] == pytest.approx(-2.5, abs=0.1)


@pytest.mark.parametrize("step_mv", [0.1, 1.0, 3.0])
def test_threshold_search_matches_fixed_inputs(offset_search, tmp_path, step_mv):
    trips = {
        "upper": 0.2 + measure.figure(offset_search, "upper_error_mv") / 1000,
        "lower": -0.2 + measure.figure(offset_search, "lower_error_mv") / 1000,
    }
    inputs = []
    for name, trip in trips.items():
        for label, offset in [("below", -step_mv / 1000), ("above", step_mv / 1000)]:
            inputs.append((f"{name}_{label}", trip, offset))
    bench = netlist.BENCH
    end = (bench["settle_cycles"] + 1) * bench["period_ns"]
    text = netlist.environment().from_string(SWEEP).render(
        bench=dict(bench, vrefp=1.31), clock=netlist.CLOCK, inputs=inputs, end=end
    )
    print(f"benches: fixed inputs {step_mv} mV either side of the search results")
    results, _ = simulate(tmp_path, text)
    for name in trips:
        below = measure.figure(results, f"{name}_below_decision")
        above = measure.figure(results, f"{name}_above_decision")
        print(f"benches: {name} q is {below:.3f} V below and {above:.3f} V above")
        assert below < VDD / 2 < above


def test_threshold_fails_outside_window(tmp_path):
    data = copy.deepcopy(sizing.load())
    data["capacitor"]["cr_units"] = data["capacitor"]["ci_units"] // 2
    cell = tmp_path / "half.spice"
    cell.write_text(netlist.cell(data))
    print("benches: threshold search on a cell with Cr:Ci = 1:2")
    results, _ = simulate(tmp_path, render("threshold"), cell=cell)
    for name in ["upper_error_mv", "lower_error_mv"]:
        assert name in results and results[name] is None, f"{name} = {results.get(name)}"


def test_decision_edges_match_waveform(tmp_path):
    print("benches: decision bench, delays read again from the waveform")
    outputs = [f"v({name}_{pin})" for name in ["upper", "lower"] for pin in ["q", "qb"]]
    results, waves = simulate(tmp_path, render("decision"), waves=["v(clkl)"] + outputs)
    time = waves["time"] * 1e9
    bench, clock = netlist.BENCH, netlist.CLOCK
    first = bench["settle_cycles"] + 14
    half = bench["period_ns"] / 2
    found = {}
    for label, cycle, rising in [("plus", first + 1, True), ("minus", first + 3, False)]:
        rise = cycle * bench["period_ns"] + clock["clkl"]["rise"]
        strobe = rise + bench["edge_ns"] / 2 + half
        edge = crossing(time, waves["v(clkl)"], VDD / 2, rise, rise + bench["edge_ns"], True)
        assert edge is not None
        for name in ["upper", "lower"]:
            q, qb = waves[f"v({name}_q)"], waves[f"v({name}_qb)"]
            q_edge = crossing(time, q, VDD / 2, rise, strobe, rising)
            qb_edge = crossing(time, qb, VDD / 2, rise, strobe, not rising)
            held = (value_at(time, q, strobe) > VDD / 2) == rising and (value_at(time, qb, strobe) > VDD / 2) != rising
            settled = q_edge is not None and qb_edge is not None and held
            delay = max(q_edge, qb_edge) - edge if settled else None
            measured = results.get(f"{name}_{label}_ns", "absent")
            print(f"benches: {name} {label}: waveform {delay}, measure {measured}")
            assert measured != "absent"
            assert (delay is None) == (measured is None)
            if delay is not None:
                assert measured == pytest.approx(delay, abs=0.002)
            found[f"{name}_{label}"] = delay
    if all(delay is not None for delay in found.values()):
        assert measure.figure(results, "decision_time_ns") == pytest.approx(max(found.values()), abs=0.002)
    else:
        assert results["decision_time_ns"] is None


def test_decision_fails_on_missing_edge(tmp_path):
    # Load q and qb with 5 pF so that no output crosses 50 % within half a period.
    print("benches: decision bench with 5 pF on q and qb")
    results, _ = simulate(tmp_path, render("decision", bench=dict(netlist.BENCH, load_ff=5000)))
    assert results.get("upper_plus", "absent") is None
    assert results["decision_time_ns"] is None


def test_power_matches_charge_integral(tmp_path):
    print("benches: power bench against the integral of the vdd current")
    results, waves = simulate(tmp_path, render("power"), waves=["i(vdd)"])
    figure = measure.figure(results, "supply_current_ua")
    bench = netlist.BENCH
    start = bench["settle_cycles"] * bench["period_ns"] * 1e-9
    stop = start + 16 * bench["period_ns"] * 1e-9
    time, current = waves["time"], -waves["i(vdd)"]
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    charge = np.trapezoid(np.interp(grid, time, current), grid)
    average = charge / (stop - start) * 1e6
    print(f"benches: {figure:.3f} uA measured, {average:.3f} uA from {charge * 1e15:.1f} fC")
    assert figure > 0
    assert figure == pytest.approx(average, rel=0.002)
