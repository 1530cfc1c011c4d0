# Job list, run folders and the worker pool
import hashlib
import json
import os
import shutil
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

from . import kit, spice

FIELDS = ["d1", "d2", "s1", "s2", "v_end1", "v_end2", "q_in1", "q_in2", "q_dd1", "q_dd2", "window", "tries", "short"]


class JobError(Exception):
    pass


@dataclass
class Job:
    key: str
    deck: str
    netlist: str
    model: Path
    cases: list
    fields: list = field(default_factory=lambda: list(FIELDS))

    def folder(self, root):
        return Path(root) / self.key


def job_hash(job, osdi, init_text, version):
    digest = hashlib.sha256()
    for part in (job.deck.encode(), job.netlist.encode(), Path(job.model).read_bytes(),
                 Path(osdi).read_bytes(), init_text.encode(), version.encode(),
                 json.dumps(job.fields).encode()):
        digest.update(hashlib.sha256(part).digest())
    return digest.hexdigest()


def check_complete(key, calibration, results):
    """Every transient, the calibration one too, must have reached its stop time."""
    if calibration.get("short", 1) != 0 or "span" not in calibration:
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
    output = spice.run_ngspice(folder)
    elapsed = time.perf_counter() - start
    try:
        results, calibration = spice.parse_output(output, list(range(len(job.cases))), job.fields)
    except spice.SpiceError as error:
        raise JobError(f"{job.key}: {error} (see {folder}/stdout.log)") from None
    check_complete(job.key, calibration, results)
    stored = {
        "key": job.key,
        "cases": job.cases,
        "results": [results[index] for index in range(len(job.cases))],
        "calibration": calibration,
        "elapsed_s": elapsed,
        "transients": len(job.cases) + 1,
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


def run_all(jobs, root, workers=None, executor=None, log=sys.stdout):
    """Run every job; any failure stops the run after the others finish."""
    keys = [job.key for job in jobs]
    if len(set(keys)) != len(keys):
        raise JobError("two jobs share one run folder")
    workers = workers or default_workers()
    own = executor is None
    executor = executor or ProcessPoolExecutor(max_workers=workers)
    results, failures = {}, []
    started = time.perf_counter()
    try:
        futures = {executor.submit(run_job, job, str(root)): job for job in jobs}
        for done, future in enumerate(as_completed(futures), 1):
            job = futures[future]
            try:
                key, stored = future.result()
            except Exception as error:
                failures.append(f"{job.key}: {error}")
                print(f"[{done}/{len(jobs)}] FAILED {job.key}: {error}", file=log, flush=True)
                continue
            results[key] = stored
            how = "reused" if stored["reused"] else f"{stored['elapsed_s']:.1f} s"
            print(f"[{done}/{len(jobs)}] {key} ({stored['transients']} transients, {how})", file=log, flush=True)
    finally:
        if own:
            executor.shutdown()
    print(f"{len(jobs)} jobs in {time.perf_counter() - started:.0f} s with {workers} workers", file=log, flush=True)
    if failures:
        raise JobError(f"{len(failures)} of {len(jobs)} jobs failed:\n  " + "\n  ".join(failures[:20]))
    return results
