# INVx2_ASAP7_75t_R input capacitance against a second simulation
import re

from plain_runs import measure, model_file, run, sample_cell

CELL = "INVx2_ASAP7_75t_R"
TOLERANCE = 0.03


def liberty_capacitance(corner, group):
    pin = re.search(r"pin \(A\) \{(.*?)\}", sample_cell(CELL, corner), re.S)
    return float(re.search(rf"\b{group} : (\S+);", pin.group(1)).group(1))


def charge_over_swing(tmp_path, process, vdd, temp):
    """Charge through the input source over one settled edge each way, over the swing, in fF."""
    values = run(tmp_path, CELL, "cap.sp",
                 f".include \"{model_file(process)}\"\n"
                 f"vdd vdd 0 {vdd}\nvin a 0 pwl(0 0 20p 0 70p {vdd} 2000p {vdd} 2050p 0)\n"
                 f"x1 0 vdd a y {CELL}\ncl y 0 5.76f\n.temp {temp}\n.tran 0.5p 4000p\n"
                 f".meas tran q_rise integ i(vin) from=0 to=2000p\n"
                 f".meas tran q_fall integ i(vin) from=2000p to=4000p\n")
    return -measure(values, "q_rise", "cap.sp") / vdd * 1e15, measure(values, "q_fall", "cap.sp") / vdd * 1e15


def test_capacitance_matches_second_simulation(tmp_path):
    rise, fall = charge_over_swing(tmp_path, "TT", 0.7, 25)
    written_rise = liberty_capacitance("tt_0p70", "rise_capacitance")
    written_fall = liberty_capacitance("tt_0p70", "fall_capacitance")
    print(f"{CELL} A at tt_0p70: second run {rise:.4f} / {fall:.4f} fF, Liberty {written_rise:.4f} / {written_fall:.4f} fF")
    assert abs(written_rise / rise - 1) <= TOLERANCE
    assert abs(written_fall / fall - 1) <= TOLERANCE
