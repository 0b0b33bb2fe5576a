import numpy as np
import pytest

from bagra import model, model_bench
from bagra.measure import LSB, RecordError, ramp_figures, ramp_inputs
from bagra.spice import SpiceError, figures

SLOPE = 0.6 / 256 * model.RATE


def ideal():
    return model.Parameters(taps=model.ideal_taps())


def test_ideal_quantiser_enob():
    bits, codes = model.sine_enob(ideal())
    assert abs(bits - 5.0) < 0.05
    assert codes.min() >= 0 and codes.max() <= 31


def test_ideal_ramp_has_flat_dnl():
    codes = model.ramp_codes(ideal(), ramp_inputs(), SLOPE)
    assert ramp_figures(codes)["dnl_max_lsb"] == 0.0


@pytest.mark.parametrize("k, shift", [(10, 0.5), (20, -0.25)])
def test_threshold_shift_moves_its_codes(k, shift):
    params = ideal()
    params.offsets[k - 1] = shift * LSB
    inputs = ramp_inputs()
    codes = model.ramp_codes(params, inputs, SLOPE)
    reference = model.ramp_codes(ideal(), inputs, SLOPE)
    moved = np.nonzero(codes != reference)[0]
    # a ramp step is an eighth of a code
    assert len(moved) == abs(shift) * 8
    expected = k - 1 if shift > 0 else k
    assert np.all(codes[moved] == expected)
    dnl = ramp_figures(codes)["dnl"]
    assert dnl[k - 2] == pytest.approx(shift)
    assert dnl[k - 1] == pytest.approx(-shift)


def test_lag_shifts_a_kind_on_a_ramp():
    params = ideal()
    params.n = model.Kind(lag=2 * (LSB / 8) / SLOPE)
    codes = model.ramp_codes(params, ramp_inputs(), SLOPE)
    dnl = ramp_figures(codes)["dnl"]
    # the N comparators (16 to 31) decide two ramp steps late: code 15 gains two samples
    assert dnl[14] == pytest.approx(0.25)
    assert np.allclose(np.delete(dnl, 14), 0.0)


def test_dip_and_offsets_scale_as_stated():
    params = ideal()
    params.dip = 0.01
    assert np.allclose(model.thresholds(params), model.ideal_taps() * 0.99)


def test_ladder_taps_follow_the_units():
    units = np.ones(93)
    taps = model.ladder_taps(0.85, units)
    assert np.allclose(taps, model.ideal_taps(), atol=1e-12)
    units[3] = 1.03
    moved = model.ladder_taps(0.85, units)
    assert moved[0] < taps[0] and moved[1] > taps[1]


def test_wrong_sizes_fail():
    with pytest.raises(RecordError):
        model.Parameters(taps=model.ideal_taps()[:30])
    with pytest.raises(RecordError):
        model.Parameters(taps=model.ideal_taps()[::-1])
    with pytest.raises(RecordError):
        model.ladder_taps(0.85, np.ones(92))
    with pytest.raises(RecordError):
        model.enob(np.full(1000, 12), 1e6)


def test_missing_or_garbled_block_results_fail():
    good = "\n".join(f"@n.xadc.xarray.xslice1.xm1a.nsg13_lv_pmos[delvto] = {v}" for v in (1e-3,))
    with pytest.raises(RecordError):
        model_bench.read_draw(good)
    with pytest.raises(RecordError):
        model_bench.read_draw("@n.xadc.xarray.xslice1.xm1a.nsg13_lv_pmos[delvto] = nan-ish")
    with pytest.raises(SpiceError):
        figures("p_base = 1e-3\n", ["p_base", "p_up"])
    with pytest.raises(SpiceError):
        figures("p_base = garbled\n", ["p_base"])


def test_draw_reads_every_device():
    lines = []
    for k in range(1, 32):
        kind = "p" if k <= 15 else "n"
        device = "pmos" if kind == "p" else "nmos"
        for name in model_bench.KINDS[kind]["devices"]:
            for parameter in model_bench.MOS_STEPS:
                lines.append(f"@n.xadc.xarray.xslice{k}.{name}.nsg13_lv_{device}[{parameter}] = 1e-3")
        for unit in model_bench.UNITS:
            for number in model_bench.UNIT_STEPS:
                lines.append(f"@n.xadc.xarray.xslice{k}.{unit}.nr1[{number}] = 1.1")
    for name in model_bench.BUFFER_DEVICES:
        for parameter in model_bench.BUFFER_STEPS:
            lines.append(f"@n.xadc.xrefbuf.{name}.nsg13_lv_nmos[{parameter}] = 2e-3")
    draw = model_bench.read_draw("\n".join(lines))
    assert draw[(31, "xr3", "nsmm_l")] == 1.1
    assert draw[(0, "xm2", "delvto")] == 2e-3
    with pytest.raises(RecordError):
        model_bench.read_draw("\n".join(lines[:-1]))


def test_nominal_header_drops_mismatch_only():
    header = (".lib /kit/cornerMOSlv.lib mos_ss_mismatch\n.lib /kit/cornerRES.lib res_wcs_mismatch\n"
              ".option seed=2\n.temp -40\n")
    text = model_bench.nominal(header)
    assert "mos_ss\n" in text and "res_wcs\n" in text and "mismatch" not in text
    assert ".temp -40" in text
