# epoch-sentry command line
import argparse
import sys
import time
from pathlib import Path

from . import (between, bench, config, decks, drift, gridstudy, jobs, kit, liberty, libread, montecarlo, nldm, paths,
               pending, physical, ring, sdf, spice, steps, stops, synth, variation)

ROOT = config.ROOT
BUILD = ROOT / "build"
ERRORS = (between.BetweenError, bench.BenchError, config.ConfigError, jobs.JobError, kit.KitError, liberty.LibertyError,
          nldm.MeasurementError, pending.PendingError, steps.StepError, decks.DeckError, spice.SpiceError,
          montecarlo.MonteCarloError, variation.VariationError, ring.RingError, gridstudy.GridStudyError,
          nldm.GridError, physical.PhysicalError, drift.DriftError, libread.LibertyReadError, paths.PathError,
          synth.SynthError, sdf.SdfError)


def _corners(limits, names):
    corners = config.read_corners(limits)
    if not names:
        return corners
    known = {corner.name: corner for corner in corners}
    missing = [name for name in names if name not in known]
    if missing:
        raise config.ConfigError(f"corners {missing} are not in {limits}")
    return [known[name] for name in names]


def stale_libraries(lib_dir, corners, since):
    """Liberty files of these corners that this run did not write."""
    return sorted(path for corner in corners for path in (lib_dir / corner.name).glob("*.lib")
                  if path.stat().st_mtime < since)


def select(library, args):
    """Cells, corners, Liberty folder and LVF settings of the sample or of the library."""
    if args.sample:
        return bench.sample_selection(library, config.Sample(), args.corners)
    cells = getattr(args, "cells", None) or library.cell_names(library.built)
    corners = _corners(library.corners_file, args.corners)
    return {"cells": cells, "corners": corners, "lib_dir": BUILD / "lib", "lvf_cells": cells,
            "lvf_corners": [corner.name for corner in corners]}


def run(args):
    library = config.Library()
    selection = select(library, args)
    if args.no_lvf:
        selection["lvf_cells"] = []
    started = time.time()
    try:
        bench.characterise(library, **selection, workers=args.workers)
    except BaseException as error:
        # mark what an earlier run left, so that the diff refuses it
        for path in stale_libraries(selection["lib_dir"], selection["corners"], started):
            print(f"epoch-sentry: {path} was not rewritten by this run and is stale", file=sys.stderr)
            liberty.mark_stale(path, f"the run started at {time.ctime(started)} ended before rewriting it "
                                     f"({type(error).__name__})")
        raise
    print(f"characterisation took {time.time() - started:.0f} s")


def step_command(args):
    library = config.Library()
    started = time.perf_counter()
    if args.study:
        rows = steps.run_study(library, workers=args.workers)
        print(f"step study took {time.perf_counter() - started:.0f} s, {len(rows)} rows in build/report/step_study.csv")
        return
    steps.run_check(library, config.Sample(), workers=args.workers)
    print(f"step check took {time.perf_counter() - started:.0f} s")


def monte_carlo_command(args):
    started = time.perf_counter()
    library = config.Library()
    montecarlo.run_gate(library, select(library, args), workers=args.workers)
    print(f"Monte Carlo gate took {time.perf_counter() - started:.0f} s")


def between_command(args):
    started = time.perf_counter()
    library = config.Library()
    limit = config.Sample().lvf_between["point_runs"] if args.sample else None
    between.run_check(library, select(library, args), workers=args.workers, limit=limit, all_points=args.all_points)
    print(f"LVF between-point check took {time.perf_counter() - started:.0f} s")


def state_choice_command(args):
    started = time.perf_counter()
    library = config.Library()
    montecarlo.state_choice_study(library, library.state_choice, workers=args.workers)
    print(f"state choice study took {time.perf_counter() - started:.0f} s, table in build/report/state_choice.csv")


def grid_study_command(args):
    started = time.perf_counter()
    rows = gridstudy.run_study(config.Library(), config.Sample(), workers=args.workers)
    print(f"grid study took {time.perf_counter() - started:.0f} s, {len(rows)} rows in build/report/grid_study.csv")
    misses = [row for row in rows if not row["passed"]]
    if misses:
        raise gridstudy.GridStudyError(f"{len(misses)} tables interpolate over the bound from the thinned grid")


def paths_command(args):
    started = time.perf_counter()
    library = config.Library()
    paths.run(library, select(library, args), workers=args.workers)
    print(f"timed paths took {time.perf_counter() - started:.0f} s")


