# Monte Carlo gate of the LVF tables
import csv
import math
import sys
from collections import defaultdict

import numpy

from . import bench, config, decks, drift, files, jobs, nldm, ring, variation
from . import cells as cellfn
from .config import ROOT


class MonteCarloError(Exception):
    pass


def whiten(draws):
    """Columns moved to a sample mean of exactly zero and a sample covariance (divisor N - 1) of exactly the identity."""
    draws = numpy.asarray(draws, dtype=float)
    samples, devices = draws.shape
    if samples <= devices:
        raise MonteCarloError(f"{samples} samples cannot be whitened over {devices} devices")
    centred = draws - draws.mean(axis=0)
    covariance = centred.T @ centred / (samples - 1)
    values, vectors = numpy.linalg.eigh(covariance)
    if values.min() <= 1e-12 * values.max():
        raise MonteCarloError("the draws have a singular sample covariance")
    whitened = centred @ (vectors @ numpy.diag(values ** -0.5) @ vectors.T)
    # remove the rounding left by the first pass
    whitened -= whitened.mean(axis=0)
    return whitened


def draws(seed, samples, devices):
    """Standard normal draws from numpy's default generator with a fixed seed, whitened."""
    return whiten(numpy.random.default_rng(seed).standard_normal((samples, devices)))


