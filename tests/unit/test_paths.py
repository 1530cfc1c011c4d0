# Timed paths
import json

import pytest

from epoch_sentry import config, paths

LIBRARY = config.Library()
SETTINGS = paths.read_settings(LIBRARY)


def row(name, error, corner="tt_0p70", launch="rise"):
    return {"corner": corner, "path": name, "launch": launch, "error": error}


# Path description
def test_paths_pass_every_input_pin():
    wanted = set()
    for kind in LIBRARY.built:
        function = paths.cellfn.Function(LIBRARY.kinds[kind]["function"])
        wanted |= {(kind, pin) for pin in function.pins}
    assert paths.pins_covered(SETTINGS) == wanted


def test_edges_follow_each_stage_sense():
    first = SETTINGS.paths[0]
    assert [stage.sense for stage in first.stages] == ["negative_unate"] * 5
    assert first.edges("rise") == ["rise", "fall", "rise", "fall", "rise", "fall"]
    fourth = next(path for path in SETTINGS.paths if path.name == "P4")
    # XNOR2 A with B high passes the edge through
    assert fourth.stages[3].sense == "positive_unate"
    assert fourth.edges("fall") == ["fall", "rise", "fall", "rise", "rise", "fall"]


@pytest.mark.parametrize("item, message", [
    ({"cell": "AOI21xp5_ASAP7_75t_SL", "pin": "A1", "side": {"A2": 0, "B": 0}}, "do not let A1 switch"),
    ({"cell": "AOI21xp5_ASAP7_75t_SL", "pin": "A1", "side": {"A2": 1}}, "must set exactly"),
    ({"cell": "NAND2xp5_ASAP7_75t_L", "pin": "A", "side": {"B": 2}}, "must set exactly"),
    ({"cell": "NAND2xp5_ASAP7_75t_L", "pin": "C", "side": {"A": 1, "B": 1}}, "must set exactly"),
])
def test_stage_that_cannot_switch_fails(item, message):
    with pytest.raises(paths.PathError, match=message):
        paths.stage_of(LIBRARY, "P9", 1, item)


def test_verilog_of_a_path():
    two = paths.TimedPath("T", [paths.stage_of(LIBRARY, "T", 1, {"cell": "INVx2_ASAP7_75t_R", "pin": "A"}),
                                paths.stage_of(LIBRARY, "T", 2, {"cell": "NAND2xp5_ASAP7_75t_L", "pin": "B",
                                                                 "side": {"A": 1}})])
    text = paths.verilog(two)
    assert "module T (in, out, s2_A);" in text
    assert "INVx2_ASAP7_75t_R s1 (.A(in), .Y(n1));" in text
    assert "NAND2xp5_ASAP7_75t_L s2 (.B(n1), .Y(out), .A(s2_A));" in text
    assert "wire n1;" in text


# Bound and worst path
def test_bound_just_past_and_just_inside():
    assert paths.misses([row("P1", 0.0999), row("P2", -0.0999)], 0.10) == []
    assert [item["path"] for item in paths.misses([row("P1", 0.1001), row("P2", -0.1001), row("P3", 0.05)],
                                                  0.10)] == ["P1", "P2"]


def test_worst_path_in_both_orders():
    rows = [row("P1", 0.03), row("P2", -0.08), row("P3", 0.05)]
    assert paths.worst(rows)["path"] == "P2"
    assert paths.worst(list(reversed(rows)))["path"] == "P2"
    tied = [row("P2", 0.04), row("P1", -0.04)]
    assert paths.worst(tied)["path"] == "P1"
    assert paths.worst(list(reversed(tied)))["path"] == "P1"


def test_zero_reference_fails():
    with pytest.raises(paths.PathError, match="cannot be a reference"):
        paths.error_of(10.0, 0.0)


# OpenSTA's report
def report(points):
    return {"checks": [{"source_path": points}]}


