# Baseline and drift
import csv
import io
import math
import re
import subprocess
import sys
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

import numpy

from . import files, kit, libread, liberty, ring
from .config import ROOT
from .steps import allowed_ps


class DriftError(Exception):
    pass


class DriftFound(DriftError):
    pass


KEY = ["cell", "corner", "arc", "slew_ps", "load_ff"]
TABLES = ["cell_rise", "rise_transition", "cell_fall", "fall_transition"]
SIGMA_TABLES = [f"ocv_std_dev_{name}" for name in TABLES]
MONTE_CARLO = [f"mc_std_dev_{name}" for name in TABLES]
PINS = ["rise_capacitance", "fall_capacitance"]
RINGS = ["ring_frequency_hz", "ring_sigma_df_hz", "ring_sigma_df_predicted_hz", "ring_pair_part",
         "ring_recovered_sigma_mv"]
FIGURES = TABLES + SIGMA_TABLES + MONTE_CARLO + PINS + RINGS
COLUMNS = KEY + FIGURES

# the part of the run that makes each figure
SOURCE = {**{name: "nldm" for name in TABLES + PINS}, **{name: "lvf" for name in SIGMA_TABLES},
          **{name: "mc" for name in MONTE_CARLO}, **{name: "ring" for name in RINGS}}
SIGMAS = set(SIGMA_TABLES + MONTE_CARLO + ["ring_sigma_df_hz", "ring_sigma_df_predicted_hz",
                                           "ring_recovered_sigma_mv"])
UNITS = {**{name: "ps" for name in TABLES + SIGMA_TABLES + MONTE_CARLO}, **{name: "fF" for name in PINS},
         "ring_frequency_hz": "Hz", "ring_sigma_df_hz": "Hz", "ring_sigma_df_predicted_hz": "Hz",
         "ring_pair_part": "", "ring_recovered_sigma_mv": "mV"}

MC_COLUMNS = ["cell", "pin", "arc", "state", "table", "corner", "slew_ps", "load_ff", "samples", "seed",
              "written_sigma_ps", "linear_sigma_ps", "mc_sigma_ps", "written_mean_shift_ps", "mc_mean_shift_ps",
              "written_skewness", "mc_skewness", "class_passed"]


def point_text(value):
    return "" if value is None else f"{float(value):g}"


def arc_name(pin, output, when=""):
    return f"{pin}->{output}" + (f" when {when}" if when else "")


def ring_name(pin, stages):
    return f"ring {pin}, {stages} stages"


def row_kind(arc):
    if arc.startswith("ring "):
        return "ring"
    return "timing" if "->" in arc else "pin"


