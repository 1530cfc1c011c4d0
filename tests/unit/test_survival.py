# Runs that meet faults and bad input, each on a copy of the project
import json
import os
import re
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from epoch_sentry import cells, cli, config, decks, jobs, kit, liberty, nldm, pending

ROOT = Path(__file__).resolve().parents[2]
CELL = "INVx2_ASAP7_75t_R"
RUN = ["run", "--cells", CELL, "--corners", "tt_0p70", "--no-lvf", "--workers", "1"]


@pytest.fixture
def project(tmp_path):
    """A copy of the bench with a one-point grid, so that a real run takes a second."""
    copy = tmp_path / "project"
    for part in ("epoch_sentry", "config", "signoff"):
        shutil.copytree(ROOT / part, copy / part)
    library = copy / "config" / "library.toml"
    text = library.read_text()
    text = re.sub(r"^tt_0p70 = \[.*\]$", "tt_0p70 = [20, 80]", text, flags=re.M)
    text = re.sub(r"^x2 = \[.*\]$", "x2 = [5.76]", text, flags=re.M)
    library.write_text(text)
    return copy


def bench(project, *args, env=None, drop=(), wait=True):
    environment = {key: value for key, value in os.environ.items() if key not in drop}
    environment.update(PYTHONPATH=str(project), **(env or {}))
    command = [sys.executable, "-m", "epoch_sentry", *args]
    if not wait:
        return subprocess.Popen(command, cwd=project, env=environment, stdout=subprocess.PIPE,
                                stderr=subprocess.PIPE, text=True)
    result = subprocess.run(command, cwd=project, env=environment, capture_output=True, text=True, timeout=300)
    print(f"exit {result.returncode}\n{result.stdout[-600:]}{result.stderr[-600:]}")
    return result


def libraries(project):
    return {path: path.read_bytes() for path in (project / "build").glob("lib/*/*.lib")}


def stand_in(tmp_path, body):
    """A stand-in ngspice on PATH: it answers -v like ngspice and does `body` for a deck."""
    folder = tmp_path / "bin"
    folder.mkdir(exist_ok=True)
    script = folder / "ngspice"
    script.write_text("#!/bin/bash\n"
                      "if [ \"$1\" = -v ]; then echo '** ngspice-45 : stand-in'; exit 0; fi\n"
                      f"echo $$ >> {tmp_path}/pids\n{body}\n")
    script.chmod(0o755)
    return {"PATH": f"{folder}:{os.environ['PATH']}"}


def marker(tmp_path):
    return f"stand-in-{tmp_path.name}"


def alive(name):
    """Processes whose first argument is this name."""
    found = []
    for folder in Path("/proc").iterdir():
        try:
            if (folder / "cmdline").read_bytes().split(b"\0")[0].decode() == name:
                found.append(folder.name)
        except (OSError, ValueError):
            continue
    return found


def no_traceback(result_text):
    assert "Traceback" not in result_text


def test_first_small_run_writes_a_library(project):
    result = bench(project, *RUN)
    assert result.returncode == 0
    assert list(libraries(project)) == [project / "build/lib/tt_0p70/epoch_asap7_R_tt_0p70.lib"]


# silent wrong results
def test_garbled_model_number_stops_the_run(project, tmp_path):
    fake = tmp_path / "pdk" / "asap7"
    (fake / "models" / "ngspice").mkdir(parents=True)
    real = kit.kit_root()
    (fake / "netlist").symlink_to(real / "netlist")
    (fake / "models" / "osdi").symlink_to(real / "models" / "osdi")
    model = real / "models" / "ngspice" / "7nm_TT.pm"
    text = model.read_text().replace("phig    = 4.307 ", "phig    = 4.3r2 ", 1)
    (fake / "models" / "ngspice" / "7nm_TT.pm").write_text(text)
    result = bench(project, *RUN, env={"PDK_ROOT": str(tmp_path / "pdk")})
    assert result.returncode == 1
    assert re.search(r"7nm_TT.pm:44: phig = 4.3r2 is not a SPICE number", result.stderr)
    assert not (project / "build" / "runs").exists() and not libraries(project)


def inverter_job(points=None):
    library = config.Library()
    corner = {corner.name: corner for corner in config.read_corners(library.corners_file)}["tt_0p70"]
    netlist = kit.read_cell(CELL)
    arc = cells.arcs_of(cells.Function("!A"))[0]
    rule = library.rule("nominal")
    if points:
        rule = {**rule, "points": points}
    return decks.arc_job("edited", netlist, arc, "Y", corner, [20], [5.76],
                         nldm.grid_cases([20], [5.76]), rule, calibration=library.transient)


