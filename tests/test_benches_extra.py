"""Kickback, range and load benches"""

import math
import re
import subprocess

import numpy as np
import pytest

from auric import ROOT, netlist, pdk, sizing

CELL = ROOT / "designs" / "comparator" / "comparator.spice"
PINS = ["inp", "inn", "refp", "refn", "vcm"]
RESULT = re.compile(r"^\s*(\w+)\s*=\s*(\S+)")

# MIM density and edge growth, from parameters_cap_nom.spice of the kit
MIM_AREA_FF_UM2 = 2.0
MIM_GROWTH_UM = 0.15

# oxide and overlap of the low-Vt switches, from models_fet.spice of the kit
COX_N_FF_UM2 = 3.9 * 8.854e-3 / 4.148e-3
COX_P_FF_UM2 = 3.9 * 8.854e-3 / 4.23e-3
OVERLAP_N_FF_UM = 0.239
OVERLAP_P_FF_UM = 0.02


def rendered(name):
    return netlist.bench(netlist.TEMPLATES / f"bench_{name}.sp.j2")[1]


def run(deck, folder, cell_text=None, models=True, raw=None):
    folder.mkdir(parents=True, exist_ok=True)
    title, body = deck.split("\n", 1)
    lines = [title, ".param vdd=1.8", ".temp 27"]
    if models:
        lines.append(f".lib {pdk.models()} tt")
    if cell_text is not None:
        (folder / "cell.spice").write_text(cell_text)
        lines.append(".include cell.spice")
    (folder / "deck.sp").write_text("\n".join(lines) + "\n" + body)
    pdk.write_spiceinit(folder)
    command = ["ngspice", "-b", "deck.sp"] + (["-r", raw] if raw else [])
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        match = RESULT.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                figures[match.group(1)] = None
    return done.returncode, figures


def figure(figures, name):
    value = figures.get(name)
    assert value is not None, f"{name} was not measured"
    return value


def measured(figures, name):
    """One measured, finite figure; a missing one fails the test with no AssertionError, so no listed miss hides it."""
    value = figures.get(name)
    if value is None or not math.isfinite(value):
        pytest.fail(f"{name} was not measured: {value}")
    return value


def without_cells(deck):
    kept = [line for line in deck.splitlines() if not line.startswith("x")]
    assert len(kept) < len(deck.splitlines())
    return "\n".join(kept) + "\n"


def before_end(deck, extra):
    assert deck.rstrip().endswith(".end")
    return deck.rstrip()[: -len(".end")] + extra + "\n.end\n"


def edited(text, old, new):
    assert old in text, f"{old!r} is not in the text"
    return text.replace(old, new)


def read_raw(path):
    data = path.read_bytes()
    marker = data.index(b"Binary:\n")
    header = data[:marker].decode().splitlines()
    count = int(next(line for line in header if line.startswith("No. Variables")).split(":")[1])
    points = int(next(line for line in header if line.startswith("No. Points")).split(":")[1])
    first = header.index("Variables:") + 1
    names = [header[first + index].split()[1] for index in range(count)]
    values = np.frombuffer(data[marker + 8 :], dtype="<f8", count=count * points)
    values = values.reshape(points, count)
    return {name: values[:, index] for index, name in enumerate(names)}


def bump(name, node, start_ns, microamps):
    # push current into one pin node, which moves it by microamps mV across its 1 kOhm
    times = [start_ns, start_ns + 0.1, start_ns + 0.5, start_ns + 0.6]
    return (
        f"\n{name} 0 {node} pwl(0 0 {times[0]}n 0 {times[1]}n {microamps}u "
        f"{times[2]}n {microamps}u {times[3]}n 0)"
    )


def hand_input_capacitance_ff():
    size = sizing.load()
    cap = size["capacitor"]
    area = (cap["unit_w"] + MIM_GROWTH_UM) * (cap["unit_l"] + MIM_GROWTH_UM)
    sampling_cap = MIM_AREA_FF_UM2 * area * cap["ci_units"]

    sample = size["switch"]["input"]
    channel = COX_N_FF_UM2 * sample["wn"] * sample["ln"] + COX_P_FF_UM2 * sample["wp"] * sample["lp"]
    overlap_on = 2 * (OVERLAP_N_FF_UM * sample["wn"] + OVERLAP_P_FF_UM * sample["wp"])

    # shorts and anchors are off while sampling and touch the bottom plate with one side
    overlap_off = sum(
        OVERLAP_N_FF_UM * size["switch"][group]["wn"] + OVERLAP_P_FF_UM * size["switch"][group]["wp"]
        for group in ("input_short", "anchor")
    )
    return sampling_cap + channel + overlap_on + overlap_off


# committed decks