def table_points(slews_ps, loads_ff):
    """The three fixed points of every table: first, middle and last of both indices."""
    return [(slews_ps[0], loads_ff[0]), (slews_ps[len(slews_ps) // 2], loads_ff[len(loads_ff) // 2]),
            (slews_ps[-1], loads_ff[-1])]


# Scope of a run
@dataclass(frozen=True)
class Scope:
    nldm: frozenset
    lvf: frozenset
    rings: frozenset
    lib_dir: Path

    def holds(self, key):
        cell, corner, arc, _, _, figure = key
        source = SOURCE[figure]
        if source == "ring":
            return (cell, corner, arc) in self.rings
        if source in ("lvf", "mc"):
            return (cell, corner) in self.lvf
        return (cell, corner) in self.nldm


def scope_of(library, selection, rings=()):
    """The figures that a run of this selection (as characterise takes it) rebuilds, and its ring gates as
    (cell, corner name, stages)."""
    corners = [corner.name for corner in selection["corners"]]
    nldm = frozenset((cell, corner) for cell in selection["cells"] for corner in corners)
    lvf = frozenset((cell, corner) for cell, corner in nldm
                    if cell in selection["lvf_cells"] and corner in selection["lvf_corners"])
    ring_keys = frozenset((cell, corner, ring_name(library.kinds[library.kind_of(cell)]["ring"]["pin"], stages))
                          for cell, corner, stages in rings)
    return Scope(nldm, lvf, ring_keys, Path(selection["lib_dir"]))


# Figures of a run
def liberty_files(scope, corners):
    """(corner, Liberty path, its cells of the scope), every file present and fresh."""
    found = []
    for corner in corners:
        by_flavour = defaultdict(list)
        for cell in sorted(cell for cell, name in scope.nldm if name == corner.name):
            by_flavour[kit.flavour_of(cell)].append(cell)
        for flavour, wanted in sorted(by_flavour.items()):
            path = scope.lib_dir / corner.name / f"epoch_asap7_{flavour}_{corner.name}.lib"
            marker = liberty.stale_marker(path)
            if marker.exists():
                raise DriftError(f"{path} is stale: {marker.read_text().strip()}")
            if not path.is_file():
                raise DriftError(f"{path} does not exist: the run of {corner.name} has not written it")
            found.append((corner, path, wanted))
    return found


def liberty_figures(library, scope, corners, monte_carlo):
    """Tables and pin capacitances of every cell of the scope, read back from its Liberty files."""
    found = {}
    for corner, path, wanted in liberty_files(scope, corners):
        try:
            top = libread.read(path)
        except libread.LibertyReadError as error:
            raise DriftError(str(error)) from None
        try:
            templates, groups = libread.templates_of(top), libread.by_name(top, "cell")
        except libread.LibertyReadError as error:
            raise DriftError(f"{path}: {error}") from None
        for cell in wanted:
            if cell not in groups:
                raise DriftError(f"{path}: cell {cell} of this run is missing")
            lvf = (cell, corner.name) in scope.lvf
            passed = monte_carlo.get((cell, corner.name)) if lvf else None
            points = table_points(library.slews_ps(corner), library.loads_ff(cell))
            try:
                found.update(cell_figures(groups[cell], templates, cell, corner.name, points, lvf, passed,
                                          f"{path} {cell}"))
            except libread.LibertyReadError as error:
                raise DriftError(str(error)) from None
    return found


def cell_figures(group, templates, cell, corner, points, lvf, passed, where):
    """Figures of one cell group. passed: {(pin, table): whether every gate kept its class}, which says
    which sigma tables must be written."""
    found = {}
    outputs = []
    for pin in group.children("pin"):
        name = pin.args[0] if pin.args else ""
        direction = pin.attributes.get("direction")
        if direction == "input":
            for figure in PINS:
                value = pin.attributes.get(figure)
                if value is None:
                    raise DriftError(f"{where}: pin {name} has no {figure}")
                found[(cell, corner, name, "", "", figure)] = libread.numbers(value, f"{where} {figure}")[0]
        elif direction == "output":
            outputs.append(pin)
    if len(outputs) != 1:
        raise DriftError(f"{where}: {len(outputs)} output pins, one expected")
    output = outputs[0].args[0]
    arcs = set()
    for timing in outputs[0].children("timing"):
        pin, when = timing.attributes.get("related_pin"), timing.attributes.get("when", "")
        arc = arc_name(pin, output, when)
        if not pin or arc in arcs:
            raise DriftError(f"{where}: timing arc {arc} is missing its related_pin or appears twice")
        arcs.add(arc)
        tables = {}
        for table in timing.groups:
            if table.kind in tables:
                raise DriftError(f"{where} {arc}: {table.kind} appears twice")
            tables[table.kind] = table
        wanted = list(TABLES)
        if lvf:
            # a class that missed a gate takes the LVF of its whole pin out
            expected = all(passed.get((pin, name), True) for name in TABLES)
            for name, sigma in zip(TABLES, SIGMA_TABLES):
                if expected != (sigma in tables):
                    state = "every gate kept its pin" if expected else "a gate left its pin out"
                    raise DriftError(f"{where} {arc}: {sigma} is {'missing' if expected else 'written'}, but "
                                     f"{state}")
                if expected:
                    wanted.append(sigma)
        for name in wanted:
            if name not in tables:
                raise DriftError(f"{where} {arc}: no {name} table")
            table = libread.table(tables[name], templates, f"{where} {arc} {name}")
            for slew, load in points:
                found[(cell, corner, arc, point_text(slew), point_text(load), name)] = \
                    table.at(slew, load, f"{where} {arc} {name}")
    if not arcs:
        raise DriftError(f"{where}: no timing arcs")
    return found


def monte_carlo_path(mc_dir, cell, corner):
    return Path(mc_dir) / corner / f"{cell}.csv"


def monte_carlo_figures(library, scope, mc_dir):
    """Monte Carlo sigma at the gate's checked points, and each class's verdict, of every LVF cell of the
    scope."""
    found, verdicts = {}, {}
    for cell, corner in sorted(scope.lvf):
        path = monte_carlo_path(mc_dir, cell, corner)
        if not path.is_file():
            raise DriftError(f"{path} does not exist: the Monte Carlo gate of {cell} at {corner} has not run")
        try:
            rows = ring.read_table(path, MC_COLUMNS)
        except ring.RingError as error:
            raise DriftError(str(error)) from None
        output = library.kinds[library.kind_of(cell)]["output"]
        classes = {}
        for number, row in enumerate(rows, 2):
            if row["cell"] != cell or row["corner"] != corner or row["table"] not in TABLES \
                    or row["class_passed"] not in ("0", "1"):
                raise DriftError(f"{path}:{number}: row {list(row.values())} does not belong to {cell} at {corner}")
            when = "" if row["arc"] == "unconditional" else row["arc"]
            key = (cell, corner, arc_name(row["pin"], output, when), point_text(_number(path, number, row, "slew_ps")),
                   point_text(_number(path, number, row, "load_ff")), f"mc_std_dev_{row['table']}")
            if key in found:
                raise DriftError(f"{path}:{number}: {key} appears twice")
            found[key] = _number(path, number, row, "mc_sigma_ps")
            verdict = row["class_passed"] == "1"
            if classes.setdefault((row["pin"], row["table"]), verdict) != verdict:
                raise DriftError(f"{path}:{number}: class {row['pin']} {row['table']} has two verdicts")
        verdicts[(cell, corner)] = classes
    return found, verdicts


def _number(path, number, row, name):
    try:
        value = float(row[name])
    except (TypeError, ValueError):
        raise DriftError(f"{path}:{number}: {name} {row[name]!r} is not a number") from None
    if not math.isfinite(value):
        raise DriftError(f"{path}:{number}: {name} {value} is not finite")
    return value


def ring_figures(library, scope, ring_dir):
    found = {}
    for cell, corner, arc in sorted(scope.rings):
        stages = int(arc.rsplit(", ", 1)[1].split()[0])
        where = ring.folder(cell, corner, ring_dir, ring.own_length(library, stages))
        try:
            figures, _, _ = ring.recover(where, library.ring["bound"])
        except ring.RingError as error:
            raise DriftError(f"ring figures of {cell} at {corner}: {error}") from None
        values = {"ring_frequency_hz": figures["frequency"], "ring_sigma_df_hz": figures["sigma_df"],
                  "ring_sigma_df_predicted_hz": figures["sigma_df_predicted"], "ring_pair_part": figures["pair_part"],
                  "ring_recovered_sigma_mv": 1e3 * figures["recovered_pair_part"]}
        for name, value in values.items():
            if not math.isfinite(value):
                raise DriftError(f"ring figures of {cell} at {corner}: {name} is {value}")
            found[(cell, corner, arc, "", "", name)] = value
    return found


BETWEEN_COLUMNS = ["cell", "corner", "pin", "points", "worst_error", "left_out"]


def between_verdicts(scope, between_dir, verdicts):
    """The Monte Carlo verdicts of every LVF cell with the pins that the between-point check left out
    marked as not kept."""
    kept = {key: dict(value) for key, value in verdicts.items()}
    for cell, corner in sorted(scope.lvf):
        path = Path(between_dir) / corner / f"{cell}.csv"
        if not path.is_file():
            raise DriftError(f"{path} does not exist: the between-point check of {cell} at {corner} has not run")
        try:
            rows = ring.read_table(path, BETWEEN_COLUMNS)
        except ring.RingError as error:
            raise DriftError(str(error)) from None
        for number, row in enumerate(rows, 2):
            if (row["cell"], row["corner"]) != (cell, corner) or row["left_out"] not in ("0", "1"):
                raise DriftError(f"{path}:{number}: row {list(row.values())} does not belong to {cell} at {corner}")
            if row["left_out"] == "1":
                for name in TABLES:
                    kept.setdefault((cell, corner), {})[(row["pin"], name)] = False
    return kept


def collect(library, scope, corners, mc_dir=ROOT / "build" / "mc", ring_dir=ROOT / "build" / "ring",
            between_dir=ROOT / "build" / "between"):
    """Every figure of the scope from the run's Liberty files, Monte Carlo figures, between-point verdicts
    and ring folders."""
    liberty_files(scope, corners)
    monte_carlo, verdicts = monte_carlo_figures(library, scope, mc_dir)
    found = liberty_figures(library, scope, corners, between_verdicts(scope, between_dir, verdicts))
    found.update(monte_carlo)
    found.update(ring_figures(library, scope, ring_dir))
    outside = [key for key in found if not scope.holds(key)]
    if outside:
        raise DriftError(f"figure {outside[0]} lies outside the run's scope")
    check_values(found)
    return found


def check_values(found):
    """A figure that is not finite, a negative sigma and a capacitance or frequency that is not positive fail."""
    for key, value in found.items():
        figure = key[5]
        if not math.isfinite(value) or (figure in SIGMAS and value < 0) or \
                (figure in PINS + ["ring_frequency_hz"] and value <= 0):
            raise DriftError(f"{describe(key)} is {value:g}, which no run can write")


# Baseline file
def read_baseline(path, library, corner_names):
    """{(cell, corner, arc, slew, load, figure): value} of the committed baseline, checked row by row."""
    path = Path(path)
    if not path.is_file():
        raise DriftError(f"{path} does not exist; write it with epoch-sentry baseline")
    known = set(library.cell_names(library.kinds))
    try:
        lines = path.read_text(encoding="utf-8").splitlines()
    except UnicodeDecodeError as error:
        raise DriftError(f"{path} is not UTF-8 text (byte {error.start})") from None
    start = 0
    while start < len(lines) and lines[start].startswith("#"):
        start += 1
    if start == 0:
        raise DriftError(f"{path}: the first line must say that the file is generated")
    rows = list(csv.reader(lines[start:]))
    if not rows or rows[0] != COLUMNS:
        raise DriftError(f"{path}:{start + 1}: the header is not {','.join(COLUMNS)}")
    figures, lines_of = {}, {}
    for offset, row in enumerate(rows[1:], start + 2):
        where = f"{path}:{offset}"
        if len(row) != len(COLUMNS):
            raise DriftError(f"{where}: {len(row)} fields, {len(COLUMNS)} expected")
        record = dict(zip(COLUMNS, row))
        cell, corner, arc = record["cell"], record["corner"], record["arc"]
        if cell not in known:
            raise DriftError(f"{where}: cell {cell!r} is not a cell of {library.path.name}")
        if corner not in corner_names:
            raise DriftError(f"{where}: corner {corner!r} is not a corner of the library's limits")
        if not arc:
            raise DriftError(f"{where}: no arc")
        kind = row_kind(arc)
        point = [record["slew_ps"], record["load_ff"]]
        if kind == "timing":
            try:
                point = [point_text(_finite(value)) for value in point]
            except ValueError:
                raise DriftError(f"{where}: the point {point} is not two numbers") from None
        elif any(point):
            raise DriftError(f"{where}: a {kind} row has no table point")
        allowed = {"timing": TABLES + SIGMA_TABLES + MONTE_CARLO, "pin": PINS, "ring": RINGS}[kind]
        values = 0
        for figure in FIGURES:
            text = record[figure]
            if not text:
                continue
            if figure not in allowed:
                raise DriftError(f"{where}: a {kind} row holds {figure}")
            try:
                value = _finite(text)
            except ValueError:
                raise DriftError(f"{where}: {figure} {text!r} is not a finite number") from None
            key = (cell, corner, arc, *point, figure)
            if key in figures:
                raise DriftError(f"{where}: {figure} of {cell} {corner} {arc} {' '.join(point)} is also on line "
                                 f"{lines_of[key]}")
            figures[key], lines_of[key] = value, offset
            values += 1
        if not values:
            raise DriftError(f"{where}: the row holds no figure")
    return figures


def _finite(text):
    value = float(text)
    if not math.isfinite(value):
        raise ValueError(text)
    return value


def baseline_text(figures, header):
    """The baseline as CSV: one row per cell, corner, arc and point, the figures in columns."""
    rows = defaultdict(dict)
    for (cell, corner, arc, slew, load, figure), value in figures.items():
        rows[(cell, corner, arc, slew, load)][figure] = value
    out = io.StringIO()
    out.write("".join(f"# {line}\n" for line in header))
    writer = csv.writer(out, lineterminator="\n")
    writer.writerow(COLUMNS)
    for key in sorted(rows, key=_row_order):
        writer.writerow(list(key) + [f"{rows[key][name]:.6g}" if name in rows[key] else "" for name in FIGURES])
    return out.getvalue()


def _row_order(key):
    cell, corner, arc, slew, load = key
    return (cell, corner, row_kind(arc) != "pin", arc, float(slew or 0), float(load or 0))


def _first_line(command):
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=30)
    except (OSError, subprocess.TimeoutExpired):
        return ""
    lines = (done.stdout or "").strip().splitlines()
    return lines[0].strip() if done.returncode == 0 and lines else ""


def run_name():
    """The commit and the tools that made a run's figures, for the baseline's title."""
    commit = _first_line(["git", "describe", "--always", "--dirty"]) or "an unknown commit"
    versions = [match.group() for line in _ngspice_banner() for match in [re.search(r"ngspice-\S+", line)] if match]
    return f"commit {commit}, {versions[0] if versions else 'ngspice of unknown version'}, numpy {numpy.__version__}"


def _ngspice_banner():
    try:
        done = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=30)
    except (OSError, subprocess.TimeoutExpired):
        return []
    return done.stdout.splitlines()


