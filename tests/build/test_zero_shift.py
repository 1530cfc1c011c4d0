# Zero-shift runs against the nominal jobs
import json

import pytest
from plain_runs import ROOT

from epoch_sentry import bench, cells, config, jobs, nldm, steps, variation

CELLS = ["INVx2_ASAP7_75t_R", "AOI21xp5_ASAP7_75t_SL"]
CORNER = "ss_0p50"


@pytest.mark.parametrize("cell", CELLS)
def test_zero_shift_run_agrees_with_the_nominal_job(cell, tmp_path):
    library = config.Library()
    corners = {entry.name: entry for entry in config.read_corners(ROOT / "signoff" / "phase1_sample.limits.toml")}
    corner = corners[CORNER]
    plan = bench.plan_cell(library, cell, corner, lvf=True)
    assert not bench.zero_from_nominal(library), "the nominal job is the zero-shift run again"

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

    # the mean shifts of LVF are added to the nominal values, so both runs must agree within the step bound
    settings = library.step_check
    zero_rows = nldm.edge_rows(zero_stored, arc.sense, corner.vdd)
    for case, row in zip(zero_stored["cases"], zero_rows):
        point = (case["slew_ps"], case["load_ff"])
        index = next(i for i, other in enumerate(stored["cases"])
                     if (other["slew_ps"], other["load_ff"]) == point)
        nominal_row = stored["results"][index]
        for field in ("d1", "d2", "s1", "s2"):
            value, reference = row[field] * 1e12, nominal_row[field] * 1e12
            bound = steps.allowed_ps(reference, settings["bound_pct"], settings["floor_ps"])
            print(f"{cell} {CORNER} {point[0]} ps {point[1]} fF {field}: nominal {reference:.4f} ps, "
                  f"zero shift {value:.4f} ps, bound {bound:.3f} ps")
            assert abs(value - reference) <= bound
