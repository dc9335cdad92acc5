"""Mismatch estimate statistics and parsing."""

import math
import statistics
from concurrent.futures import ThreadPoolExecutor

import pytest

from auric import equations, mismatch, netlist, simulate, sizing


def sample(upper, lower):
    return {"upper_error_mv": upper, "lower_error_mv": lower}


def test_statistics_of_known_values():
    result = mismatch.statistics([sample(1.0, -2.0), sample(3.0, 2.0)])
    assert result["upper_error_mv"]["mean"] == pytest.approx(2.0)
    assert result["upper_error_mv"]["sigma"] == pytest.approx(math.sqrt(2.0))
    assert result["lower_error_mv"]["high"] == pytest.approx(3 * math.sqrt(8.0))


def test_spread_is_the_same_in_either_order():
    forward = mismatch.statistics([sample(-5.0, 1.0), sample(7.0, 1.5), sample(0.5, 0.2)])
    backward = mismatch.statistics([sample(0.5, 0.2), sample(7.0, 1.5), sample(-5.0, 1.0)])
    for name in mismatch.FIGURES:
        assert forward[name] == pytest.approx(backward[name])


def test_a_failed_sample_is_not_dropped():
    with pytest.raises(mismatch.MismatchError, match="not a number"):
        mismatch.statistics([sample(1.0, 1.0), sample(float("nan"), 1.0)])


def test_one_sample_is_not_enough():
    with pytest.raises(mismatch.MismatchError):
        mismatch.statistics([sample(1.0, 1.0)])


def test_parse_reads_both_figures():
    output = "upper_error_mv      =  -1.25e+00\nlower_error_mv = 2.5\n"
    assert mismatch.parse(output) == sample(-1.25, 2.5)


def test_parse_fails_on_missing_or_garbled_figure():
    with pytest.raises(mismatch.MismatchError, match="lower_error_mv"):
        mismatch.parse("upper_error_mv = 1.0\n")
    with pytest.raises(mismatch.MismatchError, match="does not parse"):
        mismatch.parse("upper_error_mv = failed\nlower_error_mv = 1.0\n")


def test_override_names_an_unknown_key():
    with pytest.raises(mismatch.MismatchError, match="latch.input_p.width"):
        mismatch.override(sizing.load(), ["latch.input_p.width=2"])


def test_override_is_checked():
    with pytest.raises(sizing.SizingError):
        mismatch.override(sizing.load(), ["latch.tail.w=0.1"])
    assert mismatch.override(sizing.load(), ["latch.tail.w=3"])["latch"]["tail"]["w"] == 3.0


def test_a_failed_batch_sample_fails_the_estimate(monkeypatch):
    outcomes = [simulate.Outcome("sample1", sample(1.0, -1.0)),
                simulate.Outcome("sample2", reason="measure upper_turned_up failed"),
                simulate.Outcome("sample3", sample(2.0, -2.0))]
    monkeypatch.setattr(simulate, "mismatch_batch", lambda *args: simulate.Batch(outcomes, []))
    with pytest.raises(mismatch.MismatchError, match="sample2 failed: measure upper_turned_up failed"):
        mismatch.estimate_batch(sizing.load(), "tt", 3, "unused", 1)
    del outcomes[1]
    result = mismatch.estimate_batch(sizing.load(), "tt", 2, "unused", 1)
    assert result["upper_error_mv"]["mean"] == pytest.approx(1.5)


def test_unknown_corner_fails():
    with pytest.raises(mismatch.MismatchError, match="hot_typical"):
        mismatch.header("hot_typical", 1)


# four fingers of the input pair, diode-connected at 10 uA, 40 pairs a deck
FINGERS = 4
PAIRS = 40


def pair_deck(side_lines):
    lines = ["* multi-finger pair matching", f".lib {simulate.models()} tt_mm", ".option seed=1", ".temp 27",
             "vdd vdd 0 1.8", "vvss vss 0 0"]
    for pair in range(PAIRS):
        for side in "ab":
            gate = f"g{pair}{side}"
            lines.append(f"i{pair}{side} vdd {gate} {10e-6 * FINGERS}")
            lines += side_lines(f"{pair}{side}", gate)
    lines += [".control", "op"] + [f"print v(g{pair}a)-v(g{pair}b)" for pair in range(PAIRS)]
    return "\n".join(lines + [".endc", ".end", ""])


def pair_sigma_mv(folder, side_lines):
    output = simulate.run(pair_deck(side_lines), folder)
    return 1000 * statistics.stdev(equations.parse_differences(output, PAIRS))


def rendered(name, gate, strip_mult=False):
    devices = netlist.environment().get_template("devices.j2").module
    line = str(devices.nfet(name, gate, gate, "vss", "nfet_01v8_lvt", 2.0, 0.3, FINGERS))
    return [line.replace(f" mult={FINGERS}", "") if strip_mult else line]


def separate(name, gate):
    return [f"X{name}f{k} {gate} {gate} vss vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.3" for k in range(FINGERS)]


def averages_like_fingers(sigma_mv, fingers_mv):
    return abs(sigma_mv / fingers_mv - 1) < 0.3


def test_rendered_multiple_matches_like_separate_fingers(tmp_path):
    forms = {"separate": separate, "template": rendered,
             "bare": lambda name, gate: rendered(name, gate, strip_mult=True)}
    with ThreadPoolExecutor(3) as pool:
        fingers, template, bare = pool.map(lambda name: pair_sigma_mv(tmp_path / name, forms[name]), forms)
    print(f"pair sigma: separate fingers {fingers:.2f} mV, template {template:.2f} mV, m alone {bare:.2f} mV")
    assert averages_like_fingers(template, fingers)
    assert not averages_like_fingers(bare, fingers)
