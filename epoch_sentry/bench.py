# Characterisation of cells at corners
import csv
import re
import sys
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

from . import cells as cellfn
from . import config, decks, files, jobs, kit, liberty, nldm, offgrid, physical, spice, switch, variation
from .config import ROOT

GENERATOR = "epoch-sentry run"


class BenchError(Exception):
    pass


@dataclass
class CellPlan:
    cell: str
    corner: object
    netlist: object
    function: object
    output: str
    arcs: list
    lvf: bool
    nominal: dict = field(default_factory=dict)
    shifted: dict = field(default_factory=dict)
    zero: dict = field(default_factory=dict)
    mixed: dict = field(default_factory=dict)
    repairs: dict = field(default_factory=dict)


def preflight(cells, corners, folder=ROOT / "build" / "preflight"):
    """Every tool, variable and file that the jobs need, checked before the first job."""
    try:
        spice.ngspice_binary()
        spice.launcher()
        osdi = kit.osdi_path()
        flavours = sorted({kit.flavour_of(cell) for cell in cells})
        for flavour in flavours:
            if not kit.netlist_path(flavour).is_file():
                raise BenchError(f"kit netlist {kit.netlist_path(flavour)} does not exist")
        for cell in cells:
            liberty.cell_area(cell)
        cards = [f"{polarity}mos_{kit.FLAVOURS[flavour]}" for flavour in flavours for polarity in "np"]
        for corner in {corner.process: corner for corner in corners}.values():
            model = kit.model_path(corner.process)
            found = kit.scan_model(model)
            missing = [card for card in cards if card not in found]
            if missing:
                raise BenchError(f"{model} has no card {missing[0]}, which the cells use")
            load_cards(folder / corner.process, osdi, model, cards, corner)
    except (spice.SpiceError, kit.KitError, liberty.LibertyError, BenchError) as error:
        raise BenchError(f"before any job: {error}") from None


# the first line that names why ngspice could not load a file or card
_CAUSES = [re.compile(pattern) for pattern in (r"Error opening osdi lib.*", r".*: Fatal: .*", r".*out of bounds.*",
                                               r".*can't find model.*", r"(?i).*\berror\b.*")]


def load_cards(folder, osdi, model, cards, corner):
    """ngspice loads the OSDI file and every card in a one-device deck, so that a bad OSDI file, card or
    parameter is named here rather than as an empty netlist in every job."""
    folder.mkdir(parents=True, exist_ok=True)
    files.write_text(folder / ".spiceinit", spice.spiceinit_text(osdi))
    files.write_text(folder / "deck.sp", decks.render("preflight.sp.j2", model=str(model), model_name=model.name,
                                                      osdi_name=osdi.name, cards=cards, vdd=corner.vdd,
                                                      temp=corner.temp))
    try:
        output, _ = spice.run_ngspice(folder, limit_s=60)
        spice.check_messages((folder / "stderr.log").read_text(errors="replace"), model)
        spice.parse_output(output, [0], [f"i_{card}" for card in cards])
    except spice.MessageError as error:
        raise BenchError(str(error)) from None
    except spice.SpiceError as error:
        text = [line.strip() for name in ("stdout.log", "stderr.log") if (folder / name).is_file()
                for line in (folder / name).read_text(errors="replace").splitlines()]
        cause = next((line for pattern in _CAUSES for line in text if pattern.fullmatch(line)), str(error))
        raise BenchError(f"ngspice could not load {model} through {osdi}: {cause}") from None


def plan_cell(library, cell, corner, lvf):
    kind = library.kinds[library.kind_of(cell)]
    netlist = kit.read_cell(cell)
    function = cellfn.Function(kind["function"])
    ports = {port.upper() for port in netlist.ports}
    for pin in function.pins + [kind["output"]]:
        if pin.upper() not in ports:
            raise BenchError(f"{cell}: pin {pin} of the function is not a port of {netlist.source}")
    extra = ports - {pin.upper() for pin in function.pins} - {kind["output"].upper(), "VDD", "VSS"}
    if extra:
        raise BenchError(f"{cell}: ports {sorted(extra)} of the netlist are not in the function")
    try:
        switch.check_function(netlist, function, kind["output"])
    except switch.SwitchError as error:
        raise BenchError(str(error)) from None
    return CellPlan(cell, corner, netlist, function, kind["output"], cellfn.arcs_of(function), lvf)