def map_command(args):
    started = time.perf_counter()
    library = config.Library()
    selection = select(library, args)
    by_corner = {}
    for corner in selection["corners"]:
        found = sorted((Path(selection["lib_dir"]) / corner.name).glob("*.lib"))
        if not found:
            raise synth.SynthError(f"no Liberty files of {corner.name} under {selection['lib_dir']}")
        by_corner[corner.name] = found
    mappings = synth.map_all([path for found in by_corner.values() for path in found], BUILD / "synth")
    print(f"{len(mappings)} mappings proven in {time.perf_counter() - started:.0f} s", flush=True)
    sdf.read_back(by_corner, mappings, BUILD / "sdf")
    print(f"mapping and SDF read-back took {time.perf_counter() - started:.0f} s")


def ring_target(library, args, sample=None):
    """The corner and ring length of a ring command. The sample's ring gate takes its cell, corner and length
    from the sample, and its corner from the sample's limits, as the sample's run does."""
    stages, limits = None, library.corners_file
    if sample:
        gate, limits = sample.ring_gate, sample.limits
        args.cell, args.corner, stages = gate["cell"], gate["corner"], gate.get("stages")
    if not args.cell or not args.corner:
        raise config.ConfigError("ring needs --cell and --corner, or --sample")
    corners = {corner.name: corner for corner in config.read_corners(limits)}
    if args.corner not in corners:
        raise config.ConfigError(f"corner {args.corner} is not in {limits}")
    return corners[args.corner], stages


def ring_scan(library, args, corner):
    """The scan part of one cell and corner; the names of its missed gates."""
    started = time.perf_counter()
    figures = ring.run_scan(library, args.cell, corner, workers=args.workers)
    ring.print_scan(figures)
    print(f"ring scan part took {time.perf_counter() - started:.0f} s")
    return [gate["name"] for gate in figures["gates"] if not gate["passed"]]


def ring_pair(library, args, corner, stages):
    """The pair part of one cell and corner, or its recovery from stored figures; the names of its misses."""
    started = time.perf_counter()
    if not args.recompute:
        ring.run_pair(library, args.cell, corner, workers=args.workers, stages=stages)
    where = ring.folder(args.cell, args.corner, stages=ring.own_length(library, stages))
    figures, gates, separable = ring.recover(where, library.ring["bound"])
    ring.print_pair(figures, gates, separable)
    misses = [gate["name"] for gate in gates if not gate["passed"]]
    # a mixed pair gives None, since it has no recovery to separate
    if separable is False:
        misses.append(f"the pair part is {figures['pair_part']:.3f}, under half, so the pair is not separable")
    print(f"ring pair part took {time.perf_counter() - started:.0f} s")
    return misses


def ring_study(library, args, corner, stages):
    """Both parts of one cell and corner: the pair part where the kind has pair states, then the scan part even
    if the pair part failed; the misses and errors of both."""
    parts = [("scan", ring_scan, (library, args, corner))]
    if ring.has_pair(library, args.cell):
        parts.insert(0, ("pair", ring_pair, (library, args, corner, stages)))
    else:
        kind = library.kind_of(args.cell)
        print(f"{args.cell} has no pair states in [cells.{kind}.ring], so its study is the scan part alone")
    misses = []
    for name, part, arguments in parts:
        try:
            misses += part(*arguments)
        except (jobs.Interrupted, stops.Stopped):
            raise
        except ERRORS as error:
            print(f"epoch-sentry: {name} part of {args.cell} at {args.corner}: {error}", file=sys.stderr)
            misses.append(f"the {name} part stopped ({error})")
    return misses


def ring_command(args):
    library = config.Library()
    corner, stages = ring_target(library, args, config.Sample() if args.sample else None)
    if args.part == "scan":
        misses = ring_scan(library, args, corner)
    elif args.part == "pair":
        misses = ring_pair(library, args, corner, stages)
    else:
        misses = ring_study(library, args, corner, stages)
    if misses:
        raise ring.RingError(f"{args.cell} {args.corner}: " + "; ".join(misses))


def drift_scope(library, args):
    """The selection of a diff or baseline command, the figures that its run rebuilds, and the library's
    corner names, which every baseline row must use."""
    selection = select(library, args)
    if args.no_lvf:
        selection["lvf_cells"] = []
    rings = []
    if args.sample:
        gate = config.Sample().ring_gate
        if gate["corner"] in [corner.name for corner in selection["corners"]]:
            rings.append((gate["cell"], gate["corner"], gate.get("stages") or library.ring["stages"]))
    corner_names = [corner.name for corner in config.read_corners(library.corners_file)]
    return selection, drift.scope_of(library, selection, rings), corner_names


def baseline_path(library, args):
    return Path(args.baseline) if args.baseline else ROOT / library.drift["baseline"]


