# LVF sigma between grid points
import csv
import math
import sys
from collections import defaultdict
from pathlib import Path

from . import bench, files, kit, libread, montecarlo, nldm, offgrid, pending, variation
from . import cells as cellfn
from .config import ROOT


BetweenError = offgrid.BetweenError


# Table cells
def fixed_cells(slew_count, load_count):
    """Cells on the main diagonal, on the anti-diagonal and along the last slew interval, by index."""
    if slew_count < 2 or load_count < 2:
        raise BetweenError(f"a {slew_count} by {load_count} grid has no table cell")
    rows, columns = slew_count - 1, load_count - 1
    span = min(rows, columns)
    chosen = {(k, k) for k in range(span)}
    chosen |= {(k, columns - 1 - k) for k in range(span)}
    chosen |= {(rows - 1, j) for j in range(columns)}
    return sorted(chosen)


def _corners(i, j):
    return [(i, j), (i + 1, j), (i, j + 1), (i + 1, j + 1)]


def _positive(table, where):
    for row in table:
        for value in row:
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                    or value <= 0:
                raise BetweenError(f"{where}: sigma {value!r} is not a positive number")


def sign_cells(slopes, sigma, share):
    """Cells where one device's slope takes both signs at the corners.

    A device counts only where its slope reaches `share` of the cell's least corner sigma at some corner,
    and a zero slope agrees with either sign.
    """
    _positive(sigma, "sign rule")
    flagged = set()
    for i in range(len(sigma) - 1):
        for j in range(len(sigma[0]) - 1):
            corners = _corners(i, j)
            least = min(sigma[a][b] for a, b in corners)
            for table in slopes.values():
                values = [table[a][b] for a, b in corners]
                if max(abs(value) for value in values) < share * least:
                    continue
                if any(value > 0 for value in values) and any(value < 0 for value in values):
                    flagged.add((i, j))
                    break
    return flagged


def chord_departure(index, values, k):
    """Departure of values[k] from the chord through its neighbours, at index[k], as a share of values[k]."""
    if not 0 < k < len(index) - 1:
        raise BetweenError(f"point {k} of a {len(index)}-point index has no neighbour on one side")
    left, right = k - 1, k + 1
    chord = values[left] + (values[right] - values[left]) * (index[k] - index[left]) / (index[right] - index[left])
    return abs(values[k] - chord) / values[k]


def bend_cells(sigma, slews_ps, loads_ff, share):
    """Cells next to a grid point whose sigma leaves the chord of its neighbours by more than `share`, along
    either axis in ps and fF. An edge cell takes the one-sided triple of its inner line."""
    _positive(sigma, "bend rule")
    rows, columns = len(slews_ps) - 1, len(loads_ff) - 1
    flagged = set()
    for a in range(1, len(slews_ps) - 1):
        for b in range(len(loads_ff)):
            if chord_departure(slews_ps, [sigma[r][b] for r in range(len(slews_ps))], a) > share:
                flagged |= {(i, j) for i in (a - 1, a) for j in (b - 1, b) if 0 <= j < columns}
    for a in range(len(slews_ps)):
        for b in range(1, len(loads_ff) - 1):
            if chord_departure(loads_ff, sigma[a], b) > share:
                flagged |= {(i, j) for i in (a - 1, a) if 0 <= i < rows for j in (b - 1, b)}
    return flagged


def centre(cell, slews_ps, loads_ff):
    i, j = cell
    return offgrid.rounded(0.5 * (slews_ps[i] + slews_ps[i + 1])), offgrid.rounded(0.5 * (loads_ff[j] + loads_ff[j + 1]))


def predicted_sigma(terms, mixed, name, slews_ps, loads_ff, slew, load):
    """Second-order sigma from every device's slope and curvature, and each pair's mixed term, read
    bilinearly at one point."""
    devices = list(terms)
    pairs = [(devices.index(one), devices.index(two),
              nldm.interpolate(tables[name], slews_ps, loads_ff, slew, load))
             for (one, two), tables in mixed.items()]
    values = [(nldm.interpolate(terms[device][name][0], slews_ps, loads_ff, slew, load),
               nldm.interpolate(terms[device][name][1], slews_ps, loads_ff, slew, load)) for device in devices]
    return variation.point_moments(values, pairs)["std_dev"]


