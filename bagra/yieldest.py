"""Fixed-seed mismatch yield estimate: Latin hypercube or simple random samples of standard normals.

The split between the two modes follows "A Hybrid Sampling Method for the Automatic Design of
Analog Integrated Circuits Considering Yield Optimization", sections 5.2.1, 5.2.2 and 6.2.
"""

import math
import numbers

import numpy as np
from scipy.stats import norm, qmc

MODES = ("lhs", "random")


def _check_count(name, value, least):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise TypeError(f"{name} must be an integer, got {value!r}")
    if value < least:
        raise ValueError(f"{name} must be at least {least}, got {value}")
    return int(value)


def latin_hypercube(count, dimension, seed):
    """count points in the unit cube, exactly one in each of count strata along every axis."""
    count = _check_count("count", count, 1)
    dimension = _check_count("dimension", dimension, 1)
    seed = _check_count("seed", seed, 0)
    points = qmc.LatinHypercube(d=dimension, rng=np.random.default_rng(seed)).random(count)
    return points


def normal_points(count, dimension, seed, mode):
    """Standard-normal draws, shape (count, dimension)."""
    if mode not in MODES:
        raise ValueError(f"mode must be one of {MODES}, got {mode!r}")
    if mode == "lhs":
        uniform = latin_hypercube(count, dimension, seed)
        # strata are open intervals, so ppf never sees exactly 0 or 1
        return norm.ppf(uniform)
    count = _check_count("count", count, 1)
    dimension = _check_count("dimension", dimension, 1)
    seed = _check_count("seed", seed, 0)
    return np.random.default_rng(seed).standard_normal((count, dimension))


def _outcomes(values, count):
    outcomes = np.asarray(values)
    if outcomes.shape != (count,):
        raise ValueError(f"pass test gave shape {outcomes.shape}, expected ({count},)")
    if outcomes.dtype == bool:
        return outcomes
    if outcomes.dtype.kind not in "iuf":
        raise TypeError(f"pass test must give booleans, got {outcomes.dtype}")
    if not np.all(np.isin(outcomes, (0, 1))):
        raise ValueError("pass test must give booleans or 0/1, got other values")
    return outcomes.astype(bool)


def estimate(passes, dimension, count, seed, mode="lhs", batch=False):
    """Yield and its standard error.

    passes takes one vector of standard-normal deviations and returns True for a passing
    sample; with batch=True it takes the whole (count, dimension) array and returns one
    outcome per row. The standard error is the binomial one, sqrt(y (1 - y) / count). A Latin
    hypercube estimate never has more than count / (count - 1) times that variance, so for
    "lhs" it is a near upper bound.
    """
    if not callable(passes):
        raise TypeError("passes must be callable")
    count = _check_count("count", count, 2)
    points = normal_points(count, dimension, seed, mode)
    if batch:
        outcomes = _outcomes(passes(points), count)
    else:
        outcomes = _outcomes([passes(point) for point in points], count)
    estimate_ = float(outcomes.mean())
    return estimate_, math.sqrt(estimate_ * (1.0 - estimate_) / count)