def diff_command(args):
    library = config.Library()
    selection, scope, corner_names = drift_scope(library, args)
    limits = drift.limits_of(library)
    path = baseline_path(library, args)
    baseline = drift.read_baseline(path, library, corner_names)
    report = drift.compare(baseline, drift.collect(library, scope, selection["corners"]), scope, limits)
    drift.print_report(report, path, limits)
    if report.drifted:
        raise drift.DriftFound(f"{len(report.moved)} figures moved, {len(report.lost)} were lost and "
                               f"{len(report.new)} are new against {path}")


def baseline_command(args):
    library = config.Library()
    selection, scope, corner_names = drift_scope(library, args)
    figures = drift.collect(library, scope, selection["corners"])
    words = ["epoch-sentry baseline"] + (["--sample"] if args.sample else []) + \
        (["--cells"] + args.cells if args.cells else []) + (["--corners"] + args.corners if args.corners else []) + \
        (["--no-lvf"] if args.no_lvf else []) + (["--add"] if args.add else [])
    drift.write_baseline(baseline_path(library, args), library, corner_names, scope, figures, " ".join(words),
                         add=drift.limits_of(library) if args.add else None)


def workers_count(text):
    try:
        value = jobs.whole_number(text)
    except ValueError as error:
        raise argparse.ArgumentTypeError(str(error)) from None
    if value < 1:
        raise argparse.ArgumentTypeError(f"{value} workers: at least 1 is needed")
    return value


def parser():
    top = argparse.ArgumentParser(prog="epoch-sentry",
                                  description="ASAP7 timing and variation regression bench at low supply")
    commands = top.add_subparsers(dest="command", required=True)
    workers_help = "parallel ngspice runs, each with one thread (default: WORKERS, else the core count)"

    run_parser = commands.add_parser("run", help="characterise cells and write Liberty")
    run_parser.add_argument("--sample", action="store_true",
                            help="the CI sample of config/sample.toml, written under build/sample/lib")
    run_parser.add_argument("--cells", nargs="+", metavar="CELL",
                            help="full cell names, such as INVx2_ASAP7_75t_R (default: every built cell)")
    run_parser.add_argument("--corners", nargs="+", metavar="CORNER",
                            help="corner names of the limits file, such as tt_0p70 (default: all of them)")
    run_parser.add_argument("--workers", type=workers_count, help=workers_help)
    run_parser.add_argument("--no-lvf", action="store_true", help="nominal tables only, no LVF sigma tables")

    step_parser = commands.add_parser("steps", help="check the sample's values against a finer step")
    step_parser.add_argument("--study", action="store_true",
                             help="compare every step rule with a reference on whole grids, with costs")
    step_parser.add_argument("--workers", type=workers_count, help=workers_help)

    mc_parser = commands.add_parser("mc", help="hold LVF against a fixed-seed Monte Carlo")
    mc_parser.add_argument("--sample", action="store_true", help="the CI sample's LVF cells and corners")
    mc_parser.add_argument("--cells", nargs="+", metavar="CELL",
                           help="full cell names (default: every built cell)")
    mc_parser.add_argument("--corners", nargs="+", metavar="CORNER", help="corner names (default: all of them)")
    mc_parser.add_argument("--workers", type=workers_count, help=workers_help)

    between_parser = commands.add_parser("between", help="hold the written sigma tables between grid points "
                                                        "against the sigma computed there")
    between_parser.add_argument("--sample", action="store_true", help="the CI sample's LVF cells and corners")
    between_parser.add_argument("--cells", nargs="+", metavar="CELL",
                                help="full cell names (default: every built cell)")
    between_parser.add_argument("--corners", nargs="+", metavar="CORNER", help="corner names (default: all of them)")
    between_parser.add_argument("--workers", type=workers_count, help=workers_help)
    between_parser.add_argument("--all-points", action="store_true",
                                help="run every point of every pin, also on pins that missed at their fixed points")

    choice_parser = commands.add_parser("state-choice",
                                        help="Monte Carlo of both side states where the unconditional arc's state "
                                             "changes")
    choice_parser.add_argument("--workers", type=workers_count, help=workers_help)

    grid_parser = commands.add_parser("grid-study",
                                      help="the sample's LVF device terms on the full grid against a thinned grid")
    grid_parser.add_argument("--workers", type=workers_count, help=workers_help)

    paths_parser = commands.add_parser("paths", help="time the paths of config/paths.toml in OpenSTA and ngspice")
    paths_parser.add_argument("--sample", action="store_true", help="the CI sample's Liberty and corners")
    paths_parser.add_argument("--corners", nargs="+", metavar="CORNER", help="corner names (default: all of them)")
    paths_parser.add_argument("--workers", type=workers_count, help=workers_help)

    map_parser = commands.add_parser("map", help="map small designs with Yosys onto every written Liberty, prove "
                                                 "them equivalent to their RTL, and read their SDF back in OpenSTA")
    map_parser.add_argument("--sample", action="store_true", help="the CI sample's Liberty and corners")
    map_parser.add_argument("--corners", nargs="+", metavar="CORNER", help="corner names (default: all of them)")

    ring_parser = commands.add_parser("ring", help="a part of the inhomogeneous ring study, with its gates")
    ring_parser.add_argument("--sample", action="store_true", help="the ring gate of CI in config/sample.toml")
    ring_parser.add_argument("--cell", help="full cell name, such as AOI21xp5_ASAP7_75t_SL")
    ring_parser.add_argument("--corner", help="corner name of the library's limits, such as ss_0p50")
    ring_parser.add_argument("--part", choices=["pair", "scan", "both"], default="pair",
                             help="the pair part (device mismatch, Eq. 3.5), the scan part (load search, m, Eq. 2.3), "
                                  "or both, the pair part only where the cell's kind has pair states")
    ring_parser.add_argument("--recompute", action="store_true",
                             help="recompute the pair part's figures from the frequencies stored in build/ring, with "
                                  "no run (with --part pair only)")
    ring_parser.add_argument("--workers", type=workers_count, help=workers_help)

    for name, text in (("diff", "compare the figures of a run with the baseline and list every arc that moved"),
                       ("baseline", "rewrite the baseline with the figures of a run, after a deliberate change")):
        drift_parser = commands.add_parser(name, help=text)
        drift_parser.add_argument("--sample", action="store_true", help="the run of the CI sample and its ring gate")
        drift_parser.add_argument("--cells", nargs="+", metavar="CELL",
                                  help="full cell names of the library run (default: every built cell)")
        drift_parser.add_argument("--corners", nargs="+", metavar="CORNER", help="corner names (default: all of them)")
        drift_parser.add_argument("--no-lvf", action="store_true", help="a run with nominal tables only")
        drift_parser.add_argument("--baseline", metavar="PATH",
                                  help="the baseline file (default: baseline/figures.csv)")
        if name == "baseline":
            drift_parser.add_argument("--add", action="store_true",
                                      help="add only the run's new figures, and stop if any other moved")

    pending_parser = commands.add_parser("pending", help="check signoff/pending for rows that must not stand")
    pending_parser.add_argument("path", nargs="?", default=str(config.ROOT / "signoff" / "pending"),
                                help="the pending list (default: signoff/pending)")
    return top