def predicted_point(cell, terms, mixed, name, sigma, slews_ps, loads_ff, pattern):
    """Point of a pattern inside a cell where the predicted sigma departs most from the table's read."""
    i, j = cell
    best = None
    for p in range(pattern):
        for q in range(pattern):
            slew = slews_ps[i] + (p + 0.5) / pattern * (slews_ps[i + 1] - slews_ps[i])
            load = loads_ff[j] + (q + 0.5) / pattern * (loads_ff[j + 1] - loads_ff[j])
            predicted = predicted_sigma(terms, mixed, name, slews_ps, loads_ff, slew, load)
            read = nldm.interpolate(sigma, slews_ps, loads_ff, slew, load)
            departure = abs(read / predicted - 1)
            if best is None or departure > best[0]:
                best = (departure, offgrid.rounded(slew), offgrid.rounded(load))
    return best


def arc_points(terms, mixed, moments, slews_ps, loads_ff, settings):
    """Between-points of one measured arc over its four tables, each with the rules that chose it."""
    points = defaultdict(set)
    fixed = fixed_cells(len(slews_ps), len(loads_ff))
    for name in variation.TIMING:
        sigma = moments[name]["std_dev"]
        slopes = {device: tables[name][0] for device, tables in terms.items()}
        for cell in fixed:
            points[centre(cell, slews_ps, loads_ff)].add("fixed")
        flagged = sign_cells(slopes, sigma, settings["sign_share"]) | \
            bend_cells(sigma, slews_ps, loads_ff, settings["bend_share"])
        for cell in sorted(flagged):
            points[centre(cell, slews_ps, loads_ff)].add(f"flagged {name}")
            _, slew, load = predicted_point(cell, terms, mixed, name, sigma, slews_ps, loads_ff,
                                            settings["pattern"])
            points[(slew, load)].add(f"predicted {name}")
    return points


# Cells split by added points
def with_split_cells(library, plan, points):
    """Points of each pin, with the centres of the parts of every table cell that added points split and
    that holds a between-point."""
    refined = offgrid.refined_tables(library, plan)
    slews, loads = library.slews_ps(plan.corner), library.loads_ff(plan.cell)
    for (pin, sense), found in points.items():
        for (refined_pin, _), (rows, columns) in refined.items():
            if refined_pin != pin:
                continue
            for point in list(found):
                i, j = cell_of(point, slews, loads)
                inner_rows = [value for value in rows if slews[i] <= value <= slews[i + 1]]
                inner_columns = [value for value in columns if loads[j] <= value <= loads[j + 1]]
                if len(inner_rows) == 2 and len(inner_columns) == 2:
                    continue
                for a in range(len(inner_rows) - 1):
                    for b in range(len(inner_columns) - 1):
                        part = (offgrid.rounded(0.5 * (inner_rows[a] + inner_rows[a + 1])),
                                offgrid.rounded(0.5 * (inner_columns[b] + inner_columns[b + 1])))
                        found.setdefault(part, set()).add("split")
        points[(pin, sense)] = dict(sorted(found.items()))
    return points


# Written tables
def read_at(table, slew, load):
    """Bilinear read of a written table on its own index."""
    return nldm.interpolate(table.values, table.index_1, table.index_2, slew, load)


def written_arcs(path, cell):
    """Timing groups of one cell in a written Liberty: {(related pin, when): {group: Table}}."""
    library = libread.read(path)
    templates = libread.templates_of(library)
    cells = libread.by_name(library, "cell")
    if cell not in cells:
        raise BetweenError(f"{path}: no cell {cell}")
    found = {}
    for pin in cells[cell].children("pin"):
        if pin.attributes.get("direction") != "output":
            continue
        for timing in pin.children("timing"):
            key = (timing.attributes.get("related_pin"), timing.attributes.get("when", ""))
            if key in found:
                raise BetweenError(f"{path}: {cell} has two timing groups of {key}")
            found[key] = {group.kind: libread.table(group, templates, f"{path} {cell} {key} {group.kind}")
                          for group in timing.groups}
    if not found:
        raise BetweenError(f"{path}: {cell} has no timing groups")
    return found


