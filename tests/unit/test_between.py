# LVF between-point check
import math
from types import SimpleNamespace

import pytest

from epoch_sentry import bench, between, drift, libread, montecarlo, nldm, offgrid, variation

SLEWS = [5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560]
LOADS = [0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04]


def flat(value, slews=SLEWS, loads=LOADS):
    return [[value] * len(loads) for _ in slews]


# fixed cells
def test_fixed_cells_on_the_grids_in_use():
    assert len(between.fixed_cells(10, 7)) == 18
    assert len(between.fixed_cells(8, 7)) == 18
    cells = between.fixed_cells(10, 7)
    assert (0, 0) in cells and (0, 5) in cells and (8, 0) in cells and (8, 5) in cells


def test_a_grid_without_cells_fails():
    with pytest.raises(between.BetweenError):
        between.fixed_cells(1, 7)


# sign rule
def test_a_slope_that_changes_sign_flags_its_cell():
    sigma = flat(0.8)
    slope = flat(0.5)
    for j in range(len(LOADS)):
        slope[5][j] = -0.3
    flagged = between.sign_cells({"M1": slope}, sigma, 0.2)
    assert (4, 3) in flagged and (5, 3) in flagged
    assert (0, 0) not in flagged


def test_corners_of_one_sign_flag_nothing():
    slope = [[0.1 + 0.01 * i + 0.02 * j for j in range(len(LOADS))] for i in range(len(SLEWS))]
    assert between.sign_cells({"M1": slope}, flat(0.8), 0.2) == set()


def test_a_small_alternating_slope_flags_nothing():
    slope = [[1e-4 * (-1) ** (i + j) for j in range(len(LOADS))] for i in range(len(SLEWS))]
    assert between.sign_cells({"M1": slope}, flat(0.8), 0.2) == set()


def test_a_zero_slope_agrees_with_either_sign():
    slope = flat(0.5)
    slope[3][2] = 0.0
    assert between.sign_cells({"M1": slope}, flat(0.8), 0.2) == set()


def test_a_slope_just_past_its_share_counts():
    slope = flat(0.161)
    slope[5][3] = -0.05
    assert (4, 2) in between.sign_cells({"M1": slope}, flat(0.8), 0.2)
    slope = flat(0.159)
    slope[5][3] = -0.05
    assert between.sign_cells({"M1": slope}, flat(0.8), 0.2) == set()


# bend rule
def test_sigma_straight_in_slew_on_the_doubling_grid_is_not_flagged():
    sigma = [[0.5 + 0.068 * slew for _ in LOADS] for slew in SLEWS]
    assert between.bend_cells(sigma, SLEWS, LOADS, 0.1) == set()


def test_a_bend_between_5_and_10_ps_flags_the_first_cell():
    sigma = [[0.5 + 0.01 * slew for _ in LOADS] for slew in SLEWS]
    for j in range(len(LOADS)):
        sigma[1][j] = 1.0
    flagged = between.bend_cells(sigma, SLEWS, LOADS, 0.1)
    assert (0, 0) in flagged and (1, 0) in flagged
    assert (8, 0) not in flagged


def test_a_large_last_value_flags_no_first_cell():
    sigma = [[10.5 + 0.0625 * slew for _ in LOADS] for slew in SLEWS]
    sigma[-1] = [170.7] * len(LOADS)
    flagged = between.bend_cells(sigma, SLEWS, LOADS, 0.1)
    assert not any(i == 0 for i, _ in flagged)


def test_a_bend_in_load_flags_both_load_cells():
    sigma = flat(1.0)
    sigma[4][3] = 1.3
    flagged = between.bend_cells(sigma, SLEWS, LOADS, 0.1)
    assert {(3, 2), (3, 3), (4, 2), (4, 3)} <= flagged


def test_a_departure_just_past_the_share_flags():
    sigma = flat(1.0)
    sigma[4][3] = 1.0 / (1 - 0.101)
    assert between.bend_cells(sigma, SLEWS, LOADS, 0.1)
    sigma[4][3] = 1.0 / (1 - 0.099)
    assert between.bend_cells(sigma, SLEWS, LOADS, 0.1) == set()


def test_a_sigma_that_is_not_positive_fails_the_rules():
    sigma = flat(1.0)
    sigma[2][2] = 0.0
    with pytest.raises(between.BetweenError):
        between.bend_cells(sigma, SLEWS, LOADS, 0.1)
    sigma[2][2] = math.nan
    with pytest.raises(between.BetweenError):
        between.sign_cells({}, sigma, 0.2)