def plans_of(library, cells, corners, lvf_cells, lvf_corners):
    return [plan_cell(library, cell, corner, cell in lvf_cells and corner.name in lvf_corners)
            for corner in corners for cell in cells]


def zero_from_nominal(library):
    """The nominal job serves as the zero-shift run when the shifted rule integrates exactly as the nominal
    rule does: its transients are then the same, with the same stop times, and give the same figures to the
    last printed digit."""
    nominal, shifted = library.rule("nominal"), library.rule("shifted")
    same = all(nominal.get(name) == shifted.get(name) for name in ("method", "points", "retries", "retry_divisor",
                                                                  "error_control"))
    return same and not shifted.get("window_corners")


def build_jobs(library, plans, select=cellfn.measured_arcs):
    """Nominal jobs of the selected arcs, and a follower that makes an arc's shifted jobs from its nominal results."""
    job_list, lvf_arcs = [], {}
    for plan in plans:
        slews = library.slews_ps(plan.corner)
        loads = library.loads_ff(plan.cell)
        for arc in select(plan.arcs):
            job = nldm.nominal_job(library, plan.netlist, arc, plan.output, plan.corner, slews, loads)
            plan.nominal[arc.label] = job.key
            job_list.append(job)
            if plan.lvf:
                lvf_arcs[job.key] = (plan, arc, slews, loads)

    devices, zeros, zero_runs, waiting = {}, set(), {}, defaultdict(list)

    def repair(plan, arc, device, stored, zero_stored):
        job = retry_repair(library, plan, arc, device, stored, zero_stored)
        if job is None:
            return []
        plan.repairs[(arc.label, device.name)] = job.key
        return [job]

    def followers(key, stored):
        # a device job waits for its zero-shift run before its retries are compared
        if key in devices:
            plan, arc, device = devices[key]
            zero_key = plan.zero[arc.label]
            if zero_key not in zero_runs:
                waiting[zero_key].append((key, stored))
                return []
            return repair(plan, arc, device, stored, zero_runs[zero_key])
        if key in zeros:
            zero_runs[key] = stored
            made = []
            for device_key, device_stored in waiting.pop(key, []):
                plan, arc, device = devices[device_key]
                made += repair(plan, arc, device, device_stored, stored)
            return made
        if key not in lvf_arcs:
            return []

        # shifted jobs of a nominal run
        plan, arc, slews, loads = lvf_arcs[key]
        made = []
        if zero_from_nominal(library):
            plan.zero[arc.label] = key
            zero_runs[key] = stored
        else:
            zero = variation.zero_job(library, plan.netlist, arc, plan.output, plan.corner, slews, loads, stored)
            plan.zero[arc.label] = zero.key
            zeros.add(zero.key)
            made.append(zero)
        for device, job in variation.device_jobs(library, plan.netlist, arc, plan.output, plan.corner,
                                                 slews, loads, stored):
            plan.shifted.setdefault(arc.label, {})[device.name] = job.key
            devices[job.key] = (plan, arc, device)
            made.append(job)
        for pair, job in variation.mixed_jobs(library, plan.netlist, arc, plan.output, plan.corner, slews, loads,
                                              stored):
            plan.mixed.setdefault(arc.label, {})[pair] = job.key
            made.append(job)
        return made

    return job_list, followers


def retry_repair(library, plan, arc, device, stored, zero_stored):
    """A job that runs again every point where a device's shifted runs and the zero-shift run took unequal
    retries: the zero-shift run and both shifted runs, all at the retry level of the most retried of them,
    so that the curvature compares runs at one step. None when every point agrees."""
    levels = defaultdict(set)
    for source in (zero_stored, stored):
        for case, row in zip(source["cases"], source["results"]):
            levels[(case["slew_ps"], case["load_ff"])].add(int(row["tries"]))
    unequal = [point for point, found in levels.items() if len(found) > 1]
    if not unequal:
        return None
    param = f"dvt_{device.name}"
    sigma = variation.device_sigma(library, plan.netlist, device)
    settings = variation.point_settings(zero_stored, library.rule("shifted"))
    cases = []
    for point in unequal:
        for shift in ({}, {param: variation.delvtrand(sigma)}, {param: variation.delvtrand(-sigma)}):
            cases.append({"slew_ps": point[0], "load_ff": point[1], "shifts": shift, "level": max(levels[point]),
                          **settings[point]})
    return decks.arc_job(f"{stored['key']}/retried", plan.netlist, arc, plan.output, plan.corner,
                         library.slews_ps(plan.corner), library.loads_ff(plan.cell), cases, library.rule("shifted"),
                         shift_params=[param])


