# Physical check of the nominal tables
import copy
import csv
import io
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from epoch_sentry import bench, config, jobs, nldm, physical, steps

ROOT = Path(__file__).resolve().parents[2]
LIBRARY = config.Library()
CORNERS = {corner.name: corner for corner in config.read_corners(LIBRARY.corners_file)}
SLEWS, LOADS = [5, 10], [0.36, 0.72, 1.44, 2.88]


def find(table, slews=SLEWS[:1], loads=LOADS[:2]):
    return physical.falls(table, slews, loads, 0.5, 0.5, "test table")


# the fall finder
def test_fall_just_past_the_floor_is_found_and_just_inside_is_not():
    assert find([[40.0, 40.0 - 0.501]]) == [(0, 0)]
    assert find([[40.0, 40.0 - 0.499]]) == []


def test_fall_just_past_half_a_percent_is_found_and_just_inside_is_not():
    assert find([[200.0, 200.0 - 1.001]]) == [(0, 0)]
    assert find([[200.0, 200.0 - 0.999]]) == []


def test_bound_is_taken_of_the_lighter_load():
    # 0.996 ps is past 0.5% of the heavier value (0.995 ps) but inside 0.5% of the lighter one (1.0 ps)
    assert find([[200.0, 199.004]]) == []


def test_fall_at_the_last_load_interval():
    table = [[10.0, 12.0, 14.0, 16.0], [20.0, 22.0, 24.0, 22.0]]
    assert find(table, SLEWS, LOADS) == [(1, 2)]


@pytest.mark.parametrize("table, found", [([[10.0, 20.0]], []), ([[20.0, 10.0]], [(0, 0)])])
def test_unequal_values_in_both_orders(table, found):
    assert find(table) == found


def test_negative_delays_rise_with_load():
    assert find([[-4.1, -2.0]]) == []
    assert find([[-2.0, -4.1]]) == [(0, 0)]


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf, None, "12.5", True])
def test_value_that_is_not_a_finite_number_fails(value):
    with pytest.raises(physical.PhysicalError, match=r"test table at slew 5 ps, load 0.72 fF: the value .* is not "
                                                     r"a finite number"):
        find([[10.0, value]])


def test_ragged_row_fails():
    with pytest.raises(physical.PhysicalError, match="the row of slew 10 ps has 3 values for a load index of 4"):
        find([[10.0, 12.0, 14.0, 16.0], [20.0, 22.0, 24.0]], SLEWS, LOADS)


@pytest.mark.parametrize("table", [[[10.0, 12.0]], [[10.0, 12.0], [20.0, 22.0], [30.0, 32.0]]])
def test_table_with_other_rows_than_the_slew_index_fails(table):
    with pytest.raises(physical.PhysicalError, match="rows for a slew index of 2"):
        find(table, SLEWS, LOADS[:2])


def test_table_with_other_columns_than_the_load_index_fails():
    with pytest.raises(physical.PhysicalError, match="has 2 values for a load index of 3"):
        find([[10.0, 12.0], [20.0, 22.0]], SLEWS, LOADS[:3])


@pytest.mark.parametrize("loads", [[0.72, 0.36], [0.36, 0.36], [0.36]])
def test_load_index_that_does_not_rise_fails(loads):
    with pytest.raises(physical.PhysicalError, match="does not rise"):
        find([[10.0] * len(loads)], SLEWS[:1], loads)


# the check on stored results, with the finer run given in place of ngspice
def small_library():
    library = config.Library()
    library.grid = {"slew_ps": {"ss_0p50": [5]}, "load_ff": {"xp5": [0.36, 0.72], "x2": [1.44, 2.88]}}
    return library


def xnor_plan(library):
    plan = bench.plan_cell(library, "XNOR2xp5_ASAP7_75t_L", CORNERS["ss_0p50"], lvf=False)
    plan.arcs = [arc for arc in plan.arcs if arc.label == "B_A1"]
    plan.nominal["B_A1"] = "nldm/ss_0p50/XNOR2xp5_ASAP7_75t_L/B_A1"
    return plan


def run_row(d1, d2, s1, s2, settle=150e-12):
    # B_A1 is positive unate: the output rises first (d1, s1), then falls (d2, s2)
    return {"d1": d1 * 1e-12, "d2": d2 * 1e-12, "s1": s1 * 1e-12, "s2": s2 * 1e-12, "v_end1": 0.5, "v_end2": 0.0,
            "settle": settle, "points": 1500, "tries": 0, "short": 0}


def stored(key, points, rows):
    return {"key": key, "cases": [{"slew_ps": slew, "load_ff": load, "shifts": {}} for slew, load in points],
            "results": rows}


GRID = [(5, 0.36), (5, 0.72)]


