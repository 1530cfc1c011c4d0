# Step check and step study
import csv
import math
import shutil
import statistics
import sys

from . import bench, config, decks, files, jobs, nldm, variation
from . import cells as cellfn
from .config import ROOT

FIGURES = {"d1": "delay", "d2": "delay", "s1": "slew", "s2": "slew"}


class StepError(Exception):
    pass


def allowed_ps(reference_ps, bound_pct, floor_ps):
    return max(abs(reference_ps) * bound_pct / 100.0, floor_ps)


def _finite(label, name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise StepError(f"{label}: the {name} value {value!r} is not a finite number")


def compare(items, bound_pct, floor_ps):
    """Error of each (label, value_ps, fine_ps) against its bound, and the worst by error over bound.

    An item may carry a fourth entry, a tighter bound in ps of its own, which applies
    where it is smaller than the one of bound_pct and floor_ps.
    """
    rows = []
    for label, value, fine, *own in items:
        _finite(label, "bench", value)
        _finite(label, "fine-step", fine)
        error = value - fine
        bound = allowed_ps(fine, bound_pct, floor_ps)
        if own:
            _finite(label, "bound", own[0])
            bound = min(bound, own[0])
        rows.append({"label": label, "value_ps": value, "fine_ps": fine, "error_ps": error,
                     "error_pct": 100.0 * error / fine if fine else math.inf,
                     "bound_ps": bound, "ratio": abs(error) / bound, "passed": abs(error) <= bound})
    if not rows:
        raise StepError("no values to compare")
    worst = max(rows, key=lambda row: row["ratio"])
    return rows, worst


def grid_points(slews_ps, loads_ff):
    """The first, a middle and the last point of a grid, and the largest slew at the lightest load."""
    return [(slews_ps[0], loads_ff[0]), (slews_ps[len(slews_ps) // 2], loads_ff[len(loads_ff) // 2]),
            (slews_ps[-1], loads_ff[-1]), (slews_ps[-1], loads_ff[0])]


def moment_points(slews_ps, loads_ff):
    """Points of the LVF moment check: a middle point, and the largest slew at the lightest load."""
    points = grid_points(slews_ps, loads_ff)
    return [points[1], points[3]]


def fewest_samples_point(stored, rule):
    """Grid point of a nominal job whose faster output edge spans the fewest largest steps of a rule."""
    best, best_count = None, None
    for case, row in zip(stored["cases"], stored["results"]):
        step = decks.stop_time({"slew_ps": case["slew_ps"], "settle_s": row["settle"]}) / rule["points"]
        count = min(row["s1"], row["s2"]) / step
        if not count > 0:
            raise StepError(f"{stored['key']}: an output slew of {min(row['s1'], row['s2']):g} s at {case['slew_ps']} "
                            f"ps, {case['load_ff']} fF")
        if best_count is None or count < best_count:
            best, best_count = (case["slew_ps"], case["load_ff"]), count
    if best is None:
        raise StepError(f"{stored['key']}: no runs")
    return best


def finer(rule, refine):
    """The rule at a largest step `refine` times finer. A rule with error control is checked without it, at
    its own check step, because the same tolerances would repeat the same error."""
    if "error_control" in rule:
        plain = {key: value for key, value in rule.items() if key not in ("error_control", "expected_points")}
        return {**plain, "points": rule["check_points"],
                "name": f"{rule['name']} at a fixed 1/{rule['check_points']} of the stop time"}
    return {**rule, "points": rule["points"] * refine, "name": f"{rule['name']} at 1/{refine} of its step"}


def row_at(stored, point):
    for case, row in zip(stored["cases"], stored["results"]):
        if (case["slew_ps"], case["load_ff"]) == point and not case["shifts"]:
            return case, row
    raise StepError(f"{stored['key']}: no run at slew {point[0]} ps, load {point[1]} fF")


def fixed_cases(stored, points):
    """Cases of the given points with the stop times of a stored nominal job."""
    cases = []
    for point in points:
        case, row = row_at(stored, point)
        cases.append({"slew_ps": case["slew_ps"], "load_ff": case["load_ff"], "shifts": {}, "settle_s": row["settle"]})
    return cases


def rows_at(stored, point, sense, vdd):
    """Delays and slews of every run of a job at one point."""
    return [nldm.edge_times(stored["key"], case, row, sense, vdd) for case, row in zip(stored["cases"], stored["results"])
            if (case["slew_ps"], case["load_ff"]) == point]


def cases_at(stored, point):
    return [case for case in stored["cases"] if (case["slew_ps"], case["load_ff"]) == point]


def moments_of(zero, pairs, field, mixed=()):
    """Standard deviation and mean shift of one figure, in ps, from a zero-shift run, (+, -) runs per device
    and a (+, +) run per pair of parallel devices, given as (device index, device index, run)."""
    terms = [(0.5 * (plus[field] - minus[field]) * 1e12, 0.5 * (plus[field] + minus[field] - 2 * zero[field]) * 1e12)
             for plus, minus in pairs]
    cross = [(first, second, (both[field] - pairs[first][0][field] - pairs[second][0][field] + zero[field]) * 1e12)
             for first, second, both in mixed]
    moments = variation.point_moments(terms, cross)
    return moments["std_dev"], moments["mean_shift"]


def repaired_devices(plan, arc, point, repairs):
    """Devices of an arc whose runs at a point were rerun at one retry level."""
    return [device for (label, device), key in plan.repairs.items()
            if label == arc.label and point in {(case["slew_ps"], case["load_ff"]) for case in repairs[key]["cases"]}]


def sample_plans(library, sample):
    selection = bench.sample_selection(library, sample)
    return bench.plans_of(library, selection["cells"], selection["corners"], selection["lvf_cells"],
                          selection["lvf_corners"])


def first_arc(plan):
    return cellfn.measured_arcs(plan.arcs)[0]


def bench_runs(library, plans, runs_dir, workers, log):
    """The bench's own jobs of the checked arc of every plan: reused when built, run otherwise."""
    job_list, followers = bench.build_jobs(library, plans, select=lambda arcs: cellfn.measured_arcs(arcs)[:1])
    results = jobs.run_all(job_list, runs_dir, workers=workers, log=log, followers=followers)
    nominal, shifted, zeros, mixed = {}, {}, {}, {}
    repairs = {key: results[key] for plan in plans for key in plan.repairs.values()}
    for plan in plans:
        label = first_arc(plan).label
        nominal[id(plan)] = results[plan.nominal[label]]
        if plan.lvf:
            zeros[id(plan)] = results[plan.zero[label]]
            shifted[id(plan)] = {device: results[key] for device, key in plan.shifted[label].items()}
            mixed[id(plan)] = {pair: results[key] for pair, key in plan.mixed.get(label, {}).items()}
    return nominal, shifted, zeros, mixed, repairs


def run_check(library, sample, workers=None, runs_dir=ROOT / "build" / "runs",
              report_dir=ROOT / "build" / "report", log=sys.stdout):
    """Values of the bench's runs at fixed points against the same decks at a finer step."""
    settings = library.step_check
    plans = sample_plans(library, sample)
    nominal, shifted, zeros, mixed, repairs = bench_runs(library, plans, runs_dir, workers, log)

    fine_jobs, expected, lvf_points = [], [], []
    for plan in plans:
        arc = first_arc(plan)
        slews, loads = library.slews_ps(plan.corner), library.loads_ff(plan.cell)
        stored = nominal[id(plan)]
        points = grid_points(slews, loads)
        key = f"steps/{plan.corner.name}/{plan.cell}/{arc.label}/nominal"
        fine_jobs.append(decks.arc_job(key, plan.netlist, arc, plan.output, plan.corner, slews, loads,
                                       fixed_cases(stored, points), finer(library.rule("nominal"), settings["refine"])))
        for index, point in enumerate(points):
            case, row = row_at(stored, point)
            expected.append((plan, arc, "nominal", key, index, nldm.edge_times(stored["key"], case, row, arc.sense,
                                                                               plan.corner.vdd)))
        if not plan.lvf:
            continue

        # every run that the LVF moments at the checked points are made of
        # the point with the fewest steps over an output edge as well, where a coarse step shows first
        checked = moment_points(slews, loads)
        fewest = fewest_samples_point(stored, library.rule("shifted"))
        if fewest not in checked:
            checked.append(fewest)
        for point in checked:
            zero_row = rows_at(zeros[id(plan)], point, arc.sense, plan.corner.vdd)
            if len(zero_row) != 1:
                raise StepError(f"{plan.cell} {plan.corner.name}: {len(zero_row)} zero-shift runs at {point}")
            zero_case = fixed_cases(zeros[id(plan)], [point])
            cases, bench_rows, labels = list(zero_case), list(zero_row), ["zero shift"]
            for device, device_stored in shifted[id(plan)].items():
                pair_cases = cases_at(device_stored, point)
                pair_rows = rows_at(device_stored, point, arc.sense, plan.corner.vdd)
                if len(pair_rows) != 2:
                    raise StepError(f"{device_stored['key']}: {len(pair_rows)} runs at {point}, a +sigma and a "
                                    f"-sigma run expected")
                cases += pair_cases
                bench_rows += pair_rows
                labels += [f"{device} +sigma", f"{device} -sigma"]
            # a point rerun at one retry level holds other runs than the ones checked here
            repaired = repaired_devices(plan, arc, point, repairs)
            if repaired:
                raise StepError(f"{plan.cell} {plan.corner.name} {arc.label}: the runs of {repaired} at {point} were "
                                f"rerun at one retry level, which the step check does not hold")
            devices = list(shifted[id(plan)])
            crossed = []
            for (first, second), pair_stored in mixed[id(plan)].items():
                both_cases = cases_at(pair_stored, point)
                both_rows = rows_at(pair_stored, point, arc.sense, plan.corner.vdd)
                if len(both_rows) != 1:
                    raise StepError(f"{pair_stored['key']}: {len(both_rows)} runs at {point}, one expected")
                crossed.append((devices.index(first), devices.index(second), len(bench_rows)))
                cases += both_cases
                bench_rows += both_rows
                labels.append(f"{first} and {second} +sigma")
            key = f"steps/{plan.corner.name}/{plan.cell}/{arc.label}/lvf_{point[0]:g}_{point[1]:g}"
            fine_jobs.append(decks.arc_job(key, plan.netlist, arc, plan.output, plan.corner, slews, loads, cases,
                                           finer(library.rule("shifted"), settings["refine"]),
                                           shift_params=plan.netlist.param_names))
            for index, (label, row) in enumerate(zip(labels, bench_rows)):
                expected.append((plan, arc, label, key, index, row))
            lvf_points.append((plan, arc, key, point, bench_rows, crossed))

    print(f"step check: {len(fine_jobs)} fine-step jobs", file=log, flush=True)
    fine = jobs.run_all(fine_jobs, runs_dir, workers=workers, log=log)

    items, context = [], {}
    for plan, arc, run, key, index, row in expected:
        case = fine[key]["cases"][index]
        fine_row = nldm.edge_times(key, case, fine[key]["results"][index], arc.sense, plan.corner.vdd)
        for field, kind in FIGURES.items():
            label = (f"{plan.cell} {plan.corner.name} {arc.label} {run} {case['slew_ps']:g} ps "
                     f"{case['load_ff']:g} fF {field}")
            items.append((label, row[field] * 1e12, fine_row[field] * 1e12))
            context[label] = (plan.cell, plan.corner.name, arc.label, run, case["slew_ps"], case["load_ff"],
                              field, kind)

    # the written moments at the checked points
    for plan, arc, key, point, bench_rows, crossed in lvf_points:
        fine_rows = nldm.edge_rows(fine[key], arc.sense, plan.corner.vdd)
        names = nldm.edge_names(arc.sense)
        singles = 1 + 2 * len(shifted[id(plan)])
        for field in FIGURES:
            values = []
            for rows in (bench_rows, fine_rows):
                pairs = list(zip(rows[1:singles:2], rows[2:singles:2]))
                values.append(moments_of(rows[0], pairs, field,
                                         [(first, second, rows[index]) for first, second, index in crossed]))
            own = settings["moment_of_sigma"] * values[1][0]
            for position, moment in enumerate(("std_dev", "mean_shift")):
                label = (f"{plan.cell} {plan.corner.name} {arc.label} {moment} of {names[field]} "
                         f"{point[0]:g} ps {point[1]:g} fF")
                items.append((label, values[0][position], values[1][position], own))
                context[label] = (plan.cell, plan.corner.name, arc.label, moment, point[0], point[1], field,
                                  moment)
    rows, worst = compare(items, settings["bound_pct"], settings["floor_ps"])
    write_check(report_dir / "steps.csv", rows, context)
    print_check(rows, worst, settings, log)
    misses = [row for row in rows if not row["passed"]]
    if misses:
        raise StepError(f"{len(misses)} of {len(rows)} values are off the fine-step run by more than "
                        f"{settings['bound_pct']}% or {settings['floor_ps']} ps; worst {worst['label']}")
    return rows, worst


def write_check(path, rows, context):
    with files.replacing(path, newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cell", "corner", "arc", "run", "slew_ps", "load_ff", "field", "figure",
                         "bench_ps", "fine_ps", "error_ps", "bound_ps", "passed"])
        for row in rows:
            writer.writerow([*context[row["label"]], f"{row['value_ps']:.4f}", f"{row['fine_ps']:.4f}",
                             f"{row['error_ps']:.4f}", f"{row['bound_ps']:.4f}", int(row["passed"])])


def print_check(rows, worst, settings, log):
    by_cell = {}
    for row in rows:
        name = " ".join(row["label"].split()[:2])
        by_cell.setdefault(name, []).append(row)
    print(f"step check, bound {settings['bound_pct']}% or {settings['floor_ps']} ps, against 1/{settings['refine']} of "
          f"each rule's step (a fixed step for a rule with error control):", file=log)
    print(f"  {'cell and corner':40s} {'values':>6s} {'misses':>6s} {'worst error':>12s} {'of bound':>8s}", file=log)
    for name, group in by_cell.items():
        top = max(group, key=lambda row: row["ratio"])
        misses = sum(not row["passed"] for row in group)
        print(f"  {name:40s} {len(group):6d} {misses:6d} {top['error_ps']:+9.3f} ps {top['ratio']:8.2f}", file=log)
    print(f"  worst: {worst['label']}, {worst['value_ps']:.3f} ps against {worst['fine_ps']:.3f} ps "
          f"({worst['ratio']:.2f} of its bound)", file=log, flush=True)


# Step study
def _median(values):
    return statistics.median(values) if values else math.nan


def study_cases(stored, rule, devices, points, sigma_of):
    """Zero-shift cases on the whole grid, then a +sigma and a -sigma case per device at the points."""
    settings = variation.point_settings(stored, rule) if rule.get("window_corners") else None
    cases = []
    for case, row in zip(stored["cases"], stored["results"]):
        entry = {"slew_ps": case["slew_ps"], "load_ff": case["load_ff"], "shifts": {}, "settle_s": row["settle"]}
        if settings:
            entry["window"] = settings[(case["slew_ps"], case["load_ff"])]["window"]
        cases.append(entry)
    grid_count = len(cases)
    for point in points:
        base = next(case for case in cases[:grid_count] if (case["slew_ps"], case["load_ff"]) == point)
        for device in devices:
            for sign in (1, -1):
                cases.append({**base, "shifts": {f"dvt_{device.name}": variation.delvtrand(sign * sigma_of(device))},
                              "device": device.name, "sign": sign})
    return cases


def run_study(library, workers=None, runs_dir=ROOT / "build" / "runs" / "study",
              report_dir=ROOT / "build" / "report", log=sys.stdout):
    """Each step rule against a reference on whole grids, with its cost measured in the same run."""
    study = library.step_study
    corners = {corner.name: corner for corner in config.read_corners(library.corners_file)}
    rules = [library.rule(name) for name in study["rules"]]
    reference = {**library.rule(study["reference_rule"]), "points": study["reference_points"], "charges": False,
                 "crossings": "cubic", "name": "reference"}
    if "error_control" in reference:
        raise StepError(f"the reference rule {study['reference_rule']} of the step study has error control")
    if runs_dir.exists():
        shutil.rmtree(runs_dir)

    # nominal runs of the bench set the stop times and windows of every rule
    plans = [bench.plan_cell(library, cell, corners[corner], lvf=False)
             for corner in study["corners"] for cell in study["cells"]]
    base_jobs = []
    for plan in plans:
        arc = first_arc(plan)
        base_jobs.append(nldm.nominal_job(library, plan.netlist, arc, plan.output, plan.corner,
                                          library.slews_ps(plan.corner), library.loads_ff(plan.cell)))
    base = jobs.run_all(base_jobs, runs_dir, workers=workers, log=log)

    study_jobs, layout = [], []
    for plan, base_job in zip(plans, base_jobs):
        arc = first_arc(plan)
        slews, loads = library.slews_ps(plan.corner), library.loads_ff(plan.cell)
        stored = base[base_job.key]
        points = grid_points(slews, loads)
        params = plan.netlist.param_names

        def sigma_of(device, plan=plan):
            return variation.device_sigma(library, plan.netlist, device)

        for rule in rules + [reference]:
            cases = study_cases(stored, rule, plan.netlist.devices, points, sigma_of)
            repeats = 1 if rule is reference else study["repeats"]
            for repeat in range(repeats):
                key = f"{plan.corner.name}/{plan.cell}/{arc.label}/{rule['name']}/{repeat}"
                study_jobs.append(decks.arc_job(key, plan.netlist, arc, plan.output, plan.corner, slews, loads,
                                                cases, rule, shift_params=params))
                layout.append((plan, arc, rule["name"], repeat, key))
    print(f"step study: {len(study_jobs)} jobs", file=log, flush=True)
    results = jobs.run_all(study_jobs, runs_dir, workers=workers, log=log)
    rows = study_rows(layout, results, [rule["name"] for rule in rules], library.step_check)
    write_study(report_dir, rows, study, library)
    return rows


def study_rows(layout, results, rule_names, bound):
    """Per cell, corner and rule: points, cost against the first rule, errors against the reference."""
    grouped, senses = {}, {}
    for plan, arc, rule, repeat, key in layout:
        grouped.setdefault((plan.cell, plan.corner.name, arc.label), {}).setdefault(rule, []).append(results[key])
        senses[(plan.cell, plan.corner.name, arc.label)] = (arc.sense, plan.corner.vdd)
    rows = []
    for (cell, corner, arc), runs in grouped.items():
        reference = runs["reference"][0]
        sense, vdd = senses[(cell, corner, arc)]
        grid = [index for index, case in enumerate(reference["cases"]) if not case["shifts"]]
        baseline_cost = _median([run["cpu_s"] for run in runs[rule_names[0]]])
        reference_rows = nldm.edge_rows(reference, sense, vdd)
        for rule in rule_names:
            first = runs[rule][0]
            first_rows = nldm.edge_rows(first, sense, vdd)
            delays, slews, over = [], [], 0
            for index in grid:
                for field, kind in FIGURES.items():
                    value = first_rows[index][field] * 1e12
                    fine = reference_rows[index][field] * 1e12
                    error = 100.0 * (value - fine) / fine
                    (delays if kind == "delay" else slews).append((abs(error), error, value - fine))
                    if abs(value - fine) > allowed_ps(fine, bound["bound_pct"], bound["floor_ps"]):
                        over += 1
            pairs = pair_errors(first, reference, sense, vdd)
            cost = _median([run["cpu_s"] for run in runs[rule]])
            transients = len(first["cases"])
            worst_delay = max(delays)
            worst_slew = max(slews)
            rows.append({
                "cell": cell, "corner": corner, "arc": arc, "rule": rule, "values": 4 * len(grid), "over": over,
                "points_per_transient": first["points"] / transients,
                "cost_ratio": cost / baseline_cost,
                "seconds_per_transient": cost / transients,
                "worst_delay_pct": worst_delay[1], "worst_delay_ps": worst_delay[2],
                "median_delay_pct": _median([entry[0] for entry in delays]),
                "worst_slew_pct": worst_slew[1], "worst_slew_ps": worst_slew[2],
                "median_slew_pct": _median([entry[0] for entry in slews]),
                "worst_slope_of_sigma_pct": pairs["slope_pct"],
                "worst_curvature_of_sigma_pct": pairs["curvature_pct"],
                "worst_sigma_pct": pairs["sigma_pct"],
                "worst_mean_shift_of_sigma": pairs["mean_of_sigma"],
                "worst_skewness": pairs["skewness"],
            })
    return rows


def pair_errors(run, reference, sense, vdd):
    """Worst errors over the pair points and all four figures: each device's slope and curvature as a share
    of the point's linear sigma in the reference, and the standard deviation, mean shift and skewness."""
    def collect(stored):
        pairs, zero = {}, {}
        for case, row in zip(stored["cases"], nldm.edge_rows(stored, sense, vdd)):
            point = (case["slew_ps"], case["load_ff"])
            if case["shifts"]:
                pairs.setdefault((point, case["device"]), {})[case["sign"]] = row
            else:
                zero[point] = row
        return pairs, zero

    run_pairs, run_zero = collect(run)
    reference_pairs, reference_zero = collect(reference)
    worst = {"slope_pct": 0.0, "curvature_pct": 0.0, "sigma_pct": 0.0, "mean_of_sigma": 0.0, "skewness": 0.0}
    for field in FIGURES:
        terms = {}
        for (point, device), sides in reference_pairs.items():
            other = run_pairs[(point, device)]
            terms.setdefault(point, []).append((
                (0.5 * (sides[1][field] - sides[-1][field]),
                 0.5 * (sides[1][field] + sides[-1][field] - 2 * reference_zero[point][field])),
                (0.5 * (other[1][field] - other[-1][field]),
                 0.5 * (other[1][field] + other[-1][field] - 2 * run_zero[point][field]))))
        for point, pairs in terms.items():
            exact = variation.point_moments(reference for reference, _ in pairs)
            found = variation.point_moments(term for _, term in pairs)
            total = exact["linear"]
            for (slope, curve), (other_slope, other_curve) in pairs:
                worst["slope_pct"] = max(worst["slope_pct"], 100 * abs(other_slope - slope) / total)
                worst["curvature_pct"] = max(worst["curvature_pct"], 100 * abs(other_curve - curve) / total)
            worst["sigma_pct"] = max(worst["sigma_pct"], 100 * abs(found["std_dev"] / exact["std_dev"] - 1))
            worst["mean_of_sigma"] = max(worst["mean_of_sigma"],
                                         abs(found["mean_shift"] - exact["mean_shift"]) / exact["std_dev"])
            worst["skewness"] = max(worst["skewness"], abs(found["skewness"] - exact["skewness"]))
    return worst


def write_study(report_dir, rows, study, library):
    names = list(rows[0])
    with files.replacing(report_dir / "step_study.csv", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=names)
        writer.writeheader()
        for row in rows:
            writer.writerow({name: (f"{value:.4g}" if isinstance(value, float) else value)
                             for name, value in row.items()})

    # summary per rule over every cell and corner
    lines = ["| rule | values over the bound | accepted points per transient | cost against "
             f"{study['rules'][0]} | worst delay error | worst slew error | worst device slope and curvature "
             "error, of sigma | worst sigma error | worst mean-shift error, of sigma | worst skewness error |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for rule in study["rules"]:
        group = [row for row in rows if row["rule"] == rule]

        def top(name, by_size=False):
            return max(group, key=lambda row: abs(row[name]) if by_size else row[name])

        delay, slew = top("worst_delay_pct", True), top("worst_slew_pct", True)
        lines.append(
            f"| {rule} | {sum(row['over'] for row in group)} of {sum(row['values'] for row in group)} "
            f"| {min(row['points_per_transient'] for row in group):.0f} to "
            f"{max(row['points_per_transient'] for row in group):.0f} "
            f"| {min(row['cost_ratio'] for row in group):.2f} to {max(row['cost_ratio'] for row in group):.2f} "
            f"| {delay['worst_delay_pct']:+.2f}% ({delay['worst_delay_ps']:+.2f} ps, {delay['cell']} {delay['corner']}) "
            f"| {slew['worst_slew_pct']:+.2f}% ({slew['worst_slew_ps']:+.2f} ps, {slew['cell']} {slew['corner']}) "
            f"| {top('worst_slope_of_sigma_pct')['worst_slope_of_sigma_pct']:.2f}% and "
            f"{top('worst_curvature_of_sigma_pct')['worst_curvature_of_sigma_pct']:.2f}% "
            f"| {top('worst_sigma_pct')['worst_sigma_pct']:.2f}% "
            f"| {top('worst_mean_shift_of_sigma')['worst_mean_shift_of_sigma']:.3f} "
            f"| {top('worst_skewness')['worst_skewness']:.3f} |")
    files.write_text(report_dir / "step_study.md", "\n".join(lines) + "\n")