def test_edited_or_cut_results_run_the_job_again(tmp_path):
    job = inverter_job()
    _, first = jobs.run_job(job, tmp_path)
    results = tmp_path / "edited" / "results.json"
    stored = json.loads(results.read_text())
    stored["results"][0]["d1"] *= 1.1
    results.write_text(json.dumps(stored))
    _, second = jobs.run_job(job, tmp_path)
    assert not second["reused"] and "changed or cut" in second["rerun_reason"]
    assert second["results"][0]["d1"] == first["results"][0]["d1"]

    results.write_text(results.read_text()[:100])
    _, third = jobs.run_job(job, tmp_path)
    assert not third["reused"] and "changed or cut" in third["rerun_reason"]
    _, fourth = jobs.run_job(job, tmp_path)
    assert fourth["reused"]


# hangs and stops
def test_watchdog_ends_a_job_that_never_returns(project, tmp_path):
    costs = project / "config" / "costs.toml"
    costs.write_text(costs.read_text().replace("INVx2 = 170", "INVx2 = 0.01"))
    started = time.monotonic()
    result = bench(project, *RUN, env=stand_in(tmp_path, f"exec -a {marker(tmp_path)} sleep 600"))
    print(f"stopped after {time.monotonic() - started:.1f} s")
    assert result.returncode == 1
    # three transients (calibration and two points) of 1500 points, at 0.01 us a point, times ten
    assert ("nldm/tt_0p70/INVx2_ASAP7_75t_R/A: watchdog fired after 0.00045 s (4500 expected accepted points "
            "at 0.01 us per point of INVx2, margin 10); the job failed") in result.stderr
    assert time.monotonic() - started < 60
    assert not libraries(project)
    # the limit is short enough to end the stand-in before it has written its id, so it is found by name
    assert not alive(marker(tmp_path))


def test_fine_step_job_finishes_inside_its_watchdog(tmp_path):
    watchdog = jobs.Watchdog()
    normal, fine = inverter_job(), inverter_job(points=1500 * 20)
    assert watchdog.limit(fine) == pytest.approx(20 * watchdog.limit(normal))
    _, stored = jobs.run_job(fine, tmp_path, watchdog=watchdog)
    print(f"fine-step job: {stored['elapsed_s']:.1f} s against a limit of {watchdog.limit(fine):.1f} s")
    assert stored["elapsed_s"] < watchdog.limit(fine)


def test_kind_without_committed_cost_fails():
    job = inverter_job()
    job.kind = "DFFHQNx1"
    with pytest.raises(jobs.JobError, match="no committed cost per point for cell kind DFFHQNx1"):
        jobs.Watchdog().limit(job)


def interrupted_run(project, tmp_path, number):
    environment = stand_in(tmp_path, f"exec -a {marker(tmp_path)} sleep 600")
    process = bench(project, "run", "--cells", CELL, "--corners", "tt_0p70", "ss_0p50", "--workers", "1",
                    env=environment, wait=False)
    pids = tmp_path / "pids"
    deadline = time.monotonic() + 60
    while not (pids.exists() and pids.read_text().strip()) and time.monotonic() < deadline:
        time.sleep(0.1)
    assert pids.exists(), "the stand-in never started"
    sent = time.monotonic()
    process.send_signal(number)
    out, err = process.communicate(timeout=60)
    print(f"exit {process.returncode} after {time.monotonic() - sent:.1f} s\n{out[-400:]}{err}")
    return process, out, err, time.monotonic() - sent, pids.read_text().split()


@pytest.mark.parametrize("number, name", [(signal.SIGINT, "SIGINT"), (signal.SIGTERM, "SIGTERM")])
def test_signal_cancels_queued_jobs_and_ends_ngspice(project, tmp_path, number, name):
    process, out, err, seconds, pids = interrupted_run(project, tmp_path, number)
    assert process.returncode == 128 + number
    assert err.strip().splitlines() == [err.strip()] and f"stopped by {name}" in err
    assert "1 queued jobs cancelled, 1 running ngspice processes ended" in err
    no_traceback(out + err)
    assert seconds < 10
    assert len(pids) == 1
    assert not alive(marker(tmp_path))
    assert not libraries(project)


