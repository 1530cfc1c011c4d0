# LVF groups on their own slew index
import os
import re

import pytest

from epoch_sentry import config, liberty, tools

CORNER = config.Corner("tt_0p70", "tt", 0.7, 25, "x")
NAME = "epoch_asap7_R_tt_0p70"
SLEWS_PS = [10, 20, 40]
LOADS_FF = [0.5, 1.0]
ADDED_SLEW_PS = 30
# fall transition sigma at 10, 20, 30 and 40 ps; the 30 ps row lies far off the chord of its neighbours
OWN_SIGMA = [[0.5, 0.6], [0.7, 0.8], [2.5, 2.6], [0.9, 1.0]]
NETLIST = """module one (a, y);
  input a;
  output y;
  INVx2_ASAP7_75t_R u1 (.A(a), .Y(y));
endmodule
"""
SCRIPT = f"""read_liberty {NAME}.lib
read_verilog one.v
link_design one
set sta_pocv_mode normal
set_input_transition {ADDED_SLEW_PS} [get_ports a]
set_load {LOADS_FF[0]} [get_ports y]
report_dcalc -from u1/A -to u1/Y -digits 4
report_slews -report_variance -digits 4 u1/Y
"""


def inverter():
    tables = {name: [[100 * (number + 1) + 10 * row + column for column in range(2)] for row in range(3)]
              for number, name in enumerate(liberty.TIMING_TABLES)}
    sigma = {f"{kind}_{name}": [[value / 100 for value in row] for row in tables[name]]
             for kind in liberty.LVF_KINDS for name in tables}
    # sigma and std_dev share one table, as variation.liberty_groups writes them
    for kind, scale in (("ocv_sigma", 1), ("ocv_std_dev", 1), ("ocv_mean_shift", 0.2), ("ocv_skewness", 0.1)):
        sigma[f"{kind}_fall_transition"] = liberty.IndexedTable(
            sorted(SLEWS_PS + [ADDED_SLEW_PS]), LOADS_FF, [[value * scale for value in row] for row in OWN_SIGMA])
    arc = liberty.TimingArc("A", "negative_unate", tables=tables, sigma=sigma)
    return liberty.CellModel("INVx2_ASAP7_75t_R", "!A", "Y", ["A"], liberty.cell_area("INVx2_ASAP7_75t_R"),
                             {"A": (0.6, 0.5)}, [arc], LOADS_FF)


def test_sigma_on_its_own_slew_index(tmp_path):
    path = liberty.write_library(tmp_path / f"{NAME}.lib", NAME, CORNER, SLEWS_PS, [inverter()], "a test")
    assert 'index_1 ("10, 20, 30, 40");' in path.read_text()
    (tmp_path / "one.v").write_text(NETLIST)
    (tmp_path / "lvf.tcl").write_text(SCRIPT)

    # read with both tools
    timer = tools.run(["sta", "-no_init", "-no_splash", "-exit", "lvf.tcl"], tmp_path, "sta", 60)
    synthesis = tools.run(["yosys", "-p", f"read_liberty -lib {path.name}"], tmp_path, "yosys", 60,
                          {**os.environ, "TERM": "xterm"})
    for output in (timer, synthesis):
        assert [line for line in output.splitlines() if re.search("warning|error", line, re.I)] == []
    assert "Imported 1 cell types" in synthesis

    # compare with the group's own point
    expected = OWN_SIGMA[2][0]
    assert abs(expected - (OWN_SIGMA[1][0] + OWN_SIGMA[3][0]) / 2) > 1
    # Check both reports: report_dcalc prints the ocv_sigma lookup, while in normal mode
    # OpenSTA carries the ocv_std_dev lookup along the path.
    falling = re.search(r"A \^ -> Y v\n(.*?)\.{10}", timer, re.S)[1]
    printed = [float(value) for value in re.findall(r"Slew sigma\((?:early|late)\) = ([\d.]+)", falling)]
    carried = float(re.search(r"u1/Y \^ .* v [\d.]+\[([\d.]+)\]", timer)[1])
    assert printed == pytest.approx([expected, expected], abs=1e-3)
    assert carried == pytest.approx(expected, abs=1e-3)
