import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "cpu_shares.py"
spec = importlib.util.spec_from_file_location("cpu_shares", SCRIPT)
cpu_shares = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cpu_shares)


def write_log(path, analysis, iterations, parsing=1.0):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(
        "Netlist loading time = 0.5\n"
        "Subckt and Param expansion time = 2.0\n"
        f"Netlist parsing time = {parsing}\n"
        f"Transient iterations = {iterations}\n"
        f"Total analysis time (seconds) = {analysis}\n"
        "Transient analysis time = 1.0\n")


def test_benches_add_up_their_runs(tmp_path):
    write_log(tmp_path / "spec/ramp/tt_sample_1/run.log", 100.0, 1000)
    write_log(tmp_path / "spec/ramp/tt_sample_2/run.log", 200.0, 3000)
    write_log(tmp_path / "spec/convert/tt/run.log", 40.0, 500, parsing=6.5)
    seconds, runs, iterations, missing = cpu_shares.shares([tmp_path])
    assert seconds["ramp"] == pytest.approx(307.0)
    assert seconds["convert"] == pytest.approx(49.0)
    assert runs == {"ramp": 2, "convert": 1}
    assert iterations["ramp"] == 4000
    assert missing == []


def test_fault_runs_are_kept_apart(tmp_path):
    write_log(tmp_path / "spec/decision/tt/run.log", 10.0, 10)
    write_log(tmp_path / "faults/latch_clock/spec/decision/tt/run.log", 20.0, 10)
    seconds, _, _, _ = cpu_shares.shares([tmp_path])
    assert seconds["decision"] == pytest.approx(13.5)
    assert seconds["fault latch_clock: decision"] == pytest.approx(23.5)


def test_log_without_analysis_time_is_listed(tmp_path):
    write_log(tmp_path / "spec/ramp/tt/run.log", 100.0, 10)
    garbled = tmp_path / "spec/refbuf/tt/run.log"
    garbled.parent.mkdir(parents=True)
    garbled.write_text("doAnalyses: TRAN:  Timestep too small\n")
    seconds, _, _, missing = cpu_shares.shares([tmp_path])
    assert missing == [str(garbled)]
    assert "refbuf" not in seconds
    assert cpu_shares.main(["cpu_shares", str(tmp_path)]) == 1


def test_folder_without_logs_fails(tmp_path):
    with pytest.raises(SystemExit):
        cpu_shares.shares([tmp_path])