def write_baseline(path, library, corner_names, scope, figures, command, log=sys.stdout, add=None):
    """Replace the scope's figures of the baseline with the run's and keep the others. With add (the
    drift limits), only the run's new figures join, and a figure of the baseline that moved or was lost
    stops the rewrite."""
    path = Path(path)
    kept = {}
    if path.exists():
        old = read_baseline(path, library, corner_names)
        kept = {key: value for key, value in old.items() if not scope.holds(key)}
        if add is not None:
            report = compare(old, figures, scope, add)
            if report.moved or report.lost:
                print_report(report, path, add, log)
                raise DriftError(f"{len(report.moved)} figures moved and {len(report.lost)} were lost, so "
                                 "--add leaves the baseline as it is")
            figures = {**{key: value for key, value in old.items() if scope.holds(key)},
                       **{key: figures[key] for key in report.new}}
    header = [f"Generated by `{command}` from the run at {run_name()}. Do not edit; after a deliberate "
              "change, rewrite it with epoch-sentry baseline.",
              "Time in ps, capacitance in fF. Table figures sit at the first, middle and last index points; "
              "mc_std_dev_* are the Monte Carlo gate's sigma at its checked points."]
    if add is not None and path.exists():
        # keep the title of the run that made the other figures
        old_header = [line[2:] for line in path.read_text().splitlines() if line.startswith("# ")]
        header = old_header + [f"New figures added by `{command}` from the run at {run_name()}."]
    files.write_text(path, baseline_text({**kept, **figures}, header))
    print(f"wrote {path}: {len(figures)} figures of this run, {len(kept)} kept from the previous baseline",
          file=log)
    return len(figures), len(kept)


