# Timed paths
import csv
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import cells as cellfn
from . import decks, files, jobs, kit, libread, nldm, tools
from .config import ROOT


class PathError(Exception):
    pass


PATHS = ROOT / "config" / "paths.toml"
TCL = ROOT / "sta" / "paths.tcl"
LAUNCHES = ("rise", "fall")


@dataclass
class Stage:
    cell: str
    pin: str
    side: dict
    sense: str
    output: str
    inputs: list


@dataclass
class TimedPath:
    name: str
    stages: list

    def edges(self, launch):
        """The edge of every net, from the path input n0 to the path end, for one launch edge."""
        found = [launch]
        for stage in self.stages:
            found.append(found[-1] if stage.sense == "positive_unate" else flipped(found[-1]))
        return found


def flipped(edge):
    return "fall" if edge == "rise" else "rise"


@dataclass
class Settings:
    slew_ps: dict
    settle_ps: dict
    wire_ff: float
    end_load_ff: float
    heavy: dict
    bound: float
    lookup_ps: float
    paths: list


# Path description
def read_settings(library, path=PATHS):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
        launch = data["launch"]
        settings = Settings({name: float(value) for name, value in launch["slew_ps"].items()},
                            {name: float(value) for name, value in launch["settle_ps"].items()},
                            float(launch["wire_ff"]), float(launch["end_load_ff"]), dict(data["heavy"]),
                            float(data["bound"]["path_error"]), float(data["bound"]["stage_lookup_ps"]), [])
        entries = data["path"]
    except (OSError, KeyError, TypeError, ValueError, tomllib.TOMLDecodeError) as error:
        raise PathError(f"{path}: cannot read the timed paths ({type(error).__name__}: {error})") from None
    names = [entry.get("name") for entry in entries]
    if len(set(names)) != len(names):
        raise PathError(f"{path}: path names {names} are not unique")
    for entry in entries:
        stages = [stage_of(library, entry["name"], index, item) for index, item in enumerate(entry["stages"], 1)]
        if not stages:
            raise PathError(f"{path}: path {entry['name']} has no stages")
        settings.paths.append(TimedPath(entry["name"], stages))
    if settings.heavy["path"] not in names or not 1 <= int(settings.heavy["stage"]) <= \
            len(settings.paths[names.index(settings.heavy["path"])].stages) - 1:
        raise PathError(f"{path}: the heavy stage {settings.heavy} is not an inner stage of a path")
    return settings


def stage_of(library, path_name, index, item):
    """One stage, whose side inputs must set every other input and let the pin switch the output."""
    cell, pin, side = item["cell"], item["pin"], {name: int(level) for name, level in item.get("side", {}).items()}
    kind = library.kinds[library.kind_of(cell)]
    function = cellfn.Function(kind["function"])
    others = sorted(name for name in function.pins if name != pin)
    where = f"path {path_name} stage {index} ({cell} {pin})"
    if pin not in function.pins or sorted(side) != others or any(level not in (0, 1) for level in side.values()):
        raise PathError(f"{where}: the side inputs {side} must set exactly {others} to 0 or 1")
    low, high = function({**side, pin: 0}), function({**side, pin: 1})
    if low == high:
        raise PathError(f"{where}: the side inputs {side} do not let {pin} switch {kind['output']}")
    return Stage(cell, pin, side, "positive_unate" if high > low else "negative_unate", kind["output"],
                 list(function.pins))


def pins_covered(settings):
    """Every (cell kind, input pin) that some stage switches."""
    return {(kit.kind_of(stage.cell), stage.pin) for path in settings.paths for stage in path.stages}


# Loads
def pin_value(liberty_groups, cell, pin, name):
    """A number of an input pin in the corner's Liberty, such as its capacitance or rise_capacitance."""
    group = liberty_groups.get(cell)
    if group is None:
        raise PathError(f"cell {cell} is not in the corner's Liberty")
    pins = libread.by_name(group, "pin")
    if pin not in pins or name not in pins[pin].attributes:
        raise PathError(f"{cell} pin {pin} has no {name} in the Liberty")
    return libread.numbers(pins[pin].attributes[name], f"{cell} {pin} {name}")[0]