def repaired_runs(zero_stored, stored, repair):
    """The zero-shift and device runs of one device with the points of its retry repair replaced."""
    zero = {"key": zero_stored["key"], "cases": list(zero_stored["cases"]), "results": list(zero_stored["results"])}
    device = {"key": stored["key"], "cases": list(stored["cases"]), "results": list(stored["results"])}
    for start in range(0, len(repair["cases"]), 3):
        point = (repair["cases"][start]["slew_ps"], repair["cases"][start]["load_ff"])
        zero_index = [index for index, case in enumerate(zero["cases"])
                      if (case["slew_ps"], case["load_ff"]) == point]
        device_index = [index for index, case in enumerate(device["cases"])
                        if (case["slew_ps"], case["load_ff"]) == point]
        if len(zero_index) != 1 or len(device_index) != 2:
            raise BenchError(f"{repair['key']}: point {point} is not one zero-shift and two shifted runs")
        zero["results"][zero_index[0]] = repair["results"][start]
        for offset, index in enumerate(device_index):
            device["results"][index] = repair["results"][start + 1 + offset]
    return zero, device


def zero_rows(library, plan, arc, results):
    """Key and figures of the zero-shift run of one measured arc."""
    key = plan.zero[arc.label]
    return key, nldm.figures(key, results[key], arc.sense, plan.corner.vdd, library.transient["settle_fraction"])


def device_terms(library, plan, arc, results):
    """Each device's slope and curvature tables of one measured arc."""
    corner = plan.corner
    slews, loads = library.slews_ps(corner), library.loads_ff(plan.cell)
    fraction = library.transient["settle_fraction"]
    zero_key, rows_of_zero = zero_rows(library, plan, arc, results)
    terms = {}
    for device, key in plan.shifted[arc.label].items():
        zero_stored, stored = results[zero_key], results[key]
        rows = rows_of_zero
        if (arc.label, device) in plan.repairs:
            zero_stored, stored = repaired_runs(zero_stored, stored, results[plan.repairs[(arc.label, device)]])
            rows = nldm.figures(zero_key, zero_stored, arc.sense, corner.vdd, fraction)
        variation.check_same_steps(zero_stored, stored)
        terms[device] = variation.device_terms(key, stored, rows, arc.sense, corner.vdd, slews, loads, fraction)
    return terms


def mixed_terms(library, plan, arc, results):
    """Mixed term tables of each pair of parallel devices of one measured arc."""
    zero_key, rows_of_zero = zero_rows(library, plan, arc, results)
    shifted = plan.shifted[arc.label]
    tables = {}
    for (first, second), key in plan.mixed.get(arc.label, {}).items():
        for runs in (key, shifted[first], shifted[second]):
            variation.check_same_steps(results[zero_key], results[runs])
        tables[(first, second)] = variation.mixed_term(
            key, results[key], results[shifted[first]], results[shifted[second]], rows_of_zero, arc.sense,
            plan.corner.vdd, library.slews_ps(plan.corner), library.loads_ff(plan.cell),
            library.transient["settle_fraction"])
    return tables


def lvf_moments(library, plan, arc, results):
    """Moment tables of one measured arc from its device, pair and zero-shift runs."""
    return variation.moment_tables(device_terms(library, plan, arc, results),
                                   mixed_terms(library, plan, arc, results))


def pick(chosen, tables_by_state):
    return [[tables_by_state[state][i][j] for j, state in enumerate(row)] for i, row in enumerate(chosen)]


def lvf_groups(pin, name, moments, exclusions):
    """LVF groups of one table of a pin's arc, or none where a gate left out any class of the pin.

    A timer reads a missing sigma table as no variation on that edge, so a class that misses takes the LVF
    of every table of its pin with it.
    """
    if any(excluded == pin for excluded, _ in exclusions):
        return {}
    return variation.liberty_groups(name, moments)