# Comparison
@dataclass
class Limits:
    time_pct: float
    time_floor_ps: float
    sigma_pct: float
    other_pct: float


def limits_of(library):
    try:
        return Limits(*(float(library.drift[name]) for name in ("time_pct", "time_floor_ps", "sigma_pct",
                                                                 "other_pct")))
    except (KeyError, TypeError, ValueError) as error:
        raise DriftError(f"{library.path}: [drift] lacks a number for {error}") from None


def relative(old, new):
    if old == 0:
        return 0.0 if new == 0 else math.inf
    return (new - old) / abs(old)


def bound_of(figure, old, limits):
    if figure in SIGMAS:
        return abs(old) * limits.sigma_pct / 100.0
    if UNITS[figure] == "ps":
        return allowed_ps(old, limits.time_pct, limits.time_floor_ps)
    return abs(old) * limits.other_pct / 100.0


def has_moved(figure, old, new, limits):
    """Whether a figure moved past its bound: 1% or 0.5 ps for delay and slew, 2% for sigma, 1% otherwise.

    A change at the bound itself has not moved. The margin of a part in 1e9 keeps rounding from deciding,
    since 80.8 - 80 is a little under 0.8 in doubles and 70.7 - 70 a little over 0.7.
    """
    return abs(new - old) > bound_of(figure, old, limits) * (1 + 1e-9)