def net_loads(library, settings, timed_path, corner, liberty_groups):
    """Lumped capacitance in fF on the output net of every stage: the wire, or at the heavy stage the largest
    table load of its cell less the next pin; the path end also carries the end load."""
    loads = {}
    last = len(timed_path.stages)
    for index, stage in enumerate(timed_path.stages, 1):
        if index == last:
            loads[index] = settings.wire_ff + settings.end_load_ff
            continue
        heavy = settings.heavy
        if heavy["corner"] == corner.name and heavy["path"] == timed_path.name and int(heavy["stage"]) == index:
            following = timed_path.stages[index]
            loads[index] = library.loads_ff(stage.cell)[-1] - pin_value(liberty_groups, following.cell,
                                                                         following.pin, "capacitance")
        else:
            loads[index] = settings.wire_ff
    return loads


# OpenSTA side
def verilog(timed_path):
    """A structural netlist of the path: port `in`, port `out`, one port per side input."""
    ports, lines = ["in", "out"], []
    last = len(timed_path.stages)
    for index, stage in enumerate(timed_path.stages, 1):
        connections = {stage.pin: "in" if index == 1 else f"n{index - 1}",
                       stage.output: "out" if index == last else f"n{index}"}
        for name in stage.side:
            connections[name] = f"s{index}_{name}"
            ports.append(f"s{index}_{name}")
        pins = ", ".join(f".{name}({net})" for name, net in connections.items())
        lines.append(f"  {stage.cell} s{index} ({pins});")
    wires = [f"n{index}" for index in range(1, last)]
    text = [f"module {timed_path.name} ({', '.join(ports)});", "  input in;", "  output out;"]
    text += [f"  input {port};" for port in ports[2:]]
    if wires:
        text.append(f"  wire {', '.join(wires)};")
    return "\n".join(text + lines + ["endmodule", ""])


def tcl_list(values):
    return "{" + " ".join(str(value) for value in values) + "}"


def sta_setup(timed_path, libraries, netlist, slew_ps, loads):
    ties = []
    for index, stage in enumerate(timed_path.stages, 1):
        for name, level in stage.side.items():
            ties += [f"s{index}_{name}", level]
    last = len(timed_path.stages)
    net_loads = []
    for index in range(1, last):
        net_loads += [f"n{index}", f"{loads[index]:.6g}"]
    return "\n".join([
        f"set libraries {tcl_list(libraries)}",
        f"set netlist {netlist}",
        f"set design {timed_path.name}",
        f"set ties {tcl_list(ties)}",
        f"set slew {slew_ps:g}",
        f"set loads {tcl_list(net_loads)}",
        f"set end_load {loads[last]:.6g}",
        f"source {TCL}",
        "",
    ])


def run_sta(folder, setup_text):
    """OpenSTA on one path; any warning or error fails."""
    folder = Path(folder)
    files.write_text(folder / "run.tcl", setup_text)
    try:
        output = tools.run(["sta", "-no_init", "-exit", str(folder / "run.tcl")], folder, "sta", 600)
    except tools.ToolError as error:
        raise PathError(f"OpenSTA on {folder / 'run.tcl'}: {error}") from None
    flagged = [line for line in output.splitlines() if re.search(r"\b(warning|error)\b", line, re.I)]
    if flagged:
        raise PathError(f"OpenSTA on {folder / 'run.tcl'} printed '{flagged[0]}' (see {folder / 'sta.log'})")
    return output