@pytest.mark.parametrize("name", ["kickback", "range", "load"])
def test_committed_deck_matches_template(name):
    print(f"{name}: comparing benches/{name}.sp with its template")
    assert (ROOT / "benches" / f"{name}.sp").read_text() == rendered(name)


# kickback measure on ideal pins

@pytest.mark.parametrize("first, second", [(20, 12), (12, 20)])
def test_kickback_takes_largest_of_cycles_and_pins(tmp_path, first, second):
    deck = without_cells(rendered("kickback"))
    deck = before_end(deck, bump("iea", "a_inp", 28.0, first) + bump("ieb", "b_vcm", 60.0, second))
    code, figures = run(deck, tmp_path, models=False)
    print(f"kickback: bumps of {first} and {second} mV read {figures.get('kickback_mv')} mV")
    assert code == 0
    assert figure(figures, "kickback_mv") == pytest.approx(max(first, second), rel=1e-3)


def test_kickback_window_ends_at_clk1a_fall(tmp_path):
    deck = without_cells(rendered("kickback"))
    deck = before_end(deck, bump("iea", "a_refp", 35.0, 30) + bump("ieb", "b_refn", 64.0, 7))
    code, figures = run(deck, tmp_path, models=False)
    print(f"kickback: 30 mV between windows and 7 mV before the last clk1a fall read {figures.get('kickback_mv')} mV")
    assert code == 0
    assert figure(figures, "kickback_mv") == pytest.approx(7, rel=1e-3)


def test_kickback_without_cell_gives_no_figure(tmp_path):
    code, figures = run(rendered("kickback"), tmp_path, models=False)
    print(f"kickback without the cell: exit {code}")
    assert code != 0 or figures.get("kickback_mv") is None


# kickback on the schematic at tt

def test_kickback_agrees_with_waveforms(tmp_path):
    code, figures = run(rendered("kickback"), tmp_path / "measure", CELL.read_text())
    assert code == 0
    measured = figure(figures, "kickback_mv")

    # write the waveforms in a second run because ngspice skips .meas when -r is given
    code, _ = run(rendered("kickback"), tmp_path / "waves", CELL.read_text(), raw="kickback.raw")
    assert code == 0
    waves = read_raw(tmp_path / "waves" / "kickback.raw")
    time_ns = waves["time"] * 1e9
    period = netlist.BENCH["period_ns"]
    window = np.zeros_like(time_ns, dtype=bool)
    for cycle in range(2, 6):
        start = cycle * period + netlist.CLOCK["clkl"]["rise"]
        end = (cycle + 1) * period + netlist.CLOCK["clk1a"]["fall"] + netlist.BENCH["edge_ns"]
        window |= (time_ns >= start) & (time_ns <= end)
    largest = max(np.abs(waves[f"v(a_{pin})"] - waves[f"v(b_{pin})"])[window].max() for pin in PINS)

    print(f"kickback at tt: deck {measured:.3f} mV, waveforms {largest * 1e3:.3f} mV")
    assert measured == pytest.approx(largest * 1e3, rel=0.01)


def test_kickback_step_resolves_the_peak(tmp_path):
    # the deck's step against half of it; on this schematic at tt a 50 ps step read 3.44 mV,
    # 25 ps 3.77 mV, 20 ps 3.67 mV, 10 ps 3.76 mV and 5 ps 3.70 mV
    step = netlist.MAX_STEP_PS["kickback"]
    figures = {}
    for label, step_ps in [("deck", step), ("half", step / 2)]:
        deck = netlist.render("bench_kickback.sp.j2", name="kickback",
                              bench=dict(netlist.BENCH, max_step_ps=step_ps), clock=netlist.CLOCK)
        code, result = run(deck, tmp_path / label, CELL.read_text())
        assert code == 0, f"ngspice exited with {code} at a {step_ps} ps step, see {tmp_path / label}"
        figures[label] = figure(result, "kickback_mv")
    assert f".tran {step}p " in rendered("kickback")
    print(f"kickback at tt: {figures['deck']:.3f} mV at {step} ps, {figures['half']:.3f} mV at {step / 2} ps")
    assert figures["deck"] == pytest.approx(figures["half"], rel=0.03)


def test_kickback_moves_with_unbalanced_latch(tmp_path):
    cell = CELL.read_text()
    unbalanced = re.sub(r"^(Xmcnp .*) w=1\.0 ", r"\1 w=4.0 ", cell, flags=re.M)
    if unbalanced == cell:
        pytest.fail("the cell has no Xmcnp of w=1.0 to widen")

    figures = {}
    for label, text in [("nominal", cell), ("unbalanced", unbalanced)]:
        code, figures[label] = run(rendered("kickback"), tmp_path / label, text)
        if code != 0:
            pytest.fail(f"ngspice exited with {code} on the {label} cell, see {tmp_path / label}")
    nominal = measured(figures["nominal"], "kickback_mv")
    moved = measured(figures["unbalanced"], "kickback_mv")
    print(f"kickback at tt: {nominal:.3f} mV balanced, {moved:.3f} mV with Xmcnp four times wider")
    assert abs(moved - nominal) > 1.0


