# Drift against the baseline
import io
from pathlib import Path

import pytest

from epoch_sentry import cli, config, drift, liberty, libread

LIBRARY = config.Library()
CORNERS = ["tt_0p70", "ss_0p50", "ss_0p63", "ff_0p77", "tt_0p50", "ff_0p50"]
LIMITS = drift.Limits(time_pct=1.0, time_floor_ps=0.5, sigma_pct=2.0, other_pct=1.0)
INV = "INVx2_ASAP7_75t_R"
NAND = "NAND2xp5_ASAP7_75t_L"
SCOPE = drift.Scope(frozenset({(INV, "tt_0p70"), (NAND, "tt_0p70")}), frozenset({(INV, "tt_0p70")}),
                    frozenset(), Path("unused"))


def timing(cell, figure, slew="5", load="1.44", arc="A->Y"):
    return (cell, "tt_0p70", arc, slew, load, figure)


# Limits of each kind of figure
@pytest.mark.parametrize("figure, old, inside, past", [
    ("cell_rise", 100.0, [100.99, 99.01], [101.01, 98.99]),
    ("fall_transition", 10.0, [10.49, 9.51], [10.51, 9.49]),
    ("ocv_std_dev_cell_fall", 1.0, [1.0199, 0.9801], [1.0201, 0.9799]),
    ("mc_std_dev_rise_transition", 30.0, [30.59, 29.41], [30.61, 29.39]),
    ("rise_capacitance", 0.5, [0.50499, 0.49501], [0.50501, 0.49499]),
    ("ring_recovered_sigma_mv", 15.0, [15.29, 14.71], [15.31, 14.69]),
    ("ring_pair_part", 0.6, [0.6059, 0.5941], [0.6061, 0.5939]),
])
def test_limits_both_ways(figure, old, inside, past):
    for value in inside:
        assert not drift.has_moved(figure, old, value, LIMITS), value
    for value in past:
        assert drift.has_moved(figure, old, value, LIMITS), value


def test_change_at_the_bound_has_not_moved():
    # in doubles 80.8 - 80 is a little under 0.8 and 70.7 - 70 a little over 0.7
    for old, at, past in ((70.0, 70.7, 70.71), (80.0, 80.8, 80.81), (80.0, 79.2, 79.19)):
        assert not drift.has_moved("cell_rise", old, at, LIMITS)
        assert drift.has_moved("cell_rise", old, past, LIMITS)
    assert not drift.has_moved("ocv_std_dev_cell_rise", 80.0, 81.6, LIMITS)
    assert drift.has_moved("ocv_std_dev_cell_rise", 80.0, 81.61, LIMITS)


def test_sigma_has_no_floor():
    # 0.03 ps on a 1 ps sigma is 3%, although under the 0.5 ps of delays
    assert drift.has_moved("ocv_std_dev_cell_rise", 1.0, 1.03, LIMITS)
    assert not drift.has_moved("cell_rise", 1.0, 1.03, LIMITS)


def test_zero_old_value():
    assert drift.relative(0.0, 0.0) == 0.0
    assert drift.relative(0.0, 0.1) == float("inf")
    assert drift.has_moved("ocv_std_dev_cell_rise", 0.0, 0.001, LIMITS)


# Comparison
def test_sorted_by_size_in_both_orders():
    small, large = timing(INV, "cell_rise"), timing(INV, "cell_fall")
    run = {small: 102.0, large: 110.0}
    for baseline in ({small: 100.0, large: 100.0}, {large: 100.0, small: 100.0}):
        report = drift.compare(baseline, run, SCOPE, LIMITS)
        assert [key for key, _, _ in report.moved] == [large, small]
    # a fall counts by its size as a rise does
    report = drift.compare({small: 100.0, large: 100.0}, {small: 102.0, large: 95.0}, SCOPE, LIMITS)
    assert [key for key, _, _ in report.moved] == [large, small]
    report = drift.compare({small: 100.0, large: 100.0}, {small: 106.0, large: 95.0}, SCOPE, LIMITS)
    assert [key for key, _, _ in report.moved] == [small, large]


