# Monte Carlo gate figures per corner and flavour
import sys
from collections import defaultdict
from pathlib import Path

from epoch_sentry import config, drift, kit, montecarlo, ring


def entries_of(path):
    rows = ring.read_table(path, drift.MC_COLUMNS)
    return [{"cell": row["cell"], "corner": row["corner"], "pin": row["pin"], "table": row["table"],
             "label": f"{row['cell']} {row['pin']} {row['table']} {row['slew_ps']} ps {row['load_ff']} fF",
             "written": float(row["written_sigma_ps"]), "linear": float(row["linear_sigma_ps"]),
             "written_mean": float(row["written_mean_shift_ps"]), "mc_sigma": float(row["mc_sigma_ps"]),
             "mc_shift": float(row["mc_mean_shift_ps"])} for row in rows]


def main(mc_dir, *corners):
    library = config.Library()
    settings = library.monte_carlo
    print("| corner | flavour | classes | missed | worst sigma figure | worst mean-shift figure |")
    print("|---|---|---|---|---|---|")
    for corner in corners:
        groups = defaultdict(list)
        for cell in library.cell_names(library.built):
            path = Path(mc_dir) / corner / f"{cell}.csv"
            if not path.is_file():
                raise SystemExit(f"{path} does not exist: the Monte Carlo gate of {cell} at {corner} has not run")
            groups[kit.flavour_of(cell)] += montecarlo.figures_by_class(entries_of(path))
        for flavour in library.flavours:
            rows = groups[flavour]
            sigma = max(rows, key=lambda row: row["sigma"])
            mean = max(rows, key=lambda row: row["mean"])
            missed = sum(row["sigma"] > settings["sigma_rms"] or row["mean"] > settings["mean_rms"] for row in rows)
            name = sigma["cell"].split("_ASAP7")[0]
            print(f"| {corner} | {flavour} | {len(rows)} | {missed} | {100 * sigma['sigma']:.1f}% ({name} "
                  f"{sigma['pin']} {sigma['table']}) | {mean['mean']:.2f} ({mean['cell'].split('_ASAP7')[0]} "
                  f"{mean['pin']} {mean['table']}) |")


if __name__ == "__main__":
    main(*sys.argv[1:])
