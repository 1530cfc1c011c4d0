# Drift of the built sample against altered copies of the baseline
import csv
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BASELINE = ROOT / "baseline" / "figures.csv"
CELL, CORNER = "INVx2_ASAP7_75t_R", "ss_0p50"


def diff(baseline):
    done = subprocess.run([sys.executable, "-m", "epoch_sentry", "diff", "--sample", "--baseline", str(baseline)],
                          cwd=ROOT, capture_output=True, text=True, timeout=600)
    print(done.stdout + done.stderr)
    return done


def altered(tmp_path, figure, factor):
    """A copy of the baseline with one figure of the cell's middle table point scaled by factor."""
    lines = BASELINE.read_text().splitlines(keepends=True)
    start = next(number for number, line in enumerate(lines) if not line.startswith("#"))
    rows = list(csv.reader(lines[start:]))
    header = rows[0]
    for row in rows[1:]:
        record = dict(zip(header, row))
        if record["cell"] == CELL and record["corner"] == CORNER and record["arc"] == "A->Y" and record[figure] \
                and record["slew_ps"] == "160":
            old = float(record[figure])
            row[header.index(figure)] = f"{old * factor:.6g}"
            break
    else:
        raise AssertionError(f"no {figure} of {CELL} {CORNER} at 160 ps in {BASELINE}")
    path = tmp_path / "figures.csv"
    with open(path, "w", newline="") as handle:
        handle.writelines(lines[:start])
        csv.writer(handle, lineterminator="\n").writerows(rows)
    return path, old


def test_committed_baseline_has_the_sample():
    done = diff(BASELINE)
    assert done.returncode == 0
    assert "0 moved, 0 lost, 0 new" in done.stdout


def test_altered_delay_is_named(tmp_path):
    path, old = altered(tmp_path, "cell_rise", 0.95)
    done = diff(path)
    assert done.returncode == 1
    assert "1 moved, 0 lost, 0 new" in done.stdout
    line = next(line for line in done.stdout.splitlines() if "cell_rise" in line and CELL in line)
    assert CORNER in line and "A->Y" in line and "+5.26%" in line, line


def test_altered_sigma_is_named(tmp_path):
    path, old = altered(tmp_path, "mc_std_dev_cell_fall", 1.03)
    done = diff(path)
    assert done.returncode == 1
    assert "1 moved" in done.stdout and "mc_std_dev_cell_fall" in done.stdout


def test_change_inside_the_bound_passes(tmp_path):
    path, old = altered(tmp_path, "cell_rise", 1.004)
    assert abs(old * 0.004) < 0.5
    assert diff(path).returncode == 0
