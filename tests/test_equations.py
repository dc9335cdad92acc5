"""Hand equations and the threshold-matching fit."""

import math
import statistics
from concurrent.futures import ThreadPoolExecutor

import pytest

from auric import equations, simulate


def test_ktc_noise_by_hand():
    # 100 fF in all and 70 fF of Ci at 125 C
    value = equations.ktc_noise_v(70e-15, 17.4e-15, 12.6e-15, 125)
    assert value == pytest.approx(math.sqrt(2 * 1.380649e-23 * 398.15 * 100e-15) / 70e-15)
    assert 0.47e-3 < value < 0.48e-3


def test_pelgrom_and_referral():
    sigma = equations.pelgrom_sigma_v(7.2e-3, 8.0, 0.3)
    assert sigma == pytest.approx(7.2e-3 / math.sqrt(2.4))
    assert equations.input_offset_v(sigma, 70e-15, 17.4e-15, 22.6e-15) == pytest.approx(sigma * 110 / 70)


def test_regeneration_time_by_hand():
    assert equations.regeneration_time_s(200e-12, 50e-12, 1.8, 1.8e-3) == pytest.approx(
        200e-12 + 50e-12 * math.log(1000))


def test_switch_noise_takes_the_smaller_of_its_two_limits():
    kt = 1.380649e-23 * 300.15
    # 1 kOhm over 100 ps averages to 2kT R / T, below kT/C of 10 fF
    assert equations.switch_noise_v2(1e3, 10e-15, 100e-12, 27) == pytest.approx(2 * kt * 1e3 / 100e-12)
    # 100 kOhm over 100 ps would exceed kT/C of 10 fF, which caps it
    assert equations.switch_noise_v2(100e3, 10e-15, 100e-12, 27) == pytest.approx(kt / 10e-15)
    # the same pair in the other order of size
    assert equations.switch_noise_v2(1e3, 1e-15, 100e-12, 27) == pytest.approx(2 * kt * 1e3 / 100e-12)


def test_input_pair_noise_and_integration_time_by_hand():
    kt = 1.380649e-23 * 300.15
    assert equations.input_pair_noise_v2(1e-3, 1.5, 100e-12, 27) == pytest.approx(4 * kt * 1.5 / (1e-3 * 100e-12))
    assert equations.integration_time_s(15e-15, 0.6, 60e-6) == pytest.approx(150e-12)


def test_comparator_noise_sums_its_terms():
    kt = 1.380649e-23 * 300.15
    result = equations.comparator_noise_v(75e-15, 19e-15, 140e-15, 27, [("short", 300.0, 50e-15, 100e-12, 1.0)],
                                          2e-7)
    terms = result["terms"]
    assert terms["top_plate"] == pytest.approx(math.sqrt(2 * kt * 140e-15) / 75e-15)
    assert terms["short"] == pytest.approx(math.sqrt(2 * kt * 300 / 100e-12))
    assert terms["input_pair"] == pytest.approx(math.sqrt(2e-7) * 140 / 75)
    assert result["total"] == pytest.approx(math.sqrt(sum(value ** 2 for value in terms.values())))


def test_impossible_noise_inputs_fail():
    with pytest.raises(equations.EquationError):
        equations.switch_noise_v2(0, 10e-15, 100e-12, 27)
    with pytest.raises(equations.EquationError):
        equations.input_pair_noise_v2(1e-3, 1.5, 0, 27)
    with pytest.raises(equations.EquationError):
        equations.integration_time_s(15e-15, -0.1, 60e-6)
    with pytest.raises(equations.EquationError):
        equations.comparator_noise_v(75e-15, 19e-15, 90e-15, 27, [], 1e-7)


def test_impossible_inputs_fail():
    with pytest.raises(equations.EquationError):
        equations.ktc_noise_v(0, 1e-15, 1e-15, 27)
    with pytest.raises(equations.EquationError):
        equations.pelgrom_sigma_v(5e-3, 0, 0.15)
    with pytest.raises(equations.EquationError):
        equations.regeneration_time_s(0, 1e-12, 1.0, 2.0)


def test_a_missing_pair_difference_fails():
    output = "v(g0a)-v(g0b) = 1.0e-03\nv(g1a)-v(g1b) = -2.0e-03\n"
    assert equations.parse_differences(output, 2) == [1.0e-03, -2.0e-03]
    with pytest.raises(equations.EquationError, match="2 of 3"):
        equations.parse_differences(output, 3)


def test_missing_fit_fails(tmp_path):
    with pytest.raises(equations.EquationError, match="no A_VT fit"):
        equations.load_fit(tmp_path / "absent.toml")


def test_committed_fit_has_every_device():
    fit = equations.load_fit()
    assert set(fit) == set(equations.FITTED)
    for name, row in fit.items():
        assert row["avt_mv_um"] == pytest.approx(row["sigma_mv"] * math.sqrt(row["w"] * row["l"]), rel=1e-3)


def test_input_pair_fit_against_separate_seeds(tmp_path):
    # second method: one pair a deck, each deck with its own seed
    print("equations: 20 single-pair decks of the input device")
    model, width, length, current = equations.FITTED["input_pair"]

    def one(seed):
        deck = equations.fit_deck(model, width, length, current, 1, seed)
        return equations.parse_differences(simulate.run(deck, tmp_path / f"seed{seed}"), 1)[0]

    with ThreadPoolExecutor(4) as pool:
        differences = list(pool.map(one, range(1, 21)))
    separate = 1000 * statistics.stdev(differences)
    fitted = equations.load_fit()["input_pair"]["sigma_mv"]
    print(f"equations: sigma {separate:.2f} mV from separate seeds against {fitted:.2f} mV in one deck")
    assert separate == pytest.approx(fitted, rel=0.35)
