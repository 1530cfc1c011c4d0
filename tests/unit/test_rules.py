# Step rules and their watchdog limits
import re
import shutil
from pathlib import Path

import pytest

from epoch_sentry import cells, config, decks, jobs, kit, nldm, steps

ROOT = Path(__file__).resolve().parents[2]
LIBRARY = config.Library()
CORNER = {corner.name: corner for corner in config.read_corners(LIBRARY.corners_file)}["tt_0p70"]
CELL = "INVx2_ASAP7_75t_R"


def inverter_job(rule, slews=(20,), loads=(5.76,)):
    netlist = kit.read_cell(CELL)
    arc = cells.arcs_of(cells.Function("!A"))[0]
    return decks.arc_job("rule", netlist, arc, "Y", CORNER, list(slews), list(loads),
                         nldm.grid_cases(list(slews), list(loads)), rule, calibration=LIBRARY.transient)


def edited_library(tmp_path, old, new):
    text = (ROOT / "config" / "library.toml").read_text()
    assert old in text
    path = tmp_path / "library.toml"
    path.write_text(text.replace(old, new, 1))
    return config.Library(path)


def test_every_rule_reads_its_settings():
    for name in LIBRARY.rules:
        rule = LIBRARY.rule(name)
        assert all(key in rule for key in config.RULE_SETTINGS)
    nominal = LIBRARY.rule("nominal")
    assert nominal["error_control"] == {"chgtol": 1e-20, "trtol": 1, "reltol": 3e-5}
    assert (nominal["points"], nominal["expected_points"], nominal["check_points"]) == (50, 900, 30000)


@pytest.mark.parametrize("old, new, missing", [
    ("points = 50\n", "", "[rules.nominal] lacks points"),
    ("expected_points = 900\n", "", "[rules.nominal] lacks expected_points"),
    ("check_points = 30000\n", "", "[rules.nominal] lacks check_points"),
    ("trtol = 1, reltol = 3e-5}", "trtol = 1}", "[rules.nominal] error_control lacks reltol"),
    ("chgtol = 1e-20, ", "", "[rules.nominal] error_control lacks chgtol"),
])
def test_rule_missing_a_setting_fails(tmp_path, old, new, missing):
    library = edited_library(tmp_path, old, new)
    with pytest.raises(config.ConfigError, match=re.escape(missing)):
        library.rule("nominal")


def test_error_control_goes_on_the_option_line():
    deck = inverter_job(LIBRARY.rule("nominal")).deck
    assert ".option noinit method=trap chgtol=1e-20 trtol=1 reltol=3e-05\n" in deck
    assert ".option noinit method=trap\n" in inverter_job(LIBRARY.rule("fixed")).deck


def test_watchdog_counts_committed_points_of_an_error_controlled_rule():
    # a stop time over 50 would count 50 points where about 600 are accepted
    watchdog = jobs.Watchdog()
    controlled = inverter_job(LIBRARY.rule("nominal"), slews=(20, 80))
    fixed = inverter_job(LIBRARY.rule("fixed"), slews=(20, 80))
    assert watchdog.expected_points(controlled) == 3 * 900
    assert watchdog.expected_points(fixed) == 3 * 1500


def test_accepted_points_stay_under_the_committed_count(tmp_path):
    watchdog = jobs.Watchdog()
    job = inverter_job(LIBRARY.rule("nominal"), slews=(5, 320), loads=(1.44, 92.16))
    _, stored = jobs.run_job(job, tmp_path, watchdog=watchdog)
    per_transient = stored["points"] / stored["transients"]
    print(f"{per_transient:.0f} accepted points per transient against {LIBRARY.rule('nominal')['expected_points']}")
    assert per_transient < LIBRARY.rule("nominal")["expected_points"]
    assert stored["elapsed_s"] < watchdog.limit(job)


def test_step_check_runs_an_error_controlled_rule_without_it():
    rule = steps.finer(LIBRARY.rule("nominal"), LIBRARY.step_check["refine"])
    assert "error_control" not in rule and "expected_points" not in rule
    assert rule["points"] == 30000
    assert ".option noinit method=trap\n" in inverter_job(rule).deck
    assert steps.finer(LIBRARY.rule("fixed"), 20)["points"] == 30000


def test_step_study_refuses_a_reference_with_error_control(tmp_path):
    library = edited_library(tmp_path, 'reference_rule = "fixed"', 'reference_rule = "nominal"')
    library.corners_file = LIBRARY.corners_file
    with pytest.raises(steps.StepError, match="reference rule nominal of the step study has error control"):
        steps.run_study(library, workers=1, runs_dir=tmp_path / "runs", report_dir=tmp_path / "report")