# predicted point
def test_the_predicted_point_sits_at_the_bend_of_the_cell():
    # one device's slope nears zero at 160 ps, with 0.242 ps from the rest
    slews = [80, 160, 320]
    loads = [1.44, 2.88]
    slope = [[0.776, 0.776], [-0.02, -0.02], [-0.8, -0.8]]
    other = [[0.242, 0.242]] * 3
    zero = [[0.0, 0.0]] * 3
    terms = {"M1": {"fall_transition": (slope, zero)}, "M2": {"fall_transition": (other, zero)}}
    sigma = [[math.hypot(s, 0.242) for s in row] for row in slope]
    departure, slew, load = between.predicted_point((1, 0), terms, {}, "fall_transition", sigma, slews, loads, 4)
    centre_read = nldm.interpolate(sigma, slews, loads, 240, 2.16)
    centre_predicted = between.predicted_sigma(terms, {}, "fall_transition", slews, loads, 240, 2.16)
    assert slew < 240
    assert departure > abs(centre_read / centre_predicted - 1)


def test_a_smooth_cell_departs_little():
    slews, loads = [80, 160], [1.44, 2.88]
    slope = [[0.5, 0.6], [0.7, 0.8]]
    zero = [[0.0, 0.0], [0.0, 0.0]]
    terms = {"M1": {"cell_fall": (slope, zero)}}
    departure, _, _ = between.predicted_point((0, 0), terms, {}, "cell_fall", slope, slews, loads, 4)
    assert departure < 1e-12


# bilinear read of a written table on its own index
def test_the_read_off_the_grid_and_in_the_last_interval():
    table = libread.Table([5, 10, 20], [0.36, 0.72, 1.44], [[1.0, 2.0, 4.0], [3.0, 5.0, 8.0], [7.0, 11.0, 17.0]])

    def expected(x0, x1, y0, y1, q00, q10, q01, q11, slew, load):
        x = (slew - x0) / (x1 - x0)
        y = (load - y0) / (y1 - y0)
        return q00 * (1 - x) * (1 - y) + q10 * x * (1 - y) + q01 * (1 - x) * y + q11 * x * y

    assert between.read_at(table, 7.5, 0.54) == pytest.approx(expected(5, 10, 0.36, 0.72, 1, 3, 2, 5, 7.5, 0.54))
    assert between.read_at(table, 16, 1.2) == pytest.approx(expected(10, 20, 0.72, 1.44, 5, 11, 8, 17, 16, 1.2))
    with pytest.raises(nldm.GridError):
        between.read_at(table, 30, 0.5)


# bound
def test_an_error_just_past_the_bound_fails_and_just_inside_passes():
    assert between.compare(1.051, 1.0, 5)[1] is False
    assert between.compare(1.049, 1.0, 5)[1] is True
    assert between.compare(0.949, 1.0, 5)[1] is False
    assert between.compare(0.951, 1.0, 5)[1] is True


@pytest.mark.parametrize("read, direct", [(math.nan, 1.0), (1.0, math.inf), (1.0, 0.0), ("0.5", 1.0)])
def test_a_garbled_sigma_fails(read, direct):
    with pytest.raises(between.BetweenError):
        between.compare(read, direct, 5)


def test_the_worst_point_in_both_orders():
    low, high = {"error": 0.02}, {"error": -0.04}
    assert between.worst_of([low, high]) is high
    assert between.worst_of([high, low]) is high
    with pytest.raises(between.BetweenError):
        between.worst_of([])


# direct moments from canned runs
def fake_plan(devices, pairs=()):
    netlist = SimpleNamespace(devices=[SimpleNamespace(name=name) for name in devices],
                              parallel_pairs=lambda: list(pairs))
    return SimpleNamespace(cell="TEST", corner=SimpleNamespace(name="ss_0p50", vdd=0.5), netlist=netlist)


def canned(points, values, per_point):
    cases = [{"slew_ps": slew, "load_ff": load, "shifts": {}} for slew, load in points for _ in range(per_point)]
    return {"key": "canned", "cases": cases, "results": [{"tries": 0} for _ in cases], "rows": values}


@pytest.fixture
def figures(monkeypatch):
    def fake(key, stored, sense, vdd, fraction):
        return [{name: value for name in variation.TIMING} for value in stored["rows"]]
    monkeypatch.setattr(nldm, "figures", fake)


LIBRARY = SimpleNamespace(transient={"settle_fraction": 0.02})
ARC = SimpleNamespace(sense="negative_unate", label="A")


