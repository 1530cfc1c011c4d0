# Job list, run folders and the worker pool
import contextlib
import fcntl
import hashlib
import json
import os
import re
import shutil
import signal
import sys
import threading
import time
import tomllib
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

from . import files, kit, spice, stops

CALIBRATION_FIELDS = ["span", "points", "tries", "short"]
COSTS = Path(__file__).resolve().parent.parent / "config" / "costs.toml"


class JobError(Exception):
    pass


class Interrupted(JobError):
    def __init__(self, message, signum):
        super().__init__(message)
        self.signum = signum


@dataclass
class Job:
    key: str
    deck: str
    netlist: str
    model: Path
    cases: list
    fields: list
    calibrated: bool
    points: int
    kind: str
    marker_corners: int = 0
    calibration_fields: list = None
    calibration_points: int = 0

    def folder(self, root):
        return Path(root) / self.key

    @property
    def transients(self):
        return len(self.cases) + (1 if self.calibrated else 0)

    @property
    def expected_calibration_points(self):
        return self.calibration_points or self.points


class Watchdog:
    """Time limit of a job from its expected accepted points and a committed cost per point of its cell kind."""

    def __init__(self, path=COSTS):
        try:
            data = tomllib.loads(Path(path).read_text())
            self.margin = float(data["margin"])
            self.per_corner = float(data["points_per_marker_corner"])
            self.costs = {kind: float(value) for kind, value in data["microseconds_per_point"].items()}
        except (OSError, KeyError, TypeError, ValueError, tomllib.TOMLDecodeError) as error:
            raise JobError(f"{path}: cannot read the committed costs ({error})") from None

    def expected_points(self, job):
        cases = sum(job.points * case.get("step_divisor", 1) + self.per_corner * job.marker_corners
                    for case in job.cases)
        return cases + (job.expected_calibration_points if job.calibrated else 0)

    def limit(self, job):
        if job.kind not in self.costs:
            raise JobError(f"{job.key}: no committed cost per point for cell kind {job.kind}, so the job has "
                           f"no watchdog limit")
        return self.margin * self.expected_points(job) * self.costs[job.kind] * 1e-6


def job_hash(job, osdi, init_text, version):
    digest = hashlib.sha256()
    for part in (job.deck.encode(), job.netlist.encode(), Path(job.model).read_bytes(),
                 Path(osdi).read_bytes(), init_text.encode(), version.encode(),
                 json.dumps([job.fields, job.calibrated, job.points, job.calibration_fields]).encode()):
        digest.update(hashlib.sha256(part).digest())
    return digest.hexdigest()


def check_complete(key, calibration, results):
    """Every transient, the calibration one too, must have reached its stop time."""
    if calibration is not None and (calibration.get("short", 1) != 0 or "span" not in calibration):
        raise JobError(f"{key}: the calibration transient did not finish")
    incomplete = [index for index, row in results.items() if row.get("short", 1) != 0]
    if incomplete:
        raise JobError(f"{key}: cases {incomplete[:5]} stopped short after every retry")


def _digest(path):
    return hashlib.sha256(path.read_bytes()).hexdigest()


def reusable(folder, stamp):
    """Stored results of a finished run with this stamp, or None and the reason to run again."""
    results_file, stamp_file = folder / "results.json", folder / "stamp"
    if not stamp_file.is_file():
        return None, None
    lines = stamp_file.read_text(errors="replace").split()
    if not lines or lines[0] != stamp:
        return None, None
    if len(lines) != 2 or not results_file.is_file() or _digest(results_file) != lines[1]:
        return None, "its stored results were changed or cut after the run"
    try:
        return json.loads(results_file.read_text()), None
    except (ValueError, UnicodeDecodeError):
        return None, "its stored results cannot be read"