def parse_sta(text, timed_path, source):
    """Per launch edge: the path-end arrival and each stage's input and output arrival, slew and load, in ps
    and fF. The pins and loads come from OpenSTA's JSON report, the arrivals and slews from its six-decimal
    lines."""
    arrivals, slews = {}, {}
    for line in text.splitlines():
        parts = line.split()
        if line.startswith("@ point "):
            key, raw, count = (parts[2], parts[3]) if len(parts) > 3 else None, parts[4:], 1
        elif line.startswith("@ slew "):
            key, raw, count = parts[2] if len(parts) > 2 else None, parts[3:], 2
        else:
            continue
        try:
            values = [float(value) for value in raw]
        except ValueError:
            raise PathError(f"{source}: cannot read '{line}'") from None
        if key is None or len(values) != count or not all(math.isfinite(value) for value in values):
            raise PathError(f"{source}: cannot read '{line}'")
        if count == 1:
            arrivals[key] = values[0]
        else:
            slews[key] = {"rise": values[0], "fall": values[1]}
    found = {}
    for launch in LAUNCHES:
        match = re.search(rf"^@ launch {launch}$(.*?)^@ end {launch}$", text, re.M | re.S)
        if not match:
            raise PathError(f"{source}: no report of the {launch} launch")
        try:
            report = json.loads(match.group(1))
            points = report["checks"][0]["source_path"]
        except (ValueError, KeyError, IndexError, TypeError) as error:
            raise PathError(f"{source}: the {launch} report cannot be read ({type(error).__name__})") from None
        if len(report["checks"]) != 1:
            raise PathError(f"{source}: {len(report['checks'])} paths for the {launch} launch, one expected")
        loads = {}
        for point in points:
            if not isinstance(point, dict) or "pin" not in point:
                raise PathError(f"{source}: the {launch} report has a point without a pin")
            if "capacitance" in point:
                try:
                    loads[point["pin"]] = float(point["capacitance"]) * 1e15
                except (TypeError, ValueError):
                    raise PathError(f"{source}: the {launch} report has a load that is not a number") from None
        edges = timed_path.edges(launch)

        def timing(pin, edge):
            if (launch, pin) not in arrivals or pin not in slews:
                raise PathError(f"{source}: no arrival or slew of {pin} for the {launch} launch")
            return arrivals[(launch, pin)], slews[pin][edge]

        stages = []
        for index, stage in enumerate(timed_path.stages, 1):
            into, out = f"s{index}/{stage.pin}", f"s{index}/{stage.output}"
            if out not in loads:
                raise PathError(f"{source}: the {launch} report lacks the load of {out}")
            arrival_in, slew_in = timing(into, edges[index - 1])
            arrival_out, slew_out = timing(out, edges[index])
            stages.append({"arrival_in": arrival_in, "slew_in": slew_in, "arrival_out": arrival_out,
                           "slew_out": slew_out, "load": loads[out]})
        if (launch, "out") not in arrivals:
            raise PathError(f"{source}: the {launch} report does not reach the path end")
        found[launch] = {"arrival": arrivals[(launch, "out")], "stages": stages}
    return found


# ngspice side
def path_job(library, settings, timed_path, corner, loads):
    """The path built from the kit netlists, both launches in one transient."""
    netlists, seen = [], set()
    stages = []
    for index, stage in enumerate(timed_path.stages, 1):
        netlist = kit.read_cell(stage.cell)
        if stage.cell not in seen:
            seen.add(stage.cell)
            netlists.append(netlist.text)
        nets = {stage.pin: f"n{index - 1}", stage.output: f"n{index}"}
        nets.update({name: "vdd" if level else "0" for name, level in stage.side.items()})
        nodes = []
        for port in netlist.ports:
            upper = port.upper()
            nodes.append("0" if upper == "VSS" else "vdd" if upper == "VDD" else nets[port])
        stages.append({"cell": stage.cell, "nodes": nodes, "load_f": f"{loads[index] * 1e-15:.9g}"})
    rule = library.rule("nominal")
    slew = settings.slew_ps[corner.name] * 1e-12
    settle = settings.settle_ps[corner.name] * 1e-12
    ramp = slew / 0.8
    lead = decks.LEAD_S
    tstop = lead + 2 * (ramp + settle)
    launches = [{"name": launch[0], "edges": timed_path.edges(launch)} for launch in LAUNCHES]
    fields = [f"{launch['name']}_{kind}{index}" for launch in launches for index in range(1, len(stages) + 1)
              for kind in ("d", "s", "v")] + ["points", "tries", "short"]
    deck = decks.render("path.sp.j2", name=timed_path.name, corner=corner, model=str(corner.model), lead=lead,
                        ramp=ramp, fall_start=lead + ramp + settle, settled=f"{tstop * (1 - 1e-6):.9g}",
                        stages=stages, method=rule["method"],
                        error_control=rule.get("error_control", {}), tstop=f"{tstop:.9g}",
                        tmax=f"{tstop / rule['points']:.9g}", retries=rule["retries"],
                        retry_divisor=rule["retry_divisor"], launches=launches, fields=fields)
    return jobs.Job(key=f"paths/{corner.name}/{timed_path.name}/path", deck=deck, netlist="\n".join(netlists),
                    model=corner.model, cases=[{}], fields=fields, calibrated=False,
                    points=rule.get("expected_points", rule["points"]) * len(stages), kind="path")