def test_no_fall_runs_no_finer_job_and_writes_only_the_header(tmp_path, monkeypatch):
    library = small_library()
    plan = xnor_plan(library)
    key = plan.nominal["B_A1"]
    results = {key: stored(key, GRID, [run_row(24.3, 29.4, 16.2, 28.0), run_row(27.4, 33.2, 21.7, 29.0)])}

    def no_run(*args, **kwargs):
        raise AssertionError("a finer job ran without a fall")

    monkeypatch.setattr(jobs, "run_all", no_run)
    report = tmp_path / "report" / "physical.csv"
    log = io.StringIO()
    assert physical.check(library, [plan], results, tmp_path / "runs", report, log=log) == []
    assert report.read_text().splitlines() == [",".join(physical.COLUMNS)]
    assert "0 falls with load in 4 nominal tables, 0 finer jobs" in log.getvalue()


def fake_finer(rows_by_point):
    """A run_all that answers each finer job from rows_by_point, and keeps the jobs it was given."""
    given = []

    def run_all(job_list, root, workers=None, log=None, **kwargs):
        given.extend(job_list)
        return {job.key: stored(job.key, [(case["slew_ps"], case["load_ff"]) for case in job.cases],
                                [rows_by_point[(case["slew_ps"], case["load_ff"])] for case in job.cases])
                for job in job_list}

    return run_all, given


def test_finer_job_takes_both_points_in_reverse_order_with_the_nominal_stop_times(tmp_path, monkeypatch):
    library = small_library()
    plan = xnor_plan(library)
    key = plan.nominal["B_A1"]
    first = [run_row(24.3, 29.4, 16.2, 39.15, settle=151e-12), run_row(27.4, 33.2, 21.7, 28.88, settle=152e-12)]
    run_all, given = fake_finer({(5, 0.36): run_row(24.3, 29.4, 16.2, 38.9), (5, 0.72): run_row(27.4, 33.2, 21.7,
                                                                                                 28.8)})
    monkeypatch.setattr(jobs, "run_all", run_all)
    found = physical.check(library, [plan], {key: stored(key, GRID, first)}, tmp_path / "runs", None,
                           log=io.StringIO())
    assert [job.key for job in given] == [f"{key}/finer"]
    assert [(case["slew_ps"], case["load_ff"], case["settle_s"]) for case in given[0].cases] == [
        (5, 0.72, 152e-12), (5, 0.36, 151e-12)]
    assert given[0].points == steps.finer(LIBRARY.rule("nominal"), LIBRARY.step_check["refine"])["points"]
    assert [(fall.table, fall.confirmed) for fall in found] == [("fall_transition", True)]


def test_other_table_of_a_rerun_point_that_disagrees_fails(tmp_path, monkeypatch):
    library = small_library()
    plan = xnor_plan(library)
    key = plan.nominal["B_A1"]
    first = [run_row(24.3, 29.4, 16.2, 39.15), run_row(27.4, 33.2, 21.7, 28.88)]
    run_all, _ = fake_finer({(5, 0.36): run_row(24.3, 29.4, 16.2, 39.1), (5, 0.72): run_row(28.4, 33.2, 21.7, 28.9)})
    monkeypatch.setattr(jobs, "run_all", run_all)
    with pytest.raises(physical.PhysicalError, match=r"B_A1 cell_rise at slew 5 ps, load 0.72 fF \(a point run again "
                                                     r"for a fall\): 27.400 ps in the first run, 28.400 ps"):
        physical.check(library, [plan], {key: stored(key, GRID, first)}, tmp_path / "runs", None, log=io.StringIO())


def test_nominal_job_out_of_table_order_fails(tmp_path):
    library = small_library()
    plan = xnor_plan(library)
    key = plan.nominal["B_A1"]
    rows = [run_row(27.4, 33.2, 21.7, 28.88), run_row(24.3, 29.4, 16.2, 39.15)]
    with pytest.raises(physical.PhysicalError, match="do not run the 1 by 2 grid in table order"):
        physical.check(library, [plan], {key: stored(key, GRID[::-1], rows)}, tmp_path / "runs", None,
                       log=io.StringIO())


def test_arc_without_nominal_results_fails(tmp_path):
    library = small_library()
    plan = xnor_plan(library)
    with pytest.raises(physical.PhysicalError, match="B_A1: no nominal results to check"):
        physical.check(library, [plan], {}, tmp_path / "runs", None, log=io.StringIO())