def test_direct_sigma_against_a_hand_calculation(figures):
    points = [(120.0, 2.16)]
    results = {"zero": canned(points, [10.0], 1), "n": canned(points, [10.01], 1),
               "m1": canned(points, [10.5, 9.7], 2), "m2": canned(points, [10.2, 9.9], 2)}
    found = offgrid.direct_moments(LIBRARY, fake_plan(["M1", "M2"]), ARC, points, results,
                                   {"zero": "zero", "nominal": "n", "M1": "m1", "M2": "m2"})
    # slopes 0.4 and 0.15, curvatures 0.1 and 0.05
    expected = math.sqrt(0.4 ** 2 + 2 * 0.1 ** 2 + 0.15 ** 2 + 2 * 0.05 ** 2)
    assert found[(points[0], "cell_fall")]["std_dev"] == pytest.approx(expected)
    assert found[(points[0], "cell_fall")]["mean_shift"] == pytest.approx(0.15)
    assert found[(points[0], "cell_fall")]["nominal"] == 10.01


def test_a_missing_run_fails(figures):
    points = [(120.0, 2.16), (240.0, 2.16)]
    results = {"zero": canned(points, [10.0, 11.0], 1), "n": canned(points, [10.0, 11.0], 1), "m1": canned(points, [10.5, 9.7, 11.5, 10.7], 2)}
    results["m1"]["cases"].pop()
    results["m1"]["results"].pop()
    with pytest.raises(between.BetweenError, match="m1"):
        offgrid.direct_moments(LIBRARY, fake_plan(["M1"]), ARC, points, results,
                               {"zero": "zero", "nominal": "n", "M1": "m1"})


def test_a_nan_run_fails(figures):
    points = [(120.0, 2.16)]
    results = {"zero": canned(points, [10.0], 1), "n": canned(points, [10.0], 1), "m1": canned(points, [math.nan, 9.7], 2)}
    with pytest.raises(between.BetweenError, match="120 ps"):
        offgrid.direct_moments(LIBRARY, fake_plan(["M1"]), ARC, points, results,
                               {"zero": "zero", "nominal": "n", "M1": "m1"})


def test_runs_at_other_retries_fail(figures):
    points = [(120.0, 2.16)]
    results = {"zero": canned(points, [10.0], 1), "n": canned(points, [10.0], 1), "m1": canned(points, [10.5, 9.7], 2)}
    results["m1"]["results"][0]["tries"] = 1
    results["m1"]["key"] = "m1"
    with pytest.raises(variation.VariationError):
        offgrid.direct_moments(LIBRARY, fake_plan(["M1"]), ARC, points, results,
                               {"zero": "zero", "nominal": "n", "M1": "m1"})


# the state behind an unconditional arc
def test_the_state_of_an_unconditional_arc_inside_a_cell():
    chosen = [["P", "P", "Q"], ["P", "P", "Q"]]
    arc = SimpleNamespace(moments={"cell_fall": {"chosen": chosen}})
    assert between.arc_state(arc, "cell_fall", (0, 0)) == "P"
    assert between.arc_state(arc, "cell_fall", (0, 1)) is None


# added index points
def library_with(added, cap=4):
    return SimpleNamespace(lvf_between={"cap": cap, "added": added})


ENTRY = {"cell": "AOI21xp5_ASAP7_75t_SL", "corner": "ss_0p50", "pin": "B", "table": "fall_transition"}


def test_an_added_point_keeps_every_old_point():
    library = library_with([{**ENTRY, "slew_ps": [120], "load_ff": []}])
    rows, columns = offgrid.added_index(library, *ENTRY.values(), SLEWS, LOADS)
    assert rows == [5, 10, 20, 40, 80, 120, 160, 320, 640, 1280, 2560]
    assert columns == LOADS
    other = offgrid.added_index(library, ENTRY["cell"], "ss_0p50", "B", "cell_fall", SLEWS, LOADS)
    assert other == (SLEWS, LOADS)


@pytest.mark.parametrize("slews", [[100, 110, 120, 140, 150], [160], [4], [3000], [120, 120]])
def test_an_added_point_past_the_cap_on_the_grid_or_outside_it_fails(slews):
    library = library_with([{**ENTRY, "slew_ps": slews}])
    with pytest.raises(between.BetweenError):
        offgrid.added_index(library, *ENTRY.values(), SLEWS, LOADS)


def test_a_table_listed_twice_fails():
    library = library_with([{**ENTRY, "slew_ps": [120]}, {**ENTRY, "load_ff": [4.0]}])
    with pytest.raises(between.BetweenError, match="2 times"):
        offgrid.added_index(library, *ENTRY.values(), SLEWS, LOADS)


