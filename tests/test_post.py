import numpy as np
import pytest

from bagra import post, stimulus
from bagra.measure import RecordError

VDD = 1.2


def write_wave(path, times, columns):
    data = np.column_stack([value for column in columns for value in (times, column)])
    np.savetxt(path, data)


def bits_for(code_of_time, times):
    codes = np.array([code_of_time(t) for t in times])
    return [np.where((codes >> (4 - bit)) & 1, VDD, 0.0) for bit in range(5)]


def test_codes_read_after_the_latency(tmp_path):
    # the output shows code k + 3 during the cycle after edge k + 2
    times = np.arange(0, 200e-9, 50e-12)
    code_of_time = lambda t: min(31, int((t - stimulus.FIRST_EDGE) // stimulus.PERIOD) + 1)
    write_wave(tmp_path / "wave.txt", times, bits_for(code_of_time, times))
    wave = post.read_wave(tmp_path / "wave.txt", post.BITS)
    codes = post.codes_at(wave, [0, 5, 20], VDD)
    assert list(codes) == [3, 8, 23]


def test_bit_between_rails_fails(tmp_path):
    times = np.arange(0, 100e-9, 50e-12)
    columns = bits_for(lambda t: 5, times)
    columns[2] = np.full_like(times, VDD / 2)
    write_wave(tmp_path / "wave.txt", times, columns)
    wave = post.read_wave(tmp_path / "wave.txt", post.BITS)
    with pytest.raises(RecordError):
        post.codes_at(wave, [1], VDD)


def test_missing_or_short_wave_fails(tmp_path):
    with pytest.raises(RecordError):
        post.read_wave(tmp_path / "wave.txt", post.BITS)
    times = np.arange(0, 10e-9, 50e-12)
    write_wave(tmp_path / "wave.txt", times, bits_for(lambda t: 1, times)[:3])
    with pytest.raises(RecordError):
        post.read_wave(tmp_path / "wave.txt", post.BITS)


def test_sampling_past_the_record_fails(tmp_path):
    times = np.arange(0, 20e-9, 50e-12)
    write_wave(tmp_path / "wave.txt", times, bits_for(lambda t: 1, times))
    wave = post.read_wave(tmp_path / "wave.txt", post.BITS)
    with pytest.raises(RecordError):
        post.codes_at(wave, [10], VDD)


def test_cosim_warning_fails_the_run(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "run.log").write_text(
        "Instance: a.xadc.xlogic.acosim   Message: Warning: mismatched XSPICE/co-simulator input counts: 38/0.\n"
        "power_analog_mw = 3.1\n")
    with pytest.raises(RecordError):
        post.run_log_figure("power_analog_mw")
    (tmp_path / "run.log").write_text("power_analog_mw = 3.1\n")
    assert post.run_log_figure("power_analog_mw") == 3.1


def test_wake_energy_integrates_the_supply(tmp_path, monkeypatch):
    # 1 mA drawn from 1.2 V for the 100 ns after enable, 2 mA before it: 120 pJ
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    times = np.arange(0, 300e-9, 0.1e-9)
    current = np.where(times < 20e-9, -2e-3, -1e-3)
    write_wave(tmp_path / "wake.txt", times, [np.full_like(times, 0.85), current])
    assert post.wake_energy(20e-9, 100e-9, VDD) == pytest.approx(120e-12, rel=1e-3)
    assert post.wake_energy(20e-9, 50e-9, VDD) == pytest.approx(60e-12, rel=1e-3)


def test_wake_energy_needs_its_record(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(RecordError):
        post.wake_energy(20e-9, 100e-9, VDD)
