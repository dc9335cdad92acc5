"""Total-loading model against the hand figures."""

from dataclasses import replace

import pytest

from auric import loading

PAPER = loading.Parameters()


def test_hand_figure_at_five_sar_bits():
    # 850 front end, 350 feedback, 950 following stages, 370 last stage with the SA ADC
    assert loading.total_loading(PAPER, 5) == pytest.approx(2520.0)


def test_minimum_of_the_paper_curve():
    values = loading.curve(PAPER)
    assert loading.best(PAPER) == 5
    assert values[6] == pytest.approx(2540.0)
    assert all(values[bits] > values[5] for bits in values if bits != 5)


def test_larger_subadc_moves_the_minimum():
    heavier = replace(PAPER, subadc_ff=100.0)
    assert loading.total_loading(heavier, 5) == pytest.approx(2720.0)
    assert loading.total_loading(heavier, 6) == pytest.approx(2690.0)
    assert loading.best(heavier) == 6


def test_best_picks_the_least_in_either_order():
    assert loading.best(PAPER, [6, 5]) == loading.best(PAPER, [5, 6]) == 5


def test_no_pipelined_stage_is_refused():
    with pytest.raises(ValueError):
        loading.total_loading(PAPER, 9)
    with pytest.raises(ValueError):
        loading.total_loading(PAPER, 0)


def test_pure_pipeline_by_hand():
    # front end 2 x 400 + 50, feedback 200 + 100 + 4 x 50, following 2 x (200 + 5 x 100) + 6 x 50,
    # last stage 400 // ... 100 // 100 = 50 and the flash's 50 fF
    assert loading.pure_pipeline(loading.Parameters()) == pytest.approx(850 + 500 + 1700 + 100)


def test_pure_sa_by_hand():
    assert loading.pure_sa(loading.Parameters()) == pytest.approx(256 * 20)


def test_the_paper_order_of_the_three_lines():
    parameters = loading.Parameters()
    lines = loading.curve(parameters)
    assert min(lines.values()) < loading.pure_pipeline(parameters) < loading.pure_sa(parameters)
    # below the pure pipeline for every back end under 8 bits, as the paper reads its Fig. 11
    assert all(lines[bits] < loading.pure_pipeline(parameters) for bits in range(2, 8))
    assert lines[8] > loading.pure_pipeline(parameters)
