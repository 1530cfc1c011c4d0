# Zero-shift runs against the nominal jobs that stand in for them
import json

import pytest
from plain_runs import ROOT

from epoch_sentry import bench, cells, config, jobs, nldm, variation

CELLS = ["INVx2_ASAP7_75t_R", "AOI21xp5_ASAP7_75t_SL"]
CORNER = "ss_0p50"


@pytest.mark.parametrize("cell", CELLS)
def test_nominal_job_gives_the_zero_shift_figures(cell, tmp_path):
    library = config.Library()
    corners = {entry.name: entry for entry in config.read_corners(ROOT / "signoff" / "phase1_sample.limits.toml")}
    corner = corners[CORNER]
    plan = bench.plan_cell(library, cell, corner, lvf=True)
    assert bench.zero_from_nominal(library), "the shifted rule no longer integrates as the nominal one"

    # run a zero-shift job at two corners of the grid with the stop times of the stored nominal job
    arc = cells.measured_arcs(plan.arcs)[0]
    nominal = nldm.nominal_job(library, plan.netlist, arc, plan.output, corner, library.slews_ps(corner),
                               library.loads_ff(cell))
    stored_file = ROOT / "build" / "runs" / nominal.key / "results.json"
    assert stored_file.is_file(), f"{stored_file} is missing: characterise the sample first"
    stored = json.loads(stored_file.read_text())
    slews, loads = [library.slews_ps(corner)[0], library.slews_ps(corner)[-1]], [library.loads_ff(cell)[0]]
    zero = variation.zero_job(library, plan.netlist, arc, plan.output, corner, slews, loads, stored)
    _, zero_stored = jobs.run_job(zero, tmp_path)

    # compare every delay and slew at those points
    for case, row in zip(zero_stored["cases"], zero_stored["results"]):
        point = (case["slew_ps"], case["load_ff"])
        index = next(i for i, other in enumerate(stored["cases"])
                     if (other["slew_ps"], other["load_ff"]) == point)
        for field in ("d1", "d2", "s1", "s2"):
            print(f"{cell} {CORNER} {point[0]} ps {point[1]} fF {field}: nominal {stored['results'][index][field]:.7g}"
                  f" s, zero shift {row[field]:.7g} s")
            assert row[field] == pytest.approx(stored["results"][index][field], rel=2e-6)