def spice_figures(stored, timed_path, vdd, fraction=0.02):
    """Per launch edge: the path delay and each stage's delay and output slew, in ps. Every net must have
    settled at its rail before the next launch and at the end."""
    row = stored["results"][0]
    found = {}
    for launch in LAUNCHES:
        for index, edge in enumerate(timed_path.edges(launch)[1:], 1):
            level = row[f"{launch[0]}_v{index}"]
            target = vdd if edge == "rise" else 0.0
            if abs(level - target) > fraction * vdd:
                raise PathError(f"{stored['key']}: net n{index} is at {level:.4f} V after the {launch} launch, "
                                f"not settled at {target:g} V")
        stages = [{"delay": row[f"{launch[0]}_d{index}"] * 1e12, "slew_out": row[f"{launch[0]}_s{index}"] * 1e12}
                  for index in range(1, len(timed_path.stages) + 1)]
        found[launch] = {"delay": sum(stage["delay"] for stage in stages), "stages": stages}
    return found


def stage_jobs(library, timed_path, corner, sta):
    """Each stage alone, driven by a ramp at OpenSTA's input slew into a lumped capacitor of OpenSTA's load,
    one case per launch edge."""
    made = []
    for index, stage in enumerate(timed_path.stages, 1):
        netlist = kit.read_cell(stage.cell)
        arcs = cellfn.arcs_of(cellfn.Function(library.kinds[library.kind_of(stage.cell)]["function"]), [stage.pin])
        arc = next(arc for arc in cellfn.measured_arcs(arcs) if arc.side == stage.side)
        cases = [{"slew_ps": sta[launch]["stages"][index - 1]["slew_in"],
                  "load_ff": sta[launch]["stages"][index - 1]["load"], "shifts": {}} for launch in LAUNCHES]
        slews = [case["slew_ps"] for case in cases]
        loads = [case["load_ff"] for case in cases]
        made.append(decks.arc_job(f"paths/{corner.name}/{timed_path.name}/stage{index}", netlist, arc,
                                  stage.output, corner, slews, loads, cases, library.rule("nominal"),
                                  calibration=library.transient))
    return made


def alone_delays(library, timed_path, corner, results, made):
    """Per launch edge, each stage's delay driven alone, for the edge of its output in that launch."""
    fraction = library.transient["settle_fraction"]
    found = {launch: [] for launch in LAUNCHES}
    for index, (stage, job) in enumerate(zip(timed_path.stages, made), 1):
        rows = nldm.figures(job.key, results[job.key], stage.sense, corner.vdd, fraction)
        for case, launch in enumerate(LAUNCHES):
            found[launch].append(rows[case][f"cell_{timed_path.edges(launch)[index]}"])
    return found