def test_a_merged_table_takes_the_added_runs():
    table = [[1.0, 2.0], [3.0, 4.0]]
    extra = {((7.5, 0.36), "cell_fall"): {"std_dev": 9.0}, ((7.5, 0.72), "cell_fall"): {"std_dev": 8.0}}
    values = offgrid.merged(table, [5, 10], [0.36, 0.72], extra, "cell_fall", "std_dev", [5, 7.5, 10], [0.36, 0.72])
    assert values == [[1.0, 2.0], [9.0, 8.0], [3.0, 4.0]]
    del extra[((7.5, 0.72), "cell_fall")]
    with pytest.raises(between.BetweenError, match="7.5 ps 0.72 fF"):
        offgrid.merged(table, [5, 10], [0.36, 0.72], extra, "cell_fall", "std_dev", [5, 7.5, 10], [0.36, 0.72])


def test_the_slowest_state_on_an_index_with_added_points():
    slews, loads, index = [5, 10], [0.36, 0.72], ([5, 7.5, 10], [0.36, 0.72])
    measured = {"P": {"cell_fall": [[1.0, 2.0], [3.0, 4.0]]}, "Q": {"cell_fall": [[1.5, 1.0], [2.0, 5.0]]}}
    moments = {label: {"cell_fall": {moment: [[value, value], [value, value]] for moment in variation.MOMENTS}}
               for label, value in (("P", 0.1), ("Q", 0.2))}

    def added(p_nominal, q_nominal):
        return {label: {((7.5, load), "cell_fall"): {"nominal": nominal, **{m: sigma for m in variation.MOMENTS}}
                        for load in loads}
                for label, nominal, sigma in (("P", p_nominal, 0.7), ("Q", q_nominal, 0.8))}

    for labels in (["P", "Q"], ["Q", "P"]):
        picked = bench.refined_pick(labels, measured, moments, added(5.0, 4.0), "cell_fall", slews, loads, index)
        assert picked["chosen"] == [["Q", "P"], ["P", "P"], ["P", "Q"]]
        assert picked["std_dev"][1] == [0.7, 0.7]
        picked = bench.refined_pick(labels, measured, moments, added(4.0, 5.0), "cell_fall", slews, loads, index)
        assert picked["std_dev"][1] == [0.8, 0.8]
        assert picked["index"] == index


# classes left out by the Monte Carlo gate
def mc_file(folder, cell, rows):
    path = drift.monte_carlo_path(folder, cell, "ss_0p50")
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [",".join(drift.MC_COLUMNS)]
    for pin, table, passed in rows:
        values = {name: "1" for name in drift.MC_COLUMNS}
        values.update(cell=cell, pin=pin, arc="unconditional", state=pin, table=table, corner="ss_0p50",
                      class_passed=passed)
        lines.append(",".join(values[name] for name in drift.MC_COLUMNS))
    path.write_text("\n".join(lines) + "\n")


def selection(cells):
    return {"corners": [SimpleNamespace(name="ss_0p50")], "lvf_corners": ["ss_0p50"], "lvf_cells": cells}


def test_recorded_exclusions_of_the_monte_carlo_gate(tmp_path):
    mc_file(tmp_path, "INVx2_ASAP7_75t_SL", [("A", "fall_transition", "0"), ("A", "cell_fall", "1")])
    found = montecarlo.recorded_exclusions(selection(["INVx2_ASAP7_75t_SL", "INVx2_ASAP7_75t_R"]), tmp_path)
    assert found == {("INVx2_ASAP7_75t_SL", "ss_0p50"): {("A", "fall_transition")}}


def test_a_garbled_verdict_fails(tmp_path):
    mc_file(tmp_path, "INVx2_ASAP7_75t_SL", [("A", "fall_transition", "yes")])
    with pytest.raises(montecarlo.MonteCarloError):
        montecarlo.recorded_exclusions(selection(["INVx2_ASAP7_75t_SL"]), tmp_path)


# pins left out and their listing
def row(pin, error, cell="NAND2xp5_ASAP7_75t_L"):
    return {"cell": cell, "corner": "ss_0p50", "pin": pin, "error": error, "passed": abs(error) <= 0.05}


def test_the_worst_miss_of_a_pin_in_both_orders():
    small, large = row("A", 0.06), row("A", -0.20)
    assert between.missed_pins([small, large, row("B", 0.01)]) == {("NAND2xp5_ASAP7_75t_L", "ss_0p50", "A"): large}
    assert between.missed_pins([large, small])[("NAND2xp5_ASAP7_75t_L", "ss_0p50", "A")] is large


PLANS = [SimpleNamespace(cell="NAND2xp5_ASAP7_75t_L", corner=SimpleNamespace(name="ss_0p50"))]