def compare(read, direct, bound_pct):
    """Relative error of a read sigma against the direct one, and whether it lies inside the bound."""
    for name, value in (("read", read), ("direct", direct)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BetweenError(f"the {name} sigma {value!r} is not a finite number")
    if direct <= 0:
        raise BetweenError(f"the direct sigma {direct} is not positive")
    error = read / direct - 1
    return error, abs(error) <= bound_pct / 100.0


def worst_of(rows):
    """The row with the largest error by size, the first of equal ones."""
    if not rows:
        raise BetweenError("no between-points to judge")
    return max(rows, key=lambda row: abs(row["error"]))


def cell_of(point, slews_ps, loads_ff):
    return nldm._bracket(slews_ps, point[0], "slew"), nldm._bracket(loads_ff, point[1], "load")


def arc_state(arc, name, cell):
    """The measured state behind an unconditional arc's table inside one cell of its index, where all four
    corners took the same slowest state; None where they took different ones."""
    chosen = arc.moments[name]["chosen"]
    found = {chosen[a][b] for a, b in _corners(*cell)}
    return found.pop() if len(found) == 1 else None


def judge(plan, model, written, direct, points, slews_ps, loads_ff, bound_pct):
    """One row per written arc, table and point of a cell, with its read and direct figures."""
    rows, unjudged = [], []
    measured = {arc.label: arc for arc in cellfn.measured_arcs(plan.arcs)}
    for arc in model.arcs:
        groups = written.get((arc.pin, arc.when))
        if groups is None:
            raise BetweenError(f"{plan.cell} {plan.corner.name}: the Liberty has no timing group of {arc.pin}"
                               f"{' when ' + arc.when if arc.when else ''}")
        states = [label for label, state in measured.items() if state.pin == arc.pin and state.sense == arc.sense
                  and (not arc.when or state.when == arc.when)]
        for name in variation.TIMING:
            sigma = groups.get(f"ocv_sigma_{name}")
            if sigma is None:
                continue
            index = arc.moments[name].get("index", (slews_ps, loads_ff))
            for point in points[(arc.pin, arc.sense)]:
                cell = cell_of(point, *index)
                state = states[0] if len(states) == 1 else arc_state(arc, name, cell)
                label = f"{plan.cell} {plan.corner.name} {arc.pin}{' when ' + arc.when if arc.when else ''} " \
                        f"{name} at {point[0]:g} ps {point[1]:g} fF"
                if state is None:
                    unjudged.append(label)
                    continue
                moments = direct[state][(point, name)]
                read = {moment: read_at(groups[f"ocv_{group}_{name}"], *point)
                        for moment, group in (("std_dev", "sigma"), ("mean_shift", "mean_shift"),
                                              ("skewness", "skewness")) if f"ocv_{group}_{name}" in groups}
                error, passed = compare(read["std_dev"], moments["std_dev"], bound_pct)
                rows.append({"cell": plan.cell, "corner": plan.corner.name, "pin": arc.pin,
                             "arc": arc.when or "unconditional", "state": state, "table": name, "slew_ps": point[0],
                             "load_ff": point[1], "read": read["std_dev"], "direct": moments["std_dev"],
                             "linear": moments["linear"], "error": error, "passed": passed,
                             "read_mean": read.get("mean_shift", math.nan), "direct_mean": moments["mean_shift"],
                             "read_skewness": read.get("skewness", math.nan),
                             "direct_skewness": moments["skewness"], "label": label})
    return rows, unjudged


# Check
def library_path(lib_dir, cell, corner):
    flavour = kit.flavour_of(cell)
    return Path(lib_dir) / corner.name / f"epoch_asap7_{flavour}_{corner.name}.lib"


def pin_points(library, plan, results, settings):
    """Between-points of every pin and sense of an LVF plan, the union over its measured states."""
    slews, loads = library.slews_ps(plan.corner), library.loads_ff(plan.cell)
    found = defaultdict(lambda: defaultdict(set))
    for arc in cellfn.measured_arcs(plan.arcs):
        terms = bench.device_terms(library, plan, arc, results)
        mixed = bench.mixed_terms(library, plan, arc, results)
        moments = variation.moment_tables(terms, mixed)
        for point, reasons in arc_points(terms, mixed, moments, slews, loads, settings).items():
            found[(arc.pin, arc.sense)][point] |= reasons
    return {group: dict(sorted(points.items())) for group, points in found.items()}


LEFT_OUT = "bench:lvf_between_left_out"


def verdict_path(folder, cell, corner):
    return Path(folder) / corner / f"{cell}.csv"


def phase_layout(plans, points_of, prefix):
    layout = []
    for plan in plans:
        for arc in cellfn.measured_arcs(plan.arcs):
            points = points_of(plan, (arc.pin, arc.sense))
            if points:
                layout.append((plan, arc, points, f"{prefix}/{plan.corner.name}/{plan.cell}/{arc.label}"))
    return layout


def judge_all(library, selection, plans, models, layout, found, points_of):
    direct = defaultdict(dict)
    for (plan, arc, _, _), moments in zip(layout, found):
        direct[id(plan)][arc.label] = moments
    rows, unjudged = [], []
    for plan in plans:
        groups = {group: points_of(plan, group) for group in plan.reasons}
        if not any(groups.values()):
            continue
        model = next(model for model in models[plan.corner.name] if model.name == plan.cell)
        path = library_path(selection["lib_dir"], plan.cell, plan.corner)
        judged, missing = judge(plan, model, written_arcs(path, plan.cell), direct[id(plan)], groups,
                                library.slews_ps(plan.corner), library.loads_ff(plan.cell),
                                library.lvf_between["bound_pct"])
        rows += judged
        unjudged += missing
    return rows, unjudged


def missed_pins(rows):
    """{(cell, corner, pin): worst row} of the pins with a point past the bound."""
    worst = {}
    for row in rows:
        key = (row["cell"], row["corner"], row["pin"])
        if not row["passed"] and (key not in worst or abs(row["error"]) > abs(worst[key]["error"])):
            worst[key] = row
    return worst


def check_listed(missed, plans, pending_path):
    """Every pin left out stands on signoff/pending by name, and no pin of the run that passed does."""
    checked = {(plan.cell, plan.corner.name) for plan in plans}
    listed = set()
    for number, key, _ in pending.read_rows(pending_path):
        if not key.startswith(LEFT_OUT + ":"):
            continue
        parts = key[len(LEFT_OUT) + 1:].split("/")
        if len(parts) != 3:
            raise BetweenError(f"{pending_path}:{number}: {key} is not {LEFT_OUT}:CELL/PIN/CORNER")
        cell, pin, corner = parts
        if (cell, corner) in checked:
            listed.add((cell, corner, pin))
    unlisted = sorted(set(missed) - listed)
    stale = sorted(listed - set(missed))
    problems = [f"{cell}/{pin}/{corner} was left out but is not on {pending_path}" for cell, corner, pin in unlisted]
    problems += [f"{cell}/{pin}/{corner} stands on {pending_path} but passed" for cell, corner, pin in stale]
    if problems:
        raise BetweenError("; ".join(problems))


def check_limit(total, limit):
    """A flagged set over the committed limit fails, because a flagged point is never dropped."""
    if limit is not None and total > limit:
        raise BetweenError(f"{total} flagged between-point runs, more than the {limit} that the check may take")


def run_check(library, selection, workers=None, runs_dir=ROOT / "build" / "runs",
              report_dir=ROOT / "build" / "report", verdict_dir=ROOT / "build" / "between", log=sys.stdout,
              limit=None, pending_path=ROOT / "signoff" / "pending", all_points=False):
    """The written sigma tables of a selection's LVF cells against the second-order sigma computed directly
    between their grid points.

    The fixed points of every pin run first. A pin with a point past the bound has its LVF left out of the
    Liberty, and the flagged points run on the pins that passed. limit: the largest number of point runs (a
    point of one measured state) that the check may take; more fails before any run. all_points: every point
    of every pin in one pass, for a study of the misses.
    """
    settings = library.lvf_between
    left_out = montecarlo.recorded_exclusions(selection)
    _, plans, results, models = bench.characterise(library, **selection, workers=workers, runs_dir=runs_dir,
                                                   report_dir=report_dir, log=log, cost_report=False,
                                                   exclusions=left_out)
    plans = [plan for plan in plans if plan.lvf]
    if not plans:
        raise BetweenError("the selection has no LVF cell to check")
    for plan in plans:
        verdict_path(verdict_dir, plan.cell, plan.corner.name).unlink(missing_ok=True)
        plan.reasons = with_split_cells(library, plan, pin_points(library, plan, results, settings))

    # fixed points of every pin
    def fixed(plan, group):
        if all_points:
            return list(plan.reasons[group])
        return [point for point, reasons in plan.reasons[group].items() if reasons & {"fixed", "split"}]

    # a pass over every point keeps its jobs apart from the fixed points' jobs of the same arcs
    layout = phase_layout(plans, fixed, "between_all" if all_points else "between")
    total = sum(len(points) for _, _, points, _ in layout)
    print(f"LVF between-points, {'all' if all_points else 'fixed'}: {total} point runs over {len(layout)} "
          f"measured arcs", file=log, flush=True)
    rows, unjudged = judge_all(library, selection, plans, models, layout,
                               offgrid.point_runs(library, layout, runs_dir, workers, log), fixed)
    missed = missed_pins(rows)

    # flagged points of the pins that passed
    def flagged(plan, group):
        if all_points or (plan.cell, plan.corner.name, group[0]) in missed:
            return []
        return [point for point, reasons in plan.reasons[group].items() if not reasons & {"fixed", "split"}]

    layout = phase_layout(plans, flagged, "between")
    total = sum(len(points) for _, _, points, _ in layout)
    print(f"LVF between-points, flagged on the pins that passed: {total} point runs over {len(layout)} measured "
          f"arcs", file=log, flush=True)
    check_limit(total, limit)
    if layout:
        more, skipped = judge_all(library, selection, plans, models, layout,
                                  offgrid.point_runs(library, layout, runs_dir, workers, log), flagged)
        rows += more
        unjudged += skipped
        missed = missed_pins(rows)
    if not rows:
        raise BetweenError("no written sigma table was judged")

    write_rows(Path(report_dir) / "lvf_between.csv", rows, plans)
    print_classes(rows, unjudged, settings, log)
    write_verdicts(verdict_dir, plans, rows, missed, left_out)
    for (cell, corner), classes in sorted(left_out.items()):
        for pin in sorted({pin for pin, _ in classes}):
            print(f"  not judged: {cell}/{pin}/{corner}, whose LVF the Monte Carlo gate left out", file=log)
    if missed:
        # leave out the LVF of every missed pin, with what the Monte Carlo gate left out
        exclusions = defaultdict(set, {key: set(value) for key, value in left_out.items()})
        for cell, corner, pin in missed:
            exclusions[(cell, corner)] |= {(pin, name) for name in variation.TIMING}
        bench.characterise(library, **selection, workers=workers, runs_dir=runs_dir, report_dir=report_dir,
                           log=log, exclusions=exclusions, cost_report=False)
        for (cell, corner, pin), row in sorted(missed.items()):
            print(f"  left out: {cell}/{pin}/{corner}, worst {100 * row['error']:+.1f}% on {row['table']}"
                  f"{' when ' + row['arc'] if row['arc'] != 'unconditional' else ''} at {row['slew_ps']:g} ps "
                  f"{row['load_ff']:g} fF ({row['read']:.4g} ps read, {row['direct']:.4g} ps direct)",
                  file=log, flush=True)
    check_listed(missed, plans, pending_path)
    return rows, missed


def write_verdicts(folder, plans, rows, missed, left_out):
    """Per LVF cell and corner, each pin's points, worst error and whether this check left its LVF out.

    left_out: the Monte Carlo gate's {(cell, corner name): {(pin, table)}}, whose pins have no sigma
    table to judge.
    """
    for plan in plans:
        own = [row for row in rows if (row["cell"], row["corner"]) == (plan.cell, plan.corner.name)]
        gate = {pin for pin, _ in left_out.get((plan.cell, plan.corner.name), ())}
        with files.replacing(verdict_path(folder, plan.cell, plan.corner.name), newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["cell", "corner", "pin", "points", "worst_error", "left_out"])
            for pin in plan.function.pins:
                group = [row for row in own if row["pin"] == pin]
                if group and pin in gate:
                    raise BetweenError(f"{plan.cell} {plan.corner.name}: pin {pin} has sigma tables written, but "
                                       f"the Monte Carlo gate left it out")
                if not group and pin not in gate:
                    raise BetweenError(f"{plan.cell} {plan.corner.name}: pin {pin} has no judged point")
                worst = f"{worst_of(group)['error']:.6g}" if group else ""
                writer.writerow([plan.cell, plan.corner.name, pin, len(group), worst,
                                 int((plan.cell, plan.corner.name, pin) in missed)])


def reasons_of(plan, row):
    for (pin, _), points in plan.reasons.items():
        if pin == row["pin"] and (row["slew_ps"], row["load_ff"]) in points:
            return sorted(points[(row["slew_ps"], row["load_ff"])])
    return []


def write_rows(path, rows, plans):
    by_cell = {(plan.cell, plan.corner.name): plan for plan in plans}
    columns = ["cell", "corner", "pin", "arc", "state", "table", "slew_ps", "load_ff", "read", "direct", "linear",
               "error", "passed", "read_mean", "direct_mean", "read_skewness", "direct_skewness"]
    with files.replacing(path, newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(columns + ["chosen_by"])
        for row in rows:
            values = [f"{row[name]:.6g}" if isinstance(row[name], float) else str(int(row[name]))
                      if isinstance(row[name], bool) else row[name] for name in columns]
            writer.writerow(values + ["; ".join(reasons_of(by_cell[(row["cell"], row["corner"])], row))])


def classes_of(rows):
    groups = defaultdict(list)
    for row in rows:
        groups[(row["cell"], row["pin"], row["arc"], row["table"], row["corner"])].append(row)
    found = []
    for (cell, pin, arc, table, corner), group in sorted(groups.items()):
        found.append({"cell": cell, "pin": pin, "arc": arc, "table": table, "corner": corner, "points": len(group),
                      "worst": worst_of(group), "passed": all(row["passed"] for row in group)})
    return found


def print_classes(rows, unjudged, settings, log):
    classes = classes_of(rows)
    print(f"LVF sigma between grid points, bound {settings['bound_pct']}% of the direct sigma:", file=log)
    print(f"  {'cell':22s} {'pin':4s} {'arc':22s} {'table':16s} {'corner':8s} {'points':>6s} {'worst':>8s}  "
          f"{'read':>8s} {'direct':>8s}  point", file=log)
    for entry in classes:
        worst = entry["worst"]
        print(f"  {entry['cell']:22s} {entry['pin']:4s} {entry['arc']:22s} {entry['table']:16s} {entry['corner']:8s} "
              f"{entry['points']:6d} {100 * worst['error']:+7.1f}%  {worst['read']:8.4f} {worst['direct']:8.4f}  "
              f"{worst['slew_ps']:g} ps {worst['load_ff']:g} fF{'' if entry['passed'] else '  MISS'}", file=log)
    if unjudged:
        print(f"  {len(unjudged)} points of unconditional arcs lie in table cells whose corners take different "
              f"states, and are not judged", file=log)
    print(f"  {sum(not entry['passed'] for entry in classes)} of {len(classes)} tables miss; "
          f"{len(rows)} points judged", file=log, flush=True)
    return classes
