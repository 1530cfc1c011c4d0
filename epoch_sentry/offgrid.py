# Runs at points off the grid
import math
from collections import defaultdict

from . import bench, decks, jobs, nldm, variation
from . import cells as cellfn


class BetweenError(Exception):
    pass


def rounded(value):
    return float(f"{value:.6g}")


def point_cases(points, settings, shifts=None):
    shifts = shifts or [{}]
    return [{"slew_ps": slew, "load_ff": load, "shifts": dict(shift), **settings[(slew, load)]}
            for slew, load in points for shift in shifts]


def nominal_job(library, plan, arc, points, prefix):
    cases = [{"slew_ps": slew, "load_ff": load, "shifts": {}} for slew, load in points]
    return decks.arc_job(f"{prefix}/nominal", plan.netlist, arc, plan.output, plan.corner,
                         library.slews_ps(plan.corner), library.loads_ff(plan.cell), cases, library.rule("nominal"),
                         calibration=library.transient)


def shifted_jobs(library, plan, arc, points, nominal, prefix):
    """Zero-shift, device and pair jobs at the points, with the stop times of the nominal job there."""
    rule = library.rule("shifted")
    settings = variation.point_settings(nominal, rule)
    slews, loads = library.slews_ps(plan.corner), library.loads_ff(plan.cell)
    made = {}
    if bench.zero_from_nominal(library):
        made["zero"] = None
    else:
        made["zero"] = decks.arc_job(f"{prefix}/zero", plan.netlist, arc, plan.output, plan.corner, slews, loads,
                                     point_cases(points, settings), rule)
    for device in plan.netlist.devices:
        param = f"dvt_{device.name}"
        sigma = variation.device_sigma(library, plan.netlist, device)
        shifts = [{param: variation.delvtrand(sigma)}, {param: variation.delvtrand(-sigma)}]
        made[device.name] = decks.arc_job(f"{prefix}/{device.name}", plan.netlist, arc, plan.output, plan.corner,
                                          slews, loads, point_cases(points, settings, shifts), rule,
                                          shift_params=[param])
    for pair in plan.netlist.parallel_pairs():
        shift = {f"dvt_{name}": variation.delvtrand(variation.device_sigma(library, plan.netlist,
                                                                             plan.netlist.device(name)))
                 for name in pair}
        made[pair] = decks.arc_job(f"{prefix}/{'_'.join(pair)}", plan.netlist, arc, plan.output, plan.corner,
                                   slews, loads, point_cases(points, settings, [shift]), rule,
                                   shift_params=sorted(shift))
    return made


def check_points(key, stored, points, per_point):
    """The runs of a job must be exactly `per_point` runs at each point, in order."""
    found = [(case["slew_ps"], case["load_ff"]) for case in stored["cases"]]
    expected = [point for point in points for _ in range(per_point)]
    if found != expected or len(stored["results"]) != len(expected):
        raise BetweenError(f"{key}: {len(stored['results'])} runs at {len(set(found))} points, "
                           f"{len(expected)} runs at {len(points)} points expected")


def direct_moments(library, plan, arc, points, results, keys):
    """Second-order moments of every table at each point from the runs there, as a grid point takes them:
    {(point, table): moments}."""
    fraction, vdd = library.transient["settle_fraction"], plan.corner.vdd
    zero_key = keys["zero"] or keys["nominal"]
    zero_stored = results[zero_key]
    check_points(zero_key, zero_stored, points, 1)
    zero = nldm.figures(zero_key, zero_stored, arc.sense, vdd, fraction)

    # the slowest state at an added point is chosen on the nominal rule, as on the grid
    nominal_stored = results[keys["nominal"]]
    check_points(keys["nominal"], nominal_stored, points, 1)
    nominal = nldm.figures(keys["nominal"], nominal_stored, arc.sense, vdd, fraction)
    devices = [device.name for device in plan.netlist.devices]
    singles = {}
    for name in devices:
        stored = results[keys[name]]
        check_points(keys[name], stored, points, 2)
        rows = zero
        repair = keys.get(("repair", name))
        if repair:
            zero_fixed, stored = bench.repaired_runs(zero_stored, stored, results[repair])
            rows = nldm.figures(zero_key, zero_fixed, arc.sense, vdd, fraction)
            variation.check_same_steps(zero_fixed, stored)
        else:
            variation.check_same_steps(zero_stored, stored)
        figures = nldm.figures(keys[name], stored, arc.sense, vdd, fraction)
        singles[name] = (figures[0::2], figures[1::2], rows)
    pairs = []
    for pair in plan.netlist.parallel_pairs():
        stored = results[keys[pair]]
        check_points(keys[pair], stored, points, 1)
        for name in (keys[pair], keys[pair[0]], keys[pair[1]]):
            variation.check_same_steps(zero_stored, results[name])
        pairs.append((pair, nldm.figures(keys[pair], stored, arc.sense, vdd, fraction)))

    found = {}
    for index, point in enumerate(points):
        for name in variation.TIMING:
            terms = []
            for device in devices:
                plus, minus, rows = singles[device]
                terms.append((0.5 * (plus[index][name] - minus[index][name]),
                              0.5 * (plus[index][name] + minus[index][name] - 2 * rows[index][name])))
            cross = [(devices.index(one), devices.index(two),
                      both[index][name] - singles[one][0][index][name] - singles[two][0][index][name]
                      + zero[index][name]) for (one, two), both in pairs]
            moments = variation.point_moments(terms, cross)
            for moment, value in moments.items():
                if not math.isfinite(value):
                    raise BetweenError(f"{plan.cell} {plan.corner.name} {arc.label} {name} at {point[0]:g} ps "
                                       f"{point[1]:g} fF: the direct {moment} is {value}")
            found[(point, name)] = {**moments, "nominal": nominal[index][name]}
    return found


