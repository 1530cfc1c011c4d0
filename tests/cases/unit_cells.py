# Test Liberty of six cell functions
# Writes unit_cells_T_tt_0p70.lib beside this file for the unit tests of synth.py and sdf.py. Its tables are made
# up (a + b slew + c load + d slew load, with other coefficients in every arc and table), so no two corners of a
# table are equal and every side state differs; nothing in it was characterised.
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from epoch_sentry import cells, config, liberty  # noqa: E402

SLEWS = [5, 20, 80]
LOADS = [0.5, 2, 8]
CORNER = config.Corner("tt_0p70", "tt", 0.7, 25, "")
FUNCTIONS = {
    "AOI21_T": ("!((A1 A2) + B)", {"A1": (0.55, 0.53), "A2": (0.6, 0.58), "B": (0.5, 0.49)}),
    "INV_T": ("!A", {"A": (0.9, 0.86)}),
    "MAJI_T": ("!((A B) + (B C) + (A C))", {"A": (0.8, 0.78), "B": (0.85, 0.83), "C": (0.7, 0.69)}),
    "NAND2_T": ("!(A B)", {"A": (0.5, 0.48), "B": (0.52, 0.5)}),
    "NOR2_T": ("!(A + B)", {"A": (0.56, 0.55), "B": (0.58, 0.57)}),
    "XNOR2_T": ("!(A ^ B)", {"A": (0.75, 0.74), "B": (0.78, 0.77)}),
}
TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


def table(seed):
    a, b, c, d = 3.0 + seed, 0.2 + 0.01 * seed, 4.0 + 0.3 * seed, 0.01 + 0.001 * seed
    return [[a + b * slew + c * load + d * slew * load for load in LOADS] for slew in SLEWS]


def model(name, function, capacitance, start):
    arcs = []
    for number, arc in enumerate(cells.arcs_of(cells.Function(function))):
        seed = start + 4 * number
        tables = {group: table(seed + offset) for offset, group in enumerate(TABLES)}
        arcs.append(liberty.TimingArc(arc.pin, arc.sense, arc.when if arc.conditional else "",
                                      arc.sdf_cond if arc.conditional else "", tables))
    return liberty.CellModel(name, function, "Y", list(capacitance), 0.073, capacitance, arcs, LOADS)


def main():
    models = [model(name, function, capacitance, 10 * index)
              for index, (name, (function, capacitance)) in enumerate(FUNCTIONS.items())]
    path = Path(__file__).resolve().parent / "unit_cells_T_tt_0p70.lib"
    liberty.write_library(path, "unit_T_tt_0p70", CORNER, SLEWS, models,
                          "tests/cases/unit_cells.py from made-up tables for the unit tests, not characterised")
    print(f"wrote {path}")


if __name__ == "__main__":
    main()
