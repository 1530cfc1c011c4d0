# Ring figures, pair detection and recovery
import csv
import math
import shutil
import tomllib
from pathlib import Path

import numpy
import pytest

from epoch_sentry import cells, config, jobs, kit, ring

CASES = Path(__file__).resolve().parents[1] / "cases"


# Eq. 3.5 and the pair part
def synthetic_slopes():
    # stage 0 holds the pair P1, P2 and another device Q; stage 1 one device R
    return {(0, 0, "P1"): -3.0, (0, 0, "P2"): -0.5, (0, 0, "Q"): 0.8, (0, 1, "R"): 0.1,
            (1, 0, "P1"): -0.5, (1, 0, "P2"): -3.0, (1, 0, "Q"): 0.2, (1, 1, "R"): 0.1}


def test_eq35_by_hand():
    assert ring.eq35(math.sqrt(2) * 300 * 0.01, 300) == pytest.approx(0.01, abs=1e-15)


def test_pair_figures_by_hand():
    predicted = math.sqrt(2.5 ** 2 + 2.5 ** 2 + 0.6 ** 2)
    figures = ring.pair_figures(synthetic_slopes(), ("P1", "P2"), 0.01, predicted)
    assert figures["sigma_df_predicted"] == pytest.approx(predicted, abs=1e-12)
    assert figures["pair_part"] == pytest.approx(12.5 / 12.86, abs=1e-12)
    assert figures["remainder"] == pytest.approx(0.6, abs=1e-12)
    assert figures["k_written"] == pytest.approx(300.0, abs=1e-9)
    assert figures["k_rms"] == pytest.approx(250.0, abs=1e-9)
    assert figures["recovered_pair_part"] == pytest.approx(0.01, abs=1e-15)
    assert figures["recovered_written"] == pytest.approx(predicted / (math.sqrt(2) * 300), abs=1e-15)


def test_recovery_gate_just_inside_and_just_past_fifteen_percent():
    assert ring.check("x", 0.01149, 0.01, 0.15)["passed"]
    assert not ring.check("x", 0.01151, 0.01, 0.15)["passed"]
    assert ring.check("x", 0.00851, 0.01, 0.15)["passed"]
    assert not ring.check("x", 0.00849, 0.01, 0.15)["passed"]


@pytest.mark.parametrize("found, expected", [(math.nan, 1.0), (1.0, math.inf), ("1.2.3", 1.0), (1.0, 0.0)])
def test_garbled_gate_value_fails(found, expected):
    with pytest.raises(ring.RingError):
        ring.check("x", found, expected, 0.15)


# scan figures
def synthetic_ring():
    # one device per stage, slope 7 at the loaded stage and 1 elsewhere
    return {(position, "D"): 7.0 if position == 0 else 1.0 for position in range(7)}


def test_exact_scan_prediction_by_hand_with_divisor_n_minus_one():
    figures = ring.scan_figures(synthetic_ring(), 7, ["D"], 1e9)
    assert figures["exact"] == pytest.approx(6.0, abs=1e-12)
    # the same sum over a divisor of N would give sqrt(1512 / 49)
    assert abs(figures["exact"] - math.sqrt(1512 / 49)) > 0.4
    assert figures["shared"] == pytest.approx(6.0, abs=1e-12)
    assert figures["sigma_x"] == pytest.approx(1.0) and figures["sigma_xs"] == pytest.approx(7.0)
    assert figures["m"] == pytest.approx(7.0)
    assert figures["eq23"] == pytest.approx(math.sqrt(50.0))
    assert figures["gains"] == {"D": pytest.approx(7.0)}


def test_scan_spread_by_hand_with_divisor_n_minus_one():
    assert ring.scan_spread([[1.0, 2.0, 3.0]]) == pytest.approx(1.0, abs=1e-15)
    assert ring.scan_spread([[1.0, 2.0, 3.0], [0.0, 0.0, 3.0]]) == pytest.approx(math.sqrt((1 + 3) / 2))


