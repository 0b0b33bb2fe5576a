import numpy as np
import pytest

from bagra import measure
from bagra.measure import LSB, RecordError

STEP = LSB / 8


def ideal_thresholds():
    return 0.25 + LSB * np.arange(1, 32)


def test_ideal_ramp_is_flat():
    codes = measure.codes_from_thresholds(ideal_thresholds(), measure.ramp_inputs())
    figures = measure.ramp_figures(codes)
    assert figures["dnl_max_lsb"] == 0
    assert figures["missing_codes"] == 0
    assert figures["nonmonotonic_steps"] == 0


def test_shifted_threshold_moves_two_samples_between_neighbours():
    # threshold 10 raised by exactly two ramp steps: code 9 gains two samples, code 10 loses them
    thresholds = ideal_thresholds()
    thresholds[9] += 2 * STEP
    dnl = measure.ramp_figures(measure.codes_from_thresholds(thresholds, measure.ramp_inputs()))["dnl"]
    assert dnl[8] == pytest.approx(0.25)
    assert dnl[9] == pytest.approx(-0.25)
    assert np.count_nonzero(dnl) == 2


def test_missing_code_is_counted():
    thresholds = ideal_thresholds()
    thresholds[10] = thresholds[11] - 0.1e-3
    figures = measure.ramp_figures(measure.codes_from_thresholds(thresholds, measure.ramp_inputs()))
    assert figures["missing_codes"] == 1
    assert figures["dnl"][10] == pytest.approx(-1.0)
    assert figures["dnl_max_lsb"] == pytest.approx(1.0)


def test_thresholds_out_of_order_fail():
    thresholds = ideal_thresholds()
    thresholds[[4, 5]] = thresholds[[5, 4]]
    with pytest.raises(RecordError):
        measure.codes_from_thresholds(thresholds, measure.ramp_inputs())


def test_codes_out_of_order_fail():
    codes = measure.codes_from_thresholds(ideal_thresholds(), measure.ramp_inputs())
    with pytest.raises(RecordError):
        measure.ramp_figures(codes[::-1])
    shuffled = np.random.default_rng(5).permutation(codes)
    with pytest.raises(RecordError):
        measure.ramp_figures(shuffled)
    with pytest.raises(RecordError):
        measure.ramp_figures(np.full(measure.RAMP_SAMPLES, 7))


def test_one_code_fall_is_a_nonmonotonic_step():
    codes = measure.codes_from_thresholds(ideal_thresholds(), measure.ramp_inputs())
    codes[80] = codes[79] - 1
    assert measure.ramp_figures(codes)["nonmonotonic_steps"] == 1


def test_large_fall_is_one_nonmonotonic_step():
    # a comparator far off its tap makes the code drop by more than one for a while
    codes = measure.codes_from_thresholds(ideal_thresholds(), measure.ramp_inputs())
    codes[120:124] = codes[119] - 3
    figures = measure.ramp_figures(codes)
    assert figures["nonmonotonic_steps"] == 1
    assert figures["missing_codes"] == 0


def _agreement(shift_low, shift_high):
    # thresholds 10 and 11 sit 0.1 mV inside the nearest samples of code 10
    inputs = measure.ramp_inputs()
    base = ideal_thresholds()
    base[9] += STEP / 2 - 0.1e-3
    base[10] -= STEP / 2 - 0.1e-3
    moved = base.copy()
    moved[9] += shift_low
    moved[10] += shift_high
    return measure.dnl_error(measure.codes_from_thresholds(base, inputs),
                             measure.codes_from_thresholds(moved, inputs))


def test_agreement_opposite_half_millivolt_shifts_give_quarter_lsb():
    # one sample flips at each end of code 10, normalised to 8 samples a code
    assert _agreement(0.5e-3, -0.5e-3) == pytest.approx(0.25, abs=1e-12)


