# XNOR2xp5 fall_transition between grid points against direct runs
from pathlib import Path

import pytest
from plain_runs import ROOT, model_file, run

from epoch_sentry import between, config, decks, kit

CELL = "XNOR2xp5_ASAP7_75t_L"
CORNER = "ss_0p50"
PIN, WHEN, TABLE = "B", "A", "fall_transition"
POINTS = [(7.5, 0.36), (5.0, 0.54)]
BOUND_PCT, FLOOR_PS = 5.0, 2.0
LEAD_PS, STOP_PS, STEP_PS = 20.0, 400.0, 0.05


def corner():
    corners = {entry.name: entry for entry in config.read_corners(ROOT / "signoff" / "phase1_sample.limits.toml")}
    return corners[CORNER]


def crossings(times, values, level, falling):
    """Linear crossing times of one level in one direction, in order."""
    found = []
    for index in range(len(times) - 1):
        before, after = values[index] - level, values[index + 1] - level
        crossed = before > 0 >= after if falling else before < 0 <= after
        if crossed:
            found.append(times[index] + before * (times[index + 1] - times[index]) / (before - after))
    return found


def falling_slews(times, values, vdd):
    """10-90% of a falling output: from its first 90% crossing, and of its final transition."""
    middle = crossings(times, values, 0.5 * vdd, True)
    high = crossings(times, values, 0.9 * vdd, True)
    low = crossings(times, values, 0.1 * vdd, True)
    assert middle and high and low, "the output does not fall through 90%, 50% and 10%"
    start = max(time for time in high if time < middle[0])
    end = min(time for time in low if time > middle[0])
    return {"first": (end - high[0]) * 1e12, "final": (end - start) * 1e12, "starts": len(high)}


def direct_run(folder, slew_ps, load_ff):
    """B falls as a straight ramp with A high; the output waveform at a 0.05 ps largest step."""
    where = corner()
    netlist = kit.read_cell(CELL)
    nodes = decks.node_list(netlist)
    ramp_ps = slew_ps / 0.8
    deck = (f".include \"{model_file(where.process)}\"\n"
            f"vdd vdd 0 {where.vdd}\nva a 0 {where.vdd}\n"
            f"vb b 0 pwl(0 {where.vdd} {LEAD_PS}p {where.vdd} {LEAD_PS + ramp_ps}p 0)\n"
            f"x1 {' '.join(nodes)} {CELL}\ncl y 0 {load_ff}f\n.temp {where.temp}\n"
            f".control\ntran {STEP_PS}p {STOP_PS}p 0 {STEP_PS}p\nwrdata wave.txt v(y)\n.endc\n")
    run(folder, CELL, "direct.sp", deck)
    wave = Path(folder) / "wave.txt"
    assert wave.is_file(), f"ngspice wrote no waveform in {folder}"
    rows = [line.split() for line in wave.read_text().splitlines() if line.strip()]
    times, values = [float(row[0]) for row in rows], [float(row[1]) for row in rows]
    assert abs(values[-1]) <= 0.02 * where.vdd, f"the output ends at {values[-1]:.4f} V, not settled low"
    return falling_slews(times, values, where.vdd)


def test_final_transition_of_a_dipping_waveform():
    # a dip to 0.85 that recovers above 0.9 before the edge, in a supply of 1 V
    times = [0, 1, 2, 3, 4, 5, 6, 7, 8]
    values = [1.0, 0.85, 0.95, 0.95, 0.7, 0.4, 0.05, 0.0, 0.0]
    slews = falling_slews([time * 1e-12 for time in times], values, 1.0)
    assert slews["starts"] == 2
    assert slews["first"] == pytest.approx(5 + 6 / 7 - 2 / 3, abs=1e-9)
    assert slews["final"] == pytest.approx(5 + 6 / 7 - 3.2, abs=1e-9)


@pytest.mark.parametrize("slew_ps, load_ff", POINTS)
def test_written_fall_transition_against_direct_run(slew_ps, load_ff, tmp_path):
    path = ROOT / "build" / "sample" / "lib" / CORNER / f"epoch_asap7_{kit.flavour_of(CELL)}_{CORNER}.lib"
    assert path.is_file(), f"{path} is missing: characterise the sample first"
    table = between.written_arcs(path, CELL)[(PIN, WHEN)][TABLE]
    read = between.read_at(table, slew_ps, load_ff)
    direct = direct_run(tmp_path, slew_ps, load_ff)
    bound = max(BOUND_PCT / 100 * direct["final"], FLOOR_PS)
    print(f"{CELL} {PIN} ({WHEN}) {TABLE} at {CORNER}, {slew_ps} ps, {load_ff} fF: written {read:.3f} ps, "
          f"direct {direct['final']:.3f} ps (from the first 90% crossing {direct['first']:.3f} ps, "
          f"{direct['starts']} crossings of 90%), bound {bound:.3f} ps")
    assert abs(read - direct["final"]) <= bound
