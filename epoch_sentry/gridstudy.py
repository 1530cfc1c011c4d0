# Sensitivity grid study
import csv
import math
import sys
from pathlib import Path

from . import bench, files, jobs, nldm, variation
from . import cells as cellfn
from .config import ROOT


class GridStudyError(Exception):
    pass


def thinned(index, step):
    kept = list(index[::step])
    if kept[-1] != index[-1]:
        kept.append(index[-1])
    return kept


def _picked(table, slews_ps, loads_ff, kept_slews, kept_loads):
    rows = [slews_ps.index(slew) for slew in kept_slews]
    columns = [loads_ff.index(load) for load in kept_loads]
    return [[table[i][j] for j in columns] for i in rows]


def regrid_terms(terms_by_device, slews_ps, loads_ff, to_slews_ps, to_loads_ff):
    """Slope and curvature tables of every device interpolated onto the NLDM grid."""
    if (slews_ps, loads_ff) == (to_slews_ps, to_loads_ff):
        return terms_by_device
    return {device: {name: tuple(nldm.regrid(table, slews_ps, loads_ff, to_slews_ps, to_loads_ff) for table in pair)
                     for name, pair in terms.items()}
            for device, terms in terms_by_device.items()}


def compare_terms(terms_by_device, slews_ps, loads_ff, step, bound):
    """Each device's slope and curvature, interpolated from the thinned grid, against its own value at
    every point, as a share of the point's standard deviation from the full grid.

    Returns one row per table: the worst share with its device, term and point, and the largest change
    of the standard deviation itself (interpolated terms against full terms), as a share.
    """
    if not terms_by_device:
        raise GridStudyError("no device terms to study")
    kept_slews, kept_loads = thinned(slews_ps, step), thinned(loads_ff, step)
    full = variation.moment_tables(terms_by_device)
    sparse = {device: {name: tuple(_picked(table, slews_ps, loads_ff, kept_slews, kept_loads) for table in pair)
                       for name, pair in terms.items()}
              for device, terms in terms_by_device.items()}
    rebuilt = regrid_terms(sparse, kept_slews, kept_loads, slews_ps, loads_ff)
    interpolated = variation.moment_tables(rebuilt)

    rows = []
    for name in variation.TIMING:
        worst = None
        for device, terms in terms_by_device.items():
            for index, term in enumerate(("slope", "curvature")):
                own, guess = terms[name][index], rebuilt[device][name][index]
                for i, slew in enumerate(slews_ps):
                    for j, load in enumerate(loads_ff):
                        deviation = full[name]["std_dev"][i][j]
                        for value in (own[i][j], guess[i][j], deviation):
                            if not math.isfinite(value):
                                raise GridStudyError(f"{device} {name} {term}: {value!r} at {slew} ps, {load} fF")
                        share = abs(guess[i][j] - own[i][j]) / deviation
                        if worst is None or share > worst["share"]:
                            worst = {"share": share, "device": device, "term": term, "slew_ps": slew,
                                     "load_ff": load, "value_ps": own[i][j], "interpolated_ps": guess[i][j],
                                     "std_dev_ps": deviation}
        sigma_change = max(abs(interpolated[name]["std_dev"][i][j] / full[name]["std_dev"][i][j] - 1)
                           for i in range(len(slews_ps)) for j in range(len(loads_ff)))
        rows.append({"table": name, **worst, "sigma_change": sigma_change, "passed": worst["share"] <= bound})
    return rows


def study_plans(library, sample):
    """Every sample cell with LVF at both sample corners."""
    selection = bench.sample_selection(library, sample)
    corners = [corner.name for corner in selection["corners"]]
    return bench.plans_of(library, selection["cells"], selection["corners"], selection["cells"], corners)


def run_study(library, sample, workers=None, runs_dir=ROOT / "build" / "runs", report_dir=ROOT / "build" / "report",
              log=sys.stdout):
    settings = library.grid_study
    plans = study_plans(library, sample)
    job_list, followers = bench.build_jobs(library, plans)
    print(f"grid study: {len(plans)} cell corners on the full grid, thinned by {settings['step']}", file=log,
          flush=True)
    results = jobs.run_all(job_list, runs_dir, workers=workers, log=log, followers=followers)

    rows = []
    for plan in plans:
        slews, loads = library.slews_ps(plan.corner), library.loads_ff(plan.cell)
        for arc in cellfn.measured_arcs(plan.arcs):
            terms = bench.device_terms(library, plan, arc, results)
            for row in compare_terms(terms, slews, loads, settings["step"], settings["bound"]):
                rows.append({"cell": plan.cell, "corner": plan.corner.name, "arc": arc.label, **row})
    write_study(Path(report_dir) / "grid_study.csv", rows)
    print_study(rows, settings, log)
    return rows


def write_study(path, rows):
    with files.replacing(path, newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cell", "corner", "arc", "table", "worst_share_of_sigma", "device", "term", "slew_ps",
                         "load_ff", "full_grid_ps", "interpolated_ps", "std_dev_ps", "sigma_change", "passed"])
        for row in rows:
            writer.writerow([row["cell"], row["corner"], row["arc"], row["table"], f"{row['share']:.4f}",
                             row["device"], row["term"], row["slew_ps"], row["load_ff"], f"{row['value_ps']:.4f}",
                             f"{row['interpolated_ps']:.4f}", f"{row['std_dev_ps']:.4f}",
                             f"{row['sigma_change']:.4f}", int(row["passed"])])


def print_study(rows, settings, log):
    if not rows:
        raise GridStudyError("no rows in the grid study")
    print(f"grid study: device terms interpolated from a grid thinned by {settings['step']}, bound "
          f"{settings['bound']:.0%} of sigma",
          file=log)
    print(f"  {'cell and corner':30s} {'tables':>6s} {'misses':>6s} {'worst':>7s} {'sigma change':>12s}", file=log)
    groups = {}
    for row in rows:
        groups.setdefault((row["cell"], row["corner"]), []).append(row)
    for (cell, corner), group in groups.items():
        top = max(group, key=lambda row: row["share"])
        misses = sum(not row["passed"] for row in group)
        change = max(row["sigma_change"] for row in group)
        print(f"  {cell + ' ' + corner:30s} {len(group):6d} {misses:6d} {top['share']:7.1%} {change:12.1%}",
              file=log)
    worst = max(rows, key=lambda row: row["share"])
    print(f"  worst: {worst['cell']} {worst['corner']} {worst['arc']} {worst['table']} {worst['device']} "
          f"{worst['term']} at {worst['slew_ps']} ps {worst['load_ff']} fF: {worst['interpolated_ps']:.3f} ps "
          f"against {worst['value_ps']:.3f} ps, sigma {worst['std_dev_ps']:.3f} ps", file=log, flush=True)
    misses = [row for row in rows if not row["passed"]]
    print(f"grid study {'MISS' if misses else 'PASS'}: {len(misses)} of {len(rows)} tables over the bound",
          file=log, flush=True)
    return misses