def assemble(library, plan, results, exclusions=(), added=None):
    """Cell model with every arc; an unconditional arc of several side states takes, at each point and for
    each table, the nominal value and the LVF moments of the slowest state there.

    exclusions: (pin, table) pairs of the classes that a gate left out; every LVF group of their pins is left
    out of the model. added: {state label: {(point, table): moments}} at the points that config/library.toml
    adds to LVF tables, whose LVF groups are written on their own index.
    """
    refined = offgrid.refined_tables(library, plan) if plan.lvf else {}
    corner = plan.corner
    slews = library.slews_ps(corner)
    loads = library.loads_ff(plan.cell)
    fraction = library.transient["settle_fraction"]
    measured, moments, capacitance = {}, {}, defaultdict(list)
    for arc in cellfn.measured_arcs(plan.arcs):
        key = plan.nominal[arc.label]
        tables = nldm.nominal_tables(key, results[key], arc.sense, corner.vdd, slews, loads, fraction)
        measured[arc.label] = tables
        capacitance[arc.pin].append(nldm.pin_capacitance(tables["_rows"], corner.vdd))
        if plan.lvf:
            moments[arc.label] = lvf_moments(library, plan, arc, results)

    timing = []
    for arc in plan.arcs:
        labels = [cellfn.state_label(arc.pin, state) for state in arc.states] if len(arc.states) > 1 else [arc.label]
        tables, groups, picked = {}, {}, {}
        for name in nldm.TABLES:
            chosen = cellfn.choose_states({label: measured[label][name] for label in labels})
            tables[name] = pick(chosen, {label: measured[label][name] for label in labels})
            picked[name] = {"chosen": chosen, "nominal": tables[name]}
            if plan.lvf and (arc.pin, name) in refined:
                picked[name] = refined_pick(labels, measured, moments, added or {}, name, slews, loads,
                                            refined[(arc.pin, name)])
                groups.update({group: liberty.IndexedTable(*refined[(arc.pin, name)], values) for group, values
                               in lvf_groups(arc.pin, name, picked[name], exclusions).items()})
            elif plan.lvf:
                for moment in variation.MOMENTS:
                    picked[name][moment] = pick(chosen, {label: moments[label][name][moment] for label in labels})
                groups.update(lvf_groups(arc.pin, name, picked[name], exclusions))
        timing.append(liberty.TimingArc(arc.pin, arc.sense,
                                        arc.when if arc.conditional else "",
                                        arc.sdf_cond if arc.conditional else "", tables, groups, picked))

    # worst state per pin for capacitance
    pin_caps = {pin: (max(rise for rise, _ in values), max(fall for _, fall in values))
                for pin, values in capacitance.items()}
    return liberty.CellModel(plan.cell, plan.function.text, plan.output, plan.function.pins,
                             liberty.cell_area(plan.cell), pin_caps, timing, loads)


def refined_pick(labels, measured, moments, added, name, slews, loads, index):
    """Nominal values, slowest states and moments of one table on an index with added points."""
    rows, columns = index
    nominal = {label: offgrid.merged(measured[label][name], slews, loads, added.get(label, {}), name, "nominal",
                                     rows, columns) for label in labels}
    chosen = cellfn.choose_states(nominal)
    picked = {"chosen": chosen, "nominal": pick(chosen, nominal), "index": index}
    for moment in variation.MOMENTS:
        picked[moment] = pick(chosen, {label: offgrid.merged(moments[label][name][moment], slews, loads,
                                                            added.get(label, {}), name, moment, rows, columns)
                                       for label in labels})
    return picked


def check_slew_range(models, slews_ps, corner):
    """Every output slew must lie inside the input slew index of its corner."""
    worst = None
    for model in models:
        for arc in model.arcs:
            for name in ("rise_transition", "fall_transition"):
                for row in arc.tables[name]:
                    for value in row:
                        if worst is None or value > worst[0]:
                            worst = (value, model.name, arc.pin, name)
    if worst is None:
        raise BenchError(f"{corner.name}: no output slews to check")
    if worst[0] > slews_ps[-1]:
        raise BenchError(
            f"{corner.name}: {worst[1]} {worst[3]} from {worst[2]} reaches {worst[0]:.1f} ps, beyond the "
            f"last slew index {slews_ps[-1]} ps, so a downstream cell would be timed by extrapolation")
    return worst


