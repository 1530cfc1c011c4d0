# Mapping and equivalence
import itertools
import json
import os
import re
import shutil
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import cells, files, libread, tools
from .config import ROOT


class SynthError(Exception):
    pass


DESIGNS = ROOT / "tests" / "cases" / "designs"
MAP_TCL = ROOT / "synth" / "map.tcl"
PROVE_TCL = ROOT / "synth" / "prove.tcl"
PROOFS = ("equiv", "sat")
TIMEOUT_S = 300

# file names such as epoch_asap7_SL_tt_0p70.lib
_LIBERTY_NAME = re.compile(r"_(?P<flavour>[A-Za-z0-9]+)_(?P<corner>[a-z]+_\d+p\d+)\.lib$")


@dataclass
class Mapping:
    design: str
    flavour: str
    corner: str
    liberty: Path
    rtl: Path
    module: str
    netlist: Path
    cells: int = 0
    proofs: dict = field(default_factory=dict)


# Tools
def run_yosys(folder, name, settings, script):
    """One yosys call on a Tcl script, with its own TMPDIR.

    Yosys keeps the library it converts for ABC in TMPDIR under a name made from the Liberty path alone, and
    reuses it when the Liberty was rewritten within the same second. A fresh TMPDIR per call avoids that.
    """
    folder = Path(folder).resolve()
    temporary = folder / "tmp" / name
    shutil.rmtree(temporary, ignore_errors=True)
    temporary.mkdir(parents=True)
    run_file = files.write_text(folder / f"{name}.tcl", tools.tcl_settings(settings, script))

    # Set TERM, because with TERM unset or dumb (as in CI) yosys-abc never exits after a failed mapping
    environment = {**os.environ, "TMPDIR": str(temporary), "TERM": "xterm"}
    try:
        return tools.run(["yosys", "-c", str(run_file)], folder, name, TIMEOUT_S, environment)
    except tools.ToolError as error:
        raise SynthError(str(error)) from None


# Libraries and designs
def label(liberty):
    """Flavour and corner from a Liberty file name such as epoch_asap7_SL_tt_0p70.lib."""
    match = _LIBERTY_NAME.search(Path(liberty).name)
    if not match:
        raise SynthError(f"{liberty}: the file name does not end in _FLAVOUR_CORNER.lib")
    return match["flavour"], match["corner"]


def find_designs(folder=DESIGNS):
    """RTL files by design name. The top module of each file carries the file's name."""
    found = {path.stem: path for path in sorted(Path(folder).glob("*.v"))}
    if not found:
        raise SynthError(f"no designs under {folder}")
    return found


def truth_class(function):
    """The smallest truth table of the function over every order of its pins, so that equal functions match."""
    tables = []
    for order in itertools.permutations(function.pins):
        tables.append(tuple(function(dict(zip(order, levels)))
                            for levels in itertools.product((0, 1), repeat=len(order))))
    return len(function.pins), min(tables)


INVERTER = (1, (1, 0))
NAND2 = (2, (1, 1, 1, 0))
NOR2 = (2, (1, 0, 0, 0))


def library_functions(path):
    """Truth class of every cell with one output, by cell name."""
    try:
        top = libread.read(path)
        found = {}
        for name, cell in libread.by_name(top, "cell").items():
            pins = libread.by_name(cell, "pin")
            outputs = [pin for pin in pins.values() if pin.attributes.get("direction") == "output"]
            inputs = {pin_name for pin_name, pin in pins.items() if pin.attributes.get("direction") == "input"}
            if len(outputs) != 1 or "function" not in outputs[0].attributes:
                continue
            function = cells.Function(outputs[0].attributes["function"])
            if function.pins and set(function.pins) <= inputs:
                found[name] = truth_class(function)
        return found
    except (libread.LibertyReadError, cells.FunctionError) as error:
        raise SynthError(f"{path}: {error}") from None


def check_library(path):
    """Fail unless ABC can map onto the Liberty: it needs an inverter, a 2-input NAND or NOR, and at least three
    cell functions, as it refuses a library of two."""
    classes = set(library_functions(path).values())
    missing = []
    if INVERTER not in classes:
        missing.append("an inverter")
    if NAND2 not in classes and NOR2 not in classes:
        missing.append("a 2-input NAND or NOR")
    if len(classes) < 3:
        missing.append(f"a third cell function ({len(classes)} found)")
    if missing:
        raise SynthError(f"{path}: ABC cannot map onto this library, which lacks {' and '.join(missing)}")


