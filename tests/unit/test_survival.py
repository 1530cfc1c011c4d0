# Runs that meet faults and bad input, each on a copy of the project
import json
import os
import re
import resource
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from epoch_sentry import cells, cli, config, decks, files, jobs, kit, liberty, nldm, pending, spice

ROOT = Path(__file__).resolve().parents[2]
CELL = "INVx2_ASAP7_75t_R"
RUN = ["run", "--cells", CELL, "--corners", "tt_0p70", "--no-lvf", "--workers", "1"]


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
    """A stand-in ngspice on PATH: it answers -v like ngspice, hands the preflight deck to the real one, and
    does `body` for a job's deck."""
    folder = tmp_path / "bin"
    folder.mkdir(exist_ok=True)
    script = folder / "ngspice"
    script.write_text("#!/bin/bash\n"
                      "if [ \"$1\" = -v ]; then echo '** ngspice-45 : stand-in'; exit 0; fi\n"
                      f"if head -1 \"$2\" | grep -q preflight; then exec {shutil.which('ngspice')} \"$@\"; fi\n"
                      f"echo $$ >> {tmp_path}/pids\n{body}\n")
    script.chmod(0o755)
    return {"PATH": f"{folder}:{os.environ['PATH']}"}


def marker(tmp_path):
    return f"stand-in-{os.getpid()}-{tmp_path.name}"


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


def inverter_job(points=None, rule_name="nominal"):
    library = config.Library()
    corner = {corner.name: corner for corner in config.read_corners(library.corners_file)}["tt_0p70"]
    netlist = kit.read_cell(CELL)
    arc = cells.arcs_of(cells.Function("!A"))[0]
    rule = library.rule(rule_name)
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
    # five transients (calibration and four points) of 900 committed points, at 0.01 us a point, times ten
    assert ("nldm/tt_0p70/INVx2_ASAP7_75t_R/A: watchdog fired after 0.00045 s (4500 expected accepted points "
            "at 0.01 us per point of INVx2, margin 10); the job failed") in result.stderr
    assert time.monotonic() - started < 60
    assert not libraries(project)
    # the limit is short enough to end the stand-in before it has written its id, so it is found by name
    assert not alive(marker(tmp_path))


def test_fine_step_job_finishes_inside_its_watchdog(tmp_path):
    watchdog = jobs.Watchdog()
    normal, fine = inverter_job(rule_name="fixed"), inverter_job(points=1500 * 20, rule_name="fixed")
    assert watchdog.limit(fine) == pytest.approx(20 * watchdog.limit(normal))
    _, stored = jobs.run_job(fine, tmp_path, watchdog=watchdog)
    print(f"fine-step job: {stored['elapsed_s']:.1f} s against a limit of {watchdog.limit(fine):.1f} s")
    assert stored["elapsed_s"] < watchdog.limit(fine)


def test_kind_without_committed_cost_fails():
    job = inverter_job()
    job.kind = "DFFHQNx1"
    with pytest.raises(jobs.JobError, match="no committed cost per point for cell kind DFFHQNx1"):
        jobs.Watchdog().limit(job)


def started_run(project, tmp_path):
    """A run whose first job waits in a stand-in ngspice, with one job queued behind it."""
    environment = stand_in(tmp_path, f"exec -a {marker(tmp_path)} sleep 600")
    process = bench(project, "run", "--cells", CELL, "--corners", "tt_0p70", "ss_0p50", "--workers", "1",
                    env=environment, wait=False)
    pids = tmp_path / "pids"
    deadline = time.monotonic() + 60
    while not (pids.exists() and pids.read_text().strip()) and time.monotonic() < deadline:
        time.sleep(0.1)
    assert pids.exists(), "the stand-in never started"
    return process


def interrupted_run(project, tmp_path, number):
    process = started_run(project, tmp_path)
    pids = tmp_path / "pids"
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
    marker = path.parent / f"{path.name}.stale"
    assert "ended before rewriting it" in marker.read_text()
    assert bench(project, *RUN).returncode == 0
    assert not marker.exists()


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


# second round: model cards and ngspice messages
def fake_kit(tmp_path, edit=None, osdi=None, folder="pdk"):
    """A kit whose netlists are the real ones, with an edited copy of the TT model file or another OSDI file."""
    root = tmp_path / folder
    fake = root / "asap7"
    (fake / "models" / "ngspice").mkdir(parents=True)
    (fake / "models" / "osdi").mkdir(parents=True)
    real = kit.kit_root()
    (fake / "netlist").symlink_to(real / "netlist")
    text = (real / "models" / "ngspice" / "7nm_TT.pm").read_text()
    (fake / "models" / "ngspice" / "7nm_TT.pm").write_text(edit(text) if edit else text)
    target = fake / "models" / "osdi" / "bsimcmg.osdi"
    if osdi is None:
        shutil.copy(real / "models" / "osdi" / "bsimcmg.osdi", target)
    else:
        target.write_bytes(osdi)
    return root


