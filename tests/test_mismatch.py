"""Mismatch estimate statistics and parsing."""

import math

import pytest

from auric import mismatch, sizing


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


def test_unknown_corner_fails():
    with pytest.raises(mismatch.MismatchError, match="hot_typical"):
        mismatch.header("hot_typical", 1)
