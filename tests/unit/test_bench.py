# Slew range, cell plans and capacitance
import pytest

from epoch_sentry import bench, config, liberty, nldm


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
