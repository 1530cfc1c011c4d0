# Slew range, cell plans and capacitance
import pytest

from epoch_sentry import bench, cells, config, liberty, nldm


def model(name, rise, fall):
    arc = liberty.TimingArc("A", "negative_unate", tables={"rise_transition": rise, "fall_transition": fall})
    return liberty.CellModel(name, "!A", "Y", ["A"], 0.1, {}, [arc], [1.0, 2.0])


CORNER = config.Corner("ss_0p50", "ss", 0.5, 100, "x")


def test_slew_just_inside_the_index_passes():
    worst = bench.check_slew_range([model("c1", [[10.0, 2559.9]], [[5.0, 6.0]])], [5, 2560], CORNER)
    assert worst[0] == 2559.9


def test_slew_just_past_the_index_fails():
    with pytest.raises(bench.BenchError, match="c1 rise_transition from A reaches 2560.1 ps"):
        bench.check_slew_range([model("c1", [[10.0, 2560.1]], [[5.0, 6.0]])], [5, 2560], CORNER)


def test_slowest_slew_is_found_in_both_orders():
    first = model("c1", [[10.0, 300.0]], [[5.0, 6.0]])
    second = model("c2", [[10.0, 20.0]], [[400.0, 6.0]])
    assert bench.check_slew_range([first, second], [5, 640], CORNER)[1:] == ("c2", "A", "fall_transition")
    assert bench.check_slew_range([second, first], [5, 640], CORNER)[1:] == ("c2", "A", "fall_transition")


def test_no_tables_fails():
    with pytest.raises(bench.BenchError, match="no output slews"):
        bench.check_slew_range([], [5, 640], CORNER)


def test_function_pin_missing_from_netlist_fails(tmp_path):
    library = config.Library()
    library.kinds = dict(library.kinds)
    library.kinds["INVx2"] = {"function": "!B", "output": "Y", "drive": "x2"}
    with pytest.raises(bench.BenchError, match="pin B of the function is not a port"):
        bench.plan_cell(library, "INVx2_ASAP7_75t_R", CORNER, lvf=False)


def test_capacitance_is_charge_over_swing():
    rows = [{"q_in_rise": 0.70e-15, "q_in_fall": 0.77e-15}, {"q_in_rise": 0.72e-15, "q_in_fall": 0.70e-15},
            {"q_in_rise": 0.71e-15, "q_in_fall": 0.71e-15}]
    rise, fall = nldm.pin_capacitance(rows, 0.7)
    assert rise == pytest.approx(1.0143, abs=1e-4)
    assert fall == pytest.approx(1.0143, abs=1e-4)


def test_capacitance_with_the_wrong_sign_fails():
    with pytest.raises(nldm.MeasurementError):
        nldm.pin_capacitance([{"q_in_rise": -1e-15, "q_in_fall": 1e-15}], 0.7)


def test_edges_follow_the_sense():
    assert nldm.edge_names("negative_unate")["d1"] == "cell_fall"
    assert nldm.edge_names("positive_unate")["d1"] == "cell_rise"
    assert nldm.edge_names("positive_unate")["s2"] == "fall_transition"


# retry repair of a device's runs
def _runs(key, rows):
    return {"key": key, "cases": [{"slew_ps": slew, "load_ff": load, "shifts": {}} for slew, load, _, _ in rows],
            "results": [{"tries": tries, "d1": value, "settle": 1e-10} for _, _, tries, value in rows]}


def _repair_plan():
    library = config.Library()
    corner = {entry.name: entry for entry in config.read_corners(library.corners_file)}["ss_0p50"]
    plan = bench.plan_cell(library, "NAND2xp5_ASAP7_75t_L", corner, lvf=True)
    return library, plan


def test_no_repair_where_every_point_took_the_same_retries():
    library, plan = _repair_plan()
    zero = _runs("nominal", [(5, 0.36, 0, 1.0), (10, 0.36, 1, 2.0)])
    device = _runs("M0", [(5, 0.36, 0, 1.1), (5, 0.36, 0, 0.9), (10, 0.36, 1, 2.1), (10, 0.36, 1, 1.9)])
    arc = cells.measured_arcs(plan.arcs)[0]
    assert bench.retry_repair(library, plan, arc, plan.netlist.devices[0], device, zero) is None