def points_of(stages):
    found = [{"pin": "in", "arrival": 0.0, "slew": 2e-11, "capacitance": 1e-15}]
    arrival = 0.0
    for index, stage in enumerate(stages, 1):
        found.append({"pin": f"s{index}/{stage.pin}", "arrival": arrival, "slew": 2e-11})
        arrival += 1e-11
        found.append({"pin": f"s{index}/{stage.output}", "arrival": arrival, "slew": 3e-11, "capacitance": 2.5e-15})
    found.append({"pin": "out", "arrival": arrival, "slew": 3e-11})
    return found


def precise_lines(timed_path):
    lines = []
    for launch in paths.LAUNCHES:
        arrival = 0.0
        lines += [f"@ point {launch} in 0.000000"]
        for index, stage in enumerate(timed_path.stages, 1):
            lines.append(f"@ point {launch} s{index}/{stage.pin} {arrival:.6f}")
            arrival += 10.0
            lines.append(f"@ point {launch} s{index}/{stage.output} {arrival:.6f}")
        lines.append(f"@ point {launch} out {arrival:.6f}")
    for index, stage in enumerate(timed_path.stages, 1):
        lines.append(f"@ slew s{index}/{stage.pin} 20.000000 21.000000")
        lines.append(f"@ slew s{index}/{stage.output} 30.000000 31.000000")
    return "\n".join(lines) + "\n"


def sta_text(timed_path, rise=None, precise=None):
    good = json.dumps(report(points_of(timed_path.stages)))
    return (f"@ launch rise\n{rise if rise is not None else good}\n@ end rise\n@ launch fall\n{good}\n@ end fall\n"
            + (precise if precise is not None else precise_lines(timed_path)))


def test_sta_report_is_read():
    first = SETTINGS.paths[0]
    found = paths.parse_sta(sta_text(first), first, "test")
    assert found["rise"]["arrival"] == pytest.approx(50.0)
    assert found["fall"]["stages"][2]["load"] == pytest.approx(2.5)
    # the first stage's input rises in the rise launch, and its output falls
    assert found["rise"]["stages"][0]["slew_in"] == pytest.approx(20.0)
    assert found["rise"]["stages"][0]["slew_out"] == pytest.approx(31.0)


@pytest.mark.parametrize("rise, message", [
    ("{not json", "cannot be read"),
    (json.dumps({"checks": []}), "cannot be read"),
    (json.dumps(report([{"arrival": 0.0}])), "without a pin"),
    (json.dumps(report([{"pin": "s1/Y", "capacitance": "x"}])), "not a number"),
])
def test_garbled_sta_report_fails(rise, message):
    first = SETTINGS.paths[0]
    with pytest.raises(paths.PathError, match=message):
        paths.parse_sta(sta_text(first, rise), first, "test")


@pytest.mark.parametrize("change, message", [
    (("@ point rise s1/Y 10.000000", "@ point rise s1/Y 1O.0"), "cannot read"),
    (("@ point rise s1/Y 10.000000", "@ point rise s1/Y nan"), "cannot read"),
    (("@ slew s2/A1 20.000000 21.000000", "@ slew s2/A1 20.000000"), "cannot read"),
    (("@ point rise s1/Y 10.000000\n", ""), "no arrival or slew of s1/Y for the rise launch"),
    (("@ point fall out 50.000000\n", ""), "does not reach the path end"),
])
def test_garbled_precise_line_fails(change, message):
    first = SETTINGS.paths[0]
    precise = precise_lines(first).replace(*change)
    with pytest.raises(paths.PathError, match=message):
        paths.parse_sta(sta_text(first, precise=precise), first, "test")


def test_sta_report_without_a_stage_or_a_launch_fails():
    first = SETTINGS.paths[0]
    short = json.dumps(report(points_of(first.stages)[:-3]))
    with pytest.raises(paths.PathError, match="lacks the load of s5/Y"):
        paths.parse_sta(sta_text(first, short), first, "test")
    with pytest.raises(paths.PathError, match="no report of the fall launch"):
        text = sta_text(first)
        paths.parse_sta(text[:text.index("@ launch fall")] + text[text.index("@ end fall") + 11:], first, "test")


