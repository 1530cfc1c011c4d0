# Switch-level logic check
from pathlib import Path

import pytest

from epoch_sentry import bench, cells, config, kit, switch

CASES = Path(__file__).resolve().parents[1] / "cases"
LIBRARY = config.Library()
KINDS = ["INVx2", "NAND2xp5", "AOI21xp5", "OAI22xp5", "XNOR2xp5", "MAJIxp5"]
AOI21 = "!((A1 A2) + B)"
CORNER = config.Corner("ss_0p50", "ss", 0.5, 100, "x")


def plain(tmp_path, cell, lines):
    source = tmp_path / "case.sp"
    source.write_text("\n".join([f".subckt {cell} VSS VDD A Y", *lines, ".ends", ""]))
    return kit.read_cell(cell, path=source)


# kit netlists
@pytest.mark.parametrize("flavour", ["R", "L", "SL"])
@pytest.mark.parametrize("kind", KINDS)
def test_kit_cell_matches_its_function(kind, flavour):
    netlist = kit.read_cell(f"{kind}_ASAP7_75t_{flavour}")
    entry = LIBRARY.kinds[kind]
    function = cells.Function(entry["function"])
    assert switch.check_function(netlist, function, entry["output"]) == 2 ** len(function.pins)


def test_xnor2_reads_its_internal_stage():
    netlist = kit.read_cell("XNOR2xp5_ASAP7_75t_R")
    assert any(netlist.net(device.gate) not in netlist.ports for device in netlist.devices)
    assert [switch.evaluate(netlist, {"A": a, "B": b}, "Y") for a in (0, 1) for b in (0, 1)] == [1, 0, 0, 1]


def test_kit_cell_against_the_wrong_function_fails():
    netlist = kit.read_cell("XNOR2xp5_ASAP7_75t_SL")
    with pytest.raises(switch.SwitchError, match=r"at A=0 B=0 the netlist gives Y=1 but the function 'A \^ B' gives 0"):
        switch.check_function(netlist, cells.Function("A ^ B"), "Y")


# swapped inputs
def test_swapped_inputs_fail_at_the_first_vector():
    netlist = kit.read_cell("AOI21swapped_ASAP7_75t_R", path=CASES / "aoi21_swapped_inputs.sp")
    message = (r"^AOI21swapped_ASAP7_75t_R: at A1=0 A2=0 B=1 the netlist gives Y=1 "
               r"but the function '!\(\(A1 A2\) \+ B\)' gives 0$")
    with pytest.raises(switch.SwitchError, match=message):
        switch.check_function(netlist, cells.Function(AOI21), "Y")


def test_swapped_inputs_pass_against_their_true_function():
    netlist = kit.read_cell("AOI21swapped_ASAP7_75t_R", path=CASES / "aoi21_swapped_inputs.sp")
    assert switch.check_function(netlist, cells.Function("!((B A2) + A1)"), "Y") == 8


def test_plan_stops_before_any_job_on_a_wrong_function():
    library = config.Library()
    library.kinds = dict(library.kinds)
    library.kinds["NAND2xp5"] = {"function": "!(A + B)", "output": "Y", "drive": "xp5"}
    with pytest.raises(bench.BenchError, match="at A=0 B=1 the netlist gives Y=1"):
        bench.plan_cell(library, "NAND2xp5_ASAP7_75t_R", CORNER, lvf=False)


# floating, fighting and unsettled outputs
def test_missing_pullup_floats():
    netlist = kit.read_cell("AOI21nopullup_ASAP7_75t_R", path=CASES / "aoi21_missing_pullup.sp")
    assert switch.evaluate(netlist, {"A1": 0, "A2": 0, "B": 0}, "Y") == 1
    with pytest.raises(switch.SwitchError, match="at A1=0 A2=1 B=0 the output Y floats"):
        switch.check_function(netlist, cells.Function(AOI21), "Y")


def test_pullup_always_on_fights(tmp_path):
    netlist = plain(tmp_path, "FIGHTx1_ASAP7_75t_R", [
        "M0 Y A VSS VSS nmos_rvt w=54e-9 l=20e-9 nfin=2",
        "M1 Y VSS VDD VDD pmos_rvt w=54e-9 l=20e-9 nfin=2"])
    assert switch.evaluate(netlist, {"A": 0}, "Y") == 1
    with pytest.raises(switch.SwitchError, match="at A=1 the output Y is driven to both rails"):
        switch.check_function(netlist, cells.Function("!A"), "Y")


def test_loop_that_never_settles_fails(tmp_path):
    # x is pulled up by A and pulled down by Y, and Y follows x through two inverters
    netlist = plain(tmp_path, "LOOPx1_ASAP7_75t_R", [
        "M0 VDD A x VDD pmos_rvt w=54e-9 l=20e-9 nfin=2",
        "M1 x Y VSS VSS nmos_rvt w=54e-9 l=20e-9 nfin=2",
        "M2 VDD x y VDD pmos_rvt w=54e-9 l=20e-9 nfin=2",
        "M3 y x VSS VSS nmos_rvt w=54e-9 l=20e-9 nfin=2",
        "M4 VDD y Y VDD pmos_rvt w=54e-9 l=20e-9 nfin=2",
        "M5 Y y VSS VSS nmos_rvt w=54e-9 l=20e-9 nfin=2"])
    with pytest.raises(switch.SwitchError, match="at A=0 the internal nets do not settle"):
        switch.evaluate(netlist, {"A": 0}, "Y")


# missing and garbled levels
@pytest.fixture(scope="module")
def aoi21():
    return kit.read_cell("AOI21xp5_ASAP7_75t_R")


def test_missing_input_level_fails(aoi21):
    with pytest.raises(switch.SwitchError, match="no level for input B"):
        switch.evaluate(aoi21, {"A1": 1, "A2": 1}, "Y")


def test_function_short_of_a_netlist_input_fails(aoi21):
    with pytest.raises(switch.SwitchError, match="no level for input B"):
        switch.check_function(aoi21, cells.Function("!(A1 A2)"), "Y")


@pytest.mark.parametrize("level", [2, -1, "1", None, True])
def test_garbled_level_fails(aoi21, level):
    with pytest.raises(switch.SwitchError, match="input B has the level"):
        switch.evaluate(aoi21, {"A1": 0, "A2": 0, "B": level}, "Y")


def test_level_of_a_pin_that_is_not_an_input_fails(aoi21):
    with pytest.raises(switch.SwitchError, match="C is not an input port"):
        switch.evaluate(aoi21, {"A1": 0, "A2": 0, "B": 0, "C": 1}, "Y")


@pytest.mark.parametrize("output", ["Z", "VDD"])
def test_output_that_is_not_a_signal_port_fails(aoi21, output):
    with pytest.raises(switch.SwitchError, match=f"output {output} is"):
        switch.evaluate(aoi21, {"A1": 0, "A2": 0, "B": 0}, output)