@pytest.mark.parametrize("zero_tries, shifted_tries", [(0, 1), (1, 0)])
def test_repair_reruns_the_point_at_the_highest_retry(zero_tries, shifted_tries):
    library, plan = _repair_plan()
    zero = _runs("nominal", [(5, 0.36, 0, 1.0), (10, 0.36, zero_tries, 2.0)])
    device = _runs("M0", [(5, 0.36, 0, 1.1), (5, 0.36, 0, 0.9), (10, 0.36, shifted_tries, 2.1), (10, 0.36, 0, 1.9)])
    arc = cells.measured_arcs(plan.arcs)[0]
    job = bench.retry_repair(library, plan, arc, plan.netlist.devices[0], device, zero)
    assert [(case["slew_ps"], case["level"], sorted(case["shifts"])) for case in job.cases] == [
        (10, 1, []), (10, 1, ["dvt_M0"]), (10, 1, ["dvt_M0"])]
    assert job.cases[1]["shifts"]["dvt_M0"] == -job.cases[2]["shifts"]["dvt_M0"]
    assert job.key == "M0/retried"

    # the repaired runs replace that point only
    repair = {"key": "M0/retried", "cases": job.cases,
              "results": [{"tries": 1, "d1": 2.05}, {"tries": 1, "d1": 2.15}, {"tries": 1, "d1": 1.95}]}
    zero_after, device_after = bench.repaired_runs(zero, device, repair)
    assert [row["d1"] for row in zero_after["results"]] == [1.0, 2.05]
    assert [row["d1"] for row in device_after["results"]] == [1.1, 0.9, 2.15, 1.95]
    assert [row["d1"] for row in zero["results"]] == [1.0, 2.0]


def test_repair_of_a_point_that_is_not_there_fails():
    zero = _runs("nominal", [(5, 0.36, 0, 1.0)])
    device = _runs("M0", [(5, 0.36, 0, 1.1), (5, 0.36, 0, 0.9)])
    repair = {"key": "M0/retried", "cases": [{"slew_ps": 20, "load_ff": 0.36}] * 3, "results": [{}] * 3}
    with pytest.raises(bench.BenchError, match="not one zero-shift and two shifted runs"):
        bench.repaired_runs(zero, device, repair)


# a device job and its zero-shift job may finish in either order
def _grid_runs(plan, library, key, shifted, tries_at_first):
    slews, loads = library.slews_ps(plan.corner), library.loads_ff(plan.cell)
    cases, results = [], []
    for slew in slews:
        for load in loads:
            for _ in range(2 if shifted else 1):
                tries = tries_at_first if (slew, load) == (slews[0], loads[0]) else 0
                cases.append({"slew_ps": slew, "load_ff": load, "shifts": {}})
                results.append({"tries": tries, "settle": 1e-10})
    return {"key": key, "cases": cases, "results": results}


@pytest.mark.parametrize("zero_first", [True, False])
def test_repair_waits_for_the_zero_shift_run(zero_first):
    library, plan = _repair_plan()
    assert not bench.zero_from_nominal(library)
    job_list, followers = bench.build_jobs(library, [plan])
    nominal = job_list[0]
    made = followers(nominal.key, _grid_runs(plan, library, nominal.key, False, 0))
    arc = cells.measured_arcs(plan.arcs)[0]
    zero_key = plan.zero[arc.label]
    device_key = plan.shifted[arc.label]["M0"]
    assert {job.key for job in made} >= {zero_key, device_key}

    zero = _grid_runs(plan, library, zero_key, False, 1)
    device = _grid_runs(plan, library, device_key, True, 0)
    first, second = ((zero_key, zero), (device_key, device)) if zero_first else ((device_key, device), (zero_key, zero))
    assert followers(*first) == []
    repairs = followers(*second)
    assert [job.key for job in repairs] == [f"{device_key}/retried"]
    assert plan.repairs[(arc.label, "M0")] == f"{device_key}/retried"