def write_costs(path, plans, results):
    """Transients, accepted points and seconds of the jobs run here, per cell, corner and step rule."""
    path.parent.mkdir(parents=True, exist_ok=True)
    totals = defaultdict(lambda: [0, 0, 0, 0.0])
    for plan in plans:
        groups = [("nominal", list(plan.nominal.values())),
                  ("shifted", [key for devices in plan.shifted.values() for key in devices.values()]
                   + [key for pairs in plan.mixed.values() for key in pairs.values()]
                   + list(plan.repairs.values())
                   + [key for key in plan.zero.values() if key not in plan.nominal.values()])]
        for rule, keys in groups:
            for key in keys:
                stored = results[key]
                if stored.get("reused"):
                    continue
                entry = totals[(plan.cell, plan.corner.name, rule)]
                entry[0] += 1
                entry[1] += stored["transients"]
                entry[2] += stored["points"]
                entry[3] += stored["elapsed_s"]
    with files.replacing(path, newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cell", "corner", "rule", "jobs", "transients", "points", "seconds",
                         "points_per_transient", "seconds_per_transient", "microseconds_per_point"])
        for (cell, corner, rule), (count, transients, points, seconds) in sorted(totals.items()):
            writer.writerow([cell, corner, rule, count, transients, points, f"{seconds:.1f}",
                             f"{points / transients:.0f}", f"{seconds / transients:.4f}",
                             f"{seconds / points * 1e6:.1f}"])
    return totals


def sample_selection(library, sample, corner_names=None):
    """Cells, corners, Liberty folder and LVF settings of the CI sample, as characterise takes them."""
    corners = config.read_corners(sample.limits)
    if corner_names:
        known = {corner.name: corner for corner in corners}
        missing = [name for name in corner_names if name not in known]
        if missing:
            raise config.ConfigError(f"corners {missing} are not in {sample.limits}")
        corners = [known[name] for name in corner_names]
    return {"cells": [cell for cell in sample.cells if library.is_built(cell)], "corners": corners,
            "lib_dir": ROOT / sample.lib_dir, "lvf_cells": sample.lvf_cells, "lvf_corners": sample.lvf_corners}


def characterise(library, cells, corners, lib_dir, lvf_cells, lvf_corners, workers=None,
                 runs_dir=ROOT / "build" / "runs", report_dir=ROOT / "build" / "report", log=sys.stdout,
                 exclusions=None, cost_report=True):
    """Run or reuse every job, hold the nominal tables to rising with load (physical.py), and write one Liberty
    file per flavour and corner.

    exclusions: {(cell, corner name): {(pin, table)}} of the classes that a gate left out, whose pins lose
    their LVF groups. The cost report is written unless cost_report is false (a caller that only reuses the
    jobs).
    Returns the files written, the plans, the job results and the models by corner name.
    """
    unknown = [cell for cell in cells if not library.is_built(cell)]
    if unknown:
        raise BenchError(f"cells {unknown} are not of a built kind ({library.built})")
    preflight(cells, corners, Path(runs_dir).parent / "preflight")
    plans = plans_of(library, cells, corners, lvf_cells, lvf_corners)
    job_list, followers = build_jobs(library, plans)
    print(f"{len(plans)} cell corners, {len(job_list)} nominal jobs", file=log, flush=True)
    results = jobs.run_all(job_list, runs_dir, workers=workers, log=log, followers=followers)
    physical.check(library, plans, results, runs_dir, Path(report_dir) / "physical.csv" if cost_report else None,
                   workers=workers, log=log)
    added = offgrid.refine_runs(library, plans, runs_dir, workers, log)

    written, models_by_corner = [], {}
    for corner in corners:
        models = [assemble(library, plan, results, (exclusions or {}).get((plan.cell, corner.name), ()),
                           added.get(id(plan)))
                  for plan in plans if plan.corner == corner]
        models_by_corner[corner.name] = models
        slews = library.slews_ps(corner)
        worst = check_slew_range(models, slews, corner)
        print(f"{corner.name}: longest output slew {worst[0]:.1f} ps ({worst[1]} {worst[3]}), "
              f"last slew index {slews[-1]} ps", file=log, flush=True)
        by_flavour = defaultdict(list)
        for model in models:
            by_flavour[kit.flavour_of(model.name)].append(model)
        for flavour, group in sorted(by_flavour.items()):
            name = f"epoch_asap7_{flavour}_{corner.name}"
            path = Path(lib_dir) / corner.name / f"{name}.lib"
            written.append(liberty.write_library(path, name, corner, slews, group, GENERATOR))
            print(f"wrote {path}", file=log, flush=True)
    if cost_report:
        write_costs(Path(report_dir) / "costs.csv", plans, results)
    return written, plans, results, models_by_corner