def test_closest_unmoved_figure_in_both_orders():
    near, far, moved = timing(INV, "cell_rise"), timing(INV, "cell_fall"), timing(INV, "rise_transition")
    run = {near: 100.9, far: 100.2, moved: 120.0}
    for baseline in ({near: 100.0, far: 100.0, moved: 100.0}, {moved: 100.0, far: 100.0, near: 100.0}):
        key, old, new, share = drift.compare(baseline, run, SCOPE, LIMITS).closest
        assert (key, old, new) == (near, 100.0, 100.9)
        assert share == pytest.approx(0.9)
    # a 0.3 ps move on a 10 ps delay is 0.6 of its 0.5 ps floor
    small = timing(INV, "fall_transition")
    report = drift.compare({small: 10.0, far: 100.0}, {small: 10.3, far: 100.2}, SCOPE, LIMITS)
    assert report.closest[0] == small and report.closest[3] == pytest.approx(0.6)


def test_lost_new_and_outside():
    kept, lost = timing(INV, "cell_rise"), timing(INV, "cell_fall")
    outside = ("INVx2_ASAP7_75t_SL", "tt_0p70", "A->Y", "5", "1.44", "cell_rise")
    other_corner = (INV, "ss_0p50", "A->Y", "5", "1.44", "cell_rise")
    lvf_outside = (NAND, "tt_0p70", "A->Y", "5", "0.36", "ocv_std_dev_cell_rise")
    new = timing(NAND, "cell_rise", load="0.36")
    baseline = {kept: 10.0, lost: 11.0, outside: 12.0, other_corner: 13.0, lvf_outside: 1.0}
    report = drift.compare(baseline, {kept: 10.0, new: 9.0}, SCOPE, LIMITS)
    assert report.compared == 1 and not report.moved
    assert report.lost == [lost] and report.new == [new] and report.drifted
    assert report.outside == {("INVx2_ASAP7_75t_SL", "nldm", "tt_0p70"): 1, (INV, "nldm", "ss_0p50"): 1,
                              (NAND, "lvf", "tt_0p70"): 1}


def test_no_drift():
    key = timing(INV, "cell_rise")
    report = drift.compare({key: 10.0}, {key: 10.2}, SCOPE, LIMITS)
    assert not report.drifted
    out = io.StringIO()
    drift.print_report(report, "baseline/figures.csv", LIMITS, out)
    assert "1 figures compared, 0 moved, 0 lost, 0 new" in out.getvalue()
    assert out.getvalue().rstrip().endswith("drift: none")


def test_hand_calculation_of_one_change():
    # 20.0 ps to 20.6 ps: +0.6 ps, which is 0.6 / 20 = +3.00%, over both 1% (0.2 ps) and 0.5 ps
    key = timing(INV, "cell_rise", slew="160", load="2.88")
    report = drift.compare({key: 20.0}, {key: 20.6}, SCOPE, LIMITS)
    assert len(report.moved) == 1
    assert drift.change_text("cell_rise", 20.0, 20.6) == "+0.6 ps (+3.00%)"
    out = io.StringIO()
    drift.print_report(report, "baseline/figures.csv", LIMITS, out)
    line = next(line for line in out.getvalue().splitlines() if "160/2.88" in line)
    assert INV in line and "cell_rise" in line and "20.6" in line and "+0.6 ps (+3.00%)" in line


# Baseline file
def write(tmp_path, rows, header=None):
    path = tmp_path / "figures.csv"
    lines = ["# generated for a test"] + [header or ",".join(drift.COLUMNS)] + rows
    path.write_text("\n".join(lines) + "\n")
    return path


def row(cell=INV, corner="tt_0p70", arc="A->Y", slew="5", load="1.44", **figures):
    values = [figures.get(name, "") for name in drift.FIGURES]
    return ",".join([cell, corner, arc, slew, load] + values)


def test_round_trip(tmp_path):
    figures = {timing(INV, "cell_rise"): 12.5, timing(INV, "ocv_std_dev_cell_rise"): 0.75,
               (INV, "tt_0p70", "A", "", "", "rise_capacitance"): 1.17,
               ("AOI21xp5_ASAP7_75t_SL", "ss_0p50", "ring B, 5 stages", "", "", "ring_pair_part"): 0.61,
               timing(INV, "mc_std_dev_cell_rise"): 0.8}
    path = tmp_path / "figures.csv"
    path.write_text(drift.baseline_text(figures, ["generated for a test"]))
    assert path.read_text().startswith("# generated for a test\n")
    assert len(path.read_text().splitlines()) == 2 + 3
    assert drift.read_baseline(path, LIBRARY, CORNERS) == figures


