from pathlib import Path

import pytest

from bagra import spice

CASES = Path(__file__).parent / "cases"


def test_reads_named_figures():
    log = (CASES / "ngspice_good.log").read_text()
    assert spice.figures(log, ["tdec_p_ns", "offset_n_mv"]) == {"tdec_p_ns": 1.234, "offset_n_mv": -0.5}


def test_missing_figure_fails():
    log = (CASES / "ngspice_good.log").read_text()
    with pytest.raises(spice.SpiceError):
        spice.figures(log, ["tdec_n_ns"])


def test_garbled_figure_fails():
    log = (CASES / "ngspice_garbled.log").read_text()
    with pytest.raises(spice.SpiceError):
        spice.figures(log, ["tdec_p_ns"])


def test_empty_output_fails():
    with pytest.raises(spice.SpiceError):
        spice.figures("", ["tdec_p_ns"])
