# epoch-sentry command line
import argparse
import sys
import time

from . import bench, config, decks, jobs, kit, liberty, nldm, pending, steps


def _corners(limits, names):
    corners = config.read_corners(limits)
    if not names:
        return corners
    known = {corner.name: corner for corner in corners}
    missing = [name for name in names if name not in known]
    if missing:
        raise config.ConfigError(f"corners {missing} are not in {limits}")
    return [known[name] for name in names]


def run(args):
    library = config.Library()
    if args.sample:
        sample = config.Sample()
        cells = [cell for cell in sample.cells if library.is_built(cell)]
        corners = _corners(sample.limits, args.corners)
        lib_dir = config.ROOT / sample.lib_dir
        lvf_cells, lvf_corners = sample.lvf_cells, sample.lvf_corners
    else:
        cells = args.cells or library.cell_names(library.built)
        corners = _corners(library.corners_file, args.corners)
        lib_dir = config.ROOT / "build" / "lib"
        lvf_cells = cells
        lvf_corners = [corner.name for corner in corners]
    if args.no_lvf:
        lvf_cells = []
    started = time.perf_counter()
    bench.characterise(library, cells, corners, lib_dir, lvf_cells, lvf_corners, workers=args.workers)
    print(f"characterisation took {time.perf_counter() - started:.0f} s")


def step_command(args):
    library = config.Library()
    started = time.perf_counter()
    if args.study:
        rows = steps.run_study(library, workers=args.workers)
        print(f"step study took {time.perf_counter() - started:.0f} s, {len(rows)} rows in build/report/step_study.csv")
        return
    steps.run_check(library, config.Sample(), workers=args.workers)
    print(f"step check took {time.perf_counter() - started:.0f} s")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="epoch-sentry")
    commands = parser.add_subparsers(dest="command", required=True)
    run_parser = commands.add_parser("run", help="characterise cells and write Liberty")
    run_parser.add_argument("--sample", action="store_true", help="the CI sample of config/sample.toml")
    run_parser.add_argument("--cells", nargs="+")
    run_parser.add_argument("--corners", nargs="+")
    run_parser.add_argument("--workers", type=int)
    run_parser.add_argument("--no-lvf", action="store_true")
    step_parser = commands.add_parser("steps", help="check the sample's values against a finer step")
    step_parser.add_argument("--study", action="store_true",
                             help="compare every step rule with a reference on whole grids, with costs")
    step_parser.add_argument("--workers", type=int, help="parallel ngspice runs (default: WORKERS or the cores)")
    pending_parser = commands.add_parser("pending", help="check signoff/pending for rows that must not stand")
    pending_parser.add_argument("path", nargs="?", default=str(config.ROOT / "signoff" / "pending"))
    args = parser.parse_args(argv)
    try:
        if args.command == "run":
            run(args)
            return 0
        if args.command == "steps":
            step_command(args)
            return 0
        return pending.main(args.path)
    except (bench.BenchError, config.ConfigError, jobs.JobError, kit.KitError, liberty.LibertyError,
            nldm.MeasurementError, pending.PendingError, steps.StepError,
            decks.DeckError) as error:
        print(f"epoch-sentry: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
