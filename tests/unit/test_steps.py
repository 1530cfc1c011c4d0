# Step check comparison and marker windows
import math

import pytest

from epoch_sentry import cells, config, decks, jobs, kit, nldm, steps, variation

LIBRARY = config.Library()
CORNERS = {corner.name: corner for corner in config.read_corners(LIBRARY.corners_file)}


def check(items):
    return steps.compare(items, 0.5, 0.5)


def test_just_inside_half_a_percent_passes_and_just_past_fails():
    rows, _ = check([("in", 200.0 * 1.00499, 200.0), ("out", 200.0 * 1.00501, 200.0),
                     ("low", 200.0 * 0.99501, 200.0), ("below", 200.0 * 0.99499, 200.0)])
    assert [row["passed"] for row in rows] == [True, False, True, False]


def test_floor_of_half_a_picosecond_below_100_ps():
    rows, _ = check([("in", 40.499, 40.0), ("out", 40.501, 40.0), ("neg", -3.0 - 0.499, -3.0),
                     ("negout", -3.0 - 0.501, -3.0)])
    assert [row["passed"] for row in rows] == [True, False, True, False]
    assert rows[0]["bound_ps"] == 0.5


def test_worst_is_picked_in_both_orders():
    small, large = ("small", 100.2, 100.0), ("large", 300.0 * 1.004, 300.0)
    assert check([small, large])[1]["label"] == "large"
    assert check([large, small])[1]["label"] == "large"


@pytest.mark.parametrize("value, fine", [(None, 10.0), (10.0, None), ("1.2.3", 10.0), (10.0, math.nan),
                                         (math.inf, 10.0)])
def test_missing_or_garbled_value_fails(value, fine):
    with pytest.raises(steps.StepError, match="not a finite number"):
        check([("x", value, fine)])


def test_nothing_to_compare_fails():
    with pytest.raises(steps.StepError, match="no values"):
        check([])


def test_grid_points_are_first_middle_last_and_slow_light():
    assert steps.grid_points([5, 10, 20, 40], [1, 2, 3]) == [(5, 1), (20, 2), (40, 3), (40, 1)]
    assert steps.moment_points([5, 10, 20, 40], [1, 2, 3]) == [(20, 2), (40, 1)]


def test_own_bound_applies_where_it_is_tighter():
    rows, _ = check([("sigma", 3.05, 3.0, 0.06), ("sigma", 3.07, 3.0, 0.06), ("wide", 300.0 * 1.004, 300.0, 5.0)])
    assert [row["passed"] for row in rows] == [True, False, True]
    assert rows[0]["bound_ps"] == 0.06 and rows[2]["bound_ps"] == pytest.approx(1.5)


def test_garbled_own_bound_fails():
    with pytest.raises(steps.StepError, match="bound value"):
        check([("sigma", 3.05, 3.0, float("nan"))])


RULE = LIBRARY.rule("windowed")


def nominal_row(d1=20e-12, d2=25e-12, s1=30e-12, s2=40e-12, settle=400e-12):
    return {"d1": d1, "d2": d2, "s1": s1, "s2": s2, "settle": settle}


def test_windows_sit_around_the_nominal_crossings():
    case = {"slew_ps": 40, "load_ff": 5.76}
    row = nominal_row()
    window = decks.windows(case, row, RULE)
    ramp = 40e-12 / 0.8
    first = decks.LEAD_S + ramp / 2 + row["d1"]
    second = decks.LEAD_S + ramp + row["settle"] + ramp / 2 + row["d2"]
    assert window["w1s"] == pytest.approx(first - 1.5 * row["s1"])
    assert window["w1s"] + (RULE["window_corners"] - 1) * window["w1d"] == pytest.approx(first + 2 * row["s1"])
    assert window["w2s"] == pytest.approx(second - 1.5 * row["s2"])
    assert window["w2s"] + (RULE["window_corners"] - 1) * window["w2d"] == pytest.approx(second + 2 * row["s2"])


def test_window_is_clipped_at_time_zero():
    window = decks.windows({"slew_ps": 5, "load_ff": 5.76}, nominal_row(d1=3e-12, s1=400e-12), RULE)
    assert window["w1s"] == 0.0 and window["w1d"] > 0


def shifted_case(settle, row=None):
    case = {"slew_ps": 40, "load_ff": 5.76, "shifts": {}, "settle_s": settle}
    case["window"] = decks.windows(case, row or nominal_row(settle=settle), RULE)
    return case


def inverter(cases, rule):
    netlist = kit.read_cell("INVx2_ASAP7_75t_R")
    arc = cells.arcs_of(cells.Function("!A"))[0]
    return decks.arc_job("w", netlist, arc, "Y", CORNERS["tt_0p70"], [40], [5.76], cases, rule,
                         shift_params=netlist.param_names)


def test_window_past_the_stop_time_fails_the_job():
    inverter([shifted_case(400e-12)], RULE)
    # the nominal run's second edge came late, so its window ends after this case's stop time
    late = nominal_row(settle=400e-12, d2=380e-12)
    with pytest.raises(decks.DeckError, match="window w2 ends at .* after the stop time"):
        inverter([shifted_case(400e-12, late)], RULE)


def test_case_without_settle_time_fails_without_calibration():
    case = shifted_case(400e-12)
    del case["settle_s"]
    with pytest.raises(decks.DeckError, match="no settle time"):
        inverter([case], RULE)