def checked_points(slews_ps, loads_ff):
    """An interior grid point, and the middle of the last slew interval at the lightest load."""
    return [(slews_ps[len(slews_ps) // 2], loads_ff[len(loads_ff) // 2]),
            (0.5 * (slews_ps[-2] + slews_ps[-1]), loads_ff[0])]


def sample_statistics(label, values, expected):
    """Mean, standard deviation (divisor N - 1) and skewness of exactly `expected` finite samples."""
    if len(values) != expected:
        raise MonteCarloError(f"{label}: {len(values)} samples, {expected} expected")
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MonteCarloError(f"{label}: sample {value!r} is not a finite number")
    array = numpy.asarray(values, dtype=float)
    deviation = float(array.std(ddof=1))
    if deviation <= 0:
        raise MonteCarloError(f"{label}: the samples do not vary")
    centred = array - array.mean()
    skewness = float((centred ** 3).mean() / array.std() ** 3)
    return float(array.mean()), deviation, skewness


def class_figure(entries):
    """Root mean square figures of one cell, pin, class and corner over its checked points.

    entries: dicts with written, linear, written_mean, mc_sigma, mc_shift and label.
    Returns the sigma figure, the linear figure, the mean-shift figure and the worst
    entry by |written / Monte Carlo - 1|.
    """
    if not entries:
        raise MonteCarloError("no checked points")
    for entry in entries:
        for name in ("written", "linear", "written_mean", "mc_sigma", "mc_shift"):
            value = entry.get(name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise MonteCarloError(f"{entry.get('label', '?')}: {name} {value!r} is not a finite number")
        if entry["mc_sigma"] <= 0:
            raise MonteCarloError(f"{entry['label']}: Monte Carlo sigma {entry['mc_sigma']} is not positive")
    sigma = [entry["written"] / entry["mc_sigma"] - 1 for entry in entries]
    linear = [entry["linear"] / entry["mc_sigma"] - 1 for entry in entries]
    mean = [(entry["written_mean"] - entry["mc_shift"]) / entry["mc_sigma"] for entry in entries]
    worst = max(range(len(entries)), key=lambda index: abs(sigma[index]))

    def rms(values):
        return math.sqrt(sum(value ** 2 for value in values) / len(values))

    return rms(sigma), rms(linear), rms(mean), entries[worst], sigma[worst]


# Jobs
def sample_cases(netlist, library, points, matrix, settings):
    """One case per point and sample, every device shifted by its draw times its own sigma."""
    sigmas = [variation.device_sigma(library, netlist, device) for device in netlist.devices]
    cases = []
    for point in points:
        for row in matrix:
            shifts = {f"dvt_{device.name}": variation.delvtrand(float(draw) * sigma)
                      for device, draw, sigma in zip(netlist.devices, row, sigmas)}
            cases.append({"slew_ps": point[0], "load_ff": point[1], "shifts": shifts, **settings[point]})
    return cases


def plan_jobs(library, plans, settings, needed=None, points_of=checked_points, prefix="mc"):
    """Nominal jobs at the checked points of the measured arcs of the LVF plans, and their followers:
    a job of every sample and, unless the nominal job serves, a zero-shift job, both with the stop times of
    the nominal runs.

    needed: {(cell, corner name): labels of the measured arcs that the gate reads}; every measured arc
    when it is None. points_of(slews, loads) gives the points, and prefix starts every job key.
    """
    job_list, waiting, keys = [], {}, {}
    for plan in plans:
        slews, loads = library.slews_ps(plan.corner), library.loads_ff(plan.cell)
        points = points_of(slews, loads)
        matrix = draws(settings["seed"], settings["samples"], len(plan.netlist.devices))
        for arc in cellfn.measured_arcs(plan.arcs):
            if needed is not None and arc.label not in needed[(plan.cell, plan.corner.name)]:
                continue
            cases = [{"slew_ps": slew, "load_ff": load, "shifts": {}} for slew, load in points]
            key = f"{prefix}/{plan.corner.name}/{plan.cell}/{arc.label}"
            job = decks.arc_job(f"{key}/nominal", plan.netlist, arc, plan.output, plan.corner, slews, loads,
                                cases, library.rule("nominal"), calibration=library.transient)
            job_list.append(job)
            waiting[job.key] = (plan, arc, points, matrix, key)

    def followers(key, stored):
        if key not in waiting:
            return []
        plan, arc, points, matrix, base = waiting[key]
        rule = library.rule("shifted")
        point_settings = variation.point_settings(stored, rule)
        slews, loads = library.slews_ps(plan.corner), library.loads_ff(plan.cell)
        made = [decks.arc_job(f"{base}/samples", plan.netlist, arc, plan.output, plan.corner, slews, loads,
                              sample_cases(plan.netlist, library, points, matrix, point_settings), rule,
                              shift_params=plan.netlist.param_names)]
        # the nominal job is the zero-shift run where its transients are the shifted rule's
        zero_key = key
        if not bench.zero_from_nominal(library):
            zero_key = f"{base}/zero"
            zero = [{"slew_ps": slew, "load_ff": load, "shifts": {}, **point_settings[(slew, load)]}
                    for slew, load in points]
            made.append(decks.arc_job(zero_key, plan.netlist, arc, plan.output, plan.corner, slews, loads, zero,
                                      rule))
        keys[(plan.cell, plan.corner.name, arc.label)] = (zero_key, f"{base}/samples", points)
        return made

    return job_list, followers, keys


def state_samples(library, plan, arc, results, keys, samples):
    """T0 and the sample values of one measured arc, per point and table, in ps."""
    zero_key, samples_key, points = keys[(plan.cell, plan.corner.name, arc.label)]
    fraction = library.transient["settle_fraction"]
    zero_rows = nldm.figures(zero_key, results[zero_key], arc.sense, plan.corner.vdd, fraction)
    rows = nldm.figures(samples_key, results[samples_key], arc.sense, plan.corner.vdd, fraction)
    if len(rows) != len(points) * samples:
        raise MonteCarloError(f"{samples_key}: {len(rows)} runs, {len(points) * samples} expected")
    found = {}
    for index, point in enumerate(points):
        block = rows[index * samples:(index + 1) * samples]
        for name in variation.TIMING:
            found[(point, name)] = (zero_rows[index][name], [row[name] for row in block])
    return found


def checked_arcs(model):
    """Every unconditional arc, every conditional arc that no unconditional arc covers, and the first
    conditional arc of each pin and sense that has an unconditional arc."""
    covered = {(arc.pin, arc.sense) for arc in model.arcs if not arc.when}
    chosen, first_taken = [], set()
    for arc in model.arcs:
        group = (arc.pin, arc.sense)
        if not arc.when:
            chosen.append(arc)
        elif group not in covered:
            chosen.append(arc)
        elif group not in first_taken:
            first_taken.add(group)
            chosen.append(arc)
    return chosen


def gate_picks(library, plan, model):
    """Every checked arc, point and table with the measured arc (side state) whose samples judge it: the
    arc's own state, or for an unconditional arc the state whose nominal table is slowest at that point."""
    slews, loads = library.slews_ps(plan.corner), library.loads_ff(plan.cell)
    measured = {arc.label: arc for arc in cellfn.measured_arcs(plan.arcs)}
    conditional = {arc.when: arc for arc in model.arcs if arc.when}
    picks = []
    for arc in checked_arcs(model):
        states = [label for label, state in measured.items() if state.pin == arc.pin and state.sense == arc.sense
                  and (not arc.when or state.when == arc.when)]
        if not states:
            raise MonteCarloError(f"{plan.cell} {plan.corner.name}: no measured state for the arc of {arc.pin}"
                                  f"{' when ' + arc.when if arc.when else ''}")
        for point in checked_points(slews, loads):
            for name in variation.TIMING:
                rows, _ = arc.moments[name].get("index", (slews, loads))
                if point[0] not in slews and point[0] in rows:
                    raise MonteCarloError(f"{plan.cell} {plan.corner.name} {arc.pin} {name}: the checked slew "
                                          f"{point[0]:g} ps is an added index point, so the gate would not read "
                                          f"the table between its points there")
                picks.append((arc, point, name, slowest_state(states, measured, conditional, name, slews, loads,
                                                              point)))
    return picks


def needed_states(picks):
    """Labels of the measured arcs that a cell's picks read, the only ones whose samples are run."""
    return {state for _, _, _, state in picks}


def gate_entries(library, plan, picks, results, keys, samples):
    """One entry per checked arc, point and table, with the written figures and the Monte Carlo ones."""
    slews, loads = library.slews_ps(plan.corner), library.loads_ff(plan.cell)
    measured = {arc.label: arc for arc in cellfn.measured_arcs(plan.arcs)}
    by_state = {label: state_samples(library, plan, measured[label], results, keys, samples)
                for label in sorted(needed_states(picks))}
    entries = []
    for arc, point, name, state in picks:
        written = {moment: read_picked(arc.moments[name], moment, slews, loads, point)
                   for moment in ("std_dev", "mean_shift", "skewness", "linear")}
        zero, values = by_state[state][(point, name)]
        label = f"{plan.cell} {plan.corner.name} {arc.pin}{' when ' + arc.when if arc.when else ''} " \
                f"{name} at {point[0]:g} ps {point[1]:g} fF"
        mean, deviation, skewness = sample_statistics(label, values, samples)
        entries.append({"cell": plan.cell, "corner": plan.corner.name, "pin": arc.pin, "table": name,
                        "arc": arc.when or "unconditional", "state": state, "point": point, "label": label,
                        "written": written["std_dev"], "linear": written["linear"],
                        "written_mean": written["mean_shift"], "written_skewness": written["skewness"],
                        "mc_sigma": deviation, "mc_shift": mean - zero, "mc_skewness": skewness})
    return entries


def read_picked(picked, moment, slews, loads, point):
    """Bilinear read of one picked table, on its own index where added points gave it one."""
    rows, columns = picked.get("index", (slews, loads))
    return nldm.interpolate(picked[moment], rows, columns, *point)


def slowest_state(states, measured, conditional, name, slews, loads, point):
    """The state whose own nominal table is slowest at this point, as the unconditional arc takes it."""
    if len(states) == 1:
        return states[0]
    best, best_value = None, None
    for label in states:
        value = read_picked(conditional[measured[label].when].moments[name], "nominal", slews, loads, point)
        if best_value is None or value > best_value:
            best, best_value = label, value
    return best


def figures_by_class(entries):
    groups = defaultdict(list)
    for entry in entries:
        groups[(entry["cell"], entry["pin"], entry["table"], entry["corner"])].append(entry)
    rows = []
    for (cell, pin, table, corner), group in sorted(groups.items()):
        sigma, linear, mean, worst, worst_error = class_figure(group)
        rows.append({"cell": cell, "pin": pin, "table": table, "corner": corner, "points": len(group),
                     "sigma": sigma, "linear": linear, "mean": mean, "worst": worst, "worst_error": worst_error})
    return rows


def run_gate(library, selection, workers=None, runs_dir=ROOT / "build" / "runs",
             report_dir=ROOT / "build" / "report", figures_dir=ROOT / "build" / "mc", log=sys.stdout):
    """The LVF of a selection's LVF cells (as characterise takes them) against a fixed-seed Monte Carlo of
    every device."""
    settings = library.monte_carlo
    _, plans, results, models = bench.characterise(library, **selection, workers=workers, runs_dir=runs_dir,
                                                   report_dir=report_dir, log=log, cost_report=False)
    lvf_plans = [plan for plan in plans if plan.lvf]
    if not lvf_plans:
        raise MonteCarloError("the selection has no LVF cell to check")

    # drop the figures of an earlier gate, so that a gate that stops leaves none behind
    for plan in lvf_plans:
        drift.monte_carlo_path(figures_dir, plan.cell, plan.corner.name).unlink(missing_ok=True)
    picks = {}
    for plan in lvf_plans:
        model = next(model for model in models[plan.corner.name] if model.name == plan.cell)
        picks[(plan.cell, plan.corner.name)] = gate_picks(library, plan, model)
    needed = {key: needed_states(found) for key, found in picks.items()}
    job_list, followers, keys = plan_jobs(library, lvf_plans, settings, needed)
    measured = sum(len(cellfn.measured_arcs(plan.arcs)) for plan in lvf_plans)
    print(f"Monte Carlo: {settings['samples']} whitened samples, seed {settings['seed']}, "
          f"{len(job_list)} of {measured} measured arcs (the states that the checked arcs read)", file=log,
          flush=True)
    mc_results = jobs.run_all(job_list, runs_dir, workers=workers, log=log, followers=followers)

    entries = []
    for plan in lvf_plans:
        entries.extend(gate_entries(library, plan, picks[(plan.cell, plan.corner.name)], mc_results, keys,
                                    settings["samples"]))
    rows = figures_by_class(entries)
    misses = [row for row in rows if row["sigma"] > settings["sigma_rms"] or row["mean"] > settings["mean_rms"]]
    write_report(report_dir / "monte_carlo.csv", entries, settings, misses)
    for plan in lvf_plans:
        write_report(drift.monte_carlo_path(figures_dir, plan.cell, plan.corner.name),
                     [entry for entry in entries if (entry["cell"], entry["corner"]) == (plan.cell, plan.corner.name)],
                     settings, misses)
    print_table(rows, settings, log)
    if misses:
        exclusions = defaultdict(set)
        for row in misses:
            exclusions[(row["cell"], row["corner"])].add((row["pin"], row["table"]))
        bench.characterise(library, **selection, workers=workers, runs_dir=runs_dir, report_dir=report_dir,
                           log=log, exclusions=exclusions, cost_report=False)
        names = ", ".join(f"{row['cell']}/{row['pin']}/{row['table']}/{row['corner']} "
                          f"(sigma {100 * row['sigma']:.1f}%, mean {row['mean']:.2f})" for row in misses)
        raise MonteCarloError(f"{len(misses)} classes miss the Monte Carlo gate, and their LVF tables were left out "
                              f"of the Liberty: {names}")
    return rows, entries


def recorded_exclusions(selection, figures_dir=ROOT / "build" / "mc"):
    """Classes of the selection's LVF cells that the last Monte Carlo gate left out, from its figure files:
    {(cell, corner name): {(pin, table)}}. A cell whose gate has not run has none."""
    found = defaultdict(set)
    for corner in selection["corners"]:
        if corner.name not in selection["lvf_corners"]:
            continue
        for cell in selection["lvf_cells"]:
            path = drift.monte_carlo_path(figures_dir, cell, corner.name)
            if not path.is_file():
                continue
            try:
                rows = ring.read_table(path, drift.MC_COLUMNS)
            except ring.RingError as error:
                raise MonteCarloError(str(error)) from None
            for number, row in enumerate(rows, 2):
                if row["class_passed"] not in ("0", "1") or (row["cell"], row["corner"]) != (cell, corner.name):
                    raise MonteCarloError(f"{path}:{number}: row {list(row.values())} does not belong to {cell} "
                                          f"at {corner.name}")
                if row["class_passed"] == "0":
                    found[(cell, corner.name)].add((row["pin"], row["table"]))
    return dict(found)


def print_table(rows, settings, log):
    print(f"LVF against Monte Carlo: {settings['samples']} whitened samples per point, seed {settings['seed']}; "
          f"bounds {100 * settings['sigma_rms']:.0f}% on sigma and {settings['mean_rms']} sigma on the mean shift "
          f"(root mean square over the checked points)", file=log)
    print(f"  {'cell':22s} {'pin':4s} {'class':16s} {'corner':8s} {'points':>6s} {'sigma':>7s} {'linear':>7s} "
          f"{'mean':>6s}  worst point", file=log)
    for row in rows:
        worst = row["worst"]
        flag = "" if row["sigma"] <= settings["sigma_rms"] and row["mean"] <= settings["mean_rms"] else "  MISS"
        print(f"  {row['cell']:22s} {row['pin']:4s} {row['table']:16s} {row['corner']:8s} {row['points']:6d} "
              f"{100 * row['sigma']:6.1f}% {100 * row['linear']:6.1f}% {row['mean']:6.2f}  "
              f"{100 * row['worst_error']:+.1f}% at {worst['point'][0]:g} ps {worst['point'][1]:g} fF "
              f"({worst['arc']}){flag}", file=log)
    linear_misses = [row for row in rows if row["linear"] > settings["sigma_rms"]]
    for row in linear_misses:
        print(f"  the linear sigma alone misses {100 * settings['sigma_rms']:.0f}% on {row['cell']} {row['pin']} "
              f"{row['table']} {row['corner']}: {100 * row['linear']:.1f}%", file=log)
    print(file=log, flush=True)


def write_report(path, entries, settings, misses):
    """The gate's figures per checked arc, point and table, with the verdict of each entry's class."""
    missed = {(row["cell"], row["pin"], row["table"], row["corner"]) for row in misses}
    with files.replacing(path, newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(drift.MC_COLUMNS)
        for entry in entries:
            passed = (entry["cell"], entry["pin"], entry["table"], entry["corner"]) not in missed
            writer.writerow([entry["cell"], entry["pin"], entry["arc"], entry["state"], entry["table"],
                             entry["corner"], f"{entry['point'][0]:g}", f"{entry['point'][1]:g}",
                             settings["samples"], settings["seed"], f"{entry['written']:.5f}",
                             f"{entry['linear']:.5f}", f"{entry['mc_sigma']:.5f}", f"{entry['written_mean']:.5f}",
                             f"{entry['mc_shift']:.5f}", f"{entry['written_skewness']:.4f}",
                             f"{entry['mc_skewness']:.4f}", int(passed)])


# Monte Carlo of the states around a change of the unconditional arc's state
def choice_change(chosen, slews_ps, loads_ff):
    """The first pair of neighbouring grid points, along the slews and then along the loads, whose slowest
    states differ: the point halfway between them, and the two states."""
    for i in range(len(slews_ps) - 1):
        for j in range(len(loads_ff)):
            if chosen[i][j] != chosen[i + 1][j]:
                return (0.5 * (slews_ps[i] + slews_ps[i + 1]), loads_ff[j]), [chosen[i][j], chosen[i + 1][j]]
    for i in range(len(slews_ps)):
        for j in range(len(loads_ff) - 1):
            if chosen[i][j] != chosen[i][j + 1]:
                return (slews_ps[i], 0.5 * (loads_ff[j] + loads_ff[j + 1])), [chosen[i][j], chosen[i][j + 1]]
    raise MonteCarloError("the slowest state is the same at every grid point")


def late_value(nominal, mean_shift, deviation):
    """Value at three sigma on the late side."""
    return nominal + mean_shift + 3 * deviation


def state_choice_study(library, study, workers=None, runs_dir=ROOT / "build" / "runs",
                       report_dir=ROOT / "build" / "report", log=sys.stdout):
    """Both states around the first change of the unconditional arc's state of one table, by Monte Carlo,
    against the late value that the unconditional arc writes there."""
    missing = [name for name in ("cell", "corner", "pin", "table") if name not in study]
    if missing:
        raise MonteCarloError(f"the state choice study has no {missing[0]}")
    corners = {corner.name: corner for corner in config.read_corners(library.corners_file)}
    if study["corner"] not in corners:
        raise MonteCarloError(f"the state choice study's corner {study['corner']} is not in {library.corners_file}")
    if study["table"] not in nldm.TABLES:
        raise MonteCarloError(f"the state choice study's table {study['table']} is not one of {nldm.TABLES}")
    corner = corners[study["corner"]]
    selection = {"cells": [study["cell"]], "corners": [corner], "lib_dir": ROOT / "build" / "state_choice" / "lib",
                 "lvf_cells": [study["cell"]], "lvf_corners": [corner.name]}
    _, plans, _, models = bench.characterise(library, **selection, workers=workers, runs_dir=runs_dir,
                                             report_dir=report_dir, log=log, cost_report=False)
    plan, model = plans[0], models[corner.name][0]
    table = study["table"]
    slews, loads = library.slews_ps(corner), library.loads_ff(plan.cell)
    unconditional = [arc for arc in model.arcs if arc.pin == study["pin"] and not arc.when]
    if len(unconditional) != 1:
        raise MonteCarloError(f"{plan.cell} pin {study['pin']} has {len(unconditional)} unconditional arcs, one expected")
    picked = unconditional[0].moments[table]
    point, states = choice_change(picked["chosen"], slews, loads)

    settings = library.monte_carlo
    job_list, followers, keys = plan_jobs(library, plans, settings, {(plan.cell, corner.name): set(states)},
                                          points_of=lambda *_: [point], prefix="state_choice")
    print(f"state choice: {plan.cell} {corner.name} pin {study['pin']} {table}, {states[0]} and {states[1]} around "
          f"{point[0]:g} ps and {point[1]:g} fF", file=log, flush=True)
    results = jobs.run_all(job_list, runs_dir, workers=workers, log=log, followers=followers)

    measured = {arc.label: arc for arc in cellfn.measured_arcs(plan.arcs)}
    conditional = {arc.when: arc for arc in model.arcs if arc.when}
    rows = []
    for state in states:
        zero, values = state_samples(library, plan, measured[state], results, keys, settings["samples"])[(point, table)]
        mean, deviation, _ = sample_statistics(f"{plan.cell} {state} {table}", values, settings["samples"])
        own = conditional[measured[state].when].moments[table]
        written = [read_picked(own, name, slews, loads, point) for name in ("nominal", "mean_shift", "std_dev")]
        rows.append({"state": state, "t0": zero, "mc_shift": mean - zero, "mc_sigma": deviation,
                     "mc_late": late_value(zero, mean - zero, deviation), "written_late": late_value(*written)})
    unconditional_late = late_value(*[read_picked(picked, name, slews, loads, point)
                                      for name in ("nominal", "mean_shift", "std_dev")])
    latest = max(rows, key=lambda row: row["mc_late"])
    summary = {"cell": plan.cell, "corner": corner.name, "pin": study["pin"], "table": table, "point": point,
               "unconditional_late": unconditional_late, "latest": latest,
               "gap_of_sigma": (unconditional_late - latest["mc_late"]) / latest["mc_sigma"]}
    write_state_choice(report_dir, rows, summary, settings, log)
    return rows, summary


def write_state_choice(report_dir, rows, summary, settings, log):
    with files.replacing(report_dir / "state_choice.csv", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cell", "corner", "pin", "table", "slew_ps", "load_ff", "state", "samples", "seed", "t0_ps",
                         "mc_mean_shift_ps", "mc_sigma_ps", "mc_late_ps", "state_written_late_ps",
                         "unconditional_written_late_ps"])
        for row in rows:
            writer.writerow([summary["cell"], summary["corner"], summary["pin"], summary["table"],
                             f"{summary['point'][0]:g}", f"{summary['point'][1]:g}", row["state"], settings["samples"],
                             settings["seed"], f"{row['t0']:.4f}", f"{row['mc_shift']:.4f}", f"{row['mc_sigma']:.4f}",
                             f"{row['mc_late']:.4f}", f"{row['written_late']:.4f}",
                             f"{summary['unconditional_late']:.4f}"])
    print(f"  {'state':12s} {'T0':>9s} {'MC shift':>9s} {'MC sigma':>9s} {'MC late':>9s} {'own late':>9s}", file=log)
    for row in rows:
        print(f"  {row['state']:12s} {row['t0']:9.3f} {row['mc_shift']:9.3f} {row['mc_sigma']:9.3f} "
              f"{row['mc_late']:9.3f} {row['written_late']:9.3f}", file=log)
    print(f"  unconditional arc's late value {summary['unconditional_late']:.3f} ps, the latest state "
          f"{summary['latest']['state']} {summary['latest']['mc_late']:.3f} ps by Monte Carlo "
          f"({summary['gap_of_sigma']:+.2f} of its sigma)", file=log, flush=True)
