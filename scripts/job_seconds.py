# Job-seconds of a build by kind of job
import argparse
import json
import sys
from collections import defaultdict
from pathlib import Path


def kind_of(key):
    """nominal, finer, lvf, mc, steps or ring, from the run folder of a job."""
    parts = key.split("/")
    if parts[0] == "nldm":
        return "finer" if parts[-1] == "finer" else "nominal"
    return parts[0]


def totals(runs):
    """Jobs, transients, accepted points and seconds per kind of job under a runs folder."""
    found = defaultdict(lambda: [0, 0, 0, 0.0])
    for path in sorted(Path(runs).rglob("results.json")):
        try:
            stored = json.loads(path.read_text())
            key = path.parent.relative_to(runs).as_posix()
            entry = found[kind_of(key)]
            entry[0] += 1
            entry[1] += int(stored["transients"])
            entry[2] += int(stored["points"])
            entry[3] += float(stored["elapsed_s"])
        except (OSError, ValueError, KeyError, TypeError) as error:
            raise SystemExit(f"job_seconds: {path}: {error}")
    if not found:
        raise SystemExit(f"job_seconds: no finished job under {runs}")
    return found


def main():
    parser = argparse.ArgumentParser(description="job-seconds of a build's runs by kind of job")
    parser.add_argument("runs", help="a runs folder, such as build/runs")
    args = parser.parse_args()
    print("| jobs | kind | transients | accepted points per transient | job-seconds | seconds per transient |")
    print("|---|---|---|---|---|---|")
    for kind, (jobs, transients, points, seconds) in sorted(totals(args.runs).items()):
        print(f"| {jobs} | {kind} | {transients} | {points / transients:.0f} | {seconds:.0f} | "
              f"{seconds / transients:.3f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