def test_scan_spread_of_a_sampled_linear_ring_meets_the_exact_prediction():
    slopes = {(position, device): value for device, values in
              {"D1": [7.0, 2.0, 1.0, 1.2, 0.8, 1.0, 0.9], "D2": [-2.0, 0.5, -0.3, -0.2, -0.3, -0.1, -0.4]}.items()
              for position, value in enumerate(values)}
    draws = numpy.random.default_rng(11).standard_normal((20000, 7, 2))
    rows = []
    for sample in draws:
        rows.append([sum(slopes[((stage - offset) % 7, device)] * sample[stage][index]
                         for stage in range(7) for index, device in enumerate(("D1", "D2")))
                     for offset in range(7)])
    exact = ring.scan_figures(slopes, 7, ["D1", "D2"], 1.0)["exact"]
    assert ring.scan_spread(rows) == pytest.approx(exact, rel=0.01)


def test_scan_figures_do_not_depend_on_the_device_order():
    slopes = {**synthetic_ring(), **{(position, "E"): 0.5 * position for position in range(7)}}
    first = ring.scan_figures(slopes, 7, ["D", "E"], 1e9)
    second = ring.scan_figures(slopes, 7, ["E", "D"], 1e9)
    for name in ("m", "exact", "shared", "eq23"):
        assert first[name] == pytest.approx(second[name], abs=1e-12)


def test_no_samples_fail():
    with pytest.raises(ring.RingError):
        ring.scan_spread([])
    with pytest.raises(ring.RingError):
        ring.scan_spread([[1.0]])


# rings that cannot oscillate
def test_even_number_of_inversions_fails():
    function = cells.Function("!((A1 A2) + B)")
    with pytest.raises(ring.RingError, match="even number of inversions"):
        ring.check_inverting(function, "B", [{"A1": 0, "A2": 0}], 6)
    ring.check_inverting(function, "B", [{"A1": 0, "A2": 0}], 7)


def test_state_that_does_not_invert_fails():
    function = cells.Function("!((A1 A2) + B)")
    with pytest.raises(ring.RingError, match="does not invert"):
        ring.check_inverting(function, "B", [{"A1": 1, "A2": 1}], 7)


# pair detection from the netlists
PAIRS = tomllib.loads((CASES / "ring_pairs.toml").read_text())
FUNCTIONS = {"AOI21xp5": "!((A1 A2) + B)", "OAI22xp5": "!((A1 + A2) (B1 + B2))",
             "MAJIxp5": "!((A B) + (B C) + (A C))"}


@pytest.mark.parametrize("cell", sorted(PAIRS))
def test_pair_from_the_netlist(cell):
    entry = PAIRS[cell]
    netlist = kit.read_cell(cell)
    function = cells.Function(FUNCTIONS[kit.kind_of(cell)])
    pair, reason = ring.find_pair(netlist, function, "Y", entry["pin"], entry["first"], entry["second"])
    if "pair" in entry:
        assert pair == tuple(entry["pair"])
        # the states in the other order select the devices in the other order
        swapped, _ = ring.find_pair(netlist, function, "Y", entry["pin"], entry["second"], entry["first"])
        assert swapped == (entry["pair"][0], entry["pair"][2], entry["pair"][1])
    else:
        assert pair is None and reason == entry["none"]


def test_internal_gate_net_fails():
    netlist = kit.read_cell("XNOR2xp5_ASAP7_75t_L")
    with pytest.raises(ring.RingError, match="internal net"):
        ring.conducting(netlist, {"A": 1, "B": 0}, "n", "Y")


