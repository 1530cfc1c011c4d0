# INVx2_ASAP7_75t_R LVF where the device slopes cancel, against a Monte Carlo
import json

import numpy
import pytest
from plain_runs import ROOT

from epoch_sentry import bench, cells, config, decks, jobs, montecarlo, nldm, variation

CELL = "INVx2_ASAP7_75t_R"
CORNER_NAME = "ss_0p50"
POINT = (160, 2.88)
BOUND = 0.15

# At this point the two fingers of each polarity share every net, and their mixed second-order term is
# as large as their slopes, which nearly cancel on the transitions. Without the mixed terms the written
# transition sigmas were 59% and 37% low.


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    library = config.Library()
    corner = {entry.name: entry for entry in config.read_corners(ROOT / "signoff" / "phase1_sample.limits.toml")}[
        CORNER_NAME]
    plan = bench.plan_cell(library, CELL, corner, lvf=True)
    arc = cells.measured_arcs(plan.arcs)[0]
    slews, loads = library.slews_ps(corner), library.loads_ff(CELL)
    assert POINT[0] in slews and POINT[1] in loads, f"{POINT} is not a grid point"

    # written moments at the point, from the bench's stored runs
    job_list, followers = bench.build_jobs(library, [plan])
    results = {}
    for job in job_list:
        stored = ROOT / "build" / "runs" / job.key / "results.json"
        assert stored.is_file(), f"{stored} is missing: characterise the sample first"
        results[job.key] = json.loads(stored.read_text())
        for follower in followers(job.key, results[job.key]):
            path = ROOT / "build" / "runs" / follower.key / "results.json"
            assert path.is_file(), f"{path} is missing: characterise the sample first"
            results[follower.key] = json.loads(path.read_text())
    moments = bench.lvf_moments(library, plan, arc, results)
    i, j = slews.index(POINT[0]), loads.index(POINT[1])

    # Monte Carlo of every device at the point, with the stop time of the nominal run
    settings = library.monte_carlo
    nominal = results[plan.nominal[arc.label]]
    point_settings = variation.point_settings(nominal, library.rule("shifted"))
    matrix = montecarlo.draws(settings["seed"], settings["samples"], len(plan.netlist.devices))
    cases = montecarlo.sample_cases(plan.netlist, library, [POINT], matrix, point_settings)
    job = decks.arc_job("cross_terms", plan.netlist, arc, plan.output, corner, [POINT[0]], [POINT[1]], cases,
                        library.rule("shifted"), shift_params=plan.netlist.param_names)
    _, stored = jobs.run_job(job, tmp_path_factory.mktemp("cross_terms"), watchdog=jobs.Watchdog())
    rows = nldm.figures(job.key, stored, arc.sense, corner.vdd, library.transient["settle_fraction"])
    found = {}
    for name in variation.TIMING:
        sigma = float(numpy.std([row[name] for row in rows], ddof=1))
        found[name] = (moments[name]["std_dev"][i][j], sigma)
        print(f"{CELL} {CORNER_NAME} {name} at {POINT[0]} ps {POINT[1]} fF: written {found[name][0]:.4f} ps, "
              f"Monte Carlo {sigma:.4f} ps ({found[name][0] / sigma - 1:+.1%})")
    return found


@pytest.mark.parametrize("name", variation.TIMING)
def test_written_sigma_against_monte_carlo(figures, name):
    written, sigma = figures[name]
    assert abs(written / sigma - 1) <= BOUND