def pending_file(tmp_path, keys):
    path = tmp_path / "pending"
    path.write_text("".join(f"{key}  unmet: a reason\n" for key in keys))
    return path


def test_a_left_out_pin_must_be_listed(tmp_path):
    missed = between.missed_pins([row("A", 0.06)])
    listed = pending_file(tmp_path, ["bench:lvf_between_left_out:NAND2xp5_ASAP7_75t_L/A/ss_0p50",
                                     "bench:lvf_between_left_out:INVx2_ASAP7_75t_R/A/ss_0p50"])
    between.check_listed(missed, PLANS, listed)
    with pytest.raises(between.BetweenError, match="NAND2xp5_ASAP7_75t_L/A/ss_0p50 was left out"):
        between.check_listed(missed, PLANS, pending_file(tmp_path, ["bench:power  x"]))


def test_a_listed_pin_that_passed_fails(tmp_path):
    listed = pending_file(tmp_path, ["bench:lvf_between_left_out:NAND2xp5_ASAP7_75t_L/B/ss_0p50"])
    with pytest.raises(between.BetweenError, match="B/ss_0p50 stands on"):
        between.check_listed({}, PLANS, listed)


def test_a_garbled_listing_fails(tmp_path):
    listed = pending_file(tmp_path, ["bench:lvf_between_left_out:NAND2xp5_ASAP7_75t_L/B"])
    with pytest.raises(between.BetweenError, match="CELL/PIN/CORNER"):
        between.check_listed({}, PLANS, listed)


# drift reads the verdicts
def verdict_file(folder, left_out):
    path = between.verdict_path(folder, "NAND2xp5_ASAP7_75t_L", "ss_0p50")
    path.parent.mkdir(parents=True)
    path.write_text("cell,corner,pin,points,worst_error,left_out\n"
                    f"NAND2xp5_ASAP7_75t_L,ss_0p50,A,18,0.06,{left_out}\n"
                    "NAND2xp5_ASAP7_75t_L,ss_0p50,B,18,0.01,0\n")


def test_drift_takes_the_left_out_pins(tmp_path):
    verdict_file(tmp_path, "1")
    scope = SimpleNamespace(lvf={("NAND2xp5_ASAP7_75t_L", "ss_0p50")})
    kept = drift.between_verdicts(scope, tmp_path, {})
    assert kept[("NAND2xp5_ASAP7_75t_L", "ss_0p50")][("A", "cell_rise")] is False
    assert ("B", "cell_rise") not in kept[("NAND2xp5_ASAP7_75t_L", "ss_0p50")]


@pytest.mark.parametrize("left_out", ["yes", None])
def test_drift_fails_on_a_garbled_or_missing_verdict(tmp_path, left_out):
    if left_out:
        verdict_file(tmp_path, left_out)
    scope = SimpleNamespace(lvf={("NAND2xp5_ASAP7_75t_L", "ss_0p50")})
    with pytest.raises(drift.DriftError):
        drift.between_verdicts(scope, tmp_path, {})


def test_a_flagged_set_one_over_the_limit_fails():
    between.check_limit(600, 600)
    between.check_limit(5000, None)
    with pytest.raises(between.BetweenError, match="601 flagged"):
        between.check_limit(601, 600)


# verdict files
def verdict_plan():
    return SimpleNamespace(cell="NAND2xp5_ASAP7_75t_L", corner=SimpleNamespace(name="ss_0p50"),
                           function=SimpleNamespace(pins=["A", "B"]))


def test_a_pin_that_the_monte_carlo_gate_left_out_is_not_judged(tmp_path):
    rows = [row("B", 0.02)]
    between.write_verdicts(tmp_path, [verdict_plan()], rows, {},
                           {("NAND2xp5_ASAP7_75t_L", "ss_0p50"): {("A", "fall_transition")}})
    text = between.verdict_path(tmp_path, "NAND2xp5_ASAP7_75t_L", "ss_0p50").read_text()
    assert "NAND2xp5_ASAP7_75t_L,ss_0p50,A,0,,0" in text and "NAND2xp5_ASAP7_75t_L,ss_0p50,B,1,0.02,0" in text


def test_a_pin_with_no_judged_point_fails(tmp_path):
    with pytest.raises(between.BetweenError, match="pin A has no judged point"):
        between.write_verdicts(tmp_path, [verdict_plan()], [row("B", 0.02)], {}, {})
    with pytest.raises(between.BetweenError, match="the Monte Carlo gate left it out"):
        between.write_verdicts(tmp_path, [verdict_plan()], [row("A", 0.02), row("B", 0.02)], {},
                               {("NAND2xp5_ASAP7_75t_L", "ss_0p50"): {("A", "cell_fall")}})
