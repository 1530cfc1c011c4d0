# Monte Carlo gate figures per cell
import sys
from pathlib import Path

from epoch_sentry import config, drift, montecarlo, ring


def entries_of(path):
    rows = ring.read_table(path, drift.MC_COLUMNS)
    return [{"cell": row["cell"], "corner": row["corner"], "pin": row["pin"], "table": row["table"],
             "label": f"{row['cell']} {row['pin']} {row['table']} {row['slew_ps']} ps {row['load_ff']} fF",
             "written": float(row["written_sigma_ps"]), "linear": float(row["linear_sigma_ps"]),
             "written_mean": float(row["written_mean_shift_ps"]), "mc_sigma": float(row["mc_sigma_ps"]),
             "mc_shift": float(row["mc_mean_shift_ps"])} for row in rows]


def main(corner, mc_dir="build/mc"):
    library = config.Library()
    settings = library.monte_carlo
    cells = library.cell_names(library.built)
    print("| cell | classes | worst sigma figure | linear sigma there | worst mean-shift figure |")
    print("|---|---|---|---|---|")
    for cell in cells:
        path = Path(mc_dir) / corner / f"{cell}.csv"
        if not path.is_file():
            print(f"| {cell} | no Monte Carlo figures | | | |")
            continue
        rows = montecarlo.figures_by_class(entries_of(path))
        sigma = max(rows, key=lambda row: row["sigma"])
        mean = max(rows, key=lambda row: row["mean"])
        missed = ", missed" if sigma["sigma"] > settings["sigma_rms"] else ""
        print(f"| {cell} | {len(rows)} | {100 * sigma['sigma']:.1f}% ({sigma['pin']} {sigma['table']}){missed} "
              f"| {100 * sigma['linear']:.1f}% | {mean['mean']:.2f} ({mean['pin']} {mean['table']}) |")


if __name__ == "__main__":
    main(*sys.argv[1:])
