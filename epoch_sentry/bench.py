# Characterisation of cells at corners
import csv
import sys
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

from . import cells as cellfn
from . import jobs, kit, liberty, nldm, spice, variation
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


def preflight(cells, corners):
    """Every tool, variable and file that the jobs need, checked before the first job."""
    try:
        spice.ngspice_binary()
        kit.osdi_path()
        for process in sorted({corner.process for corner in corners}):
            kit.scan_model(kit.model_path(process))
        for flavour in sorted({kit.flavour_of(cell) for cell in cells}):
            if not kit.netlist_path(flavour).is_file():
                raise BenchError(f"kit netlist {kit.netlist_path(flavour)} does not exist")
        for cell in cells:
            liberty.cell_area(cell)
    except (spice.SpiceError, kit.KitError, liberty.LibertyError) as error:
        raise BenchError(f"before any job: {error}") from None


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
    return CellPlan(cell, corner, netlist, function, kind["output"], cellfn.arcs_of(function), lvf)


def build_jobs(library, plans):
    """Nominal jobs of every arc, and a follower that makes an arc's shifted jobs from its nominal results."""
    job_list, lvf_arcs = [], {}
    for plan in plans:
        slews = library.slews_ps(plan.corner)
        loads = library.loads_ff(plan.cell)
        for arc in cellfn.measured_arcs(plan.arcs):
            job = nldm.nominal_job(library, plan.netlist, arc, plan.output, plan.corner, slews, loads)
            plan.nominal[arc.label] = job.key
            job_list.append(job)
            if plan.lvf:
                lvf_arcs[job.key] = (plan, arc, slews, loads)

    def followers(key, stored):
        if key not in lvf_arcs:
            return []
        plan, arc, slews, loads = lvf_arcs[key]
        made = []
        for device, job in variation.device_jobs(library, plan.netlist, arc, plan.output, plan.corner,
                                                 slews, loads, stored):
            plan.shifted.setdefault(arc.label, {})[device.name] = job.key
            made.append(job)
        return made

    return job_list, followers


def assemble(library, plan, results):
    """Cell model with every arc, the slowest-state arcs built pointwise from the conditional ones."""
    corner = plan.corner
    slews = library.slews_ps(corner)
    loads = library.loads_ff(plan.cell)
    fraction = library.transient["settle_fraction"]
    measured, sigmas, capacitance = {}, {}, defaultdict(list)
    for arc in cellfn.measured_arcs(plan.arcs):
        key = plan.nominal[arc.label]
        tables = nldm.nominal_tables(key, results[key], arc.sense, corner.vdd, slews, loads, fraction)
        measured[arc.label] = tables
        capacitance[arc.pin].append(nldm.pin_capacitance(tables["_rows"], corner.vdd))
        if plan.lvf:
            changes = {device: variation.device_changes(lvf_key, results[lvf_key], arc.sense, corner.vdd,
                                                        slews, loads, fraction)
                       for device, lvf_key in plan.shifted[arc.label].items()}
            sigmas[arc.label] = variation.sigma_tables(changes)

    timing = []
    for arc in plan.arcs:
        if len(arc.states) == 1:
            label = arc.label
            tables = {name: measured[label][name] for name in nldm.TABLES}
            sigma = sigmas.get(label, {})
        else:
            labels = [cellfn.state_label(arc.pin, state) for state in arc.states]
            tables, sigma = {}, {}
            for name in nldm.TABLES:
                table, chosen = cellfn.slowest({label: measured[label][name] for label in labels})
                tables[name] = table
                if plan.lvf:
                    group = variation.LVF_TABLES[name]
                    sigma[group] = [[sigmas[chosen[i][j]][group][i][j] for j in range(len(loads))]
                                    for i in range(len(slews))]
        timing.append(liberty.TimingArc(arc.pin, arc.sense,
                                        arc.when if arc.conditional else "",
                                        arc.sdf_cond if arc.conditional else "", tables, sigma))

    # worst state per pin for capacitance
    pin_caps = {pin: (max(rise for rise, _ in values), max(fall for _, fall in values))
                for pin, values in capacitance.items()}
    return liberty.CellModel(plan.cell, plan.function.text, plan.output, plan.function.pins,
                             liberty.cell_area(plan.cell), pin_caps, timing, loads)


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
                  ("shifted", [key for devices in plan.shifted.values() for key in devices.values()])]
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
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cell", "corner", "rule", "jobs", "transients", "points", "seconds",
                         "points_per_transient", "seconds_per_transient", "microseconds_per_point"])
        for (cell, corner, rule), (count, transients, points, seconds) in sorted(totals.items()):
            writer.writerow([cell, corner, rule, count, transients, points, f"{seconds:.1f}",
                             f"{points / transients:.0f}", f"{seconds / transients:.4f}",
                             f"{seconds / points * 1e6:.1f}"])
    return totals


def characterise(library, cells, corners, lib_dir, lvf_cells, lvf_corners, workers=None,
                 runs_dir=ROOT / "build" / "runs", report_dir=ROOT / "build" / "report", log=sys.stdout):
    unknown = [cell for cell in cells if not library.is_built(cell)]
    if unknown:
        raise BenchError(f"cells {unknown} are not of a built kind ({library.built})")
    preflight(cells, corners)
    plans = [plan_cell(library, cell, corner, cell in lvf_cells and corner.name in lvf_corners)
             for corner in corners for cell in cells]
    job_list, followers = build_jobs(library, plans)
    print(f"{len(plans)} cell corners, {len(job_list)} nominal jobs", file=log, flush=True)
    results = jobs.run_all(job_list, runs_dir, workers=workers, log=log, followers=followers)

    written = []
    for corner in corners:
        models = [assemble(library, plan, results) for plan in plans if plan.corner == corner]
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
    write_costs(Path(report_dir) / "costs.csv", plans, results)
    return written, plans, results