@pytest.mark.parametrize("first", ["physical", "steps", "bench", "cli"])
def test_modules_import_in_any_order(first):
    result = subprocess.run([sys.executable, "-c", f"import epoch_sentry.{first}; import epoch_sentry.physical"],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr


# real ngspice: XNOR2xp5_ASAP7_75t_L from B with A high, at ss_0p50, 5 ps and 0.36 and 0.72 fF
@pytest.fixture(scope="module")
def xnor_runs(tmp_path_factory):
    """The nominal job of the known case on a one-slew, two-load grid, and a runs folder for its finer job."""
    library = small_library()
    plan = bench.plan_cell(library, "XNOR2xp5_ASAP7_75t_L", CORNERS["ss_0p50"], lvf=False)
    plan.arcs = [arc for arc in plan.arcs if arc.label == "B_A1"]
    job_list, _ = bench.build_jobs(library, [plan])
    runs = tmp_path_factory.mktemp("xnor") / "runs"
    results = jobs.run_all(job_list, runs, workers=1, log=io.StringIO())
    return library, plan, results, runs


def report_rows(path):
    with open(path, newline="") as handle:
        return list(csv.DictReader(handle))


def test_dip_of_xnor2_before_its_fall_is_no_fall_with_load(xnor_runs, tmp_path):
    # the falling B dips the output below 90% and back before its edge at 5 ps and 0.36 fF
    library, plan, results, runs = xnor_runs
    log = io.StringIO()
    found = physical.check(library, [plan], results, runs, tmp_path / "physical.csv", workers=2, log=log)
    print(log.getvalue())
    assert found == []
    assert "physical check: 0 falls with load" in log.getvalue()
    assert report_rows(tmp_path / "physical.csv") == []
    arc = plan.arcs[0]
    key = plan.nominal[arc.label]
    rows = nldm.figures(key, results[key], arc.sense, plan.corner.vdd, library.transient["settle_fraction"])
    assert [round(row["fall_transition"], 1) for row in rows] == [21.6, 28.9]


def test_fall_of_the_first_run_only_fails_naming_the_point(xnor_runs, tmp_path):
    library, plan, results, runs = xnor_runs
    edited = copy.deepcopy(results)
    key = plan.nominal["B_A1"]
    # cell_fall at 0.72 fF cut by a fifth: below the value at 0.36 fF in the first run only
    row = edited[key]["results"][1]
    assert edited[key]["cases"][1]["load_ff"] == 0.72
    row["d2"] *= 0.8
    with pytest.raises(physical.PhysicalError) as raised:
        physical.check(library, [plan], edited, runs, tmp_path / "physical.csv", workers=2, log=io.StringIO())
    message = str(raised.value)
    print(message)
    assert re.search(r"XNOR2xp5_ASAP7_75t_L ss_0p50 B_A1 cell_fall at slew 5 ps falls from 29\.\d{3} ps at 0.36 fF to "
                     r"26\.\d{3} ps at 0.72 fF in the first run, and the finer run gives 29\.\d{3} ps and 33\.\d{3} ps",
                     message)
    assert "fall_transition" not in message
    statuses = {row["table"]: row["status"] for row in report_rows(tmp_path / "physical.csv")}
    assert statuses == {"cell_fall": "not confirmed"}


# a stand-in simulator whose delays and slews are scaled per case
SCALE = r"""
$1 == "@" && $2 == "case" && $3 ~ /^[0-9]+$/ { current = $3; print; next }
$1 == "@" && $2 == "end" { current = ""; print; next }
current != "" && NF == 3 && $2 == "=" {
  name = $1; sub(/^.*\./, "", name)
  field = (name == "d1") ? 1 : (name == "d2") ? 2 : (name == "s1") ? 3 : (name == "s2") ? 4 : 0
  if (field) {
    # a factor from 0.5 to 40, fixed by the case number and the field
    x = (4 * current + field) * 0.6180339887; x -= int(x)
    printf "%s = %.12e\n", $1, $3 * 0.5 * 80 ^ x
    next
  }
}
{ print }
"""


def scaling_stand_in(tmp_path):
    real = shutil.which("ngspice")
    assert real, "ngspice is not on PATH"
    folder = tmp_path / "bin"
    folder.mkdir()
    (folder / "scale.awk").write_text(SCALE)
    script = folder / "ngspice"
    script.write_text("#!/bin/bash\n"
                      f"if [ \"$1\" = -v ]; then exec {real} -v; fi\n"
                      f"{real} \"$@\" | awk -f {folder / 'scale.awk'}\n"
                      "exit ${PIPESTATUS[0]}\n")
    script.chmod(0o755)
    return {"PATH": f"{folder}:{os.environ['PATH']}"}


def test_stand_in_with_scaled_delays_fails_the_run(project, tmp_path):
    environment = {**os.environ, **scaling_stand_in(tmp_path), "PYTHONPATH": str(project)}
    result = subprocess.run([sys.executable, "-m", "epoch_sentry", "run", "--cells", "INVx2_ASAP7_75t_R",
                             "--corners", "tt_0p70", "--no-lvf", "--workers", "2"], cwd=project, env=environment,
                            capture_output=True, text=True, timeout=600)
    print(f"exit {result.returncode}\n{result.stdout[-3000:]}{result.stderr[-3000:]}")
    assert result.returncode == 1
    assert "Traceback" not in result.stderr
    assert re.search(r"the finer run \(nominal at .*\) disagrees with the first run .* at \d+ places? of falls",
                     result.stderr)
    assert re.search(r"INVx2_ASAP7_75t_R tt_0p70 A \w+ at slew \d+ ps", result.stderr)
    assert not list((project / "build").glob("lib/*/*.lib"))
    rows = report_rows(project / "build" / "report" / "physical.csv")
    assert rows and any(row["status"] == "not confirmed" for row in rows)
