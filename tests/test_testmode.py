from pathlib import Path

import numpy as np
import pytest

from bagra import post, stimulus, testmode
from bagra.measure import RecordError
from bagra.spice import SpiceError

VDD = 1.2
ENABLE_EDGE = 20
STEP = 100e-12
CASES = Path(__file__).resolve().parent / "cases"

# d_8 to d_15 is the first window of one code span with no 0 and no 31, so the word is
# count 8 and code 29, and the convert bench's measure settles after d_7 too
WAKE_CODES = [0, 0, 31, 31, 31, 31, 30, 27, 29, 28, 29, 29, 29, 29, 29, 29] + [29] * 30


def record(codes, word, enable_falls=True):
    """A test-mode record: codes on d from the enable edge on, then word shifted out on scan_out."""
    edge = stimulus.edge
    t_enable = edge(ENABLE_EDGE) + 0.4e-9
    t_disable = edge(ENABLE_EDGE + len(codes) - 2) + 0.4e-9
    scan_en = edge(ENABLE_EDGE + len(codes)) + 3.3e-9
    scan_clk = scan_en + 41.3e-9 + 40e-9 * np.arange(testmode.WORD_BITS)
    times = np.arange(0, scan_clk[-1] + 10e-9, STEP)
    wave = {"time": times}

    cycle = np.floor((times - 0.3e-9 - stimulus.FIRST_EDGE) / stimulus.PERIOD).astype(int) - ENABLE_EDGE
    code = np.where(cycle >= 0, np.array(list(codes) + [0])[np.clip(cycle, 0, len(codes))], 0)
    for number, bit in enumerate(post.BITS):
        wave[bit] = VDD * ((code >> (4 - number)) & 1)
    wave["en_analog"] = VDD * ((times > t_enable) & ((times < t_disable) | (not enable_falls)))

    # scan_out shows bit 13 a few clk cycles after scan_en, and each next bit after a scan_clk edge
    shifted = np.zeros_like(times)
    for number, at in enumerate([scan_en + 15e-9] + list(scan_clk[:-1] + 12e-9)):
        shifted[times > at] = VDD * (word >> (testmode.WORD_BITS - 1 - number) & 1)
    wave["scan_out"] = shifted
    wave["scan_en"] = VDD * (times > scan_en)
    high = np.zeros_like(times, dtype=bool)
    for at in scan_clk:
        high |= (times > at) & (times < at + 20e-9)
    wave["scan_clk"] = VDD * high
    return wave


def write(path, wave):
    columns = [value for name in testmode.SIGNALS for value in (wave["time"], wave[name])]
    np.savetxt(path, np.column_stack(columns))


def test_known_word_reads_back(tmp_path):
    write(tmp_path / "wave.txt", record(WAKE_CODES, testmode.pack(0, 29, 8)))
    wave = post.read_wave(tmp_path / "wave.txt", testmode.SIGNALS)
    result = testmode.case_figures(wave, VDD)
    assert (result["count"], result["code"], result["timeout"]) == (8, 29, 0)
    assert result["errors"] == 0
    # from en_analog, 0.4 ns after edge 20, to edge 28, which puts d_8 on d
    assert result["wakeup_ns"] == pytest.approx(8 * 5 - 0.4, abs=0.05)


def test_word_read_in_both_orders():
    word = 0b10110000000001
    reverse = int(f"{word:014b}"[::-1], 2)
    assert testmode.scan_word(record(WAKE_CODES, word), VDD) == word
    assert testmode.scan_word(record(WAKE_CODES, reverse), VDD) == reverse


def test_wrong_word_counts_each_bit():
    # count 10 is one bit off 8 and two cycles off the wake-up, and the time-out flag adds one
    result = testmode.case_figures(record(WAKE_CODES, testmode.pack(1, 29, 10)), VDD)
    assert result["errors"] == 2 + 1 + 1
    result = testmode.case_figures(record(WAKE_CODES, testmode.pack(0, 28, 8)), VDD)
    assert result["errors"] == 1


def test_enable_high_at_the_scan_counts():
    wave = record(WAKE_CODES, testmode.pack(0, 29, 8), enable_falls=False)
    assert testmode.case_figures(wave, VDD)["errors"] == 1


def test_expected_word_skips_rails_and_wide_windows():
    # 31 30 alternating spans one code but holds 31, and 28 29 30 spans two
    codes = [31, 30] * 4 + [28, 29, 30] + [29] * 8
    assert testmode.expected_word(codes) == (0, 29, 9)
    assert testmode.expected_word([3, 2, 3, 2] * 3) == (0, 2, 0)
    assert testmode.expected_word([1, 1, 1, 0] * 3 + [1] * 8) == (0, 1, 12)


def test_time_out_word():
    codes = [20, 24] * 140
    assert testmode.expected_word(codes) == (1, 20, 255)
    with pytest.raises(RecordError):
        testmode.expected_word(codes[:200])


def test_missing_or_garbled_record_fails(tmp_path):
    with pytest.raises(RecordError):
        post.read_wave(tmp_path / "wave.txt", testmode.SIGNALS)
    wave = record(WAKE_CODES, testmode.pack(0, 29, 8))
    np.savetxt(tmp_path / "wave.txt", np.column_stack([wave["time"], wave["d4"]] * 5))
    with pytest.raises(RecordError):
        post.read_wave(tmp_path / "wave.txt", testmode.SIGNALS)

    # scan_out between the rails, and a shift cut short
    garbled = dict(wave, scan_out=np.full_like(wave["time"], VDD / 2))
    with pytest.raises(RecordError):
        testmode.case_figures(garbled, VDD)
    short = {name: values[wave["time"] < wave["time"][-1] - 100e-9] for name, values in wave.items()}
    with pytest.raises(RecordError):
        testmode.case_figures(short, VDD)

    # no enable edge
    with pytest.raises(RecordError):
        testmode.case_figures(dict(wave, en_analog=np.zeros_like(wave["time"])), VDD)


def test_failed_run_log_fails():
    with pytest.raises(SpiceError):
        testmode.check_log((CASES / "ngspice_garbled.log").read_text(), "garbled")
    with pytest.raises(SpiceError):
        testmode.check_log("Doing analysis at TEMP = 27\nError: Timestep too small\n", "stopped")
    testmode.check_log((CASES / "ngspice_good.log").read_text(), "good")


def test_cosim_image_linked_or_missing(tmp_path, monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        (tmp_path / name).write_text("* empty\n")
        monkeypatch.setenv(name, str(tmp_path / name))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setattr(testmode, "ROOT", tmp_path)
    (tmp_path / "view.spice").write_text('.model logic_sim d_cosim simulation="ivlng" sim_args=["$ROOT/logic.vvp"]\n')
    deck = ".include $SIGNOFF_HEADER\n.include $ROOT/view.spice\n"
    case = tmp_path / "case"
    case.mkdir()
    with pytest.raises(SpiceError):
        testmode.resolve(deck, case)

    (tmp_path / "logic.vvp").write_text("")
    assert testmode.resolve(deck, case).split("\n")[:2] == [f".include {tmp_path / 'SIGNOFF_HEADER'}",
                                                             ".include view.spice"]
    assert 'sim_args=["./logic.vvp"]' in (case / "view.spice").read_text()
    assert (case / "logic.vvp").resolve() == tmp_path / "logic.vvp"