# messages in place of tracebacks
@pytest.mark.parametrize("count", ["-2", "0", "two"])
def test_bad_worker_count_is_refused(project, count):
    result = bench(project, "run", "--cells", CELL, "--workers", count)
    assert result.returncode == 2
    assert "argument --workers" in result.stderr
    no_traceback(result.stderr)
    assert not (project / "build").exists()


def test_unwritable_output_gives_one_line(project):
    assert bench(project, *RUN).returncode == 0
    before = libraries(project)
    # the tests run as root, which ignores mode bits, so a file in place of the corner's folder stands in
    # for a read-only folder here; every job is reused, and only the Liberty writer meets it
    folder = project / "build" / "lib" / "tt_0p70"
    shutil.rmtree(folder)
    folder.write_text("not a folder")
    result = bench(project, *RUN)
    assert result.returncode == 1
    assert result.stderr.strip().splitlines() == [result.stderr.strip()]
    assert "cannot use" in result.stderr and "tt_0p70" in result.stderr
    no_traceback(result.stderr)
    assert "reused" in result.stdout and len(before) == 1


def test_permission_error_gives_one_line(monkeypatch, capsys, tmp_path):
    def refuse(*args, **kwargs):
        raise PermissionError(13, "Permission denied", "/read-only/lib/x.lib")

    monkeypatch.setattr(cli, "run", refuse)
    monkeypatch.setattr(cli, "BUILD", tmp_path / "build")
    assert cli.main(RUN) == 1
    assert capsys.readouterr().err == "epoch-sentry: cannot use /read-only/lib/x.lib: Permission denied\n"


def test_pending_list_that_is_not_utf8_fails(project):
    (project / "signoff" / "pending").write_bytes(b"bench:power  caf\xe9 not built\n")
    result = bench(project, "pending")
    assert result.returncode == 1
    assert "is not UTF-8 text" in result.stderr
    no_traceback(result.stderr)


@pytest.mark.parametrize("row", ["phase1_sample:*  any check", "phase1_sample:arc  no such check",
                                 "bench:*  any part"])
def test_pending_row_without_a_known_check_fails(tmp_path, row):
    path = tmp_path / "pending"
    path.write_text(row + "\n")
    with pytest.raises(pending.PendingError, match="is not a check of signoff|is not a bench part name"):
        pending.read_rows(path, pending.read_gates()[1])


# collisions and late checks
def test_second_run_into_the_same_build_stops_at_once(project):
    with jobs.build_lock(project / "build"):
        started = time.monotonic()
        result = bench(project, *RUN)
    assert result.returncode == 1
    assert "is in use by another epoch-sentry run (pid" in result.stderr
    assert time.monotonic() - started < 30
    assert not (project / "build" / "runs").exists()


def test_missing_flow_home_is_found_before_any_job(project, tmp_path):
    result = bench(project, *RUN, env=stand_in(tmp_path, "exit 1"), drop=("FLOW_HOME",))
    assert result.returncode == 1
    assert "before any job: FLOW_HOME is not set" in result.stderr
    assert not (tmp_path / "pids").exists()
    assert not (project / "build" / "runs").exists()


def test_failed_run_names_the_stale_liberty(project, tmp_path):
    assert bench(project, *RUN).returncode == 0
    before = libraries(project)
    garbage = "echo '@ case cal'; echo 'span = x.y'; echo '@ end cal'"
    result = bench(project, *RUN, env=stand_in(tmp_path, garbage))
    assert result.returncode == 1
    path = project / "build/lib/tt_0p70/epoch_asap7_R_tt_0p70.lib"
    assert f"{path} was not rewritten by this run and is stale" in result.stderr
    assert libraries(project) == before


# README and help
def test_every_option_has_help_text():
    top = cli.parser()
    for action in top._subparsers._group_actions[0].choices.values():
        for option in action._actions:
            assert option.help, f"{action.prog} {option.option_strings or option.dest} has no help text"


def test_readme_shows_a_first_small_run():
    text = (ROOT / "README.md").read_text()
    assert re.search(r"epoch-sentry run --cells \S+ --corners \S+", text)


def test_a_running_stand_in_is_found_by_name(tmp_path):
    process = subprocess.Popen(["bash", "-c", f"exec -a {marker(tmp_path)} sleep 30"])
    try:
        deadline = time.monotonic() + 10
        while not alive(marker(tmp_path)) and time.monotonic() < deadline:
            time.sleep(0.05)
        assert alive(marker(tmp_path)) == [str(process.pid)]
    finally:
        process.kill()
        process.wait()
    assert not alive(marker(tmp_path))
