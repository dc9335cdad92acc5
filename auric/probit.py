"""Probit fit of comparator decisions along a ramp."""

import math

import numpy as np
from scipy import optimize, special

Z95 = 1.65


class ProbitError(ValueError):
    pass


def _negative_log_likelihood(params, inputs, decisions):
    mean, log_sigma = params
    z = (inputs - mean) / math.exp(log_sigma)
    high = special.log_ndtr(z)
    low = special.log_ndtr(-z)
    return -np.sum(decisions * high + (1 - decisions) * low)


def fit(inputs, decisions):
    """Mean, sigma, relative standard error of sigma, and its one-sided 95 % upper bound."""
    inputs = np.asarray(inputs, dtype=float)
    decisions = np.asarray(decisions, dtype=float)
    if inputs.shape != decisions.shape or inputs.size < 10:
        raise ProbitError("probit: at least ten decisions with one input each are needed")
    if not np.all(np.isfinite(inputs)) or not np.all(np.isin(decisions, (0.0, 1.0))):
        raise ProbitError("probit: inputs must be numbers and decisions 0 or 1")
    if decisions.min() == decisions.max():
        raise ProbitError("probit: every decision is the same, so the ramp missed the trip point")

    # fit in units of the ramp, centred, to keep the optimiser well scaled
    center = float(np.mean(inputs))
    scale = float(inputs.max() - inputs.min()) / 8 or 1.0
    scaled = (inputs - center) / scale
    result = optimize.minimize(_negative_log_likelihood, np.array([0.0, 0.0]), args=(scaled, decisions),
                               method="Nelder-Mead", options={"xatol": 1e-9, "fatol": 1e-12, "maxiter": 20000})
    if not result.success:
        raise ProbitError(f"probit: the fit did not converge ({result.message})")
    mean = center + scale * result.x[0]
    sigma = scale * math.exp(result.x[1])

    # relative error of sigma from the Fisher information in (mean, log sigma)
    z = (inputs - mean) / sigma
    density = special.ndtr(z) * special.ndtr(-z)
    weight = np.exp(-z * z) / (2 * math.pi) / np.maximum(density, 1e-300)
    gradient = np.vstack([np.full_like(z, -1.0 / sigma), -z])
    information = (gradient * weight) @ gradient.T
    try:
        covariance = np.linalg.inv(information)
    except np.linalg.LinAlgError as error:
        raise ProbitError("probit: the fit has no standard error") from error
    relative_error = math.sqrt(covariance[1, 1]) if covariance[1, 1] > 0 else float("nan")
    if not math.isfinite(relative_error):
        raise ProbitError("probit: no standard error from the fit")

    low = special.ndtr((inputs.min() - mean) / sigma)
    high = special.ndtr((inputs.max() - mean) / sigma)
    if low > 0.05 or high < 0.95:
        raise ProbitError(f"probit: the ramp reaches probabilities {low:.3f} to {high:.3f}, not below 5 % and above 95 %")
    return {"mean": mean, "sigma": sigma, "relative_error": relative_error,
            "upper_bound": sigma * (1 + Z95 * relative_error)}
