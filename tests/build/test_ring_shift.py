# Ring frequency change of one device against its stored sensitivity
import csv

import pytest
from plain_runs import ROOT

from epoch_sentry import config, jobs, ring

CELL = "AOI21xp5_ASAP7_75t_SL"
CORNER = "ss_0p50"
DEVICE = "M3"


def stored_slope():
    library = config.Library()
    length = ring.own_length(library, config.Sample().ring_gate.get("stages"))
    path = ring.folder(CELL, CORNER, ROOT / "build" / "ring", length) / "pair_slopes.csv"
    assert path.is_file(), f"{path} is missing: run the ring pair part first"
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            if (row["configuration"], row["stage"], row["device"]) == ("0", "0", DEVICE):
                return 0.5 * (float(row["f_plus_hz"]) - float(row["f_minus_hz"])), float(row["sigma_v"])
    raise AssertionError(f"no slope of {DEVICE} in {path}")


def test_half_sigma_shift_of_the_selected_pmos_against_its_slope(tmp_path):
    library = config.Library()
    corner = {entry.name: entry for entry in config.read_corners(library.corners_file)}[CORNER]
    study = ring.Ring(library, CELL, corner, config.Sample().ring_gate.get("stages"))
    assert study.netlist.device(DEVICE).polarity == "p"
    slope, sigma = stored_slope()
    states = [study.configurations[0]] + [study.default] * (study.stages - 1)
    cases = [study.case(states), study.case(states, shifts={(0, DEVICE): 0.5 * sigma})]
    job = study.job("half_sigma", cases, ring.PROBE, library.ring["period_guess_ps"] * 1e-12)
    _, stored = jobs.run_job(job, tmp_path, watchdog=jobs.Watchdog())
    unshifted, shifted = study.frequencies(stored)
    change = shifted - unshifted
    print(f"{CELL} {CORNER}, pair state, {DEVICE} raised by half its sigma ({500 * sigma:.2f} mV): "
          f"{change / 1e6:+.3f} MHz against half the stored slope {0.5 * slope / 1e6:+.3f} MHz")
    # a raised threshold makes the pMOS slower, so the ring runs slower
    assert change < 0 and slope < 0
    assert change == pytest.approx(0.5 * slope, rel=0.05)