def in_card(card, old, new):
    """An edit of the first `old` inside one card of a model file."""
    def edit(text):
        start = text.index(f".model {card} ")
        end = text.find(".model", start + 1)
        end = len(text) if end < 0 else end
        body = text[start:end]
        assert old in body
        return text[:start] + body.replace(old, new, 1) + text[end:]
    return edit


def one_line_failure(result, *parts):
    assert result.returncode == 1
    assert result.stderr.strip().splitlines() == [result.stderr.strip()]
    for part in parts:
        assert part in result.stderr
    no_traceback(result.stderr)


def test_misspelled_parameter_stops_the_run(project, tmp_path):
    root = fake_kit(tmp_path, in_card("nmos_rvt", "u0      = 0.0252", "uo      = 0.0252"))
    result = bench(project, *RUN, env={"PDK_ROOT": str(root)})
    one_line_failure(result, "before any job", "7nm_TT.pm", "card nmos_rvt lacks 1 parameters", "(u0) and sets uo")
    assert not (project / "build" / "runs").exists() and not libraries(project)


def test_parameter_misspelled_in_every_card_is_named_by_ngspice(project, tmp_path):
    # every card alike passes the comparison of cards, so ngspice's own warning must stop the run
    root = fake_kit(tmp_path, lambda text: re.sub(r"\bu0(\s*=)", r"uo\1", text))
    result = bench(project, *RUN, env={"PDK_ROOT": str(root)})
    one_line_failure(result, "before any job", "7nm_TT.pm", "card nmos_rvt", "ignored the parameter uo")
    assert not (project / "build" / "runs").exists() and not libraries(project)


def test_cut_continuation_line_stops_the_run(project, tmp_path):
    def cut(text):
        start = text.index(".model pmos_rvt ")
        line = next(line for line in text[start:].splitlines() if line.startswith("+etaqm"))
        return text[:start] + text[start:].replace(line, "+", 1)
    result = bench(project, *RUN, env={"PDK_ROOT": str(fake_kit(tmp_path, cut))})
    one_line_failure(result, "before any job", "card pmos_rvt lacks 4 parameters", "etaqm")


def test_job_fails_on_an_ignored_parameter_outside_the_list():
    known = ({"version": "why"}, [])
    stderr = ("Warning: Model issue on line 99 :\n  .model nmos_rvt bsimcmg_va type=1 version=107 ...\n"
              "unrecognized parameter (version) - ignored\nunrecognized parameter (uo) - ignored\n")
    with pytest.raises(spice.MessageError, match=r"7nm_TT.pm, card nmos_rvt \(line 99\): .* parameter uo"):
        spice.check_messages(stderr, "7nm_TT.pm", known)
    spice.check_messages(stderr.replace("(uo)", "(version)"), "7nm_TT.pm", known)


def test_unknown_message_class_fails_the_job():
    line = "Warning: vin: no DC value, transient time 0 value used"
    with pytest.raises(spice.MessageError, match=f"unknown message: '{line}'"):
        spice.check_messages(f"Note: Starting dynamic gmin stepping\n{line}\n")
    spice.check_messages("Warning: singular matrix:  check node x3.n_m3_g\n")
    spice.check_messages("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")


def test_garbled_message_list_fails(tmp_path):
    path = tmp_path / "ngspice.toml"
    path.write_text("[ignored_parameters]\nversion = 'why'\n[[message]]\npattern = '(unclosed'\nreason = 'x'\n")
    with pytest.raises(spice.SpiceError, match="cannot read the known ngspice messages"):
        spice.known_messages(path)
    path.write_text("[[message]]\npattern = 'x'\nreason = 'x'\n")
    with pytest.raises(spice.SpiceError, match="cannot read the known ngspice messages"):
        spice.known_messages(path)


def test_every_committed_parameter_is_one_the_kit_sets():
    ignored, patterns = spice.known_messages()
    cards = kit.scan_model(kit.model_path("tt"))
    assert sorted(ignored) == ["capmod", "coremod", "nseg", "version"]
    assert all(set(ignored) <= set(parameters) for parameters in cards.values())
    assert all(reason for _, reason in patterns)


# second round: a full disk
class FullDisk:
    """A file that takes `room` bytes and then fails as a full disk does."""

    def __init__(self, handle, room):
        self.handle, self.room = handle, room

    def write(self, text):
        if len(text) > self.room:
            self.handle.write(text[:self.room])
            self.room = 0
            raise OSError(28, "No space left on device")
        self.room -= len(text)
        return self.handle.write(text)

    def __getattr__(self, name):
        return getattr(self.handle, name)

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.handle.close()


