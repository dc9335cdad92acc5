"""Batch simulation benchmark."""

import pytest

from auric import benchmark, simulate, sizing

NAMES = ("upper_error_mv", "lower_error_mv")


def outcomes(**values):
    return {label: simulate.Outcome(label, {"upper_error_mv": upper, "lower_error_mv": lower})
            for label, (upper, lower) in values.items()}


def test_draw_is_fixed_by_its_seed_and_valid():
    first = benchmark.draw_candidates(5, 1)
    assert first == benchmark.draw_candidates(5, 1)
    assert first != benchmark.draw_candidates(5, 2)
    base = sizing.load()
    for data in first.values():
        sizing.check(data)
        assert data["latch"]["input_n"] == data["latch"]["input_p"]
        assert data["capacitor"]["unit_l"] == data["capacitor"]["unit_w"]
        assert data["capacitor"]["ci_units"] == base["capacitor"]["ci_units"]
        assert data["common_mode"] == base["common_mode"]
        assert data["latch"]["tail"]["l"] >= base["latch"]["tail"]["l"]


@pytest.mark.parametrize("swap", [False, True])
def test_largest_difference_in_either_order(swap):
    batch = outcomes(a=(1.0, -1.0), b=(2.5, 0.5), c=(0.3, 0.2))
    single = outcomes(a=(1.0, -1.5), b=(2.0, 0.5), c=(0.3, 0.3))
    first, second = (single, batch) if swap else (batch, single)
    largest, disagree = benchmark.largest_difference(first, second, NAMES)
    assert largest == pytest.approx({"upper_error_mv": 0.5, "lower_error_mv": 0.5})
    assert disagree == []


def test_a_candidate_failed_in_one_method_only_is_listed():
    batch = outcomes(a=(1.0, -1.0), b=(2.0, 0.5))
    single = outcomes(a=(1.0, -1.0))
    single["b"] = simulate.Outcome("b", reason="measure upper_turned_up failed")
    assert benchmark.largest_difference(batch, single, NAMES) == (
        {"upper_error_mv": 0.0, "lower_error_mv": 0.0}, ["b"])
    assert benchmark.largest_difference(single, batch, NAMES)[1] == ["b"]


def process(output, returncode=0, timed_out=False):
    return simulate.Process(output, returncode, 1.0, timed_out, None)


def test_single_outcome_fails_on_error_exit_time_out_and_garble():
    good = "upper_error_mv = -3.47899e-01\nlower_error_mv = 3.47899e-01\n"
    assert benchmark.single_outcome("a", process(good), NAMES).figures["upper_error_mv"] == -0.347899
    assert benchmark.single_outcome("a", process(good, timed_out=True), NAMES).reason == "time-out"
    assert "exited with 1" in benchmark.single_outcome("a", process(good, 1), NAMES).reason
    assert "modelname" in benchmark.single_outcome(
        "a", process("Error on line 770\ncould not find a valid modelname\n"), NAMES).reason
    assert "not a number" in benchmark.single_outcome(
        "a", process(good.replace("3.47899e-01\n", "3.4x\n")), NAMES).reason
    assert benchmark.single_outcome("a", process(""), NAMES).reason == "upper_error_mv was not printed"


def test_side_by_side_probe_renames_every_copy():
    deck = benchmark.side_by_side_deck(2)
    assert deck.count(".subckt comparator_c0 ") == 1 and deck.count(".subckt comparator_c1 ") == 1
    assert "xc1_upper c1_upper_inp c1_upper_inn refp refn" in deck
    assert "c1_lower_error_mv" in deck and " upper_error_mv" not in deck
    assert deck.count(".tran") == 1