def test_write_keeps_the_figures_outside_the_scope(tmp_path):
    outside = ("INVx2_ASAP7_75t_SL", "tt_0p70", "A->Y", "5", "1.44", "cell_rise")
    inside = timing(INV, "cell_rise")
    path = tmp_path / "figures.csv"
    path.write_text(drift.baseline_text({outside: 3.0, inside: 4.0}, ["generated for a test"]))
    drift.write_baseline(path, LIBRARY, CORNERS, SCOPE, {inside: 5.0}, "epoch-sentry baseline", io.StringIO())
    assert drift.read_baseline(path, LIBRARY, CORNERS) == {outside: 3.0, inside: 5.0}
    assert path.read_text().startswith("# Generated by `epoch-sentry baseline`")


def test_add_takes_only_new_figures_and_stops_on_a_move(tmp_path):
    kept, new = timing(INV, "cell_rise"), timing(NAND, "cell_rise", load="0.36")
    path = tmp_path / "figures.csv"
    path.write_text(drift.baseline_text({kept: 4.0}, ["generated for a test"]))
    drift.write_baseline(path, LIBRARY, CORNERS, SCOPE, {kept: 4.1, new: 7.0}, "epoch-sentry baseline --add",
                         io.StringIO(), add=LIMITS)
    assert drift.read_baseline(path, LIBRARY, CORNERS) == {kept: 4.0, new: 7.0}
    with pytest.raises(drift.DriftError, match="1 figures moved and 0 were lost"):
        drift.write_baseline(path, LIBRARY, CORNERS, SCOPE, {kept: 5.0, new: 7.0}, "epoch-sentry baseline --add",
                             io.StringIO(), add=LIMITS)
    assert drift.read_baseline(path, LIBRARY, CORNERS) == {kept: 4.0, new: 7.0}


@pytest.mark.parametrize("rows, header, message", [
    ([row(cell_rise="12.5"), row(cell_rise="12.6")], None, "also on line 3"),
    ([row(cell_rise="12.5x")], None, "not a finite number"),
    ([row(cell_rise="nan")], None, "not a finite number"),
    ([row(cell_rise="12.5") + ",7"], None, "fields"),
    ([row(cell="NAND3xp33_ASAP7_75t_R", cell_rise="1")], None, "is not a cell of library.toml"),
    ([row(corner="tt_0p45", cell_rise="1")], None, "is not a corner"),
    ([row(slew="fast", cell_rise="1")], None, "not two numbers"),
    ([row(arc="A", rise_capacitance="1", cell_rise="2", slew="", load="")], None, "a pin row holds cell_rise"),
    ([row(arc="A", rise_capacitance="1")], None, "a pin row has no table point"),
    ([row()], None, "holds no figure"),
    ([row(cell_rise="1")], "cell,corner,arc,cell_rise", "the header"),
])
def test_garbled_baseline_fails(tmp_path, rows, header, message):
    with pytest.raises(drift.DriftError, match=message):
        drift.read_baseline(write(tmp_path, rows, header), LIBRARY, CORNERS)


def test_missing_baseline_and_missing_title(tmp_path):
    with pytest.raises(drift.DriftError, match="does not exist"):
        drift.read_baseline(tmp_path / "none.csv", LIBRARY, CORNERS)
    path = tmp_path / "figures.csv"
    path.write_text(",".join(drift.COLUMNS) + "\n" + row(cell_rise="1") + "\n")
    with pytest.raises(drift.DriftError, match="first line"):
        drift.read_baseline(path, LIBRARY, CORNERS)


# Figures read back from Liberty
CELL = """library (test) {
  lu_table_template (delay_3x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20");
    index_2 ("1, 2");
  }
  cell (INVx2_ASAP7_75t_R) {
    pin (A) {
      direction : input;
      capacitance : 1.2;
      rise_capacitance : 1.2;
      fall_capacitance : 1.1;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        TABLES
      }
    }
  }
}
"""


def cell_text(names, rows='"1, 2", "3, 4", "5, 6"'):
    tables = "\n".join(f'{name} (delay_3x2) {{ values ({rows}); }}' for name in names)
    return CELL.replace("TABLES", tables)


def figures_of(text, lvf=False, passed=None):
    top = libread.parse(text, "test.lib")
    group = top.children("cell")[0]
    return drift.cell_figures(group, libread.templates_of(top), INV, "tt_0p70", [(5, 1), (10, 2), (20, 2)], lvf,
                              passed or {}, "test.lib")


def test_cell_figures():
    found = figures_of(cell_text(drift.TABLES, '"1, 2", "3, 4", "5, 6.5"'))
    assert found[(INV, "tt_0p70", "A->Y", "5", "1", "cell_rise")] == 1
    assert found[(INV, "tt_0p70", "A->Y", "10", "2", "fall_transition")] == 4
    assert found[(INV, "tt_0p70", "A->Y", "20", "2", "rise_transition")] == 6.5
    assert found[(INV, "tt_0p70", "A", "", "", "fall_capacitance")] == 1.1
    assert len(found) == 4 * 3 + 2