# Slew that OpenSTA should take
def enabled_arc(cell_group, stage):
    """The timing group that the stage's side state enables: its conditional arc, or the pin's only arc."""
    output = libread.by_name(cell_group, "pin").get(stage.output)
    if output is None:
        raise PathError(f"{stage.cell} has no output pin {stage.output} in the Liberty")
    arcs = [group for group in output.children("timing") if group.attributes.get("related_pin") == stage.pin]
    when = cellfn.Arc(stage.pin, stage.sense, stage.side, conditional=True).when
    for group in arcs:
        if group.attributes.get("when") == when:
            return group
    # a pin of several states must have the state's own arc, never the slowest-state one
    plain = [group for group in arcs if "when" not in group.attributes]
    if len(plain) != 1 or len(arcs) > 1:
        raise PathError(f"{stage.cell} {stage.pin}: no arc for the state {when}")
    return plain[0]


def arc_lookup(cell_group, templates, stage, out_edge, slew_in, load):
    """The enabled arc's delay and output slew at OpenSTA's input slew and load, or None for a point outside
    its table."""
    group = enabled_arc(cell_group, stage)
    found = {}
    for kind, name in (("delay", f"cell_{out_edge}"), ("slew", f"{out_edge}_transition")):
        tables = [table for table in group.groups if table.kind == name]
        if len(tables) != 1:
            raise PathError(f"{stage.cell} {stage.pin}: {len(tables)} {name} tables")
        table = libread.table(tables[0], templates, f"{stage.cell} {stage.pin} {name}")
        try:
            found[kind] = nldm.interpolate(table.values, table.index_1, table.index_2, slew_in, load)
        except nldm.GridError:
            return None
    return found


# Figures and gate
def path_rows(corner, timed_path, sta, spice, alone, liberty, templates, loads):
    """One row per launch edge, with the stages' split of the error and the enabled arc's lookup."""
    rows = []
    last = len(timed_path.stages)
    for launch in LAUNCHES:
        edges = timed_path.edges(launch)
        stages = []
        for index, stage in enumerate(timed_path.stages):
            timed, simulated = sta[launch]["stages"][index], spice[launch]["stages"][index]
            delay = timed["arrival_out"] - timed["arrival_in"]
            load = loads[index + 1]
            if index + 1 < last:
                following = timed_path.stages[index + 1]
                # OpenSTA adds the pin's rise or fall capacitance, by the net's edge
                load += pin_value(liberty, following.cell, following.pin, f"{edges[index + 1]}_capacitance")

            # look up at the load of the net and the pin, which OpenSTA reports to four digits only
            lookup = arc_lookup(liberty[stage.cell], templates[stage.cell], stage, edges[index + 1],
                                timed["slew_in"], load)
            stages.append({"cell": stage.cell, "pin": stage.pin, "edge": edges[index + 1], "sta_ps": delay,
                           "spice_ps": simulated["delay"], "alone_ps": alone[launch][index],
                           "chain_error": error_of(delay, simulated["delay"]),
                           "alone_error": error_of(delay, alone[launch][index]),
                           "slew_in_ps": timed["slew_in"], "load_ff": timed["load"], "expected_load_ff": load,
                           "sta_slew_ps": timed["slew_out"], "spice_slew_ps": simulated["slew_out"],
                           "table_ps": lookup["delay"] if lookup else None,
                           "table_slew_ps": lookup["slew"] if lookup else None})
        rows.append({"corner": corner.name, "path": timed_path.name, "launch": launch,
                     "sta_ps": sta[launch]["arrival"], "spice_ps": spice[launch]["delay"],
                     "error": error_of(sta[launch]["arrival"], spice[launch]["delay"]), "stages": stages})
    return rows


def error_of(found, reference):
    if not (math.isfinite(found) and math.isfinite(reference)) or reference <= 0:
        raise PathError(f"a delay of {reference} ps cannot be a reference")
    return found / reference - 1


def worst(rows):
    """The row of the largest |error|; of equal ones, the first by corner, path and launch."""
    if not rows:
        raise PathError("no timed paths")
    best = None
    for row in sorted(rows, key=lambda row: (row["corner"], row["path"], row["launch"])):
        if best is None or abs(row["error"]) > abs(best["error"]):
            best = row
    return best


