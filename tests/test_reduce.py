"""The slices' reduced extraction on a small hand-written cell and its Magic-style netlist."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/reduce"


def reduce(tmp_path, magic, *options):
    output = tmp_path / "pair.spice"
    result = subprocess.run([sys.executable, str(ROOT / "scripts/layout/reduce.py"), "pair",
                             str(CASES / magic), str(output), "--schematic", str(CASES / "pair.spice"),
                             *options], capture_output=True, text=True, timeout=60)
    return result, output


def devices(output):
    found = {}
    for line in output.read_text().splitlines():
        words = line.split()
        if words and words[0][0] in "XC":
            found[words[0]] = words
    return found


def parameters(words):
    return dict(word.split("=", 1) for word in words if "=" in word)


def capacitors(found):
    return {tuple(words[1:3]): float(words[3]) for name, words in found.items() if name.startswith("Cx")}


def test_junctions_shared_by_width(tmp_path):
    result, output = reduce(tmp_path, "pair_magic.spice")
    assert result.returncode == 0, result.stderr
    found = devices(output)
    half = parameters(found["XM1A"])
    assert float(half["ad"]) == pytest.approx(0.8e-12)
    assert float(half["as"]) == pytest.approx(1.0e-12)
    assert float(half["pd"]) == pytest.approx(4.8e-6)
    assert float(half["ps"]) == pytest.approx(7.0e-6)
    assert parameters(found["XM1B"]) == half
    assert all(parameters(words).get("pre_layout") == "0"
               for words in found.values() if "sg13_lv_pmos" in words or "sg13_lv_nmos" in words)


def test_inverter_written_as_its_devices(tmp_path):
    result, output = reduce(tmp_path, "pair_magic.spice")
    assert result.returncode == 0, result.stderr
    found = devices(output)
    assert "XB1" not in found
    assert found["XB1_XP0"][1:5] == ["out", "da", "vdd", "vdd"]
    assert found["XB1_XN0"][1:5] == ["out", "da", "vss", "vss"]


def test_small_couplings_folded(tmp_path):
    result, output = reduce(tmp_path, "pair_magic.spice")
    assert result.returncode == 0, result.stderr
    caps = capacitors(devices(output))
    assert caps == pytest.approx({("da", "vin"): 0.5e-15, ("vdd", "vin"): 0.05e-15,
                                  ("da", "vss"): 0.4e-15, ("tail", "vss"): 1.1e-15,
                                  ("vdd", "vss"): 1.0e-15})


def test_every_coupling_kept_at_zero(tmp_path):
    result, output = reduce(tmp_path, "pair_magic.spice", "--keep-fF", "0")
    assert result.returncode == 0, result.stderr
    caps = capacitors(devices(output))
    assert caps[("da", "tail")] == pytest.approx(0.1e-15)
    assert caps[("da", "vss")] == pytest.approx(0.3e-15)


def test_short_pair_refused(tmp_path):
    result, output = reduce(tmp_path, "pair_wrong.spice")
    assert result.returncode != 0
    assert "drawn 6.000 um wide" in result.stderr
    assert not output.exists()
