"""Settling figures"""

import math

import numpy as np


def _exponential_residual(time, values, time_constant):
    basis = np.column_stack([np.ones_like(time), np.exp(-time / time_constant)])
    coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
    return float(np.sum((basis @ coefficients - values) ** 2)), coefficients


def fit_time_constant(time, values):
    """Time constant of a step response, values = final + step exp(-t / tau).

    For each trial tau the final value and step are linear, so only tau is
    searched, by golden section on its logarithm.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.ndim != 1 or len(time) < 4:
        raise ValueError("a step fit needs two vectors of one length, at least 4 points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise ValueError("step response holds non-finite values")
    if np.any(np.diff(time) <= 0.0):
        raise ValueError("step response time must increase")
    time = time - time[0]
    span = time[-1]

    # Search tau from a tenth of the finest step to the record length
    bounds = (math.log(np.min(np.diff(time)) / 10.0), math.log(span))
    low, high = bounds
    ratio = (math.sqrt(5.0) - 1.0) / 2.0
    left = high - ratio * (high - low)
    right = low + ratio * (high - low)
    left_cost = _exponential_residual(time, values, math.exp(left))[0]
    right_cost = _exponential_residual(time, values, math.exp(right))[0]
    for _ in range(200):
        if left_cost < right_cost:
            high, right, right_cost = right, left, left_cost
            left = high - ratio * (high - low)
            left_cost = _exponential_residual(time, values, math.exp(left))[0]
        else:
            low, left, left_cost = left, right, right_cost
            right = low + ratio * (high - low)
            right_cost = _exponential_residual(time, values, math.exp(right))[0]
        if high - low < 1e-9:
            break

    # Refuse a tau pinned at either end of the search
    if high > bounds[1] - 1e-6 or low < bounds[0] + 1e-6:
        raise ValueError("step response time constant lies outside the record")
    return math.exp((low + high) / 2.0)


def settling_error(samples, signs):
    """Largest gap, over both levels, of the last alternating against the last steady sample.

    A sample is alternating when the input's sign at the previous sample
    was the other one, and steady when the three samples before it had
    its sign. Returns the error and the error of each level.
    """
    samples = np.asarray(samples, dtype=float)
    signs = np.sign(np.asarray(signs, dtype=float))
    if samples.shape != signs.shape or samples.ndim != 1:
        raise ValueError("samples and signs must be vectors of one length")
    if np.any(signs == 0.0):
        raise ValueError("input sign is zero at a sampling edge")

    # Find the last alternating and steady sample of each level
    last = {}
    for index in range(1, len(samples)):
        level = signs[index]
        if signs[index - 1] != level:
            last[(level, "alternating")] = samples[index]
        if index >= 3 and np.all(signs[index - 3:index] == level):
            last[(level, "steady")] = samples[index]

    errors = {}
    for level in (1.0, -1.0):
        for kind in ("alternating", "steady"):
            if (level, kind) not in last:
                name = "positive" if level > 0 else "negative"
                raise ValueError(f"{name} level has no {kind} sample")
        errors[level] = abs(last[(level, "alternating")] - last[(level, "steady")])
    return max(errors.values()), errors
