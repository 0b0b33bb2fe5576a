import math

import numpy as np
import pytest

from bagra import pelgrom, yieldest


def within(low, high):
    return lambda point: bool(low < point[0] < high)


@pytest.mark.parametrize("mode", ["lhs", "random"])
def test_symmetric_interval_matches_erf(mode):
    limit = 1.0
    expected = math.erf(limit / math.sqrt(2))
    value, error = yieldest.estimate(within(-limit, limit), 1, 4000, seed=7, mode=mode)
    assert abs(value - expected) < 0.025
    assert 0 < error < 0.01


def test_one_sided_region_catches_a_swapped_sign():
    # 0.841 for x < 1 and 0.159 for x > -1 mirrored the wrong way round
    value, _ = yieldest.estimate(within(-math.inf, 1.0), 1, 2000, seed=3, mode="lhs")
    assert abs(value - 0.5 * (1 + math.erf(1 / math.sqrt(2)))) < 0.02
    assert abs(value - 0.5 * (1 + math.erf(-1 / math.sqrt(2)))) > 0.5


def test_box_in_two_dimensions_is_a_product_of_erfs():
    first, second = 0.5, 2.0
    expected = math.erf(first / math.sqrt(2)) * math.erf(second / math.sqrt(2))

    def box(points):
        return (np.abs(points[:, 0]) < first) & (np.abs(points[:, 1]) < second)

    value, _ = yieldest.estimate(box, 2, 4000, seed=11, mode="lhs", batch=True)
    assert abs(value - expected) < 0.02
    assert abs(value - expected / 2) > 0.1
    assert abs(value - 2 * expected) > 0.1


def test_latin_hypercube_has_one_point_per_stratum():
    count, dimension = 50, 6
    points = yieldest.latin_hypercube(count, dimension, seed=5)
    assert points.shape == (count, dimension)
    for axis in range(dimension):
        strata = np.floor(points[:, axis] * count).astype(int)
        assert sorted(strata) == list(range(count))


def test_fixed_seed_repeats_and_another_seed_differs():
    first = yieldest.normal_points(20, 3, seed=1, mode="random")
    assert np.array_equal(first, yieldest.normal_points(20, 3, seed=1, mode="random"))
    assert not np.array_equal(first, yieldest.normal_points(20, 3, seed=2, mode="random"))


def test_standard_error_is_binomial():
    value, error = yieldest.estimate(lambda point: point[0] < 0, 1, 400, seed=2, mode="lhs")
    assert error == pytest.approx(math.sqrt(value * (1 - value) / 400))


@pytest.mark.parametrize("arguments", [
    dict(count=0), dict(count=2.5), dict(count="100"), dict(mode="sobol"),
    dict(dimension=0), dict(seed=-1),
])
def test_garbled_arguments_fail(arguments):
    call = dict(passes=within(-1, 1), dimension=1, count=100, seed=1, mode="lhs")
    call.update(arguments)
    with pytest.raises((TypeError, ValueError)):
        yieldest.estimate(**call)


@pytest.mark.parametrize("outcome", [None, float("nan"), 0.5, "pass"])
def test_garbled_pass_test_fails(outcome):
    with pytest.raises((TypeError, ValueError)):
        yieldest.estimate(lambda point: outcome, 1, 10, seed=1)


def test_batch_of_wrong_length_fails():
    with pytest.raises(ValueError):
        yieldest.estimate(lambda points: np.ones(len(points) - 1, bool), 2, 10, seed=1, batch=True)


def test_kit_coefficients_scale_with_area():
    nmos = pelgrom.read("nmos")
    small, large = nmos.sigmas(1e-6, 1e-6), nmos.sigmas(4e-6, 1e-6)
    assert small["delvto"] == pytest.approx(2 * large["delvto"])
    assert small["w"] == large["w"] > 0
    values = nmos.deviate(2e-6, 1e-6, [1.0, -1.0, 0.0, 0.0])
    assert values["delvto"] == pytest.approx(nmos.delvto / math.sqrt(2))
    assert values["factuo"] == pytest.approx(1 - nmos.factuo / math.sqrt(2))


GOOD_PARAMETERS = """
.param sg13g2_lv_nmos_delvto_mm  = 0.0039
.param sg13g2_lv_nmos_factuo_mm  = 0.005
.param sg13g2_lv_nmos_dw_mm      = 4e-9
.param sg13g2_lv_nmos_dl_mm      = 2e-9
"""

GOOD_MODEL = """
.subckt sg13_lv_nmos d g s b
Nsg13_lv_nmos d g s b model
+ w='agauss(w, sg13g2_lv_nmos_dw_mm, (mm_ok != 1 ? 0 : 1))'
+ l='agauss(l, sg13g2_lv_nmos_dl_mm, (mm_ok != 1 ? 0 : 1))'
+ delvto='agauss(0, sg13g2_lv_nmos_delvto_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))'
+ factuo='agauss(1, sg13g2_lv_nmos_factuo_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))'
.ends sg13_lv_nmos
"""


def test_library_text_is_parsed():
    coefficients = pelgrom.parse(GOOD_PARAMETERS, GOOD_MODEL, "nmos")
    assert (coefficients.delvto, coefficients.factuo) == (0.0039, 0.005)
    assert (coefficients.dw, coefficients.dl) == (4e-9, 2e-9)


@pytest.mark.parametrize("parameters, model", [
    (GOOD_PARAMETERS.replace("0.0039", "abc"), GOOD_MODEL),
    (GOOD_PARAMETERS.replace("delvto_mm", "delvto_xx"), GOOD_MODEL),
    (GOOD_PARAMETERS, GOOD_MODEL.replace("/sqrt(m*l*w*1e12)", "")),
    (GOOD_PARAMETERS, GOOD_MODEL.replace("sg13_lv_nmos d g s b", "other d g s b")),
    ("", ""),
])
def test_garbled_library_fails(parameters, model):
    with pytest.raises(pelgrom.MismatchLibraryError):
        pelgrom.parse(parameters, model, "nmos")
