"""Wiring capacitance fit."""

import dataclasses
import math
import shutil
import tomllib
from pathlib import Path

import numpy as np
import pytest

from auric import ROOT, sizing, wiring

CASES = Path(__file__).parent / "cases"
SYNTHETIC = CASES / "wiring_synthetic.toml"
SMALL_FIT = CASES / "wiring_small_fit.toml"
CHOICE = {"xp": ("input_row", "second_inverter"), "s2": ("short_switch", "second_inverter")}

# a sizing with round numbers, only the groups that the two nets of the small fit read
POINT = {
    "capacitor": {"unit_w": 3.0, "ci_units": 4, "cr_units": 1},
    "latch": {"input_n": {"l": 0.15, "fingers": 4}},
    "switch": {group: {"wn": wn, "wp": wp} for group, wn, wp in [
        ("input", 5.0, 5.0), ("reference", 1.0, 1.0), ("top", 5.0, 5.0), ("input_short", 7.5, 7.5),
        ("reference_short", 1.2, 1.2), ("anchor", 2.0, 2.0)]},
}


def synthetic():
    table = wiring.read(SYNTHETIC)
    return wiring.read_samples(table, SYNTHETIC)


def test_fit_recovers_known_coefficients():
    fits = wiring.fit_table(synthetic(), CHOICE)
    xp = fits["xp"]
    print(f"wiring: xp a {xp.intercept_ff:.6f} fF, slopes {xp.slopes}, largest error {xp.largest_error:.2e}")
    assert xp.intercept_ff == pytest.approx(5.0)
    assert xp.slopes == pytest.approx((0.5, 2.0))
    assert xp.largest_error < 1e-9
    assert not xp.clamped
    assert [bound for pair in xp.domain for bound in pair] == pytest.approx([6.0, 18.0, 1.0, 4.0])


def test_negative_slope_is_held_at_zero_and_the_rest_refitted():
    samples = [sample for sample in synthetic() if sample.good]
    s2 = wiring.fit_table(synthetic(), CHOICE)["s2"]
    print(f"wiring: s2 a {s2.intercept_ff:.4f} fF, slopes {s2.slopes}, held {s2.clamped}")
    assert list(s2.clamped) == ["second_inverter"]
    assert s2.clamped["second_inverter"] == pytest.approx(-0.5)
    assert s2.slopes[1] == 0.0

    # the remaining line is the least-squares line on the short switch alone
    short = [max(s.sizes["switch.input_short.wn"], s.sizes["switch.input_short.wp"]) for s in samples]
    slope, intercept = np.polyfit(short, [s.wiring["s2"] for s in samples], 1)
    assert s2.slopes[0] == pytest.approx(slope)
    assert s2.intercept_ff == pytest.approx(intercept)
    assert s2.largest_error > 0.01


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_worst_sizing_in_either_order(order):
    samples = [sample for sample in synthetic() if sample.good]
    samples[2] = dataclasses.replace(samples[2], wiring={**samples[2].wiring, "xp": 19.0})
    if order == "reversed":
        samples.reverse()
    fit = wiring.fit_table(samples, {"xp": CHOICE["xp"]})["xp"]
    print(f"wiring: {order}, worst {fit.worst} at {100 * fit.largest_error:.1f} %")
    assert fit.worst == "c"


def test_six_good_sizings_fit_and_five_fail():
    samples = synthetic()
    six = [dataclasses.replace(s, reason="made-up failure") if s.name == "g" else s for s in samples]
    assert sum(s.good for s in six) == 6
    wiring.fit_table(six, CHOICE)

    five = [dataclasses.replace(s, reason="made-up failure") if s.name == "f" else s for s in six]
    with pytest.raises(wiring.WiringError, match="5 good sizings of 8"):
        wiring.fit_table(five, CHOICE)


def test_constant_feature_is_refused():
    samples = [dataclasses.replace(s, sizes={**s.sizes, "latch.input_n.fingers": 4}) for s in synthetic()]
    with pytest.raises(wiring.WiringError, match="do not vary"):
        wiring.fit_table(samples, {"xp": CHOICE["xp"]})


def test_capacitance_by_hand():
    fit = wiring.load(SMALL_FIT)

    # xp: 5 + 1.5 sqrt(10) 3.0 + 0.4 (2 4 + 2)(0.15 + 0.85) = 5 + 14.2302 + 4.0
    assert fit.capacitance("xp", POINT) == pytest.approx(23.2302e-15, rel=1e-5)

    # s1: fingers 2 2 + 1 2 + 2 2 + 3 + 1 + 1 4 = 18, gates 2 5 + 2 1 + 4 2 = 20, so 3 + 4.5 + 1.0
    assert fit.capacitance("s1", POINT) == pytest.approx(8.5e-15)
    assert fit.error("s1") == 0.04
    assert fit.nets == ("xp", "s1")
    print("wiring: xp", fit.capacitance("xp", POINT), "F, s1", fit.capacitance("s1", POINT), "F")


def test_unknown_net_fails():
    with pytest.raises(wiring.WiringError, match="no fit for net s2"):
        wiring.load(SMALL_FIT).capacitance("s2", POINT)
    with pytest.raises(wiring.WiringError, match="no fit for net s2"):
        wiring.load(SMALL_FIT).error("s2")


def test_missing_feature_size_fails():
    point = {**POINT, "latch": {"input_n": {"l": 0.15}}}
    with pytest.raises(wiring.WiringError, match="input_row needs latch.input_n.fingers"):
        wiring.load(SMALL_FIT).capacitance("xp", point)


