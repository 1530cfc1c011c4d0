# Sigma from device shifts
import math

import numpy
import pytest

from epoch_sentry import bench, config, kit, variation


def test_device_sigma_scales_with_fin_count():
    library = config.Library()
    netlist = kit.read_cell("NAND2xp5_ASAP7_75t_L")
    sigmas = {device.name: variation.device_sigma(library, netlist, device) for device in netlist.devices}
    assert sigmas["M0"] == pytest.approx(0.028 / math.sqrt(3))
    assert sigmas["M2"] == pytest.approx(0.020 / math.sqrt(2))


def test_shift_cases_alternate_raised_then_lowered():
    settings = {(5, 1.0): {"settle_s": 1e-10, "window": {}}, (10, 1.0): {"settle_s": 2e-10, "window": {}}}
    cases = variation.shift_cases([5, 10], [1.0], "dvt_M0", 0.01, settings)
    assert [case["shifts"]["dvt_M0"] for case in cases] == [-0.01, 0.01, -0.01, 0.01]
    assert [case["slew_ps"] for case in cases] == [5, 5, 10, 10]
    assert [case["settle_s"] for case in cases] == [1e-10, 1e-10, 2e-10, 2e-10]


def test_moments_by_hand():
    # two devices: (s, c) = (3, 0.5) and (-4, -0.25) ps
    moments = variation.point_moments([(3.0, 0.5), (-4.0, -0.25)])
    variance = 9 + 2 * 0.25 + 16 + 2 * 0.0625
    third = 6 * 9 * 0.5 + 8 * 0.125 + 6 * 16 * (-0.25) + 8 * (-0.015625)
    assert moments["std_dev"] == pytest.approx(math.sqrt(25.625), abs=1e-9)
    assert moments["std_dev"] == pytest.approx(math.sqrt(variance), abs=1e-9)
    assert moments["mean_shift"] == pytest.approx(0.25, abs=1e-9)
    assert moments["skewness"] == pytest.approx(third / 25.625 ** 1.5, abs=1e-9)
    assert moments["skewness"] == pytest.approx(3.875 / 25.625 ** 1.5, abs=1e-9)
    assert moments["linear"] == pytest.approx(5.0, abs=1e-9)


def test_moments_against_a_sampled_model():
    # the model T0 + sum(s x + c x^2) drawn a million times gives the same moments
    terms = [(1.2, 0.3), (-0.7, 0.1), (0.4, -0.2)]
    draws = numpy.random.default_rng(5).standard_normal((1_000_000, 3))
    values = sum(slope * draws[:, k] + curve * draws[:, k] ** 2 for k, (slope, curve) in enumerate(terms))
    moments = variation.point_moments(terms)
    centred = values - values.mean()
    assert values.std() == pytest.approx(moments["std_dev"], rel=0.005)
    assert values.mean() == pytest.approx(moments["mean_shift"], abs=0.005)
    assert (centred ** 3).mean() / values.std() ** 3 == pytest.approx(moments["skewness"], abs=0.02)


def test_moment_tables_combine_devices_pointwise():
    first = {name: ([[3.0, 1.0]], [[0.0, 0.5]]) for name in variation.TIMING}
    second = {name: ([[-4.0, 0.0]], [[0.0, 0.0]]) for name in variation.TIMING}
    tables = variation.moment_tables({"M0": first, "M1": second})
    assert tables["cell_fall"]["std_dev"][0] == pytest.approx([5.0, math.sqrt(1.5)])
    assert tables["cell_fall"]["linear"][0] == pytest.approx([5.0, 1.0])
    assert tables["cell_fall"]["mean_shift"][0] == pytest.approx([0.0, 0.5])


def test_no_devices_fails():
    with pytest.raises(variation.VariationError):
        variation.point_moments([])
    with pytest.raises(variation.VariationError):
        variation.moment_tables({})


def test_zero_terms_fail():
    with pytest.raises(variation.VariationError, match="skewness is undefined"):
        variation.point_moments([(0.0, 0.0)])


def test_unknown_flavour_sigma_fails():
    with pytest.raises(config.ConfigError):
        config.Library().sigma_vt("XL", "n", 1)


def test_corner_without_slew_index_fails():
    with pytest.raises(config.ConfigError, match="no slew index for corner nowhere"):
        config.Library().slews_ps(config.Corner("nowhere", "tt", 0.7, 25, "x"))


def test_liberty_groups_of_a_table():
    moments = {"std_dev": [[2.0]], "mean_shift": [[0.1]], "skewness": [[0.3]], "linear": [[1.9]]}
    groups = variation.liberty_groups("cell_fall", moments)
    assert groups == {"ocv_sigma_cell_fall": [[2.0]], "ocv_std_dev_cell_fall": [[2.0]],
                      "ocv_mean_shift_cell_fall": [[0.1]], "ocv_skewness_cell_fall": [[0.3]]}


def test_class_left_out_by_the_gate_has_no_groups():
    moments = {"std_dev": [[2.0]], "mean_shift": [[0.1]], "skewness": [[0.3]], "linear": [[1.9]]}
    exclusions = {("A", "cell_fall")}
    assert bench.lvf_groups("A", "cell_fall", moments, exclusions) == {}
    assert len(bench.lvf_groups("A", "cell_rise", moments, exclusions)) == 4
    assert len(bench.lvf_groups("B", "cell_fall", moments, exclusions)) == 4


# retries of shifted runs against their zero-shift run
def _stored(key, tries_by_point, copies=1):
    cases, results = [], []
    for (slew, load), tries in tries_by_point.items():
        for _ in range(copies):
            cases.append({"slew_ps": slew, "load_ff": load, "shifts": {}})
            results.append({"tries": tries})
    return {"key": key, "cases": cases, "results": results}


def test_shifted_runs_at_the_zero_shift_step_pass():
    zero = _stored("nominal", {(5, 0.36): 0.0, (10, 0.36): 1.0})
    variation.check_same_steps(zero, _stored("device", {(5, 0.36): 0.0, (10, 0.36): 1.0}, copies=2))


@pytest.mark.parametrize("zero_tries, shifted_tries", [(1.0, 0.0), (0.0, 1.0)])
def test_a_shifted_run_at_another_retry_fails(zero_tries, shifted_tries):
    zero = _stored("nominal", {(5, 0.36): 0.0, (10, 0.36): zero_tries})
    with pytest.raises(variation.VariationError, match="at slew 10 ps, load 0.36 fF a shifted run took"):
        variation.check_same_steps(zero, _stored("device", {(5, 0.36): 0.0, (10, 0.36): shifted_tries}, copies=2))


def test_a_shifted_run_without_its_zero_shift_run_fails():
    zero = _stored("nominal", {(5, 0.36): 0.0})
    with pytest.raises(variation.VariationError, match="no zero-shift run"):
        variation.check_same_steps(zero, _stored("device", {(20, 0.36): 0.0}))
