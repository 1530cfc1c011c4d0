# Job list, run folders and the worker pool
import hashlib
import json
import os
import resource
import shutil
import sys
import time
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait
from dataclasses import dataclass, field
from pathlib import Path

from . import kit, spice

CALIBRATION_FIELDS = ["span", "points", "tries", "short"]


class JobError(Exception):
    pass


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

    def folder(self, root):
        return Path(root) / self.key


def job_hash(job, osdi, init_text, version):
    digest = hashlib.sha256()
    for part in (job.deck.encode(), job.netlist.encode(), Path(job.model).read_bytes(),
                 Path(osdi).read_bytes(), init_text.encode(), version.encode(),
                 json.dumps([job.fields, job.calibrated, job.points]).encode()):
        digest.update(hashlib.sha256(part).digest())
    return digest.hexdigest()


def check_complete(key, calibration, results):
    """Every transient, the calibration one too, must have reached its stop time."""
    if calibration is not None and (calibration.get("short", 1) != 0 or "span" not in calibration):
        raise JobError(f"{key}: the calibration transient did not finish")
    incomplete = [index for index, row in results.items() if row.get("short", 1) != 0]
    if incomplete:
        raise JobError(f"{key}: cases {incomplete[:5]} stopped short after every retry")


def run_job(job, root):
    """Run one job in its own folder, or reuse it when its stamp matches every input."""
    folder = job.folder(root)
    osdi = kit.osdi_path()
    init_text = spice.spiceinit_text(osdi)
    stamp = job_hash(job, osdi, init_text, spice.ngspice_identity())
    results_file = folder / "results.json"
    if results_file.is_file() and (folder / "stamp").is_file() and (folder / "stamp").read_text() == stamp:
        stored = json.loads(results_file.read_text())
        stored["reused"] = True
        return job.key, stored

    # fresh folder: nothing of an older run is kept
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(init_text)
    (folder / "cell.sp").write_text(job.netlist)
    (folder / "deck.sp").write_text(job.deck)
    start = time.perf_counter()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    output = spice.run_ngspice(folder)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    elapsed = time.perf_counter() - start
    try:
        results, calibration = spice.parse_output(output, list(range(len(job.cases))), job.fields,
                                                  CALIBRATION_FIELDS if job.calibrated else None)
    except spice.SpiceError as error:
        raise JobError(f"{job.key}: {error} (see {folder}/stdout.log)") from None
    check_complete(job.key, calibration, results)
    stored = {
        "key": job.key,
        "cases": job.cases,
        "results": [results[index] for index in range(len(job.cases))],
        "calibration": calibration,
        "elapsed_s": elapsed,
        "cpu_s": (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime),
        "transients": len(job.cases) + (1 if job.calibrated else 0),
        "points": sum(row["points"] for row in results.values()) + (calibration["points"] if calibration else 0),
    }
    results_file.write_text(json.dumps(stored))
    (folder / "stamp").write_text(stamp)
    stored["reused"] = False
    return job.key, stored


def default_workers():
    value = os.environ.get("WORKERS")
    if value:
        try:
            workers = int(value)
        except ValueError:
            raise JobError(f"WORKERS={value} is not a whole number") from None
        if workers < 1:
            raise JobError("WORKERS must be at least 1")
        return workers
    return os.cpu_count() or 1


def run_all(jobs, root, workers=None, executor=None, log=sys.stdout, followers=None):
    """Run every job, and the jobs that followers(key, stored) makes from each finished one.

    A follower starts only after the job it was made from has finished, so it can
    take its settings from that job's results. Any failure stops the run after the
    others finish.
    """
    workers = workers or default_workers()
    own = executor is None
    executor = executor or ProcessPoolExecutor(max_workers=workers)
    results, failures, running, seen = {}, [], {}, set()
    started = time.perf_counter()

    def submit(batch):
        for job in batch:
            if job.key in seen:
                raise JobError(f"two jobs share one run folder ({job.key})")
            seen.add(job.key)
            running[executor.submit(run_job, job, str(root))] = job

    done = 0
    try:
        submit(jobs)
        while running:
            finished, _ = wait(running, return_when=FIRST_COMPLETED)
            for future in finished:
                job = running.pop(future)
                done += 1
                try:
                    key, stored = future.result()
                    results[key] = stored
                    how = "reused" if stored["reused"] else f"{stored['elapsed_s']:.1f} s"
                    print(f"[{done}/{len(seen)}] {key} ({stored['transients']} transients, {how})",
                          file=log, flush=True)
                    if followers:
                        submit(followers(key, stored))
                except Exception as error:
                    failures.append(f"{job.key}: {error}")
                    print(f"[{done}/{len(seen)}] FAILED {job.key}: {error}", file=log, flush=True)
    finally:
        if own:
            executor.shutdown()
    print(f"{len(seen)} jobs in {time.perf_counter() - started:.0f} s with {workers} workers", file=log, flush=True)
    if failures:
        raise JobError(f"{len(failures)} of {len(seen)} jobs failed:\n  " + "\n  ".join(failures[:20]))
    return results