def run_job(job, root, watchdog=None, running=None):
    """Run one job in its own folder, or reuse it when its stamp matches every input and its results."""
    folder = job.folder(root)
    osdi = kit.osdi_path()
    init_text = spice.spiceinit_text(osdi)
    stamp = job_hash(job, osdi, init_text, spice.ngspice_identity())
    stored, reason = reusable(folder, stamp)
    if stored is not None:
        stored["reused"] = True
        return job.key, stored
    limit = watchdog.limit(job) if watchdog else None
    if running is not None and running.stopping:
        raise JobError(f"{job.key}: not started, the run was interrupted")

    # fresh folder: nothing of an older run is kept
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(init_text)
    (folder / "cell.sp").write_text(job.netlist)
    (folder / "deck.sp").write_text(job.deck)
    start = time.perf_counter()
    try:
        output, cpu = spice.run_ngspice(folder, limit_s=limit, running=running)
    except spice.WatchdogError:
        raise JobError(f"{job.key}: watchdog fired after {limit:.3g} s ({watchdog.expected_points(job):.0f} "
                       f"expected accepted points at {watchdog.costs[job.kind]:g} us per point of "
                       f"{job.kind}, margin {watchdog.margin:g}); the job failed") from None
    except spice.Interrupted:
        raise JobError(f"{job.key}: ended by an interrupt") from None
    except spice.SpiceError as error:
        raise JobError(f"{job.key}: {error}") from None
    elapsed = time.perf_counter() - start
    try:
        spice.check_messages((folder / "stderr.log").read_text(errors="replace"), job.model)
    except spice.SpiceError as error:
        raise JobError(f"{job.key}: {error} (see {folder}/stderr.log)") from None
    try:
        results, calibration = spice.parse_output(output, list(range(len(job.cases))), job.fields,
                                                  (job.calibration_fields or CALIBRATION_FIELDS)
                                                  if job.calibrated else None)
    except spice.SpiceError as error:
        raise JobError(f"{job.key}: {error} (see {folder}/stdout.log)") from None
    check_complete(job.key, calibration, results)
    stored = {
        "key": job.key,
        "cases": job.cases,
        "results": [results[index] for index in range(len(job.cases))],
        "calibration": calibration,
        "elapsed_s": elapsed,
        "cpu_s": cpu,
        "transients": job.transients,
        "points": int(sum(row["points"] for row in results.values()) + (calibration["points"] if calibration else 0)),
    }
    files.write_text(folder / "results.json", json.dumps(stored))
    files.write_text(folder / "stamp", f"{stamp}\n{_digest(folder / 'results.json')}\n")
    stored["reused"] = False
    stored["rerun_reason"] = reason
    return job.key, stored


def check_workers(workers):
    if isinstance(workers, bool) or not isinstance(workers, int) or workers < 1:
        raise JobError(f"the number of workers must be a whole number of at least 1, not {workers!r}")
    return workers


def whole_number(text):
    """Digits only: Python's int() also takes '1_0' as 10, ' 4 ' and '+4'."""
    if not re.fullmatch(r"[0-9]+", text):
        raise ValueError(f"'{text}' is not a whole number")
    return int(text)


def default_workers():
    value = os.environ.get("WORKERS")
    if value:
        try:
            workers = whole_number(value)
        except ValueError:
            raise JobError(f"WORKERS={value} is not a whole number") from None
        if workers < 1:
            raise JobError("WORKERS must be at least 1")
        return workers
    return os.cpu_count() or 1


@contextlib.contextmanager
def build_lock(folder):
    """Hold build/.lock for one run; a second run into the same folder stops at once."""
    folder = Path(folder)
    try:
        folder.mkdir(parents=True, exist_ok=True)
        handle = open(folder / ".lock", "a+")
    except OSError as error:
        raise JobError(f"cannot open the lock file in {folder}: {error.strerror}") from None
    try:
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            handle.seek(0)
            holder = handle.read().strip() or "another process"
            raise JobError(f"{folder} is in use by another epoch-sentry run ({holder}); wait for it to end") from None
        handle.seek(0)
        handle.truncate()
        handle.write(f"pid {os.getpid()}\n")
        handle.flush()
        yield
    finally:
        handle.close()


