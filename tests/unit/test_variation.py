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


def test_mixed_term_by_hand():
    # devices (3, 0.5) and (-4, -0.25) ps with a mixed term of 0.8 ps
    moments = variation.point_moments([(3.0, 0.5), (-4.0, -0.25)], [(0, 1, 0.8)])
    variance = 25.625 + 0.64
    third = 3.875 + 6 * 0.8 * (3.0 * -4.0 + 0.8 * (0.5 - 0.25))
    assert moments["std_dev"] == pytest.approx(math.sqrt(variance), abs=1e-12)
    assert moments["mean_shift"] == pytest.approx(0.25, abs=1e-12)
    assert moments["skewness"] == pytest.approx(third / variance ** 1.5, abs=1e-12)
    assert moments["linear"] == pytest.approx(5.0, abs=1e-12)
    # the pair may be named either way round
    assert variation.point_moments([(3.0, 0.5), (-4.0, -0.25)], [(1, 0, 0.8)]) == moments


def test_mixed_terms_against_a_sampled_model():
    # T0 + sum(s x + c x^2) + sum(m x_i x_j), with a triangle of pairs, drawn a million times
    terms = [(1.2, 0.3), (-0.7, 0.1), (0.4, -0.2), (0.9, 0.05)]
    mixed = [(0, 1, 0.5), (1, 2, -0.4), (0, 2, 0.3), (2, 3, 0.6)]
    draws = numpy.random.default_rng(11).standard_normal((1_000_000, 4))
    values = sum(slope * draws[:, k] + curve * draws[:, k] ** 2 for k, (slope, curve) in enumerate(terms))
    values = values + sum(value * draws[:, i] * draws[:, j] for i, j, value in mixed)
    moments = variation.point_moments(terms, mixed)
    centred = values - values.mean()
    assert values.std() == pytest.approx(moments["std_dev"], rel=0.005)
    assert values.mean() == pytest.approx(moments["mean_shift"], abs=0.005)
    assert (centred ** 3).mean() / values.std() ** 3 == pytest.approx(moments["skewness"], abs=0.02)


@pytest.mark.parametrize("mixed", [[(0, 0, 0.5)], [(0, 2, 0.5)], [(0, 1, 0.5), (1, 0, 0.2)]])
def test_garbled_mixed_terms_fail(mixed):
    with pytest.raises(variation.VariationError):
        variation.point_moments([(1.0, 0.1), (2.0, 0.2)], mixed)


def test_mixed_term_of_an_unknown_device_fails():
    terms = {name: ([[1.0]], [[0.1]]) for name in variation.TIMING}
    with pytest.raises(variation.VariationError, match="no device terms"):
        variation.moment_tables({"M0": terms}, {("M0", "M7"): {name: [[0.2]] for name in variation.TIMING}})


def test_moment_tables_with_a_mixed_term():
    first = {name: ([[3.0, 1.0]], [[0.0, 0.5]]) for name in variation.TIMING}
    second = {name: ([[-4.0, 0.0]], [[0.0, 0.0]]) for name in variation.TIMING}
    mixed = {("M0", "M1"): {name: [[0.0, 2.0]] for name in variation.TIMING}}
    tables = variation.moment_tables({"M0": first, "M1": second}, mixed)
    assert tables["cell_rise"]["std_dev"][0] == pytest.approx([5.0, math.sqrt(1.5 + 4.0)])


def test_parallel_fingers_of_the_kit_cells():
    assert kit.read_cell("INVx2_ASAP7_75t_R").parallel_pairs() == [("M0", "M1"), ("M2", "M3")]
    for cell in ("NAND2xp5_ASAP7_75t_L", "AOI21xp5_ASAP7_75t_SL", "XNOR2xp5_ASAP7_75t_L"):
        assert kit.read_cell(cell).parallel_pairs() == [], cell


def test_mixed_term_from_runs():
    # T(+,+) - T(+,0) - T(0,+) + T0 at one point, every table
    def stored(key, rows):
        return {"key": key, "cases": [{"slew_ps": 5, "load_ff": 0.36, "shifts": {}}] * len(rows),
                "results": [{"d1": d1 * 1e-12, "s1": s1 * 1e-12, "d2": d2 * 1e-12, "s2": s2 * 1e-12,
                             "v_end1": 0.5, "v_end2": 0.0} for d1, s1, d2, s2 in rows]}
    zero = [{"cell_rise": 10.0, "rise_transition": 20.0, "cell_fall": 30.0, "fall_transition": 40.0}]
    first = stored("M0", [(11.0, 21.0, 31.0, 41.0), (9.0, 19.0, 29.0, 39.0)])
    second = stored("M1", [(12.0, 22.0, 32.0, 42.0), (8.0, 18.0, 28.0, 38.0)])
    both = stored("M0_M1", [(14.0, 25.0, 33.5, 43.0)])
    tables = variation.mixed_term("M0_M1", both, first, second, zero, "positive_unate", 0.5, [5], [0.36], 0.02)
    assert tables["cell_rise"] == [[pytest.approx(14.0 - 11.0 - 12.0 + 10.0)]]
    assert tables["rise_transition"] == [[pytest.approx(25.0 - 21.0 - 22.0 + 20.0)]]
    assert tables["cell_fall"] == [[pytest.approx(33.5 - 31.0 - 32.0 + 30.0)]]
    assert tables["fall_transition"] == [[pytest.approx(43.0 - 41.0 - 42.0 + 40.0)]]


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


def test_a_class_left_out_takes_the_lvf_of_its_pin():
    moments = {"std_dev": [[2.0]], "mean_shift": [[0.1]], "skewness": [[0.3]], "linear": [[1.9]]}
    exclusions = {("A", "cell_fall")}
    assert bench.lvf_groups("A", "cell_fall", moments, exclusions) == {}
    assert bench.lvf_groups("A", "cell_rise", moments, exclusions) == {}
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
