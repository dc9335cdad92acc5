"""Cases for the listed-miss hook."""

import pytest


def measured(value):
    if value is None:
        pytest.fail("the figure was not measured")
    return value


def test_figure_over_its_bar():
    assert measured(2.13) < 2.0


def test_crashes():
    raise RuntimeError("the simulator crashed")


def test_no_figure():
    assert measured(None) < 2.0


def test_figure_within_its_bar():
    assert measured(1.9) < 2.0


@pytest.mark.parametrize("bar", [1.0, 2.0])
def test_figure_over_each_bar(bar):
    assert measured(2.13) < bar