def test_agreement_two_and_a_half_millivolt_shift_gives_three_eighths():
    # 2.5 mV is more than one ramp step (2.34 mV), so two samples flip there and one at the other end
    assert _agreement(2.5e-3, -0.5e-3) == pytest.approx(0.375, abs=1e-12)


def test_wakeup_known_sequence():
    times = 10e-9 + 5e-9 * np.arange(14)
    codes = [0, 0, 31, 31, 31, 30, 30, 29, 30, 29, 28, 29, 29, 29]
    delay, settled = measure.wakeup(times, codes, 3e-9, 2, 29)
    assert settled == 29
    assert delay == pytest.approx(32e-9)


def test_wakeup_late_excursion_moves_the_answer():
    times = 10e-9 + 5e-9 * np.arange(14)
    codes = [0, 0, 31, 31, 31, 30, 30, 29, 30, 31, 28, 29, 29, 29]
    delay, _ = measure.wakeup(times, codes, 3e-9, 2, 29)
    assert delay == pytest.approx(57e-9)


def test_wakeup_settled_at_the_first_valid_code():
    # a reference already up at the first sample gives the pipeline latency alone
    times = 10e-9 + 5e-9 * np.arange(12)
    codes = [0, 0, 29, 29, 30, 29, 29, 28, 29, 29, 29, 29]
    delay, settled = measure.wakeup(times, codes, 3e-9, 2, 29)
    assert settled == 29
    assert delay == pytest.approx(17e-9)


def test_wakeup_settled_at_the_wrong_code_fails():
    times = 5e-9 * np.arange(12)
    with pytest.raises(RecordError):
        measure.wakeup(times, [0, 31, 31, 30, 27, 27, 27, 27, 27, 27, 27, 27], 0, 1, 29)


def test_wakeup_record_ending_outside_fails():
    times = 5e-9 * np.arange(12)
    with pytest.raises(RecordError):
        measure.wakeup(times, [0, 31, 31, 29, 29, 29, 29, 29, 29, 29, 29, 31], 0, 1, 29)


def test_wakeup_garbled_records_fail():
    times = 5e-9 * np.arange(10)
    good = [0, 31, 31, 29, 29, 29, 29, 29, 29, 29]
    assert measure.wakeup(times, good, 0, 1, 29)[1] == 29
    with pytest.raises(RecordError):
        measure.wakeup(times[:4], good[:4], 0, 1, 29)
    with pytest.raises(RecordError):
        measure.wakeup(times[::-1], good, 0, 1, 29)
    with pytest.raises(RecordError):
        measure.wakeup(times, good[:-1] + [45], 0, 1, 29)
    with pytest.raises(RecordError):
        measure.wakeup(times, good, 0, 10, 29)


@pytest.mark.parametrize("values", [[1.2, 3.4, 2.0], [2.0, 3.4, 1.2]])
def test_worst_max_both_orders(values):
    assert measure.worst_max(values) == (3.4, 1)


@pytest.mark.parametrize("values", [[1.2, -3.4, 2.0], [2.0, -3.4, 1.2]])
def test_worst_min_both_orders(values):
    assert measure.worst_min(values) == (-3.4, 1)


@pytest.mark.parametrize("values,expected", [([0.5, -0.8, 0.7], (-0.8, 1)), ([0.7, 0.8, -0.5], (0.8, 1))])
def test_worst_abs_keeps_sign(values, expected):
    assert measure.worst_abs(values) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(RecordError):
        measure.worst_max([])
    with pytest.raises(RecordError):
        measure.worst_max([1.0, float("nan")])


def test_crossings_interpolate_both_edges():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 1.0, 1.0, 0.0, 0.5])
    assert np.allclose(measure.crossings(time, values, 0.25), [0.25, 3.5])
    assert np.allclose(measure.crossings(time, values, 0.25, rising=False), [2.75])
    assert len(measure.crossings(time, values, 2.0)) == 0