def test_sigma_tables_follow_the_gate():
    names = drift.TABLES + drift.SIGMA_TABLES
    found = figures_of(cell_text(names), lvf=True, passed={("A", "cell_rise"): True})
    assert (INV, "tt_0p70", "A->Y", "20", "2", "ocv_std_dev_cell_fall") in found
    with pytest.raises(drift.DriftError, match="ocv_std_dev_cell_rise is written, but a gate left its pin out"):
        figures_of(cell_text(names), lvf=True, passed={("A", "cell_fall"): False})
    found = figures_of(cell_text(drift.TABLES), lvf=True, passed={("A", "fall_transition"): False})
    assert not any(key[-1].startswith("ocv_") for key in found)
    with pytest.raises(drift.DriftError, match="ocv_std_dev_rise_transition is missing"):
        figures_of(cell_text(drift.TABLES + drift.SIGMA_TABLES[:1]), lvf=True)


@pytest.mark.parametrize("text, message", [
    (cell_text(drift.TABLES[:3]), "no fall_transition table"),
    (cell_text(drift.TABLES, '"1, 2", "3, 4"'), "not 3 rows of 2"),
    (cell_text(drift.TABLES, '"1, 2", "3, x", "5, 6"'), "'x' is not a number"),
    (cell_text(drift.TABLES, '"1, 2", "3, nan", "5, 6"'), "nan is not finite"),
    (cell_text(drift.TABLES, '"1, 2", "3, inf", "5, 6"'), "inf is not finite"),
    (cell_text(drift.TABLES).replace("delay_3x2) {\n", "delay_3x2) {\n", 1).replace('index_1 ("5, 10, 20")',
                                                                                 'index_1 ("5, 11, 20")'),
     "index_1 has no point 10"),
    (cell_text(drift.TABLES).replace("rise_capacitance : 1.2;", ""), "pin A has no rise_capacitance"),
])
def test_garbled_cell_fails(text, message):
    with pytest.raises((drift.DriftError, libread.LibertyReadError), match=message):
        figures_of(text)


@pytest.mark.parametrize("text, message", [
    ("library (x) { a : 1; ", "is not closed"),
    ("library (x) { a : ", "ends inside"),
    ("library (x) { a : 1 }", "; expected"),
    ("library (x) { a : 1; a : 2; }", "set twice"),
    ("library (x) { a : 1; } library (y) { }", "one library group"),
    ("library (x) { a : @; }", "cannot read"),
    ("library (x) { b (1 2); }", "',' or '\\)' expected"),
])
def test_garbled_liberty_fails(text, message):
    with pytest.raises(libread.LibertyReadError, match=message):
        libread.parse(text, "test.lib")


def test_liberty_comments_and_continuations():
    top = libread.parse('/* title */\nlibrary (x) {\n  values ( \\\n "1, 2", \\\n "3, 4" \\\n );\n  a : "b c";\n}\n')
    assert top.complex["values"] == [["1, 2", "3, 4"]]
    assert top.attributes["a"] == "b c"


# Monte Carlo figures
def test_monte_carlo_figures(tmp_path):
    scope = drift.Scope(frozenset(), frozenset({(INV, "ss_0p50")}), frozenset(), tmp_path)
    path = drift.monte_carlo_path(tmp_path, INV, "ss_0p50")
    path.parent.mkdir(parents=True)
    line = [INV, "A", "unconditional", "A", "cell_fall", "ss_0p50", "160", "5.76", "200", "1207", "2.7", "2.6",
            "2.8", "0.1", "0.1", "0.2", "0.2", "1"]
    path.write_text(",".join(drift.MC_COLUMNS) + "\n" + ",".join(line) + "\n")
    found, verdicts = drift.monte_carlo_figures(LIBRARY, scope, tmp_path)
    assert found == {(INV, "ss_0p50", "A->Y", "160", "5.76", "mc_std_dev_cell_fall"): 2.8}
    assert verdicts == {(INV, "ss_0p50"): {("A", "cell_fall"): True}}
    path.write_text(",".join(drift.MC_COLUMNS) + "\n" + ",".join(line) + "\n" + ",".join(line) + "\n")
    with pytest.raises(drift.DriftError, match="appears twice"):
        drift.monte_carlo_figures(LIBRARY, scope, tmp_path)
    path.write_text(",".join(drift.MC_COLUMNS[:-1]) + "\n" + ",".join(line[:-1]) + "\n")
    with pytest.raises(drift.DriftError, match="columns"):
        drift.monte_carlo_figures(LIBRARY, scope, tmp_path)
    path.unlink()
    with pytest.raises(drift.DriftError, match="has not run"):
        drift.monte_carlo_figures(LIBRARY, scope, tmp_path)


