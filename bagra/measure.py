"""Converter figures from code records: ramp linearity, wake-up, and worst-case picks."""

import numpy as np

BITS = 5
CODES = 2 ** BITS
LSB = 0.6 / CODES
RAMP_SAMPLES = 256
PER_CODE = RAMP_SAMPLES // CODES
SETTLE_WINDOW = 8


class RecordError(ValueError):
    pass


def ramp_inputs(low=0.25, full_scale=0.6, samples=RAMP_SAMPLES):
    """Input levels of the ramp: samples spread evenly over exactly 32 LSB, one step apart."""
    step = full_scale / samples
    return low + (np.arange(samples) + 0.5) * step


def crossings(time, values, level, rising=True):
    """Times at which values crosses level, rising or falling, by linear interpolation."""
    time, values = np.asarray(time), np.asarray(values)
    above = values > level
    index = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = values[index], values[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def codes_from_thresholds(thresholds, inputs):
    """Ideal quantiser with the given 31 thresholds; they must rise."""
    thresholds = np.asarray(thresholds, dtype=float)
    if thresholds.shape != (CODES - 1,):
        raise RecordError(f"expected {CODES - 1} thresholds, got {thresholds.shape}")
    if np.any(np.diff(thresholds) <= 0):
        raise RecordError("thresholds are out of order")
    return np.searchsorted(thresholds, np.asarray(inputs), side="right")


def _check_codes(codes):
    codes = np.asarray(codes)
    if codes.ndim != 1 or len(codes) == 0:
        raise RecordError("empty code record")
    if not np.issubdtype(codes.dtype, np.integer):
        if np.any(codes != np.round(codes)):
            raise RecordError("codes are not integers")
        codes = codes.astype(int)
    if codes.min() < 0 or codes.max() >= CODES:
        raise RecordError(f"code outside 0 to {CODES - 1}")
    return codes


def ramp_figures(codes):
    """DNL by code density on a rising ramp, normalised to the ideal 8 samples a code.

    Every fall between samples counts as a non-monotonic step, whatever its size. A record
    whose codes do not follow the ramp (correlation with the sample number under 0.5, as in
    a reversed or shuffled record) is an error.
    """
    codes = _check_codes(codes)
    if len(codes) != RAMP_SAMPLES:
        raise RecordError(f"expected {RAMP_SAMPLES} samples, got {len(codes)}")
    steps = np.diff(codes)
    if np.ptp(codes) == 0 or np.corrcoef(np.arange(len(codes)), codes)[0, 1] < 0.5:
        raise RecordError("codes do not follow a rising ramp: the record is out of order")
    counts = np.bincount(codes, minlength=CODES)
    dnl = counts[1:CODES - 1] / PER_CODE - 1.0
    return {
        "dnl": dnl,
        "dnl_max_lsb": float(np.max(np.abs(dnl))),
        "missing_codes": int(np.sum(counts == 0)),
        "nonmonotonic_steps": int(np.sum(steps < 0)),
    }


def dnl_error(codes_a, codes_b):
    """Largest per-code difference between the DNLs of two ramp records."""
    return float(np.max(np.abs(ramp_figures(codes_a)["dnl"] - ramp_figures(codes_b)["dnl"])))


def wakeup(times, codes, t_enable, first_valid, target):
    """Time from enable to the first output code after which every code stays within one
    code of the settled one, and the settled code.

    times and codes are the output codes in order, and first_valid is the index of the
    first code that comes from a comparison made after enable. The settled code is the most
    common of the last eight. Nothing is asked of the first valid code, because a reference
    that is up before the first sample gives the pipeline's latency, a true wake-up time.
    """
    times = np.asarray(times, dtype=float)
    codes = _check_codes(codes)
    if len(times) != len(codes):
        raise RecordError("times and codes differ in length")
    if np.any(np.diff(times) <= 0):
        raise RecordError("times are out of order")
    if not 0 <= first_valid < len(codes):
        raise RecordError("no valid code after enable")
    if len(codes) - first_valid < SETTLE_WINDOW:
        raise RecordError(f"fewer than {SETTLE_WINDOW} codes after enable")
    settled = int(np.bincount(codes[-SETTLE_WINDOW:]).argmax())
    if abs(settled - target) > 1:
        raise RecordError(f"settled at code {settled}, more than one code from {target}")
    outside = np.abs(codes[first_valid:] - settled) > 1
    if outside[-1]:
        raise RecordError("the record ends outside the settled code")
    last_bad = np.nonzero(outside)[0]
    index = first_valid + (last_bad[-1] + 1 if len(last_bad) else 0)
    return float(times[index] - t_enable), settled


def worst_max(values):
    """The largest value and its index."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or np.any(np.isnan(values)):
        raise RecordError("nothing to pick from, or a value is missing")
    index = int(np.argmax(values))
    return float(values[index]), index


def worst_min(values):
    """The smallest value and its index."""
    value, index = worst_max(-np.asarray(values, dtype=float))
    return -value, index


def worst_abs(values):
    """The value of largest magnitude, with its sign, and its index."""
    values = np.asarray(values, dtype=float)
    _, index = worst_max(np.abs(values))
    return float(values[index]), index