# range count on ideal comparators

def ideal_comparators(upper_trip=0.2, middle_ns=None):
    lines = []
    for name, trip in [("upper", upper_trip), ("lower", -0.2)]:
        level = f"(v(inp)-v(inn) > {trip} ? v(vdd) : 0)"
        if middle_ns is not None and name == "upper":
            level = f"(time > {middle_ns}n && time < {middle_ns + 10}n ? 0.5*v(vdd) : {level})"
        lines.append(f"\nbq_{name} {name}_q 0 v={level}")
        lines.append(f"\nbqb_{name} {name}_qb 0 v=v(vdd)-v({name}_q)")
    return "".join(lines)


@pytest.mark.parametrize("trip, wrong", [(0.2, 0), (0.35, 1), (0.45, 2)])
def test_range_counts_ideal_decisions(tmp_path, trip, wrong):
    deck = before_end(without_cells(rendered("range")), ideal_comparators(trip))
    code, figures = run(deck, tmp_path, models=False)
    print(f"range: ideal upper trip at {trip} V, {figures.get('wrong_decisions')} wrong")
    assert code == 0
    assert figure(figures, "wrong_decisions") == wrong


def test_range_fails_on_unclean_level(tmp_path):
    deck = before_end(without_cells(rendered("range")), ideal_comparators(middle_ns=100))
    _, figures = run(deck, tmp_path, models=False)
    print(f"range: half-supply decision, figure {figures.get('wrong_decisions')}")
    assert figure(figures, "upper_8") == 0
    assert figures.get("upper_9") is None
    assert figures.get("wrong_decisions") is None


# range on the schematic at tt

def test_range_on_schematic(tmp_path):
    code, figures = run(rendered("range"), tmp_path, CELL.read_text())
    print(f"range at tt: {figures.get('wrong_decisions')} wrong")
    assert code == 0
    assert figure(figures, "wrong_decisions") == 0


def test_range_counts_every_swapped_decision(tmp_path):
    cell = edited(CELL.read_text(), "clkl q qb vdd vss", "clkl qb q vdd vss")
    code, figures = run(rendered("range"), tmp_path, cell)
    print(f"range at tt with q and qb swapped: {figures.get('wrong_decisions')} wrong")
    assert code == 0
    assert figure(figures, "wrong_decisions") == 32


def test_range_counts_planted_input(tmp_path):
    # play 0.1 V where the deck expects 0.3 V, so that only the upper cell decides wrong once
    deck = rendered("range")
    for old, new in [("1.0500", "0.9500"), ("0.7500", "0.8500")]:
        deck = edited(deck, f"30.1n {old}", f"30.1n {new}")
        deck = edited(deck, f"40.0n {old}", f"40.0n {new}")
    code, figures = run(deck, tmp_path, CELL.read_text())
    print(f"range at tt with one planted input: {figures.get('wrong_decisions')} wrong")
    assert code == 0
    assert figure(figures, "wrong_decisions") == 1


# load on ideal parts and on the schematic

@pytest.mark.parametrize("injected", [False, True])
def test_load_reads_plain_capacitor(tmp_path, injected):
    extra = "\ncplain inp 0 100f"
    if injected:
        # draw 6 fC in every sample phase, which the still cycle must cancel
        extra += "\niinject inp 0 pulse(0 10u 2n 0.1n 0.1n 0.5n 10n)"
    deck = before_end(without_cells(rendered("load")), extra)
    code, figures = run(deck, tmp_path, models=False)
    print(f"load: 100 fF capacitor, injection {injected}, read {figures.get('input_capacitance_ff')} fF")
    assert code == 0
    assert figure(figures, "input_capacitance_ff") == pytest.approx(100, rel=0.005)


def test_load_against_hand_value(tmp_path):
    code, figures = run(rendered("load"), tmp_path, CELL.read_text())
    assert code == 0
    measured = figure(figures, "input_capacitance_ff")
    hand = hand_input_capacitance_ff()
    print(f"load at tt: {measured:.1f} fF simulated, {hand:.1f} fF by hand")
    assert measured == pytest.approx(hand, rel=0.2)


def test_range_reads_each_decision_as_a_whole_number_before_counting():
    deck = rendered("range")
    counts = [line for line in deck.splitlines() if re.match(r"\.meas tran (upper|lower)_wrong ", line)]
    assert len(counts) == 2
    for line in counts:
        terms = line.split("param=", 1)[1].strip("'").split("+")
        assert terms and all(re.fullmatch(r"\((upper|lower)_\d+ > 0\.5 \? [01] : [01]\)", term) for term in terms), line