# recovery from stored frequencies
def stored(tmp_path):
    where = tmp_path / "stored"
    where.mkdir()
    with open(where / "pair.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cell", "corner", "polarity", "first", "second", "sigma_v", "samples", "seed"])
        writer.writerow(["X", "ss_0p50", "p", "P1", "P2", "0.01", "2", "1"])
    with open(where / "pair_slopes.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["configuration", "stage", "device", "polarity", "sigma_v", "f0_hz", "f_plus_hz",
                         "f_minus_hz"])
        for (configuration, stage, device), slope in synthetic_slopes().items():
            writer.writerow([configuration, stage, device, "p", "0.01", "100", 100 + slope, 100 - slope])
    with open(where / "pair_samples.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["sample", "stage", "f_first_hz", "f_second_hz"])
        for sample, stage, first, second in ((0, 0, 100.0, 97.0), (0, 1, 100.0, 103.0), (1, 0, 100.0, 101.0),
                                             (1, 1, 100.0, 99.5)):
            writer.writerow([sample, stage, first, second])
    return where


def test_recovery_from_stored_frequencies_by_hand(tmp_path):
    figures, gates, separable = ring.recover(stored(tmp_path), 0.15)
    differences = [3.0, -3.0, -1.0, 0.5]
    assert figures["sigma_df"] == pytest.approx(float(numpy.std(differences, ddof=1)), abs=1e-12)
    assert separable and len(gates) == 2


def test_garbled_stored_frequency_fails(tmp_path):
    where = stored(tmp_path)
    text = (where / "pair_samples.csv").read_text().replace("97.0", "9.7.0")
    (where / "pair_samples.csv").write_text(text)
    with pytest.raises(ring.RingError, match="is not a number"):
        ring.recover(where, 0.15)


def test_missing_stored_frequency_fails(tmp_path):
    where = stored(tmp_path)
    lines = (where / "pair_samples.csv").read_text().splitlines()
    (where / "pair_samples.csv").write_text("\n".join(line for line in lines if not line.startswith("1,")) + "\n")
    with pytest.raises(ring.RingError, match="1 samples, 2 expected"):
        ring.recover(where, 0.15)


def test_missing_file_fails(tmp_path):
    where = stored(tmp_path)
    (where / "pair_slopes.csv").unlink()
    with pytest.raises(ring.RingError, match="does not exist"):
        ring.recover(where, 0.15)


# operating point of the ring decks
def test_nodeset_leaves_the_ring_frequency_as_it_was(tmp_path):
    library = config.Library()
    corner = {entry.name: entry for entry in config.read_corners(library.corners_file)}["ss_0p50"]
    study = ring.Ring(library, "AOI21xp5_ASAP7_75t_SL", corner)
    states = [study.configurations[0]] + [study.default] * (study.stages - 1)
    job = study.job("nodeset", [study.case(states)], 3, library.ring["period_guess_ps"] * 1e-12)
    assert ".nodeset v(n1)=0.5 v(n2)=0 v(n3)=0.5 v(n4)=0 v(n5)=0.5 v(n6)=0\n" in job.deck
    _, with_nodeset = jobs.run_job(job, tmp_path)
    job.key, job.deck = "plain", "".join(line for line in job.deck.splitlines(keepends=True)
                                         if not line.startswith(".nodeset"))
    _, plain = jobs.run_job(job, tmp_path)
    first, second = with_nodeset["results"][0]["period_found"], plain["results"][0]["period_found"]
    print(f"period with the nodeset {first * 1e12:.6f} ps, without {second * 1e12:.6f} ps")
    assert first == pytest.approx(second, rel=1e-6)
    assert "gmin" not in (tmp_path / "nodeset" / "stderr.log").read_text()


def test_ring_of_another_length_keeps_its_own_folder(tmp_path):
    library = config.Library()
    assert ring.own_length(library, None) is None
    assert ring.own_length(library, library.ring["stages"]) is None
    assert ring.own_length(library, 5) == 5
    study = ring.folder("AOI21xp5_ASAP7_75t_SL", "ss_0p50", tmp_path)
    gate = ring.folder("AOI21xp5_ASAP7_75t_SL", "ss_0p50", tmp_path, 5)
    assert study == tmp_path / "AOI21xp5_ASAP7_75t_SL" / "ss_0p50" and gate == study / "5_stages"
