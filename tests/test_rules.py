"""The project's LU.b and wide-metal spacing script on small hand-made layouts."""
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
KLAYOUT_PYTHON = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
RULES = ROOT / "scripts/layout/rules.py"
GENERATOR = ROOT / "tests/cases/rule_cases.py"


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rule_cases")
    subprocess.run([KLAYOUT_PYTHON, str(GENERATOR), str(folder)], check=True)
    return folder


def run(path, cell):
    result = subprocess.run([KLAYOUT_PYTHON, str(RULES), str(path), cell],
                            capture_output=True, text=True, timeout=120)
    return result.returncode, result.stdout + result.stderr


def figures(output, rule):
    line = next(line for line in output.splitlines() if line.split()[:1] == [rule])
    count = int(re.search(r"violations (\d+)", line).group(1))
    value = re.search(r"(\d+\.\d+) um", line)
    return count, float(value.group(1)) if value else None


def test_nplus_far_from_tie_fails(cases):
    code, output = run(cases / "lu_far.gds", "lu_far")
    assert code == 1, output
    count, farthest = figures(output, "LU.b")
    assert count == 1
    assert farthest == pytest.approx(27.0, abs=0.05)


def test_wide_metal2_close_to_neighbour_fails(cases):
    code, output = run(cases / "m2_close.gds", "m2_close")
    assert code == 1, output
    assert figures(output, "M2.e") == (1, pytest.approx(0.2, abs=1e-3))
    assert figures(output, "LU.b")[0] == 0


def test_wide_plates_close_fail_the_wide_run_rule(cases):
    code, output = run(cases / "m3_plate_close.gds", "m3_plate_close")
    assert code == 1, output
    assert figures(output, "M3.f") == (1, pytest.approx(0.5, abs=1e-3))
    assert figures(output, "M3.e")[0] == 0


def test_clean_case_passes(cases):
    code, output = run(cases / "clean.gds", "clean")
    assert code == 0, output
    assert figures(output, "LU.b") == (0, pytest.approx(11.0, abs=0.05))
    assert figures(output, "M2.e") == (0, pytest.approx(0.3, abs=1e-3))
    assert figures(output, "M3.f") == (0, pytest.approx(0.7, abs=1e-3))
    assert figures(output, "M1.e")[0] == 0


def test_missing_file_fails(cases):
    code, output = run(cases / "absent.gds", "clean")
    assert code == 2
    assert "no such file" in output


def test_unreadable_file_fails(cases):
    code, output = run(cases / "not_a_layout.gds", "clean")
    assert code == 2
    assert "cannot be read" in output


def test_missing_cell_fails(cases):
    code, output = run(cases / "clean.gds", "bagra_slice_p")
    assert code == 2
    assert "no cell named" in output


def test_layout_without_measured_layers_fails(cases):
    code, output = run(cases / "poly_only.gds", "poly_only")
    assert code == 2
    assert "none of" in output
