# Curvature and Monte Carlo sigma of INVx2_ASAP7_75t_R against second simulations
import math

import pytest
from plain_runs import ROOT

from epoch_sentry import cells, config, decks, jobs, kit, montecarlo, nldm, variation

CELL = "INVx2_ASAP7_75t_R"
LIBRARY = config.Library()
CORNER = {corner.name: corner for corner in config.read_corners(ROOT / "signoff" / "phase1_sample.limits.toml")}[
    "ss_0p50"]
NETLIST = kit.read_cell(CELL)
ARC = cells.arcs_of(cells.Function("!A"))[0]
FRACTION = LIBRARY.transient["settle_fraction"]


def run(job, folder):
    return jobs.run_job(job, folder, watchdog=jobs.Watchdog())[1]


def nominal_at(point, folder):
    slews, loads = LIBRARY.slews_ps(CORNER), LIBRARY.loads_ff(CELL)
    cases = [{"slew_ps": point[0], "load_ff": point[1], "shifts": {}}]
    job = decks.arc_job("nominal", NETLIST, ARC, "Y", CORNER, slews, loads, cases, LIBRARY.rule("nominal"),
                        calibration=LIBRARY.transient)
    return run(job, folder)


def shifted(name, point, settings, shifts, folder):
    """Windowed runs at one point, one case per entry of shifts ({param: threshold shift in volts})."""
    cases = [{"slew_ps": point[0], "load_ff": point[1],
              "shifts": {param: variation.delvtrand(value) for param, value in shift.items()}, **settings}
             for shift in shifts]
    job = decks.arc_job(name, NETLIST, ARC, "Y", CORNER, [point[0]], [point[1]], cases, LIBRARY.rule("shifted"),
                        shift_params=NETLIST.param_names)
    return nldm.figures(name, run(job, folder), ARC.sense, CORNER.vdd, FRACTION)


def test_curvature_from_two_sigma_is_four_times_that_from_one(tmp_path):
    # a slow input and a light load, where the fall slew is curved in the threshold
    slews = LIBRARY.slews_ps(CORNER)
    point = (slews[-2], LIBRARY.loads_ff(CELL)[0])
    stored = nominal_at(point, tmp_path)
    settings = variation.point_settings(stored, LIBRARY.rule("shifted"))[point]
    zero = shifted("zero", point, settings, [{}], tmp_path)[0]["fall_transition"]
    best = None
    for device in NETLIST.devices:
        sigma = variation.device_sigma(LIBRARY, NETLIST, device)
        param = f"dvt_{device.name}"
        rows = shifted(f"two_{device.name}", point, settings,
                       [{param: sigma}, {param: -sigma}, {param: 2 * sigma}, {param: -2 * sigma}], tmp_path)
        one = 0.5 * (rows[0]["fall_transition"] + rows[1]["fall_transition"] - 2 * zero)
        two = 0.5 * (rows[2]["fall_transition"] + rows[3]["fall_transition"] - 2 * zero)
        print(f"{device.name} ({device.polarity}MOS): curvature {one * 1e3:+.2f} fs at 1 sigma, "
              f"{two * 1e3:+.2f} fs at 2 sigma, ratio {two / one if one else math.nan:.2f}")
        if best is None or abs(one) > abs(best[1]):
            best = (device.name, one, two)
    name, one, two = best
    print(f"{CELL} fall_transition at {point[0]} ps, {point[1]} fF: {name} ratio {two / one:.3f}")
    assert abs(one) > 0.05, "no curvature to compare"
    assert two / one == pytest.approx(4.0, rel=0.15)


def test_monte_carlo_of_the_two_nmos_devices_against_their_slope(tmp_path):
    slews, loads = LIBRARY.slews_ps(CORNER), LIBRARY.loads_ff(CELL)
    point = montecarlo.checked_points(slews, loads)[0]
    stored = nominal_at(point, tmp_path)
    settings = variation.point_settings(stored, LIBRARY.rule("shifted"))[point]
    nmos = [device for device in NETLIST.devices if device.polarity == "n"]
    assert len(nmos) == 2 and nmos[0].nfin == nmos[1].nfin
    sigma = variation.device_sigma(LIBRARY, NETLIST, nmos[0])
    pair = shifted("slope", point, settings, [{f"dvt_{nmos[0].name}": sigma}, {f"dvt_{nmos[0].name}": -sigma}],
                   tmp_path)
    slope = 0.5 * (pair[0]["cell_fall"] - pair[1]["cell_fall"])
    draws = montecarlo.draws(LIBRARY.monte_carlo["seed"], LIBRARY.monte_carlo["samples"], 2)
    shifts = [{f"dvt_{device.name}": float(row[index]) * sigma for index, device in enumerate(nmos)} for row in draws]
    values = [row["cell_fall"] for row in shifted("samples", point, settings, shifts, tmp_path)]
    _, deviation, _ = montecarlo.sample_statistics("cell_fall", values, len(draws))
    print(f"{CELL} cell_fall at {point[0]} ps, {point[1]} fF: one nMOS slope {slope:.4f} ps, "
          f"sqrt(2) times it {math.sqrt(2) * abs(slope):.4f} ps, Monte Carlo of both nMOS {deviation:.4f} ps")
    assert deviation == pytest.approx(math.sqrt(2) * abs(slope), rel=0.05)
