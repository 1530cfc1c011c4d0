# SDF write and read-back
import math
import re
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from . import files, libread, tools
from .config import ROOT


class SdfError(Exception):
    pass


STA_TCL = ROOT / "sta" / "read_all.tcl"
DIGITS = 6
TIMEOUT_S = 300
# OpenSTA keeps delays in single precision, whose step near 20 ps (about 2e-6 ps) is coarser than the sixth
# decimal of the SDF, so a read-back delay may also differ by this many steps
FLOAT_STEPS = 2
_UNITS = {"fs": 1e-15, "ps": 1e-12, "ns": 1e-9, "us": 1e-6}


@dataclass
class Session:
    instances: int
    arcs: dict = field(default_factory=dict)
    flagged: list = field(default_factory=list)
    annotation: tuple = None
    unannotated: list = field(default_factory=list)


# OpenSTA
def run_sta(folder, name, settings):
    folder = Path(folder).resolve()
    run_file = files.write_text(folder / f"{name}.tcl", tools.tcl_settings(settings, STA_TCL))
    try:
        return tools.run(["sta", "-no_init", "-exit", str(run_file)], folder, name, TIMEOUT_S)
    except tools.ToolError as error:
        raise SdfError(str(error)) from None


def parse_session(text, source):
    """Instance count, cell arc delays, annotation summary and any warning or error printed after the Liberty
    files were read. The sign-off tool judges the Liberty, so the lines before that are not looked at."""
    lines = text.splitlines()
    if "@ libraries read" not in lines or "@ done" not in lines:
        raise SdfError(f"{source}: OpenSTA ended before the end of {STA_TCL.name}")
    after = lines[lines.index("@ libraries read") + 1:]
    flagged = [line.strip() for line in after if not line.startswith("@ ")
               and re.search(r"\b(warning|error)\b", line, re.I)]
    counts = [line for line in after if line.startswith("@ instances ")]
    if len(counts) != 1:
        raise SdfError(f"{source}: no instance count")
    session = Session(int(counts[0].split()[2]), flagged=flagged)

    # Arc delays
    for line in after:
        if not line.startswith("@ arc|"):
            continue
        parts = line.split("|")
        if len(parts) != 10:
            raise SdfError(f"{source}: cannot read '{line}'")
        key = tuple(parts[1:8])
        if key in session.arcs:
            raise SdfError(f"{source}: arc {key} is printed twice")
        try:
            delay = float(parts[8])
        except ValueError:
            raise SdfError(f"{source}: delay {parts[8]!r} of {key} is not a number") from None
        if not math.isfinite(delay):
            raise SdfError(f"{source}: delay of {key} is not finite")
        session.arcs[key] = (delay, parts[9] == "1")

    # Annotation report
    for line in after:
        match = re.match(r"\s*cell arcs\s+(\d+)\s+(\d+)\s+(\d+)\s*$", line)
        if match:
            session.annotation = tuple(int(value) for value in match.groups())
        match = re.match(r"\s*delay\s+(\S+ -> \S+.*)$", line)
        if match:
            session.unannotated.append(match[1].strip())
    return session


def settings_of(mapping, libraries, step, sdf, slew):
    return {"libraries": " ".join(str(Path(path).resolve()) for path in libraries),
            "netlist": Path(mapping.netlist).resolve(), "design": mapping.module, "slew": f"{slew:g}",
            "digits": DIGITS, "step": step, "sdf": Path(sdf).resolve()}


def first_slew(libraries):
    """The first slew index point, which every template of every Liberty must share."""
    found = set()
    for path in libraries:
        try:
            for name, template in libread.templates_of(libread.read(path)).items():
                index = template.complex.get("index_1")
                if not index:
                    raise SdfError(f"{path}: template {name} has no index_1")
                found.add(libread.numbers(index[0][0], f"{path} {name} index_1")[0])
        except libread.LibertyReadError as error:
            raise SdfError(str(error)) from None
    if len(found) != 1:
        raise SdfError(f"the Liberty files {[str(path) for path in libraries]} start their slews at {sorted(found)}")
    return found.pop()


def sdf_path(mapping, folder):
    return Path(folder) / f"{mapping.module}.sdf"


def write(mapping, libraries, folder, slew=None):
    """The first session: time the netlist and write its SDF."""
    slew = first_slew(libraries) if slew is None else slew
    sdf = sdf_path(mapping, folder)
    sdf.unlink(missing_ok=True)
    output = run_sta(folder, "write", settings_of(mapping, libraries, "write", sdf, slew))
    session = parse_session(output, Path(folder) / "write.log")
    problems = common_problems(mapping, session)
    if not sdf.is_file():
        problems.append(f"OpenSTA wrote no {sdf}")
    if problems:
        raise SdfError(f"{mapping.module} write: " + "; ".join(problems))
    return session