def stage_misses(rows, lookup_ps):
    """Stages that OpenSTA timed off the enabled arc's table, with another arc or at another load."""
    found = []
    for row in rows:
        for index, stage in enumerate(row["stages"], 1):
            where = f"{row['path']} {row['corner']} {row['launch']} launch stage {index} ({stage['cell']} {stage['pin']})"
            if stage["table_ps"] is None:
                found.append(f"{where}: slew {stage['slew_in_ps']:.1f} ps and load {stage['load_ff']:.3f} fF lie "
                             "outside its table")
                continue
            if abs(stage["sta_ps"] - stage["table_ps"]) > lookup_ps:
                found.append(f"{where}: OpenSTA's {stage['sta_ps']:.3f} ps is not the enabled arc's "
                             f"{stage['table_ps']:.3f} ps")
            if abs(stage["load_ff"] - stage["expected_load_ff"]) > 1e-3 * stage["expected_load_ff"]:
                found.append(f"{where}: OpenSTA's load {stage['load_ff']:.4f} fF is not the "
                             f"{stage['expected_load_ff']:.4f} fF of the net and the next pin")
    return found


def tool_notes(row):
    """Stages whose OpenSTA output slew is not the enabled arc's, which a tool behaviour explains."""
    notes = []
    for index, stage in enumerate(row["stages"], 1):
        expected = stage["table_slew_ps"]
        if expected is not None and abs(stage["sta_slew_ps"] / expected - 1) > 0.01:
            notes.append(f"stage {index} ({stage['cell']} {stage['pin']}): OpenSTA's output slew "
                         f"{stage['sta_slew_ps']:.1f} ps is not the enabled arc's {expected:.1f} ps, so it took "
                         "the slew of an arc that case analysis disables")
    return notes


def print_rows(rows, bound, log):
    print(f"Timed paths against ngspice (bound {100 * bound:.0f}% per path and launch edge)", file=log)
    print(f"  {'corner':8s} {'path':4s} {'launch':6s} {'OpenSTA':>9s} {'ngspice':>9s} {'error':>7s}", file=log)
    for row in rows:
        flag = "" if abs(row["error"]) <= bound else "  MISS"
        print(f"  {row['corner']:8s} {row['path']:4s} {row['launch']:6s} {row['sta_ps']:9.2f} {row['spice_ps']:9.2f} "
              f"{100 * row['error']:+6.2f}%{flag}", file=log)
        for index, stage in enumerate(row["stages"], 1):
            print(f"      stage {index} {stage['cell']:22s} {stage['pin']:3s} {stage['edge']:4s} "
                  f"chain {100 * stage['chain_error']:+6.2f}%  alone {100 * stage['alone_error']:+6.2f}%  "
                  f"slew {stage['sta_slew_ps']:.1f}/{stage['spice_slew_ps']:.1f} ps", file=log)
        for note in tool_notes(row):
            print(f"      note: {note}", file=log)
    print(file=log, flush=True)


def write_rows(path, rows):
    with files.replacing(path, newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "path", "launch", "stage", "cell", "pin", "edge", "sta_ps", "spice_ps",
                         "error", "alone_ps", "alone_error", "slew_in_ps", "load_ff", "sta_slew_ps",
                         "spice_slew_ps", "table_ps", "table_slew_ps"])
        for row in rows:
            writer.writerow([row["corner"], row["path"], row["launch"], "path", "", "", "", f"{row['sta_ps']:.4f}",
                             f"{row['spice_ps']:.4f}", f"{row['error']:.5f}", "", "", "", "", "", "", "", ""])
            for index, stage in enumerate(row["stages"], 1):
                writer.writerow([row["corner"], row["path"], row["launch"], index, stage["cell"], stage["pin"],
                                 stage["edge"], f"{stage['sta_ps']:.4f}", f"{stage['spice_ps']:.4f}",
                                 f"{stage['chain_error']:.5f}", f"{stage['alone_ps']:.4f}",
                                 f"{stage['alone_error']:.5f}", f"{stage['slew_in_ps']:.4f}",
                                 f"{stage['load_ff']:.4f}", f"{stage['sta_slew_ps']:.4f}",
                                 f"{stage['spice_slew_ps']:.4f}"]
                                + ["" if stage[name] is None else f"{stage[name]:.4f}"
                                   for name in ("table_ps", "table_slew_ps")])