def point_runs(library, layout, runs_dir, workers, log):
    """Direct moments at the points of each (plan, measured arc, points, key prefix): a nominal job for the
    stop times, then the zero-shift, device and pair jobs, then a rerun at one retry level of every device
    whose runs took other retries than its zero-shift run."""
    nominal_jobs = [nominal_job(library, plan, arc, points, prefix) for plan, arc, points, prefix in layout]
    nominal = jobs.run_all(nominal_jobs, runs_dir, workers=workers, log=log)
    shifted, keys = [], []
    for (plan, arc, points, prefix), job in zip(layout, nominal_jobs):
        made = shifted_jobs(library, plan, arc, points, nominal[job.key], prefix)
        keys.append({name: (made_job.key if made_job else None) for name, made_job in made.items()})
        keys[-1]["nominal"] = job.key
        shifted += [made_job for made_job in made.values() if made_job]
    runs = {**nominal, **jobs.run_all(shifted, runs_dir, workers=workers, log=log)}

    repairs = []
    for (plan, arc, points, prefix), found in zip(layout, keys):
        zero = runs[found["zero"] or found["nominal"]]
        for device in plan.netlist.devices:
            job = bench.retry_repair(library, plan, arc, device, runs[found[device.name]], zero)
            if job is not None:
                found[("repair", device.name)] = job.key
                repairs.append(job)
    if repairs:
        runs.update(jobs.run_all(repairs, runs_dir, workers=workers, log=log))
    return [direct_moments(library, plan, arc, points, runs, found)
            for (plan, arc, points, _), found in zip(layout, keys)]


def added_index(library, cell, corner, pin, table, slews_ps, loads_ff):
    """The index of one LVF table with the points that config/library.toml adds to it."""
    settings = library.lvf_between
    entries = [entry for entry in settings.get("added", [])
               if (entry["cell"], entry["corner"], entry["pin"], entry["table"]) == (cell, corner, pin, table)]
    if len(entries) > 1:
        raise BetweenError(f"{cell} {corner} {pin} {table}: added points are listed {len(entries)} times")
    if not entries:
        return slews_ps, loads_ff
    indices = []
    for grid, name in ((slews_ps, "slew_ps"), (loads_ff, "load_ff")):
        added = entries[0].get(name, [])
        where = f"{cell} {corner} {pin} {table} {name}"
        if len(added) > settings["cap"]:
            raise BetweenError(f"{where}: {len(added)} added points, more than the cap of {settings['cap']}")
        for value in added:
            if not grid[0] < value < grid[-1] or value in grid or added.count(value) > 1:
                raise BetweenError(f"{where}: {value} is not a new point inside {grid[0]} to {grid[-1]}")
        indices.append(sorted(grid + list(added)))
    return indices[0], indices[1]


def refined_tables(library, plan):
    """{(pin, table): (slews, loads)} of a plan's tables that carry added points."""
    slews, loads = library.slews_ps(plan.corner), library.loads_ff(plan.cell)
    found = {}
    for pin in plan.function.pins:
        for name in variation.TIMING:
            index = added_index(library, plan.cell, plan.corner.name, pin, name, slews, loads)
            if index != (slews, loads):
                found[(pin, name)] = index
    return found


def refine_runs(library, plans, runs_dir, workers, log):
    """Moments at the added points of every refined table, for each measured state of its pin:
    {id(plan): {state label: {(point, table): moments}}}."""
    layout = []
    for plan in plans:
        if not plan.lvf:
            continue
        slews, loads = library.slews_ps(plan.corner), library.loads_ff(plan.cell)
        points = defaultdict(set)
        for (pin, _), (rows, columns) in refined_tables(library, plan).items():
            points[pin] |= {(slew, load) for slew in rows for load in columns
                            if slew not in slews or load not in loads}
        for arc in cellfn.measured_arcs(plan.arcs):
            if points.get(arc.pin):
                layout.append((plan, arc, sorted(points[arc.pin]),
                               f"refine/{plan.corner.name}/{plan.cell}/{arc.label}"))
    if not layout:
        return {}
    print(f"added LVF index points: {sum(len(entry[2]) for entry in layout)} point runs", file=log, flush=True)
    found = defaultdict(dict)
    for (plan, arc, _, _), moments in zip(layout, point_runs(library, layout, runs_dir, workers, log)):
        found[id(plan)][arc.label] = moments
    return found


def merged(table, slews_ps, loads_ff, extra, name, moment, rows, columns):
    """A table on an index with added points, from the grid's table and the moments at the added points."""
    values = []
    for slew in rows:
        values.append([])
        for load in columns:
            if slew in slews_ps and load in loads_ff:
                values[-1].append(table[slews_ps.index(slew)][loads_ff.index(load)])
            else:
                point = (slew, load)
                if (point, name) not in extra:
                    raise BetweenError(f"{name}: no run at the added point {slew:g} ps {load:g} fF")
                values[-1].append(extra[(point, name)][moment])
    return values
