# INVx2_ASAP7_75t_R cell_fall sigma against a hand calculation
import math
import os
import re
import tomllib
from pathlib import Path

import pytest
from plain_runs import ROOT, measure, model_file, run, sample_cell

from epoch_sentry import bench, cells, config, jobs, kit, nldm, variation

CELL = "INVx2_ASAP7_75t_R"
CORNER = "ss_0p50"
SLEW_INDEX, LOAD_INDEX = 3, 2
TOLERANCE = 0.05


def corner():
    for entry in tomllib.loads((ROOT / "signoff" / "phase1_sample.limits.toml").read_text())["corner"]:
        if entry["name"] == CORNER:
            return entry
    raise AssertionError(f"no corner {CORNER}")


def grid_point():
    library = tomllib.loads((ROOT / "config" / "library.toml").read_text())
    return library["grid"]["slew_ps"][CORNER][SLEW_INDEX], library["grid"]["load_ff"]["x2"][LOAD_INDEX]


def devices_from_kit_text():
    """Device name, polarity from the model name, and fin count, read from the kit's netlist text."""
    text = (Path(os.environ["PDK_ROOT"]) / "asap7" / "netlist" / "asap7sc7p5t_28_R.sp").read_text()
    body = re.search(rf"^\.subckt {CELL} .*?^\.ends", text, re.M | re.S).group(0)
    found = []
    for line in body.splitlines():
        match = re.match(r"^(M\d+) \S+ \S+ \S+ \S+ (nmos|pmos)_rvt .*nfin=(\d+)", line)
        if match:
            found.append((match.group(1), "n" if match.group(2) == "nmos" else "p", int(match.group(3))))
    assert found, "no devices read"
    return found


def hand_sigma(tmp_path):
    """Two runs per device, threshold raised and lowered by its sigma, in a plain deck of this test."""
    entry = corner()
    vdd = entry["vdd"]
    slew, load = grid_point()
    one_fin = tomllib.loads((ROOT / "config" / "library.toml").read_text())["sigma_vt_mv"]["R"]
    ramp = slew / 0.8

    def fall_delay(name, threshold_shift):
        params = " ".join(f"dvt_{device}={(-threshold_shift if device == name else 0.0):g}"
                          for device, _, _ in devices_from_kit_text())
        deck = f"hand_{name}_{threshold_shift:+.4f}.sp"
        values = run(tmp_path, CELL, deck,
                     f".include \"{model_file(entry['process'])}\"\n"
                     f"vdd vdd 0 {vdd}\nvin a 0 pwl(0 0 20p 0 {20 + ramp}p {vdd})\n"
                     f"x1 0 vdd a y {CELL} {params}\ncl y 0 {load}f\n.temp {entry['temp']}\n"
                     f".tran 0.1p {20 + ramp + 600}p\n"
                     f".meas tran fall trig v(a) val={vdd / 2} rise=1 targ v(y) val={vdd / 2} fall=1\n")
        return measure(values, "fall", deck) * 1e12

    total = 0.0
    for name, polarity, nfin in devices_from_kit_text():
        sigma = one_fin[polarity] * 1e-3 / math.sqrt(nfin)
        change = 0.5 * (fall_delay(name, sigma) - fall_delay(name, -sigma))
        print(f"{name} ({polarity}MOS, {nfin} fins, sigma {sigma * 1e3:.2f} mV): {change:+.4f} ps")
        total += change ** 2
    return math.sqrt(total)


def bench_sigma(tmp_path):
    """The bench's own linear LVF sigma at the same point, from its variation code and decks."""
    library = config.Library()
    corners = {entry.name: entry for entry in config.read_corners(ROOT / "signoff" / "phase1_sample.limits.toml")}
    netlist = kit.read_cell(CELL)
    arc = cells.arcs_of(cells.Function("!A"))[0]
    slew, load = grid_point()
    nominal = nldm.nominal_job(library, netlist, arc, "Y", corners[CORNER], [slew], [load])
    _, nominal_stored = jobs.run_job(nominal, tmp_path / "bench")
    zero = variation.zero_job(library, netlist, arc, "Y", corners[CORNER], [slew], [load], nominal_stored)
    _, zero_stored = jobs.run_job(zero, tmp_path / "bench")
    fraction = library.transient["settle_fraction"]
    zero_rows = nldm.figures(zero.key, zero_stored, arc.sense, corners[CORNER].vdd, fraction)
    terms = {}
    for device, job in variation.device_jobs(library, netlist, arc, "Y", corners[CORNER], [slew], [load],
                                             nominal_stored):
        _, stored = jobs.run_job(job, tmp_path / "bench")
        terms[device.name] = variation.device_terms(job.key, stored, zero_rows, arc.sense, corners[CORNER].vdd,
                                                    [slew], [load], fraction)
    return variation.moment_tables(terms)["cell_fall"]["linear"][0][0]


def liberty_sigma():
    """The written sigma at the point, or None where a gate left the pin's LVF out."""
    table = re.search(r"ocv_sigma_cell_fall \(\S+\) \{.*?values \((.*?)\);", sample_cell(CELL, CORNER), re.S)
    if not table:
        return None
    rows = re.findall(r'"([^"]+)"', table.group(1))
    return float(rows[SLEW_INDEX].split(",")[LOAD_INDEX])


def model_sigma(tmp_path):
    """The second-order sigma that the bench assembles for the Liberty, from the sample's stored runs."""
    library = config.Library()
    selection = bench.sample_selection(library, config.Sample(), [CORNER])
    selection.update(cells=[CELL], lib_dir=tmp_path / "lib")
    _, _, _, models = bench.characterise(library, **selection, report_dir=tmp_path, cost_report=False)
    return models[CORNER][0].arcs[0].moments["cell_fall"]["std_dev"][SLEW_INDEX][LOAD_INDEX]


def left_out():
    """Whether the between-point check of the sample left the pin's LVF out."""
    path = ROOT / "build" / "between" / CORNER / f"{CELL}.csv"
    assert path.is_file(), f"{path} is missing: run the between-point check first"
    rows = [line.split(",") for line in path.read_text().splitlines()[1:]]
    return next(row[-1] for row in rows if row[2] == "A") == "1"


@pytest.fixture(scope="module")
def hand(tmp_path_factory):
    value = hand_sigma(tmp_path_factory.mktemp("hand"))
    print(f"hand sigma of {CELL} cell_fall at {CORNER}, point {grid_point()}: {value:.4f} ps")
    return value


def test_bench_sigma_matches_hand(hand, tmp_path):
    bench = bench_sigma(tmp_path)
    print(f"bench sigma {bench:.4f} ps, ratio {bench / hand:.3f}")
    assert abs(bench / hand - 1) <= TOLERANCE


def test_model_sigma_matches_hand(hand, tmp_path):
    assembled = model_sigma(tmp_path)
    print(f"assembled sigma {assembled:.4f} ps, ratio {assembled / hand:.3f}")
    assert abs(assembled / hand - 1) <= TOLERANCE


def test_written_sigma_is_the_assembled_one_or_left_out(tmp_path):
    written = liberty_sigma()
    if left_out():
        assert written is None, f"{CELL} at {CORNER} was left out but its Liberty has sigma"
        return
    assert written == pytest.approx(model_sigma(tmp_path), rel=1e-5)
