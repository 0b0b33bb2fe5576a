"""Behavioural model of bagra: comparator thresholds, input path, reference wake-up and noise.

Every parameter comes from block simulations at the corner (bagra/model_bench.py).
"""

from dataclasses import dataclass, field

import numpy as np

from bagra.measure import CODES, LSB, RecordError

LOW = 0.25
FULL_SCALE = CODES * LSB
RATE = 200e6
SOURCE_OHM = 1e3
P_TAPS = range(1, 16)


@dataclass
class Kind:
    """What one comparator kind adds to its tap, with the input settled or moving."""
    shift: float = 0.0
    lag: float = 0.0
    noise: float = 0.0


@dataclass
class Parameters:
    taps: np.ndarray
    offsets: np.ndarray = field(default_factory=lambda: np.zeros(CODES - 1))
    p: Kind = field(default_factory=Kind)
    n: Kind = field(default_factory=Kind)
    levels: np.ndarray = field(default_factory=lambda: np.array([LOW, LOW + FULL_SCALE]))
    ron: np.ndarray = field(default_factory=lambda: np.zeros(2))
    cin: np.ndarray = field(default_factory=lambda: np.zeros(2))
    settle_times: np.ndarray = field(default_factory=lambda: np.array([0.0]))
    settle: np.ndarray = field(default_factory=lambda: np.array([1.0]))
    dip: float = 0.0

    def __post_init__(self):
        self.taps = np.asarray(self.taps, dtype=float)
        self.offsets = np.asarray(self.offsets, dtype=float)
        if self.taps.shape != (CODES - 1,) or self.offsets.shape != (CODES - 1,):
            raise RecordError("the model needs 31 taps and 31 offsets")
        if np.any(np.diff(self.taps) <= 0):
            raise RecordError("the taps do not rise")
        if not np.all(np.isfinite(np.concatenate([self.taps, self.offsets]))):
            raise RecordError("a tap or an offset is not a number")

    def kind(self, k):
        return self.p if k in P_TAPS else self.n


def ideal_taps():
    return LOW + np.arange(1, CODES) * LSB


def ladder_taps(vrefp, units):
    """Taps 1 to 31 of the ladder from vrefp, with the tail and top as 40 and 3 units.

    units holds the 93 slice units in order from tap 0 up, in units of the nominal unit.
    """
    units = np.asarray(units, dtype=float)
    if units.shape != (3 * (CODES - 1),):
        raise RecordError(f"expected {3 * (CODES - 1)} ladder units, got {units.shape}")
    below = 40.0 + np.cumsum(units)[2::3]
    return vrefp * below / (below[-1] + 3.0)


def thresholds(params, scale=1.0):
    """Each comparator's threshold: its tap, scaled by the reference, minus the dip at the
    decision instant, plus its own offset and its kind's shift."""
    kinds = np.array([params.kind(k).shift for k in range(1, CODES)])
    return params.taps * scale * (1.0 - params.dip) + params.offsets + kinds


def input_delay(params, level):
    """Time constant of the 1 kOhm source and the mux into the array, at the input level."""
    ron = np.interp(level, params.levels, params.ron)
    cin = np.interp(level, params.levels, params.cin)
    return (SOURCE_OHM + ron) * cin


def reference_scale(params, since_enable):
    """vrefp over its settled value, a time after enable."""
    return np.interp(since_enable, params.settle_times, params.settle)


def convert(params, source, times, since_enable=None, rng=None):
    """Codes for the samples taken at the given times.

    source(t) is the input at the pin. Each comparator sees it late by the input time
    constant and by its kind's lag, and adds its kind's noise when rng is given. The code
    is the number of comparators above their thresholds, as the encoder gives it.
    """
    times = np.asarray(times, dtype=float)
    scale = 1.0 if since_enable is None else reference_scale(params, np.asarray(since_enable))
    delay = input_delay(params, source(times))
    codes = np.zeros(len(times), dtype=int)
    for index, k in enumerate(range(1, CODES)):
        kind = params.kind(k)
        limit = (params.taps[index] * scale * (1.0 - params.dip) + params.offsets[index]
                 + kind.shift)
        seen = source(times - delay - kind.lag)
        if rng is not None and kind.noise > 0:
            seen = seen + rng.normal(0.0, kind.noise, len(times))
        codes += (seen > limit).astype(int)
    return codes


def sine_record(samples=8192, cycles=41, dbfs=-1.0):
    """Coherent sine near 1 MHz about mid-scale: frequency, amplitude, centre."""
    frequency = cycles * RATE / samples
    amplitude = FULL_SCALE / 2 * 10 ** (dbfs / 20)
    return frequency, amplitude, LOW + FULL_SCALE / 2


def enob(codes, frequency, rate=RATE):
    """Effective bits by IEEE Std 1241: full-scale range over sqrt(12) times the rms of the
    residual after a three-parameter sine fit at the known frequency, in codes."""
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or len(codes) < 64:
        raise RecordError("too short a record for a sine fit")
    if codes.min() < 0 or codes.max() >= CODES:
        raise RecordError("code outside the converter's range")
    if np.ptp(codes) < 2:
        raise RecordError("the record is not a sine: it spans less than two codes")
    t = np.arange(len(codes)) / rate
    basis = np.column_stack([np.cos(2 * np.pi * frequency * t),
                             np.sin(2 * np.pi * frequency * t), np.ones_like(t)])
    fit, *_ = np.linalg.lstsq(basis, codes, rcond=None)
    residual = codes - basis @ fit
    noise = np.sqrt(np.mean(residual ** 2))
    return float(np.log2(CODES / (noise * np.sqrt(12))))


def sine_enob(params, seed=1, samples=8192, cycles=41, dbfs=-1.0):
    """ENOB of the model for a coherent sine near 1 MHz at -1 dBFS, reference settled."""
    frequency, amplitude, centre = sine_record(samples, cycles, dbfs)

    def source(t):
        return centre + amplitude * np.sin(2 * np.pi * frequency * t)

    times = np.arange(samples) / RATE
    codes = convert(params, source, times, rng=np.random.default_rng(seed))
    return enob(codes, frequency), codes


def ramp_codes(params, inputs, slope):
    """Codes of a rising ramp's samples, given the input at each sample instant and the
    ramp's slope in V/s."""
    inputs = np.asarray(inputs, dtype=float)

    def source(t):
        return inputs[0] + slope * t

    times = np.arange(len(inputs)) / RATE
    return convert(params, source, times)