# Mapping
def cell_count(stat_path, module, liberty_cells):
    """Library cells of the mapped module in Yosys's statistics. Any other cell left in it fails."""
    try:
        data = json.loads(Path(stat_path).read_text())
        by_type = data["modules"][f"\\{module}"]["num_cells_by_type"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise SynthError(f"{stat_path}: no cell statistics of {module} ({type(error).__name__}: {error})") from None
    # synth -flatten leaves $scopeinfo records of the flattened hierarchy, which write_verilog drops
    strays = sorted(kind for kind in by_type if kind not in liberty_cells and kind != "$scopeinfo")
    if strays:
        raise SynthError(f"{module}: cells {strays} are not in the Liberty")
    count = sum(number for kind, number in by_type.items() if kind in liberty_cells)
    if count <= 0:
        raise SynthError(f"{module}: no library cells")
    return count


def map_design(design, rtl, liberty, out_dir):
    liberty, rtl = Path(liberty).resolve(), Path(rtl).resolve()
    flavour, corner = label(liberty)
    folder = Path(out_dir).resolve() / corner / flavour
    module = f"{design}_{flavour}_{corner}"
    netlist = folder / f"{design}.v"
    stat = folder / f"{design}.stat.json"

    # Clear the last run's files, so that a failed call cannot leave them looking new
    for stale in (netlist, stat):
        stale.unlink(missing_ok=True)

    output = run_yosys(folder / design, "map", {"rtl": rtl, "top": design, "liberty": liberty, "module": module,
                                                "netlist": netlist, "stat": stat}, MAP_TCL)
    if "@ mapped" not in output.splitlines():
        raise SynthError(f"{module}: yosys ended before the end of {MAP_TCL.name}")
    if not netlist.is_file():
        raise SynthError(f"{module}: yosys wrote no {netlist}")
    if not re.search(rf"^module {re.escape(module)}\(", netlist.read_text(), re.M):
        raise SynthError(f"{netlist} holds no module {module}")
    count = cell_count(stat, module, set(library_functions(liberty)))
    return Mapping(design, flavour, corner, liberty, rtl, module, netlist, count)


def prove(mapping, proof):
    """One proof of the mapped netlist against its RTL. Only a proof that yosys printed counts."""
    settings = {"rtl": mapping.rtl, "top": mapping.design, "liberty": mapping.liberty,
                "netlist": Path(mapping.netlist).resolve(), "module": mapping.module, "proof": proof}
    output = run_yosys(Path(mapping.netlist).parent / mapping.design, proof, settings, PROVE_TCL)
    if "@ proof done" not in output.splitlines():
        raise SynthError(f"{mapping.module}: yosys ended before the end of {PROVE_TCL.name}")
    if proof == "equiv":
        counts = re.search(r"Of those cells (\d+) are proven and (\d+) are unproven", output)
        held = counts and int(counts[1]) > 0 and int(counts[2]) == 0 and "Equivalence successfully proven!" in output
    else:
        held = "SAT proof finished - no model found: SUCCESS!" in output
    if not held:
        raise SynthError(f"{mapping.module}: the {proof} proof printed no result")


def map_all(libraries, out_dir, log=sys.stdout, designs=None):
    """Map and prove every design on every Liberty. The mappings whose proofs held are returned, and any
    failure raises once all have run."""
    designs = designs or find_designs()
    out_dir = Path(out_dir)
    mapped, failures, seen = [], [], {}
    print(f"{'design':8s} {'library':24s} {'cells':>5s}  proofs", file=log, flush=True)
    for liberty in map(Path, libraries):
        try:
            labelled = label(liberty)
            if labelled in seen:
                raise SynthError(f"{liberty}: {seen[labelled]} has the same flavour and corner")
            seen[labelled] = liberty
            check_library(liberty)
        except SynthError as error:
            failures.append(str(error))
            print(f"{'-':8s} {liberty.stem:24s} {'-':>5s}  not mapped: {error}", file=log, flush=True)
            continue

        for design, rtl in designs.items():
            started = time.perf_counter()
            try:
                mapping = map_design(design, rtl, liberty, out_dir)
            except SynthError as error:
                failures.append(f"{design} on {liberty.name}: {error}")
                print(f"{design:8s} {liberty.stem:24s} {'-':>5s}  mapping failed", file=log, flush=True)
                continue
            for proof in PROOFS:
                try:
                    prove(mapping, proof)
                    mapping.proofs[proof] = "passed"
                except SynthError as error:
                    mapping.proofs[proof] = "failed"
                    failures.append(f"{design} on {liberty.name}, {proof} proof: {error}")
            results = ", ".join(f"{proof} {mapping.proofs[proof]}" for proof in PROOFS)
            print(f"{design:8s} {liberty.stem:24s} {mapping.cells:5d}  {results} "
                  f"({time.perf_counter() - started:.1f} s)", file=log, flush=True)
            if all(mapping.proofs[proof] == "passed" for proof in PROOFS):
                mapped.append(mapping)

    if failures:
        raise SynthError(f"{len(failures)} mapping failures:\n  " + "\n  ".join(failures))
    return mapped
