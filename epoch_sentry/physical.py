# Physical check of the nominal tables
import csv
import math
import sys
from dataclasses import dataclass

from . import cells as cellfn
from . import decks, files, jobs, nldm, steps

COLUMNS = ["cell", "corner", "arc", "table", "slew_ps", "light_load_ff", "heavy_load_ff", "first_light_ps",
           "first_heavy_ps", "first_fall_ps", "bound_ps", "finer_light_ps", "finer_heavy_ps", "finer_fall_ps",
           "finer_bound_ps", "status"]


class PhysicalError(Exception):
    pass


@dataclass
class Fall:
    """A value at the next load below the value at the lighter load, by more than the step check's bound."""
    cell: str
    corner: str
    arc: str
    table: str
    slew_ps: float
    light_ff: float
    heavy_ff: float
    first_light_ps: float
    first_heavy_ps: float
    bound_ps: float
    finer_light_ps: float = math.nan
    finer_heavy_ps: float = math.nan
    finer_bound_ps: float = math.nan
    confirmed: bool = False

    @property
    def name(self):
        return f"{self.cell} {self.corner} {self.arc} {self.table} at slew {self.slew_ps:g} ps"


def _finite(where, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise PhysicalError(f"{where}: the value {value!r} is not a finite number")


def falls(table, slews_ps, loads_ff, bound_pct, floor_ps, where="table"):
    """(slew index, load index) of every point whose value at the next load is lower by more than the step
    check's bound, taken of the value at the lighter load."""
    if not isinstance(table, (list, tuple)) or len(table) != len(slews_ps):
        size = len(table) if isinstance(table, (list, tuple)) else type(table).__name__
        raise PhysicalError(f"{where}: {size} rows for a slew index of {len(slews_ps)}")
    if len(loads_ff) < 2 or any(not heavy > light for light, heavy in zip(loads_ff, loads_ff[1:])):
        raise PhysicalError(f"{where}: the load index {list(loads_ff)} does not rise over two loads or more")
    for i, row in enumerate(table):
        if not isinstance(row, (list, tuple)) or len(row) != len(loads_ff):
            size = len(row) if isinstance(row, (list, tuple)) else type(row).__name__
            raise PhysicalError(f"{where}: the row of slew {slews_ps[i]} ps has {size} values for a load index "
                                f"of {len(loads_ff)}")
        for j, value in enumerate(row):
            _finite(f"{where} at slew {slews_ps[i]} ps, load {loads_ff[j]} fF", value)
    return [(i, j) for i, row in enumerate(table) for j in range(len(row) - 1)
            if row[j] - row[j + 1] > steps.allowed_ps(row[j], bound_pct, floor_ps)]


def _grid_index(key, stored, slews_ps, loads_ff):
    """Each grid point's index in a nominal job's cases, which must run the grid in table order."""
    points = [(slew, load) for slew in slews_ps for load in loads_ff]
    cases = [(case["slew_ps"], case["load_ff"]) for case in stored["cases"]]
    if cases != points:
        raise PhysicalError(f"{key}: the cases do not run the {len(slews_ps)} by {len(loads_ff)} grid in table "
                            f"order, so its tables cannot be read by load")
    return {point: index for index, point in enumerate(points)}


def find(library, plans, results):
    """Every fall of every nominal table of the plans' measured arcs, and the points to run again per job."""
    settings = library.step_check
    fraction = library.transient["settle_fraction"]
    found, reruns, tables = [], [], 0
    for plan in plans:
        slews, loads = library.slews_ps(plan.corner), library.loads_ff(plan.cell)
        for arc in cellfn.measured_arcs(plan.arcs):
            key = plan.nominal.get(arc.label)
            if key is None or key not in results:
                raise PhysicalError(f"{plan.cell} {plan.corner.name} {arc.label}: no nominal results to check")
            stored = results[key]
            index = _grid_index(key, stored, slews, loads)
            measured = nldm.nominal_tables(key, stored, arc.sense, plan.corner.vdd, slews, loads, fraction)
            points = set()
            for name in nldm.TABLES:
                tables += 1
                table = measured[name]
                where = f"{plan.cell} {plan.corner.name} {arc.label} {name}"
                for i, j in falls(table, slews, loads, settings["bound_pct"], settings["floor_ps"], where):
                    found.append(Fall(plan.cell, plan.corner.name, arc.label, name, slews[i], loads[j],
                                      loads[j + 1], table[i][j], table[i][j + 1],
                                      _allowed(table[i][j], settings)))
                    points |= {(slews[i], loads[j]), (slews[i], loads[j + 1])}
            if points:
                # the reverse of the first run's order: an error tied to a case's place in the session is
                # then not repeated by the finer run
                ordered = sorted(points, key=lambda point: index[point], reverse=True)
                reruns.append((plan, arc, key, ordered))
    return found, reruns, tables


def _allowed(reference_ps, settings):
    return steps.allowed_ps(reference_ps, settings["bound_pct"], settings["floor_ps"])


def finer_jobs(library, reruns, results):
    """One job per nominal job with falls: its points at the step check's finer step, with the stop times of
    the nominal run."""
    rule = steps.finer(library.rule("nominal"), library.step_check["refine"])
    made = []
    for plan, arc, key, points in reruns:
        made.append(decks.arc_job(f"{key}/finer", plan.netlist, arc, plan.output, plan.corner,
                                  library.slews_ps(plan.corner), library.loads_ff(plan.cell),
                                  steps.fixed_cases(results[key], points), rule))
    return made


def compare(library, found, reruns, results, fine):
    """Every delay and slew of every rerun point against the finer run. Fills the finer values of each fall
    and marks it confirmed where both its points agree; returns a line for each value that disagrees."""
    settings = library.step_check
    fraction = library.transient["settle_fraction"]
    items, places, fine_values = [], [], {}
    for plan, arc, key, points in reruns:
        finer_key = f"{key}/finer"
        if finer_key not in fine:
            raise PhysicalError(f"{finer_key}: no results of the finer run")
        stored = fine[finer_key]
        cases = [(case["slew_ps"], case["load_ff"]) for case in stored["cases"]]
        if cases != points or len(stored["results"]) != len(points):
            raise PhysicalError(f"{finer_key}: runs {cases} with {len(stored['results'])} results, not the points "
                                f"{points}")
        first_rows = nldm.figures(key, results[key], arc.sense, plan.corner.vdd, fraction)
        index = _grid_index(key, results[key], library.slews_ps(plan.corner), library.loads_ff(plan.cell))
        fine_rows = nldm.figures(finer_key, stored, arc.sense, plan.corner.vdd, fraction)
        for point, fine_row in zip(points, fine_rows):
            for name in nldm.TABLES:
                place = (plan.cell, plan.corner.name, arc.label, name, point)
                label = f"{plan.cell} {plan.corner.name} {arc.label} {name} {point[0]:g} ps {point[1]:g} fF"
                fine_values[place] = fine_row[name]
                places.append(place)
                items.append((label, first_rows[index[point]][name], fine_row[name]))
    rows, _ = steps.compare(items, settings["bound_pct"], settings["floor_ps"])
    verdicts = dict(zip(places, rows))

    misses, explained = [], set()
    for fall in found:
        light = (fall.cell, fall.corner, fall.arc, fall.table, (fall.slew_ps, fall.light_ff))
        heavy = (fall.cell, fall.corner, fall.arc, fall.table, (fall.slew_ps, fall.heavy_ff))
        fall.finer_light_ps, fall.finer_heavy_ps = fine_values[light], fine_values[heavy]
        fall.finer_bound_ps = _allowed(fall.finer_light_ps, settings)
        fall.confirmed = verdicts[light]["passed"] and verdicts[heavy]["passed"]
        if not fall.confirmed:
            explained |= {light, heavy}
            misses.append(f"{fall.name} falls from {fall.first_light_ps:.3f} ps at {fall.light_ff:g} fF to "
                          f"{fall.first_heavy_ps:.3f} ps at {fall.heavy_ff:g} fF in the first run, and the finer "
                          f"run gives {fall.finer_light_ps:.3f} ps and {fall.finer_heavy_ps:.3f} ps")
    for place, row in verdicts.items():
        if not row["passed"] and place not in explained:
            cell, corner, arc, name, (slew, load) = place
            misses.append(f"{cell} {corner} {arc} {name} at slew {slew:g} ps, load {load:g} fF (a point run "
                          f"again for a fall): {row['value_ps']:.3f} ps in the first run, {row['fine_ps']:.3f} ps "
                          f"in the finer run")
    return misses


def write_report(path, found):
    with files.replacing(path, newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for fall in found:
            writer.writerow([fall.cell, fall.corner, fall.arc, fall.table, f"{fall.slew_ps:g}", f"{fall.light_ff:g}",
                             f"{fall.heavy_ff:g}", f"{fall.first_light_ps:.4f}", f"{fall.first_heavy_ps:.4f}",
                             f"{fall.first_light_ps - fall.first_heavy_ps:.4f}", f"{fall.bound_ps:.4f}",
                             f"{fall.finer_light_ps:.4f}", f"{fall.finer_heavy_ps:.4f}",
                             f"{fall.finer_light_ps - fall.finer_heavy_ps:.4f}",
                             f"{fall.finer_bound_ps:.4f}", "confirmed" if fall.confirmed else "not confirmed"])
    return path


def check(library, plans, results, runs_dir, report_path=None, workers=None, log=sys.stdout):
    """Every nominal table of the plans' measured arcs must rise with load at every slew. Both points of a fall
    run again at the step check's finer step, in one pass; a fall whose points agree with the finer run is
    physical and is printed, and any value of a rerun point that disagrees fails the check.

    report_path: the CSV of every fall found, unless None (a caller that only reuses the jobs).
    Returns the falls found, each with its finer values.
    """
    settings = library.step_check
    found, reruns, tables = find(library, plans, results)
    points = sum(len(rerun[3]) for rerun in reruns)
    rule = steps.finer(library.rule("nominal"), settings["refine"])
    print(f"physical check: {len(found)} falls with load in {tables} nominal tables, {len(reruns)} finer jobs "
          f"of {points} points ({rule['name']})", file=log, flush=True)
    misses = []
    if reruns:
        fine = jobs.run_all(finer_jobs(library, reruns, results), runs_dir, workers=workers, log=log)
        misses = compare(library, found, reruns, results, fine)
    for fall in found:
        if fall.confirmed:
            print(f"physical check: confirmed fall {fall.name}, {fall.first_light_ps:.3f} ps at {fall.light_ff:g} fF "
                  f"to {fall.first_heavy_ps:.3f} ps at {fall.heavy_ff:g} fF (finer run {fall.finer_light_ps:.3f} "
                  f"and {fall.finer_heavy_ps:.3f} ps)", file=log, flush=True)
    if report_path is not None:
        write_report(report_path, found)
    if misses:
        raise PhysicalError(f"the finer run ({rule['name']}) disagrees with the first run by more "
                            f"than {settings['bound_pct']}% or {settings['floor_ps']} ps at {len(misses)} "
                            f"{'place' if len(misses) == 1 else 'places'} of falls with load:\n  "
                            + "\n  ".join(misses))
    return found