@dataclass
class Report:
    compared: int
    moved: list
    lost: list
    new: list
    outside: dict
    closest: tuple = None

    @property
    def drifted(self):
        return bool(self.moved or self.lost or self.new)


def compare(baseline, run, scope, limits):
    """Moved figures sorted by the size of their change, figures lost and new, and the baseline's figures
    outside the run's scope counted by cell, source and corner."""
    moved, lost, outside, compared, closest = [], [], defaultdict(int), 0, None
    for key, old in baseline.items():
        if not scope.holds(key):
            outside[(key[0], SOURCE[key[5]], key[1])] += 1
            continue
        if key not in run:
            lost.append(key)
            continue
        compared += 1
        new = run[key]
        if has_moved(key[5], old, new, limits):
            moved.append((key, old, new))
            continue
        share = share_of_bound(key[5], old, new, limits)
        if closest is None or (-share, key) < (-closest[3], closest[0]):
            closest = (key, old, new, share)
    moved.sort(key=lambda item: (-abs(relative(item[1], item[2])), item[0]))
    new = sorted(key for key in run if key not in baseline)
    return Report(compared, moved, sorted(lost), new, dict(outside), closest)


def share_of_bound(figure, old, new, limits):
    """The change of an unmoved figure as a share of its bound."""
    bound = bound_of(figure, old, limits)
    return abs(new - old) / bound if bound else 0.0


