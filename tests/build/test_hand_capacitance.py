# INVx2_ASAP7_75t_R input capacitance against a second simulation
import os
import re
import subprocess
from pathlib import Path

from epoch_sentry import kit

ROOT = Path(__file__).resolve().parents[2]
CELL = "INVx2_ASAP7_75t_R"
TOLERANCE = 0.03


def liberty_capacitance(corner, group):
    path = ROOT / "build" / "sample" / "lib" / corner / f"epoch_asap7_R_{corner}.lib"
    assert path.is_file(), f"{path} is missing: characterise the sample first"
    cell = re.search(rf"cell \({CELL}\) \{{(.*?)\n  \}}", path.read_text(), re.S)
    assert cell, f"{CELL} is not in {path}"
    pin = re.search(r"pin \(A\) \{(.*?)\}", cell.group(1), re.S)
    return float(re.search(rf"\b{group} : (\S+);", pin.group(1)).group(1))


def charge_over_swing(tmp_path, process, vdd, temp):
    """Charge through the input source over one settled edge each way, over the swing, in fF."""
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nosdi {kit.osdi_path()}\n")
    (tmp_path / "cell.sp").write_text(kit.read_cell(CELL).text)
    model = Path(os.environ["PDK_ROOT"]) / "asap7" / "models" / "ngspice" / f"7nm_{process}.pm"
    deck = tmp_path / "cap.sp"
    deck.write_text(
        f"* input charge of {CELL}\n.include \"{model}\"\n.include \"cell.sp\"\n"
        f"vdd vdd 0 {vdd}\nvin a 0 pwl(0 0 20p 0 70p {vdd} 2000p {vdd} 2050p 0)\n"
        f"x1 0 vdd a y {CELL}\ncl y 0 5.76f\n.temp {temp}\n.tran 0.5p 4000p\n"
        f".meas tran q_rise integ i(vin) from=0 to=2000p\n"
        f".meas tran q_fall integ i(vin) from=2000p to=4000p\n.end\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                            env={**os.environ, "HOME": str(tmp_path)})
    values = {}
    for name in ("q_rise", "q_fall"):
        match = re.search(rf"^{name}\s+=\s+(\S+)", result.stdout, re.M)
        assert match, f"no {name} in the run"
        values[name] = float(match.group(1))
    return -values["q_rise"] / vdd * 1e15, values["q_fall"] / vdd * 1e15


def test_capacitance_matches_second_simulation(tmp_path):
    rise, fall = charge_over_swing(tmp_path, "TT", 0.7, 25)
    written_rise = liberty_capacitance("tt_0p70", "rise_capacitance")
    written_fall = liberty_capacitance("tt_0p70", "fall_capacitance")
    print(f"{CELL} A at tt_0p70: second run {rise:.4f} / {fall:.4f} fF, Liberty {written_rise:.4f} / {written_fall:.4f} fF")
    assert abs(written_rise / rise - 1) <= TOLERANCE
    assert abs(written_fall / fall - 1) <= TOLERANCE