# Figures that no run can write
@pytest.mark.parametrize("figure, value", [("ocv_std_dev_cell_rise", -0.1), ("mc_std_dev_cell_fall", -1e-6),
                                           ("rise_capacitance", 0.0), ("ring_frequency_hz", -1.0),
                                           ("cell_rise", float("nan")), ("cell_fall", float("inf"))])
def test_impossible_run_figures_fail(figure, value):
    with pytest.raises(drift.DriftError, match="which no run can write"):
        drift.check_values({timing(INV, figure): value})
    drift.check_values({timing(INV, "cell_rise"): -3.2})


def test_stale_liberty_fails(tmp_path):
    path = tmp_path / "tt_0p70" / "epoch_asap7_R_tt_0p70.lib"
    path.parent.mkdir()
    path.write_text("library (x) { }\n")
    liberty.mark_stale(path, "the run started at noon ended before rewriting it (JobError)")
    scope = drift.Scope(frozenset({(INV, "tt_0p70")}), frozenset(), frozenset(), tmp_path)
    corner = next(corner for corner in config.read_corners(LIBRARY.corners_file) if corner.name == "tt_0p70")
    with pytest.raises(drift.DriftError, match="is stale: the run started at noon"):
        drift.liberty_figures(LIBRARY, scope, [corner], {})
    liberty.stale_marker(path).unlink()
    path.unlink()
    with pytest.raises(drift.DriftError, match="does not exist: the run of tt_0p70 has not written it"):
        drift.liberty_figures(LIBRARY, scope, [corner], {})


def test_diff_of_an_unreadable_baseline_exits_2(tmp_path, capsys):
    assert cli.main(["diff", "--sample", "--baseline", str(tmp_path / "none.csv")]) == 2
    assert "does not exist" in capsys.readouterr().err


# Duplicates in the run's own Liberty
def test_timing_arc_given_twice_fails():
    text = cell_text(drift.TABLES)
    start = text.index("      timing () {")
    end = text.index("      }\n    }\n  }\n}")
    twice = text[:end] + "      }\n" + text[start:end] + text[end:]
    with pytest.raises(drift.DriftError, match="A->Y is missing its related_pin or appears twice"):
        figures_of(twice)


def test_cell_given_twice_fails(tmp_path):
    path = tmp_path / "tt_0p70" / "epoch_asap7_R_tt_0p70.lib"
    path.parent.mkdir()
    path.write_text(f"library (x) {{\n  cell ({INV}) {{ }}\n  cell ({INV}) {{ }}\n}}\n")
    scope = drift.Scope(frozenset({(INV, "tt_0p70")}), frozenset(), frozenset(), tmp_path)
    corner = next(corner for corner in config.read_corners(LIBRARY.corners_file) if corner.name == "tt_0p70")
    with pytest.raises(drift.DriftError, match=f"cell {INV} appears twice"):
        drift.liberty_figures(LIBRARY, scope, [corner], {})


# Corner of the sample's ring gate
def test_ring_gate_takes_the_sample_corner(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text((config.ROOT / "signoff" / "phase1_sample.limits.toml").read_text().replace("vdd = 0.50",
                                                                                                 "vdd = 0.45"))
    sample_file = tmp_path / "sample.toml"
    sample_file.write_text((config.ROOT / "config" / "sample.toml").read_text().replace(
        'limits = "signoff/phase1_sample.limits.toml"', f'limits = "{limits}"'))
    args = cli.parser().parse_args(["ring", "--sample"])
    corner, stages = cli.ring_target(LIBRARY, args, config.Sample(sample_file))
    assert (args.cell, corner.name, corner.vdd, stages) == ("AOI21xp5_ASAP7_75t_SL", "ss_0p50", 0.45, 5)
    args = cli.parser().parse_args(["ring", "--cell", "AOI21xp5_ASAP7_75t_SL", "--corner", "ss_0p50"])
    corner, stages = cli.ring_target(LIBRARY, args)
    assert (corner.vdd, stages) == (0.5, None)