def describe(key):
    cell, corner, arc, slew, load, figure = key
    point = f" at {slew} ps {load} fF" if slew else ""
    return f"{cell} {corner} {arc} {figure}{point}"


def change_text(figure, old, new):
    unit = UNITS[figure]
    change = relative(old, new)
    percent = "new" if math.isinf(change) else f"{100 * change:+.2f}%"
    return f"{new - old:+.6g}{' ' + unit if unit else ''} ({percent})"


def print_report(report, baseline_path, limits, log=sys.stdout):
    print(f"Drift against {baseline_path}: bounds {limits.time_pct:g}% or {limits.time_floor_ps:g} ps on delay "
          f"and slew, {limits.sigma_pct:g}% on sigma, {limits.other_pct:g}% on the other figures", file=log)
    print(f"  {report.compared} figures compared, {len(report.moved)} moved, {len(report.lost)} lost, "
          f"{len(report.new)} new", file=log)
    if report.moved:
        print(f"  {'cell':22s} {'corner':8s} {'arc':22s} {'figure':28s} {'point':>16s} {'old':>11s} {'new':>11s}  "
              "change", file=log)
        for key, old, new in report.moved:
            cell, corner, arc, slew, load, figure = key
            point = f"{slew}/{load}" if slew else ""
            print(f"  {cell:22s} {corner:8s} {arc:22s} {figure:28s} {point:>16s} {old:11.6g} {new:11.6g}  "
                  f"{change_text(figure, old, new)}", file=log)
    for title, keys in (("lost (in the baseline, not written by this run)", report.lost),
                        ("new (written by this run, not in the baseline)", report.new)):
        if keys:
            print(f"  {title}: {len(keys)}", file=log)
            for key in keys:
                print(f"    {describe(key)}", file=log)
    if report.closest:
        key, old, new, share = report.closest
        print(f"  closest to its bound of the unmoved figures: {describe(key)}, {old:.6g} to {new:.6g}, "
              f"{change_text(key[5], old, new)}, {share:.2f} of its bound", file=log)
    total = sum(report.outside.values())
    print(f"  not compared (not rebuilt by this run): {total} figures of the baseline", file=log)
    groups = defaultdict(list)
    for (cell, source, corner), count in sorted(report.outside.items()):
        groups[(cell, source)].append((corner, count))
    for (cell, source), entries in sorted(groups.items()):
        print(f"    {cell} {source}: {sum(count for _, count in entries)} at "
              f"{', '.join(corner for corner, _ in entries)}", file=log)
    print(f"drift: {'FOUND' if report.drifted else 'none'}", file=log, flush=True)