def test_full_disk_keeps_the_old_liberty_and_names_it(monkeypatch, capsys, tmp_path):
    path = tmp_path / "lib" / "epoch_asap7_R_tt_0p70.lib"
    files.write_text(path, "library (good) {}\n" * 1000)
    before = path.read_bytes()
    real_open = open
    monkeypatch.setattr(files, "open", lambda *args, **kwargs: FullDisk(real_open(*args, **kwargs), 8192),
                        raising=False)
    monkeypatch.setattr(cli, "run", lambda args: files.write_text(path, "library (new) {}\n" * 2000))
    monkeypatch.setattr(cli, "BUILD", tmp_path / "build")
    assert cli.main(RUN) == 1
    assert capsys.readouterr().err == f"epoch-sentry: cannot use {path}: No space left on device\n"
    assert path.read_bytes() == before
    assert [item.name for item in path.parent.iterdir()] == [path.name]


def test_interrupted_write_leaves_no_part_file(tmp_path):
    path = tmp_path / "report.csv"
    with pytest.raises(KeyboardInterrupt):
        with files.replacing(path) as handle:
            handle.write("half")
            raise KeyboardInterrupt
    assert list(tmp_path.iterdir()) == []


def test_file_size_limit_keeps_the_old_liberty(project):
    # a file size limit cuts writes as a full disk does, and needs no privileges
    assert bench(project, *RUN).returncode == 0
    [(path, before)] = libraries(project).items()

    def limit():
        signal.signal(signal.SIGXFSZ, signal.SIG_IGN)
        resource.setrlimit(resource.RLIMIT_FSIZE, (len(before) // 2, len(before) // 2))

    environment = {**os.environ, "PYTHONPATH": str(project)}
    result = subprocess.run([sys.executable, "-m", "epoch_sentry", *RUN], cwd=project, env=environment,
                            capture_output=True, text=True, timeout=300, preexec_fn=limit)
    print(f"exit {result.returncode}\n{result.stdout[-600:]}{result.stderr[-600:]}")
    assert result.returncode == 1
    assert f"cannot use {path}: File too large" in result.stderr
    assert "reused" in result.stdout
    assert path.read_bytes() == before
    # no part-written file is left, only the mark of the stale Liberty
    assert sorted(item.name for item in path.parent.iterdir()) == [path.name, f"{path.name}.stale"]


# second round: conflicting or unread input
@pytest.mark.parametrize("args, words", [
    (["run", "--sample", "--cells", CELL], "--sample and --cells conflict"),
    (["mc", "--sample", "--cells", CELL], "--sample and --cells conflict"),
    (["ring", "--sample", "--cell", "AOI21xp5_ASAP7_75t_SL", "--corner", "tt_0p70"], "--sample and --cell conflict"),
    (["ring", "--sample", "--corner", "tt_0p70"], "--sample and --corner conflict"),
    (["run", "--cells", CELL, CELL, "--corners", "tt_0p70"], f"--cells names {CELL} more than once"),
    (["run", "--cells", CELL, "--corners", "tt_0p70", "tt_0p70"], "--corners names tt_0p70 more than once"),
])
def test_conflicting_options_stop_before_anything(project, args, words):
    result = bench(project, *args)
    assert result.returncode == 2
    assert result.stderr.strip() == f"epoch-sentry: {words}" or words in result.stderr.strip().splitlines()[-1]
    assert len(result.stderr.strip().splitlines()) == 1
    no_traceback(result.stderr)
    assert not (project / "build").exists()


def test_limits_file_of_another_kit_is_refused(project):
    limits = project / "signoff" / "phase1.limits.toml"
    limits.write_text(limits.read_text().replace('kit = "asap7"', 'kit = "nokit"'))
    result = bench(project, *RUN)
    one_line_failure(result, "phase1.limits.toml: kit = 'nokit', but the bench runs only 'asap7'")
    assert not (project / "build" / "runs").exists()


def test_limits_file_without_a_kit_is_refused(project):
    limits = project / "signoff" / "phase1.limits.toml"
    limits.write_text(limits.read_text().replace('kit = "asap7"', ''))
    one_line_failure(bench(project, *RUN), "kit = None")


@pytest.mark.parametrize("value", ["1_0", " 2", "+2", "2.0"])
def test_worker_count_with_underscores_or_signs_is_refused(project, value):
    result = bench(project, "run", "--cells", CELL, "--corners", "tt_0p70", "--no-lvf", env={"WORKERS": value})
    one_line_failure(result, f"WORKERS={value} is not a whole number")
    result = bench(project, *RUN[:-1], value)
    assert result.returncode == 2 and "is not a whole number" in result.stderr


# second round: signals
def gone(name, seconds=10):
    deadline = time.monotonic() + seconds
    while alive(name) and time.monotonic() < deadline:
        time.sleep(0.1)
    return not alive(name)


def test_sighup_stops_the_run_like_sigterm(project, tmp_path):
    process = started_run(project, tmp_path)
    process.send_signal(signal.SIGHUP)
    out, err = process.communicate(timeout=60)
    print(f"exit {process.returncode}\n{err}")
    assert process.returncode == 129
    assert err.strip().splitlines() == [err.strip()] and "stopped by SIGHUP" in err
    assert "1 running ngspice processes ended" in err
    assert gone(marker(tmp_path))


def test_killed_run_takes_its_ngspice_along(project, tmp_path):
    process = started_run(project, tmp_path)
    assert alive(marker(tmp_path))
    process.kill()
    process.communicate(timeout=60)
    assert gone(marker(tmp_path)), "ngspice outlived the killed run"


def test_early_sigterm_prints_its_line(project):
    process = bench(project, *RUN, wait=False)
    time.sleep(0.4)
    process.send_signal(signal.SIGTERM)
    out, err = process.communicate(timeout=60)
    print(f"exit {process.returncode}\n{out}{err}")
    assert process.returncode == 143
    assert err.strip().splitlines() == [err.strip()] and "stopped by SIGTERM" in err
    no_traceback(err)


def test_sigint_then_sigterm_counts_one_ngspice(project, tmp_path):
    process = started_run(project, tmp_path)
    process.send_signal(signal.SIGINT)
    process.send_signal(signal.SIGTERM)
    out, err = process.communicate(timeout=60)
    print(f"exit {process.returncode}\n{err}")
    assert process.returncode == 130
    assert "1 running ngspice processes ended" in err
    assert err.strip().splitlines() == [err.strip()]
    assert gone(marker(tmp_path))


def test_process_that_already_ended_is_taken_as_ended():
    running = spice.Running()
    process = subprocess.Popen(["true"])
    running.start(process.pid)
    process.wait()
    assert running.end_all() == []
    assert running.end(process.pid) is False


# second round: causes named
ELF = Path("/usr/lib/x86_64-linux-gnu/libz.so.1")


@pytest.mark.parametrize("content, cause", [
    (b"", "file too short"),
    (b"this is no shared object\n", "file too short"),
    (None, "undefined symbol: OSDI_VERSION_MAJOR"),
])
def test_bad_osdi_file_is_named(project, tmp_path, content, cause):
    root = fake_kit(tmp_path, osdi=ELF.read_bytes() if content is None else content)
    result = bench(project, *RUN, env={"PDK_ROOT": str(root)})
    one_line_failure(result, "before any job", "bsimcmg.osdi", cause)
    assert "empty netlist" not in result.stderr
    assert not (project / "build" / "runs").exists()


def test_renamed_model_card_is_named(project, tmp_path):
    root = fake_kit(tmp_path, lambda text: text.replace(".model nmos_rvt ", ".model nmos_rvx "))
    one_line_failure(bench(project, *RUN, env={"PDK_ROOT": str(root)}), "7nm_TT.pm has no card nmos_rvt")


def test_relative_kit_root_runs(project, tmp_path):
    root = fake_kit(tmp_path)
    result = bench(project, *RUN, env={"PDK_ROOT": os.path.relpath(root, project)})
    assert result.returncode == 0
    assert len(libraries(project)) == 1


def test_kit_under_a_path_with_a_space_runs(project, tmp_path):
    root = fake_kit(tmp_path, folder="kit with space")
    result = bench(project, *RUN, env={"PDK_ROOT": str(root)})
    assert result.returncode == 0
    assert "osdi '" in (project / "build/runs/nldm/tt_0p70/INVx2_ASAP7_75t_R/A/.spiceinit").read_text()


@pytest.mark.parametrize("value, cause", [
    ("1e400", "phig = 1e400 is not a finite number"),
    ("4.372meg", "phig = 4.372meg carries a scale factor"),
    ("-0", "Fatal: PHIG_i = 0.000000e+00 is not positive"),
])
def test_model_values_that_ngspice_rejects_later_are_named(project, tmp_path, value, cause):
    root = fake_kit(tmp_path, in_card("nmos_rvt", "phig    = 4.372 ", f"phig    = {value} "))
    one_line_failure(bench(project, *RUN, env={"PDK_ROOT": str(root)}), "before any job", "7nm_TT.pm", cause)