def run(library, selection, workers=None, runs_dir=ROOT / "build" / "runs", out_dir=ROOT / "build" / "paths",
        report_dir=ROOT / "build" / "report", log=sys.stdout):
    """Every timed path at every corner of the selection, against ngspice; fails past the bound."""
    settings = read_settings(library)
    known = set(selection["cells"])
    missing = sorted({stage.cell for path in settings.paths for stage in path.stages} - known)
    if missing:
        raise PathError(f"the timed paths use {missing}, which this run does not characterise")
    plans, job_list = [], []
    for corner in selection["corners"]:
        if corner.name not in settings.slew_ps or corner.name not in settings.settle_ps:
            raise PathError(f"config/paths.toml has no launch slew or settle time for {corner.name}")
        libraries = sorted((Path(selection["lib_dir"]) / corner.name).glob("*.lib"))
        liberty, templates = {}, {}
        for path in libraries:
            top = libread.read(path)
            own = libread.templates_of(top)
            for name, group in libread.by_name(top, "cell").items():
                liberty[name], templates[name] = group, own
        for timed_path in settings.paths:
            loads = net_loads(library, settings, timed_path, corner, liberty)
            folder = Path(out_dir) / corner.name / timed_path.name
            files.write_text(folder / "path.v", verilog(timed_path))
            text = run_sta(folder, sta_setup(timed_path, [str(path) for path in libraries], folder / "path.v",
                                              settings.slew_ps[corner.name], loads))
            sta = parse_sta(text, timed_path, folder / "sta.log")
            spice_job = path_job(library, settings, timed_path, corner, loads)
            made = stage_jobs(library, timed_path, corner, sta)
            job_list += [spice_job] + made
            plans.append((corner, timed_path, sta, spice_job, made, liberty, templates, loads))
    print(f"timed paths: {len(plans)} paths and corners, {len(job_list)} ngspice jobs", file=log, flush=True)
    results = jobs.run_all(job_list, runs_dir, workers=workers, log=log)

    rows = []
    for corner, timed_path, sta, spice_job, made, liberty, templates, loads in plans:
        spice = spice_figures(results[spice_job.key], timed_path, corner.vdd)
        alone = alone_delays(library, timed_path, corner, results, made)
        rows += path_rows(corner, timed_path, sta, spice, alone, liberty, templates, loads)
    write_rows(Path(report_dir) / "paths.csv", rows)
    print_rows(rows, settings.bound, log)
    top = worst(rows)
    print(f"worst path: {top['path']} at {top['corner']}, {top['launch']} launch, {100 * top['error']:+.2f}% "
          f"(bound {100 * settings.bound:.0f}%)", file=log, flush=True)
    differences = [abs(stage["sta_ps"] - stage["table_ps"]) for row in rows for stage in row["stages"]
                   if stage["table_ps"] is not None]
    if differences:
        print(f"stage delays against the enabled arc's table: largest difference {max(differences):.4f} ps "
              f"(bound {settings.lookup_ps:g} ps)", file=log)
    missed = misses(rows, settings.bound)
    wrong = stage_misses(rows, settings.lookup_ps)
    for line in wrong:
        print(f"  MISS {line}", file=log)
    if missed or wrong:
        raise PathError(f"{len(missed)} timed paths miss {100 * settings.bound:.0f}%"
                        + "".join(f", {row['path']} {row['corner']} {row['launch']} {100 * row['error']:+.2f}%"
                                  for row in missed)
                        + f"; {len(wrong)} stages are not timed on their enabled arc within "
                          f"{settings.lookup_ps:g} ps and their own load")
    return rows


def misses(rows, bound):
    return [row for row in rows if abs(row["error"]) > bound]