@contextlib.contextmanager
def interrupts(on_signal):
    """Route SIGINT, SIGTERM and SIGHUP to on_signal while a run lasts, where this thread may take signals."""
    if threading.current_thread() is not threading.main_thread():
        yield
        return
    previous = {number: signal.signal(number, on_signal) for number in stops.SIGNALS}
    try:
        yield
    finally:
        for number, handler in previous.items():
            signal.signal(number, handler)


def run_all(jobs, root, workers=None, executor=None, log=sys.stdout, followers=None, watchdog=None):
    """Run every job, and the jobs that followers(key, stored) makes from each finished one.

    A follower starts only after the job it was made from has finished, so it can
    take its settings from that job's results. Each worker thread drives one
    ngspice process. Any failure stops the run after the others finish. SIGINT
    and SIGTERM cancel the queued jobs and end the running ngspice processes,
    and the finished jobs are kept for the next run.
    """
    workers = check_workers(workers) if workers is not None else default_workers()
    watchdog = watchdog or Watchdog()
    own = executor is None
    executor = executor or ThreadPoolExecutor(max_workers=workers)
    running = spice.Running()
    results, failures, pending, seen = {}, [], {}, set()
    received, stopped = [], {"cancelled": 0, "ended": 0}
    started = time.perf_counter()

    def on_signal(number, frame):
        # queued jobs first, so that a worker freed by the ended runs starts nothing new
        received.append(number)
        stopped["cancelled"] += sum(future.cancel() for future in list(pending))
        stopped["ended"] += len(running.end_all())

    def submit(batch):
        for job in batch:
            if job.key in seen:
                raise JobError(f"two jobs share one run folder ({job.key})")
            seen.add(job.key)
            pending[executor.submit(run_job, job, str(root), watchdog, running)] = job

    done = 0
    try:
        with interrupts(on_signal):
            submit(jobs)
            while pending and not received:
                finished, _ = wait(pending, timeout=0.2, return_when=FIRST_COMPLETED)
                for future in finished:
                    if received:
                        break
                    job = pending.pop(future)
                    done += 1
                    try:
                        key, stored = future.result()
                    except Exception as error:
                        if received:
                            break
                        text = str(error) if str(error).startswith(job.key) else f"{job.key}: {error}"
                        failures.append(text)
                        print(f"[{done}/{len(seen)}] FAILED {text}", file=log, flush=True)
                        continue
                    results[key] = stored
                    how = "reused" if stored["reused"] else f"{stored['elapsed_s']:.1f} s"
                    if stored.get("rerun_reason"):
                        how += f", run again because {stored['rerun_reason']}"
                    print(f"[{done}/{len(seen)}] {key} ({stored['transients']} transients, {how})",
                          file=log, flush=True)
                    if followers and not received:
                        try:
                            submit(followers(key, stored))
                        except Exception as error:
                            failures.append(f"{key}: its following jobs: {error}")
                            print(f"[{done}/{len(seen)}] FAILED following jobs of {key}: {error}",
                                  file=log, flush=True)
            if received:
                wait(pending)
    finally:
        if own:
            executor.shutdown(wait=True, cancel_futures=True)
    if received:
        kept = len(results) + sum(1 for future in pending if not future.cancelled() and not future.exception())
        name = signal.Signals(received[0]).name
        raise Interrupted(f"stopped by {name}: {kept} finished jobs kept for the next run, "
                          f"{stopped['cancelled']} queued jobs cancelled, {stopped['ended']} running ngspice "
                          f"processes ended", received[0])
    print(f"{len(seen)} jobs in {time.perf_counter() - started:.0f} s with {workers} workers", file=log, flush=True)
    if failures:
        raise JobError(f"{len(failures)} of {len(seen)} jobs failed:\n  " + "\n  ".join(failures[:20]))
    return results
