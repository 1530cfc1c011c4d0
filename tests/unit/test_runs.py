# Simulated unit tests: threshold-shift sign and job reuse
import shutil

import pytest

from epoch_sentry import cells, config, decks, jobs, kit, nldm, variation

LIBRARY = config.Library()
CORNERS = {corner.name: corner for corner in config.read_corners(LIBRARY.corners_file)}


def inverter_job(key, cases, shift_params=()):
    netlist = kit.read_cell("INVx2_ASAP7_75t_R")
    arc = cells.arcs_of(cells.Function("!A"))[0]
    slews = sorted({case["slew_ps"] for case in cases})
    loads = sorted({case["load_ff"] for case in cases})
    return decks.arc_job(key, netlist, arc, "Y", CORNERS["tt_0p70"], slews, loads, cases,
                         LIBRARY.rule("nominal"), shift_params, calibration=LIBRARY.transient)


def test_raised_threshold_slows_the_fall(tmp_path):
    shift = 0.03
    cases = [{"slew_ps": 20, "load_ff": 5.76, "shifts": {}},
             {"slew_ps": 20, "load_ff": 5.76, "shifts": {"dvt_M0": variation.delvtrand(shift),
                                                         "dvt_M1": variation.delvtrand(shift)}},
             {"slew_ps": 20, "load_ff": 5.76, "shifts": {"dvt_M0": variation.delvtrand(-shift),
                                                         "dvt_M1": variation.delvtrand(-shift)}}]
    assert variation.delvtrand(shift) == -shift
    job = inverter_job("sign", cases, ["dvt_M0", "dvt_M1"])
    _, stored = jobs.run_job(job, tmp_path)
    fall = [row["d1"] for row in stored["results"]]
    print(f"cell_fall nominal {fall[0] * 1e12:.3f} ps, +30 mV {fall[1] * 1e12:.3f} ps, -30 mV {fall[2] * 1e12:.3f} ps")
    assert fall[1] > fall[0] * 1.02
    assert fall[2] < fall[0] * 0.98


def test_changed_model_file_runs_the_job_again(tmp_path, monkeypatch):
    real = kit.kit_root()
    fake = tmp_path / "pdk" / "asap7"
    (fake / "models" / "ngspice").mkdir(parents=True)
    (fake / "netlist").symlink_to(real / "netlist")
    (fake / "models" / "osdi").symlink_to(real / "models" / "osdi")
    model = fake / "models" / "ngspice" / "7nm_TT.pm"
    shutil.copy(real / "models" / "ngspice" / "7nm_TT.pm", model)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    runs = tmp_path / "runs"
    job = inverter_job("reuse", [{"slew_ps": 10, "load_ff": 1.44, "shifts": {}}])
    assert job.model == model

    _, first = jobs.run_job(job, runs)
    _, second = jobs.run_job(job, runs)
    assert not first["reused"] and second["reused"]

    # one byte more in the model file
    with open(model, "a") as handle:
        handle.write("*\n")
    _, third = jobs.run_job(job, runs)
    print("runs: fresh, reused, after the model change:", first["reused"], second["reused"], third["reused"])
    assert not third["reused"]


def test_settle_check_limits():
    vdd = 0.7
    case = {"slew_ps": 5, "load_ff": 1.0}
    good = {"v_end1": 0.0199 * vdd, "v_end2": vdd * (1 - 0.0199)}
    nldm.check_settled("k", case, good, "negative_unate", vdd, 0.02)
    for row in ({"v_end1": 0.0201 * vdd, "v_end2": vdd}, {"v_end1": 0.0, "v_end2": vdd * (1 - 0.0201)}):
        try:
            nldm.check_settled("k", case, row, "negative_unate", vdd, 0.02)
        except nldm.MeasurementError:
            continue
        raise AssertionError(f"{row} passed the settle check")


def test_negative_vector_entries_are_bracketed():
    assert decks.vector_entry(-0.03) == "(-0.03)"
    assert decks.vector_entry(0.03) == "0.03"
    assert decks.vector_entry(0.0) == "0"


def test_transient_short_after_every_retry_fails_the_job():
    calibration = {"span": 1e-10, "short": 0}
    jobs.check_complete("k", calibration, {0: {"short": 0, "tries": 2}})
    for bad_calibration, rows in (({"span": 1e-10, "short": 1}, {0: {"short": 0}}),
                                  ({"short": 0}, {0: {"short": 0}}),
                                  (calibration, {0: {"short": 0}, 1: {"short": 1, "tries": 2}}),
                                  (calibration, {0: {"tries": 0}})):
        try:
            jobs.check_complete("k", bad_calibration, rows)
        except jobs.JobError:
            continue
        raise AssertionError(f"{bad_calibration} {rows} passed")


def test_changed_start_up_script_changes_the_stamp(monkeypatch):
    from epoch_sentry import spice
    before = spice.ngspice_identity()
    spice.ngspice_identity.cache_clear()
    monkeypatch.setattr(spice, "spinit_path", lambda: config.ROOT / "pyproject.toml")
    assert spice.ngspice_identity() != before
    spice.ngspice_identity.cache_clear()


