"""Probit fit on synthetic decisions with a known input noise."""

import numpy as np
import pytest

from auric import probit


def ramp(count, sigma, trip=0.2, span=4.0, seed=1):
    generator = np.random.default_rng(seed)
    inputs = np.linspace(trip - span * sigma, trip + span * sigma, count)
    decisions = (inputs + generator.normal(0.0, sigma, count) > trip).astype(float)
    return inputs, decisions


def test_known_noise_is_found():
    inputs, decisions = ramp(4000, 0.6e-3)
    result = probit.fit(inputs, decisions)
    print(f"probit: sigma {result['sigma'] * 1e3:.4f} mV against 0.6 mV injected")
    assert result["sigma"] == pytest.approx(0.6e-3, rel=0.06)
    assert result["mean"] == pytest.approx(0.2, abs=0.05e-3)


def test_two_hundred_decisions_scatter_as_planned():
    errors = [probit.fit(*ramp(200, 0.6e-3, seed=seed))["relative_error"] for seed in range(1, 11)]
    print(f"probit: relative error {np.mean(errors):.3f} over ten ramps of 200")
    assert 0.09 < np.mean(errors) < 0.18


def test_upper_bound_lies_above_the_estimate():
    result = probit.fit(*ramp(200, 0.6e-3))
    assert result["upper_bound"] == pytest.approx(result["sigma"] * (1 + 1.65 * result["relative_error"]))
    assert result["upper_bound"] > result["sigma"]


def test_order_of_the_decisions_does_not_matter():
    inputs, decisions = ramp(400, 0.5e-3)
    order = np.random.default_rng(7).permutation(inputs.size)
    forward = probit.fit(inputs, decisions)
    shuffled = probit.fit(inputs[order], decisions[order])
    assert shuffled["sigma"] == pytest.approx(forward["sigma"], rel=1e-4)


def test_ramp_that_misses_a_tail_fails():
    inputs, decisions = ramp(200, 0.6e-3, span=4.0)
    keep = inputs < 0.2 + 0.6e-3
    with pytest.raises(probit.ProbitError, match="not below 5 % and above 95 %"):
        probit.fit(inputs[keep], decisions[keep])


def test_one_sided_and_garbled_decisions_fail():
    inputs = np.linspace(0, 1, 50)
    with pytest.raises(probit.ProbitError, match="same"):
        probit.fit(inputs, np.ones(50))
    with pytest.raises(probit.ProbitError, match="0 or 1"):
        probit.fit(inputs, np.full(50, 0.5))
    with pytest.raises(probit.ProbitError, match="ten decisions"):
        probit.fit(inputs[:5], np.array([0, 0, 1, 1, 1]))