def test_missing_file_fails(tmp_path):
    with pytest.raises(wiring.WiringError, match="no fit at .*absent.toml"):
        wiring.load(tmp_path / "absent.toml")


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("[net.s1]", "[net.s1"), "garbled"),
    (lambda text: text.replace("slopes_ff = [0.25, 0.05]", "slopes_ff = [0.25]"), "net.s1 has slopes"),
    (lambda text: text.replace('"switch_fingers", "s1_gates"', '"switch_fingers", "s1_area"'),
     "unknown features \\['s1_area'\\]"),
    (lambda text: text.replace("intercept_ff = 3.0", 'intercept_ff = "3.0"'), "net.s1.intercept_ff"),
    (lambda text: text.replace('generator_sha256 = "none"\n', ""), "the header has no generator_sha256"),
    (lambda text: text.replace("xp = 20.0", 'xp = "twenty"'), "has xp = 'twenty'"),
])
def test_garbled_file_fails(tmp_path, change, message):
    path = tmp_path / "fit.toml"
    path.write_text(change(SMALL_FIT.read_text()))
    with pytest.raises(wiring.WiringError, match=message):
        wiring.load(path)


def test_fixture_matches_the_layout_generator():
    fit = wiring.load(wiring.FIT)
    current = wiring.generator_hash()
    print(f"wiring: fixture generator {fit.header['generator_sha256'][:12]}, sources {current[:12]}")
    assert fit.header["generator_sha256"] == current, \
        "auric/layout changed since runs/wiring-fit.toml was fitted; run python -m auric.wiring --fit"
    assert fit.header["generator_files"] == [f"auric/layout/{path.name}" for path in wiring.generator_files()]
    assert set(fit.nets) == set(wiring.NETS)


def test_generator_hash_follows_every_source(tmp_path):
    folder = tmp_path / "layout"
    shutil.copytree(wiring.GENERATOR, folder, ignore=shutil.ignore_patterns("__pycache__"))
    before = wiring.generator_hash(folder)
    assert before == wiring.generator_hash()
    for path in sorted(folder.glob("*.py")):
        text = path.read_text()
        path.write_text(text + "\n")
        assert wiring.generator_hash(folder) != before, path.name
        path.write_text(text)
    assert wiring.generator_hash(folder) == before


def test_drawn_choices_take_every_listed_value_and_no_other():
    text = (ROOT / "designs" / "comparator" / "space.toml").read_text()
    ranges, ties = wiring.read_space(text, "space.toml")
    choices = wiring.read_choices(text, "space.toml")
    base = wiring.flatten(sizing.load())
    drawn = wiring.draw(16, 1, base, ranges, ties, choices)
    for dotted, options in choices.items():
        assert {values[dotted] for values in drawn} == set(options)
        assert all(values[dotted.replace("input_n", "input_p")] == values[dotted] for values in drawn)


def test_garbled_choice_fails():
    with pytest.raises(wiring.WiringError, match="not a list"):
        wiring.read_choices('[choice]\n"latch.input_n.fingers" = 4\n', "space")


def test_drawn_sizings_stay_in_the_space():
    ranges, ties = wiring.read_space((ROOT / "designs" / "comparator" / "space.toml").read_text(), "space.toml")
    base = wiring.flatten(sizing.load())
    drawn = wiring.draw(8, 1, base, ranges, ties)
    assert drawn == wiring.draw(8, 1, base, ranges, ties)
    assert drawn != wiring.draw(8, 2, base, ranges, ties)
    for values in drawn:
        for dotted, (low, high) in ranges.items():
            value = values[dotted]
            assert low <= value <= high, dotted
            if dotted.endswith("fingers"):
                assert isinstance(value, int)
            else:
                assert value == round(value, 2)
        for target, source in ties.items():
            assert values[target] == values[source]
        assert {key: value for key, value in values.items() if key not in ranges and key not in ties} == \
            {key: value for key, value in base.items() if key not in ranges and key not in ties}
    print("wiring: fingers drawn", [values["latch.input_n.fingers"] for values in drawn])


def test_rewritten_sizing_reads_back_with_comments():
    text = sizing.SIZING_PATH.read_text()
    values = wiring.flatten(sizing.load())
    values["capacitor.unit_w"] = values["capacitor.unit_l"] = 3.47
    values["latch.input_n.fingers"] = values["latch.input_p.fingers"] = 8
    written = wiring.sizing_text(text, values)
    assert wiring.flatten(tomllib.loads(written)) == values
    assert [line for line in written.splitlines() if line.startswith("#")] == \
        [line for line in text.splitlines() if line.startswith("#")]


def test_rewrite_refuses_a_size_without_a_line():
    with pytest.raises(wiring.WiringError, match="no line for latch.input_n.stripes"):
        wiring.rewrite(sizing.SIZING_PATH.read_text(), {"latch.input_n.stripes": 2})


def test_space_with_a_reversed_range_fails():
    with pytest.raises(wiring.WiringError, match="latch.tail.w"):
        wiring.read_space('[range]\n"latch.tail.w" = [4.0, 1.0]\n', "space")
    with pytest.raises(wiring.WiringError, match="no \\[range\\]"):
        wiring.read_space("[tie]\n", "space")


def test_nets_cover_the_hand_model():
    assert set(wiring.CHOICE) == set(wiring.NETS)
    for net, features in wiring.CHOICE.items():
        assert len(features) <= 2 and all(name in wiring.FEATURES for name in features), net
        assert features or net in wiring.LOGIC, net
    assert all(math.isfinite(wiring.feature_value(name, sizing.load())) for name in wiring.FEATURES)