# Stages on their enabled arc
def stage_row(sta, table, load=2.5, expected=2.5):
    return {"path": "P1", "corner": "tt_0p70", "launch": "rise",
            "stages": [{"cell": "INVx2_ASAP7_75t_R", "pin": "A", "sta_ps": sta, "table_ps": table,
                        "slew_in_ps": 20.0, "load_ff": load, "expected_load_ff": expected}]}


def test_stage_lookup_just_inside_and_just_past():
    assert paths.stage_misses([stage_row(10.09, 10.0), stage_row(9.91, 10.0)], 0.1) == []
    assert len(paths.stage_misses([stage_row(10.11, 10.0), stage_row(9.89, 10.0)], 0.1)) == 2


def test_stage_off_its_table_or_load_is_a_miss():
    [line] = paths.stage_misses([stage_row(10.0, None)], 0.1)
    assert "outside its table" in line
    [line] = paths.stage_misses([stage_row(10.0, 10.0, load=2.51, expected=2.5)], 0.1)
    assert "is not the 2.5000 fF" in line
    assert paths.stage_misses([stage_row(10.0, 10.0, load=2.502, expected=2.5)], 0.1) == []


# Settled nets in the path deck
def spice_row(timed_path, level_error=0.0):
    row = {}
    for launch in paths.LAUNCHES:
        for index, edge in enumerate(timed_path.edges(launch)[1:], 1):
            row[f"{launch[0]}_d{index}"] = 10e-12
            row[f"{launch[0]}_s{index}"] = 20e-12
            row[f"{launch[0]}_v{index}"] = (0.7 if edge == "rise" else 0.0) + level_error
    return {"key": "paths/tt_0p70/P1/path", "results": [row]}


def test_path_figures_need_settled_nets():
    first = SETTINGS.paths[0]
    found = paths.spice_figures(spice_row(first, 0.013), first, 0.7)
    assert found["fall"]["delay"] == pytest.approx(50.0)
    with pytest.raises(paths.PathError, match="not settled"):
        paths.spice_figures(spice_row(first, 0.015), first, 0.7)


# Enabled arc of a stage
AOI = """library (test) {
  cell (AOI21xp5_ASAP7_75t_SL) {
    pin (Y) {
      direction : output;
      timing () { related_pin : "B"; when : "!A1 * !A2"; }
      timing () { related_pin : "B"; }
      timing () { related_pin : "B"; when : "A1 * !A2"; }
      timing () { related_pin : "A1"; }
    }
  }
}
"""


def aoi_stage(pin, side):
    return paths.stage_of(LIBRARY, "T", 1, {"cell": "AOI21xp5_ASAP7_75t_SL", "pin": pin, "side": side})


def test_enabled_arc_is_the_state_s_own():
    cell = paths.libread.parse(AOI).children("cell")[0]
    assert paths.enabled_arc(cell, aoi_stage("B", {"A1": 1, "A2": 0})).attributes["when"] == "A1 * !A2"
    assert paths.enabled_arc(cell, aoi_stage("B", {"A1": 0, "A2": 0})).attributes["when"] == "!A1 * !A2"
    assert "when" not in paths.enabled_arc(cell, aoi_stage("A1", {"A2": 1, "B": 0})).attributes
    with pytest.raises(paths.PathError, match="no arc for the state !A1 \\* A2"):
        paths.enabled_arc(cell, aoi_stage("B", {"A1": 0, "A2": 1}))


def test_stages_with_another_arc_s_slew_are_named():
    stage = {"cell": "XNOR2xp5_ASAP7_75t_L", "pin": "A", "sta_slew_ps": 118.3, "table_slew_ps": 58.7}
    row = {"stages": [dict(stage), dict(stage, sta_slew_ps=59.28), dict(stage, sta_slew_ps=59.3)]}
    notes = paths.tool_notes(row)
    assert len(notes) == 2
    assert notes[0].startswith("stage 1 (XNOR2xp5_ASAP7_75t_L A): OpenSTA's output slew 118.3 ps")
    assert notes[1].startswith("stage 3 ")