def test_cubic_crossings_against_a_fine_linear_run(tmp_path):
    netlist = kit.read_cell("INVx2_ASAP7_75t_R")
    arc = cells.arcs_of(cells.Function("!A"))[0]
    corner = CORNERS["ss_0p50"]
    cases = [{"slew_ps": 20, "load_ff": 5.76, "shifts": {}, "settle_s": 300e-12}]
    shifted = LIBRARY.rule("shifted")
    assert decks.cubic_crossings("shifted", shifted)
    fine = {**LIBRARY.rule("nominal"), "points": 20 * shifted["points"], "charges": False, "name": "fine"}
    rows = {}
    for name, rule in (("cubic", shifted), ("fine", fine)):
        job = decks.arc_job(name, netlist, arc, "Y", corner, [20], [5.76], cases, rule)
        _, stored = jobs.run_job(job, tmp_path)
        rows[name] = nldm.edge_rows(stored, arc.sense, corner.vdd)[0]
        raw = stored["results"][0]
        print(f"{name}: " + ", ".join(f"{field} {rows[name][field] * 1e12:.4f} ps (meas {raw[field] * 1e12:.4f})"
                                      for field in ("d1", "d2", "s1", "s2")))
    for field in ("d1", "d2", "s1", "s2"):
        assert rows["cubic"][field] == pytest.approx(rows["fine"][field], rel=1e-3)


def test_unknown_crossing_kind_fails():
    rule = {**LIBRARY.rule("shifted"), "crossings": "spline"}
    with pytest.raises(decks.DeckError, match="spline"):
        decks.cubic_crossings("key", rule)


def _majority_sample_job(key):
    """Sample 185 of the Monte Carlo gate of MAJIxp5_ASAP7_75t_R A (B low, C high) at ss_0p50, 160 ps, 2.88 fF."""
    from epoch_sentry import montecarlo

    netlist = kit.read_cell("MAJIxp5_ASAP7_75t_R")
    arc = next(arc for arc in cells.measured_arcs(cells.arcs_of(cells.Function("!((A B) + (B C) + (A C))")))
               if arc.label == "A_B0_C1")
    settings = LIBRARY.monte_carlo
    row = montecarlo.draws(settings["seed"], settings["samples"], len(netlist.devices))[185]
    shifts = {f"dvt_{device.name}": variation.delvtrand(float(draw) * variation.device_sigma(LIBRARY, netlist, device))
              for device, draw in zip(netlist.devices, row)}
    cases = [{"slew_ps": 160, "load_ff": 2.88, "shifts": shifts, "settle_s": 1.2e-9}]
    return arc, decks.arc_job(key, netlist, arc, "Y", CORNERS["ss_0p50"], [160], [2.88], cases,
                              LIBRARY.rule("shifted"), shift_params=netlist.param_names)


def test_operating_point_of_a_monte_carlo_sample_starts_from_the_output_level(tmp_path):
    arc, job = _majority_sample_job("with_nodeset")
    assert ".nodeset v(y)=0.5" in job.deck
    _, stored = jobs.run_job(job, tmp_path)
    row = nldm.figures("with_nodeset", stored, arc.sense, 0.5, LIBRARY.transient["settle_fraction"])[0]
    print(f"MAJIxp5_ASAP7_75t_R sample 185: cell_fall {row['cell_fall']:.3f} ps, fall_transition "
          f"{row['fall_transition']:.3f} ps")
    assert 50 < row["cell_fall"] < 200

    # without the nodeset ngspice finds an operating point far outside the supply
    _, bare = _majority_sample_job("without_nodeset")
    bare.deck = bare.deck.replace(".nodeset v(y)=0.5\n", "")
    with pytest.raises(jobs.JobError):
        jobs.run_job(bare, tmp_path)


def test_nodeset_follows_the_output_level_before_the_first_edge():
    netlist = kit.read_cell("XNOR2xp5_ASAP7_75t_L")
    cases = [{"slew_ps": 20, "load_ff": 1.44, "shifts": {}, "settle_s": 1e-10}]
    levels = {}
    for arc in cells.measured_arcs(cells.arcs_of(cells.Function("!(A ^ B)"), pins=["A"])):
        for rule in ("nominal", "shifted"):
            job = decks.arc_job("key", netlist, arc, "Y", CORNERS["tt_0p70"], [20], [1.44], cases, LIBRARY.rule(rule))
            levels[(arc.sense, rule)] = [line for line in job.deck.splitlines() if line.startswith(".nodeset")]
    # the input rises first, so a negative unate output starts high and a positive unate one low
    assert levels == {("negative_unate", "nominal"): [".nodeset v(y)=0.7"],
                      ("negative_unate", "shifted"): [".nodeset v(y)=0.7"],
                      ("positive_unate", "nominal"): [".nodeset v(y)=0"],
                      ("positive_unate", "shifted"): [".nodeset v(y)=0"]}


def test_operating_point_at_ff_0p77_that_needs_the_nodeset(tmp_path):
    # OAI22xp5_ASAP7_75t_R B1 with A1 and A2 high and B2 low: no stepping finds the operating point without it
    netlist = kit.read_cell("OAI22xp5_ASAP7_75t_R")
    arc = next(arc for arc in cells.measured_arcs(cells.arcs_of(cells.Function("!((A1 + A2) (B1 + B2))"), ["B1"]))
               if arc.label == "B1_A11_A21_B20")
    cases = [{"slew_ps": 20, "load_ff": 1.44, "shifts": {}, "settle_s": 2e-10}]
    job = decks.arc_job("with_nodeset", netlist, arc, "Y", CORNERS["ff_0p77"], [20], [1.44], cases,
                        LIBRARY.rule("nominal"))
    _, stored = jobs.run_job(job, tmp_path)
    row = nldm.figures("with_nodeset", stored, arc.sense, 0.77, LIBRARY.transient["settle_fraction"])[0]
    print(f"OAI22xp5_ASAP7_75t_R B1 at ff_0p77: cell_fall {row['cell_fall']:.3f} ps")
    assert 2 < row["cell_fall"] < 50

    job.deck = job.deck.replace(".nodeset v(y)=0.77\n", "")
    job.key = "without_nodeset"
    with pytest.raises(jobs.JobError, match="gmin stepping failed"):
        jobs.run_job(job, tmp_path)