def common_problems(mapping, session):
    problems = [f"OpenSTA printed '{line}'" for line in session.flagged[:3]]
    if session.instances != mapping.cells:
        problems.append(f"{session.instances} instances in OpenSTA, {mapping.cells} in Yosys")
    if not session.arcs:
        problems.append("no cell arcs")
    return problems


def timescale(sdf):
    match = re.search(r"\(TIMESCALE\s+(1|10|100)(?:\.0*)?\s*(fs|ps|ns|us)\s*\)", Path(sdf).read_text())
    if not match:
        raise SdfError(f"{sdf}: no TIMESCALE")
    return int(match[1]) * _UNITS[match[2]]


def tolerance(delay, unit_s):
    """Half a unit of the SDF's last digit, plus the single-precision steps of OpenSTA's own storage."""
    return 0.5 * 10 ** -DIGITS * unit_s + FLOAT_STEPS * float(numpy.spacing(numpy.float32(abs(delay))))


def read(mapping, libraries, folder, written, slew=None):
    """The second session: read the SDF back into a fresh OpenSTA, which must annotate every cell arc with the
    delay timed before the SDF was written."""
    slew = first_slew(libraries) if slew is None else slew
    sdf = sdf_path(mapping, folder)
    if not sdf.is_file():
        raise SdfError(f"{mapping.module} read-back: {sdf} does not exist")
    output = run_sta(folder, "read", settings_of(mapping, libraries, "read", sdf, slew))
    session = parse_session(output, Path(folder) / "read.log")
    problems = common_problems(mapping, session)

    # Annotation
    edges = {key[:4] for key in session.arcs}
    if session.annotation is None:
        problems.append("no annotation report")
    elif session.annotation[0] != len(edges):
        problems.append(f"OpenSTA counts {session.annotation[0]} cell arcs and lists {len(edges)}")
    elif session.annotation[1:] != (len(edges), 0):
        problems.append(f"{session.annotation[1]} of {session.annotation[0]} cell arcs annotated")
    if session.unannotated:
        problems.append(f"not annotated: {', '.join(session.unannotated[:3])}"
                        + (f" and {len(session.unannotated) - 3} more" if len(session.unannotated) > 3 else ""))
    bare = [key for key, (_, annotated) in session.arcs.items() if not annotated]
    if bare and not session.unannotated:
        problems.append(f"{len(bare)} arc delays not annotated, such as {describe(bare[0])}")

    # Values
    if set(session.arcs) != set(written.arcs):
        problems.append(f"{len(set(written.arcs) ^ set(session.arcs))} arcs differ between the sessions")
    unit_s = timescale(sdf)
    changed = []
    for key in sorted(set(session.arcs) & set(written.arcs)):
        before, after = written.arcs[key][0], session.arcs[key][0]
        if abs(after - before) > tolerance(before, unit_s):
            changed.append((abs(after - before), key, before, after))
    if changed:
        _, key, before, after = max(changed)
        problems.append(f"{len(changed)} delays changed on reading back, the most {describe(key)} from "
                        f"{before * 1e12:.6f} ps to {after * 1e12:.6f} ps")
    if problems:
        raise SdfError(f"{mapping.module} read-back: " + "; ".join(problems))
    return session


def describe(key):
    instance, source, target, condition, source_edge, target_edge, min_max = key
    state = f" when {condition}" if condition else ""
    return f"{instance} {source}{source_edge} -> {target}{target_edge}{state} ({min_max})"


def largest_change(written, session):
    return max(abs(session.arcs[key][0] - written.arcs[key][0]) for key in written.arcs)


def read_back(corner_libraries, mapped_netlists, out_dir, log=sys.stdout):
    """Write and read back the SDF of every mapped netlist with its corner's Liberty files. Any failure raises
    once all have run."""
    failures = []
    print(f"{'corner':8s} {'netlist':24s} {'instances':>9s} {'arcs':>5s}  read-back", file=log, flush=True)
    for mapping in mapped_netlists:
        folder = Path(out_dir) / mapping.corner / mapping.module
        started = time.perf_counter()
        try:
            libraries = corner_libraries.get(mapping.corner)
            if not libraries:
                raise SdfError(f"{mapping.module}: no Liberty files for corner {mapping.corner}")
            written = write(mapping, libraries, folder)
            session = read(mapping, libraries, folder, written)
        except SdfError as error:
            failures.append(str(error))
            print(f"{mapping.corner:8s} {mapping.module:24s} {'-':>9s} {'-':>5s}  failed", file=log, flush=True)
            continue
        edges = len({key[:4] for key in session.arcs})
        print(f"{mapping.corner:8s} {mapping.module:24s} {session.instances:9d} {edges:5d}  all annotated, "
              f"largest change {largest_change(written, session) * 1e12:.1e} ps "
              f"({time.perf_counter() - started:.1f} s)", file=log, flush=True)
    if failures:
        raise SdfError(f"{len(failures)} read-back failures:\n  " + "\n  ".join(failures))