def test_windowed_run_places_its_steps_at_the_nominal_crossings(tmp_path):
    netlist = kit.read_cell("INVx2_ASAP7_75t_R")
    arc = cells.arcs_of(cells.Function("!A"))[0]
    nominal = nldm.nominal_job(LIBRARY, netlist, arc, "Y", CORNERS["tt_0p70"], [40], [5.76])
    _, stored = jobs.run_job(nominal, tmp_path)
    settings = variation.point_settings(stored, RULE)[(40, 5.76)]
    case = {"slew_ps": 40, "load_ff": 5.76, "shifts": {}, **settings}
    _, windowed = jobs.run_job(inverter([case], RULE), tmp_path)
    row, fine = stored["results"][0], windowed["results"][0]
    for index, (crossing, name) in enumerate(zip(decks.crossing_times(stored["cases"][0], row), ("w1", "w2"))):
        start = settings["window"][f"{name}s"]
        end = start + (RULE["window_corners"] - 1) * settings["window"][f"{name}d"]
        shifted_crossing = decks.crossing_times(case, fine)[index]
        print(f"{name}: window {start * 1e12:.1f} to {end * 1e12:.1f} ps, nominal crossing {crossing * 1e12:.2f} ps, "
              f"windowed run {shifted_crossing * 1e12:.2f} ps")
        assert start < crossing < end
        assert start < shifted_crossing < end
    print(f"accepted points: nominal {row['points']:.0f}, windowed {fine['points']:.0f}")
    # the marker corners add steps to the fifty of the largest step, and the run stays cheaper than the
    # fixed-step rule
    corners = 2 * (RULE["window_corners"] + RULE["ramp_corners"])
    assert RULE["points"] + corners < fine["points"] < LIBRARY.rule("fixed")["points"]
    assert fine["settle"] == pytest.approx(row["settle"], rel=1e-11)


def test_moments_of_runs_with_a_pair_of_parallel_devices():
    # zero 100 ps; M0 +/-: 103, 98; M1 +/-: 102, 99; both raised: 106.5 ps
    row = lambda ps: {"d1": ps * 1e-12}
    pairs = [(row(103.0), row(98.0)), (row(102.0), row(99.0))]
    deviation, shift = steps.moments_of(row(100.0), pairs, "d1", [(0, 1, row(106.5))])
    terms = [(2.5, 0.5), (1.5, 0.5)]
    mixed = 106.5 - 103.0 - 102.0 + 100.0
    assert deviation == pytest.approx(math.sqrt(2.5 ** 2 + 1.5 ** 2 + 2 * 0.25 + 2 * 0.25 + mixed ** 2), abs=1e-9)
    assert shift == pytest.approx(1.0, abs=1e-9)
    assert (deviation, shift) == pytest.approx(
        (variation.point_moments(terms, [(0, 1, mixed)])["std_dev"], 1.0), abs=1e-9)


def test_devices_rerun_at_one_retry_level_are_found_at_their_point_only():
    class Plan:
        repairs = {("A", "M1"): "M1/retried", ("A", "M3"): "M3/retried", ("B_A1", "M1"): "B/M1/retried"}

    class Arc:
        label = "A"

    repairs = {"M1/retried": {"cases": [{"slew_ps": 5, "load_ff": 11.52}] * 3},
               "M3/retried": {"cases": [{"slew_ps": 160, "load_ff": 2.88}] * 3},
               "B/M1/retried": {"cases": [{"slew_ps": 160, "load_ff": 2.88}] * 3}}
    assert steps.repaired_devices(Plan, Arc, (160, 2.88), repairs) == ["M3"]
    assert steps.repaired_devices(Plan, Arc, (5, 11.52), repairs) == ["M1"]
    assert steps.repaired_devices(Plan, Arc, (2560, 0.36), repairs) == []


# point with the fewest steps over an output edge
def _nominal(entries):
    return {"key": "nominal", "cases": [{"slew_ps": slew, "load_ff": load} for slew, load, _, _, _ in entries],
            "results": [{"s1": s1, "s2": s2, "settle": settle} for _, _, s1, s2, settle in entries]}


@pytest.mark.parametrize("order", [1, -1])
def test_fewest_samples_point_in_both_orders(order):
    rule = {"points": 750}
    # equal stop times, so the shorter edge has the fewer steps; the second point's fall is shortest
    entries = [(5, 0.36, 20e-12, 30e-12, 200e-12), (10, 0.36, 40e-12, 15e-12, 196.875e-12)][::order]
    assert steps.fewest_samples_point(_nominal(entries), rule) == (10, 0.36)


def test_fewest_samples_point_weighs_the_stop_time():
    rule = {"points": 750}
    # the same slew over a stop time three times longer spans a third of the steps
    entries = [(5, 0.36, 20e-12, 20e-12, 200e-12), (5, 23.04, 20e-12, 20e-12, 600e-12)]
    assert steps.fewest_samples_point(_nominal(entries), rule) == (5, 23.04)


@pytest.mark.parametrize("entries", [[], [(5, 0.36, 0.0, 20e-12, 200e-12)]])
def test_fewest_samples_point_of_bad_runs_fails(entries):
    with pytest.raises(steps.StepError):
        steps.fewest_samples_point(_nominal(entries), {"points": 750})