class ArgumentConflict(Exception):
    pass


def check_arguments(args):
    """Options that another option would override, and names given twice, stop the run before anything."""
    sample = getattr(args, "sample", False)
    for option in ("cells", "cell", "corner"):
        if sample and getattr(args, option, None):
            raise ArgumentConflict(f"--sample and --{option} conflict: --sample takes its "
                                   f"{'cells' if option.startswith('cell') else 'corner'} from config/sample.toml")
    if getattr(args, "recompute", False) and args.part != "pair":
        raise ArgumentConflict(f"--recompute and --part {args.part} conflict: only the pair part is recomputed "
                               f"from stored figures")
    for option in ("cells", "corners"):
        names = getattr(args, option, None) or []
        twice = sorted({name for name in names if names.count(name) > 1})
        if twice:
            raise ArgumentConflict(f"--{option} names {', '.join(twice)} more than once")


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        check_arguments(args)
        if args.command == "pending":
            return pending.main(args.path)

        # the diff and the baseline only read the build, whose files are replaced whole
        if args.command == "diff":
            diff_command(args)
            return 0
        if args.command == "baseline":
            baseline_command(args)
            return 0
        with jobs.build_lock(BUILD):
            if args.command == "run":
                run(args)
            elif args.command == "mc":
                monte_carlo_command(args)
            elif args.command == "between":
                between_command(args)
            elif args.command == "ring":
                ring_command(args)
            elif args.command == "grid-study":
                grid_study_command(args)
            elif args.command == "paths":
                paths_command(args)
            elif args.command == "map":
                map_command(args)
            elif args.command == "state-choice":
                state_choice_command(args)
            else:
                step_command(args)
        return 0
    except ArgumentConflict as error:
        print(f"epoch-sentry: {error}", file=sys.stderr)
        return 2
    except (jobs.Interrupted, stops.Stopped) as error:
        return stops.report(error)
    except KeyboardInterrupt:
        print("epoch-sentry: stopped by SIGINT", file=sys.stderr)
        return 130
    except ERRORS as error:
        print(f"epoch-sentry: {error}", file=sys.stderr)
        # the diff keeps exit 1 for drift, as diff(1) does, and 2 for a run or baseline it cannot read
        if args.command == "diff" and not isinstance(error, drift.DriftFound):
            return 2
        return 1
    except OSError as error:
        where = f" {error.filename}" if error.filename else ""
        print(f"epoch-sentry: cannot use{where}: {error.strerror or error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
