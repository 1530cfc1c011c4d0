# Ring figures, pair detection and recovery
import csv
import io
import math
import os
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy
import pytest

from epoch_sentry import cells, cli, config, jobs, kit, ring

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
LIBRARY = config.Library()
AOI21 = "!((A1 A2) + B)"


def corner_named(name):
    return {entry.name: entry for entry in config.read_corners(LIBRARY.corners_file)}[name]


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
POLARITIES = {"nmos": "n", "pmos": "p"}


def table_swaps(entry):
    return {polarity: ((entry[key][0],), (entry[key][1],)) for key, polarity in POLARITIES.items() if key in entry}


def test_pair_table_holds_the_three_kinds_in_every_flavour():
    assert sorted(PAIRS) == sorted(f"{kind}_ASAP7_75t_{flavour}" for kind in ("OAI22xp5", "AOI21xp5", "MAJIxp5")
                                   for flavour in ("R", "L", "SL"))


@pytest.mark.parametrize("cell", sorted(PAIRS))
def test_pair_from_the_netlist(cell):
    entry = PAIRS[cell]
    settings = ring.settings_of(LIBRARY, cell)
    # the table was read in the configured states
    assert (settings["pin"], settings["pair"]) == (entry["pin"], [entry["first"], entry["second"]])
    netlist = kit.read_cell(cell)
    expected = table_swaps(entry)
    arguments = (netlist, settings["function"], settings["output"], entry["pin"])
    assert ring.swapped_devices(*arguments, entry["first"], entry["second"]) == expected
    # the states in the other order select the devices in the other order
    assert ring.swapped_devices(*arguments, entry["second"], entry["first"]) == {
        polarity: (second, first) for polarity, (first, second) in expected.items()}
    found, reason = ring.find_pair(*arguments, entry["first"], entry["second"])
    if len(expected) == 1:
        [(polarity, (first, second))] = expected.items()
        assert (found, reason) == ((polarity, first[0], second[0]), "")
        assert ring.pair_of(LIBRARY, cell, netlist) == ring.Pair(polarity, first, second)
    else:
        assert (found, reason) == (None, "the two states swap an nMOS and a pMOS pair at once")
        assert ring.pair_of(LIBRARY, cell, netlist) == ring.Pair(ring.MIXED, expected["n"][0] + expected["p"][0],
                                                                 expected["n"][1] + expected["p"][1])


def test_cell_with_no_pair_is_reported_as_such(tmp_path):
    assert not ring.has_pair(LIBRARY, "INVx2_ASAP7_75t_R")
    with pytest.raises(ring.RingError, match=r"INVx2_ASAP7_75t_R: INVx2 has no pair states in .* so it has no pair "
                                             r"part, only the scan part"):
        ring.pair_of(LIBRARY, "INVx2_ASAP7_75t_R")
    # the pair part stops on it before its first job
    with pytest.raises(ring.RingError, match="has no pair part"):
        ring.run_pair(LIBRARY, "INVx2_ASAP7_75t_R", corner_named("ss_0p50"), runs_dir=tmp_path / "runs",
                      out_dir=tmp_path / "ring")
    assert list(tmp_path.iterdir()) == []


def test_same_states_select_no_pair():
    netlist = kit.read_cell("AOI21xp5_ASAP7_75t_R")
    state = {"A1": 0, "A2": 0}
    assert ring.find_pair(netlist, cells.Function(AOI21), "Y", "B", state, state) == (
        None, "the two states select the same devices")


def test_unequal_fins_are_no_matched_pair():
    netlist = kit.read_cell("AOI21unequal_ASAP7_75t_R", path=CASES / "aoi21_unequal_pullup.sp")
    arguments = (netlist, cells.Function(AOI21), "Y", "B", {"A1": 1, "A2": 0}, {"A1": 0, "A2": 1})
    assert ring.swapped_devices(*arguments) == {"p": (("M3",), ("M4",))}
    assert ring.find_pair(*arguments) == (None, "M3 and M4 have 3 and 2 fins")


def with_ring(kind, **changes):
    """A library whose kind has these ring settings changed; None leaves a setting out."""
    library = config.Library()
    library.kinds = {name: dict(settings) for name, settings in library.kinds.items()}
    settings = {**library.kinds[kind].get("ring", {}), **changes}
    library.kinds[kind]["ring"] = {key: value for key, value in settings.items() if value is not None}
    return library


def test_recovery_setting_must_agree_with_the_netlist():
    with pytest.raises(ring.RingError, match=r"recovery = false.* but its pair states swap pMOS \['M3'\] against "
                                             r"\['M4'\]"):
        ring.pair_of(with_ring("AOI21xp5", recovery=False), "AOI21xp5_ASAP7_75t_SL")
    with pytest.raises(ring.RingError, match=r"select no matched pair \(the two states swap an nMOS and a pMOS"):
        ring.pair_of(with_ring("MAJIxp5", recovery=True), "MAJIxp5_ASAP7_75t_SL")


@pytest.mark.parametrize("kind, changes, message", [
    ("NAND2xp5", {"pin": None}, "lacks pin"),
    ("NAND2xp5", {"default": None}, "lacks default"),
    ("NAND2xp5", {"pin": "C"}, "switches pin 'C', which is not an input"),
    ("NAND2xp5", {"default": {"B": 1}}, r"must set each of \['A'\] to 0 or 1"),
    ("NAND2xp5", {"default": {"A": 1, "C": 0}}, "must set each of"),
    ("NAND2xp5", {"default": {"A": 2}}, "must set each of"),
    ("NAND2xp5", {"default": {"A": True}}, "must set each of"),
    ("NAND2xp5", {"default": [1]}, "must set each of"),
    ("NAND2xp5", {"pairs": []}, "sets pairs, which the ring study does not know"),
    ("NAND2xp5", {"recovery": False}, "sets recovery but lists no pair states"),
    ("AOI21xp5", {"pair": [{"A1": 1, "A2": 0}]}, "pair must list two states"),
    ("AOI21xp5", {"pair": [{"A1": 1, "A2": 0}, {"A1": 0, "A2": 1}, {"A1": 0, "A2": 0}]}, "pair must list two"),
    ("AOI21xp5", {"pair": [{"A1": 1, "A2": 0}, {"A1": 0}]}, "must set each of"),
    ("AOI21xp5", {"recovery": "no"}, "recovery = 'no' is not true or false"),
])
def test_garbled_ring_settings_fail(kind, changes, message):
    with pytest.raises(ring.RingError, match=message):
        ring.settings_of(with_ring(kind, **changes), f"{kind}_ASAP7_75t_R")


def test_kind_without_ring_settings_fails():
    library = with_ring("INVx2")
    del library.kinds["INVx2"]["ring"]
    with pytest.raises(ring.RingError, match=r"no ring settings in .*\[cells.INVx2.ring\]"):
        ring.settings_of(library, "INVx2_ASAP7_75t_L")


def test_every_built_cell_builds_an_oscillating_ring():
    corner = corner_named("ss_0p50")
    cell_names = LIBRARY.cell_names(LIBRARY.built)
    assert len(cell_names) == 18
    for cell in cell_names:
        study = ring.Ring(LIBRARY, cell, corner)
        _, arc = ring.capacitance_job(LIBRARY, study)
        assert (arc.pin, arc.side, arc.sense) == (study.pin, study.default, "negative_unate")
        assert bool(study.configurations) == ring.has_pair(LIBRARY, cell)
    assert [kind for kind in LIBRARY.built if LIBRARY.kinds[kind]["ring"].get("pair")] == [
        "AOI21xp5", "OAI22xp5", "MAJIxp5"]
    limits = {entry.name for entry in config.read_corners(LIBRARY.corners_file)}
    assert LIBRARY.ring["corners"] == ["tt_0p70", "ss_0p50"] and set(LIBRARY.ring["corners"]) <= limits


def test_ring_of_a_cell_with_no_side_input_has_no_side_sources():
    study = ring.Ring(LIBRARY, "INVx2_ASAP7_75t_SL", corner_named("tt_0p70"))
    job = study.job("deck", [study.case()], ring.PROBE, 400e-12)
    assert study.side_pins == [] and "vside" not in job.deck
    assert "x0 0 vdd n0 n1 INVx2_ASAP7_75t_SL" in job.deck


def test_xnor2_with_a_high_is_refused():
    with pytest.raises(ring.RingError, match="does not invert"):
        ring.Ring(with_ring("XNOR2xp5", default={"A": 1}), "XNOR2xp5_ASAP7_75t_L", corner_named("tt_0p70"))


def test_internal_gate_net_fails():
    netlist = kit.read_cell("XNOR2xp5_ASAP7_75t_L")
    with pytest.raises(ring.RingError, match="internal net"):
        ring.conducting(netlist, {"A": 1, "B": 0}, "n", "Y")


# recovery from stored frequencies
SAMPLES = ((0, 0, 100.0, 97.0), (0, 1, 100.0, 103.0), (1, 0, 100.0, 101.0), (1, 1, 100.0, 99.5))


def stored(tmp_path, slopes=None, meta=("X", "ss_0p50", "p", "P1", "P2", "0.01", "2", "1"), f0=100.0,
           samples=SAMPLES):
    where = tmp_path / "stored"
    where.mkdir()
    with open(where / "pair.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cell", "corner", "polarity", "first", "second", "sigma_v", "samples", "seed"])
        writer.writerow(meta)
    with open(where / "pair_slopes.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["configuration", "stage", "device", "polarity", "sigma_v", "f0_hz", "f_plus_hz",
                         "f_minus_hz"])
        for (configuration, stage, device), slope in (slopes or synthetic_slopes()).items():
            writer.writerow([configuration, stage, device, "p", "0.01", repr(f0), repr(f0 + slope),
                             repr(f0 - slope)])
    with open(where / "pair_samples.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["sample", "stage", "f_first_hz", "f_second_hz"])
        for sample, stage, first, second in samples:
            writer.writerow([sample, stage, repr(first), repr(second)])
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


@pytest.mark.parametrize("name, old, new, message", [
    ("pair.csv", ",p,P1,", ",q,P1,", "polarity 'q' is not n, p or mixed"),
    ("pair.csv", ",0.01,", ",0.0.1,", "'0.0.1' in sigma_v is not a number"),
    ("pair.csv", ",0.01,", ",,", "'' in sigma_v is not a number"),
    ("pair.csv", ",2,1", ",two,1", "'two' in samples is not a whole number"),
    ("pair.csv", ",P2,", ",P9,", "pair device 'P9' has no slope at stage 0"),
    ("pair_slopes.csv", "\n1,1,R,", "\n1,x,R,", "'x' in stage is not a whole number"),
    ("pair_slopes.csv", "\n1,1,R,", "\n2,1,R,", "the two pair states do not list the same devices"),
    ("pair_samples.csv", "\n1,0,", "\n-1,0,", "'-1' in sample is not a whole number"),
])
def test_garbled_stored_figure_fails(tmp_path, name, old, new, message):
    where = stored(tmp_path)
    text = (where / name).read_text()
    assert old in text
    (where / name).write_text(text.replace(old, new, 1))
    with pytest.raises(ring.RingError, match=message):
        ring.recover(where, 0.15)


# exact sigma_df prediction
def hand_ring():
    """Sensitivities k(d) in Hz/V in the two pair configurations and sigma_d in volts, for a ring of two stages
    with pMOS P1 and P2 and nMOS N1 in each, and the slopes k(d) sigma_d that the bench stores."""
    sigma = {"P1": 0.010, "P2": 0.010, "N1": 0.020}
    k = {(0, "P1"): (-3.0e11, -1.0e11), (0, "P2"): (-0.5e11, -2.5e11), (0, "N1"): (1.25e11, 0.75e11),
         (1, "P1"): (0.2e11, 0.2e11), (1, "P2"): (0.1e11, 0.1e11), (1, "N1"): (0.4e11, 0.4e11)}
    slopes = {(configuration, stage, device): both[configuration] * sigma[device]
              for (stage, device), both in k.items() for configuration in (0, 1)}
    return sigma, k, slopes


def test_exact_sigma_df_prediction_by_hand():
    _, _, slopes = hand_ring()
    # (k1 - k2) sigma: P1 -2e11 * 0.01 = -2e9, P2 2e11 * 0.01 = 2e9, N1 0.5e11 * 0.02 = 1e9, stage 1 nothing;
    # sqrt(4 + 4 + 1) 1e9 Hz
    hand = 3.0e9
    predicted, differences = ring.sigma_df_prediction(slopes)
    assert predicted == pytest.approx(hand, rel=1e-12)
    assert differences == pytest.approx({(0, "N1"): 1e9, (0, "P1"): -2e9, (0, "P2"): 2e9, (1, "N1"): 0.0,
                                         (1, "P1"): 0.0, (1, "P2"): 0.0}, abs=1e-3)
    # the usual slips read far from the hand value: a factor of 2 either way, the sum of the two
    # configurations, and the pair devices' configurations crossed (k1 of P1 against k2 of P2)
    summed = math.sqrt(4.0 ** 2 + 3.0 ** 2 + 4.0 ** 2 + 0.4 ** 2 + 0.2 ** 2 + 1.6 ** 2) * 1e9
    crossed = math.sqrt(((-3.0e11 + 2.5e11) * 0.01) ** 2 + ((-0.5e11 + 1.0e11) * 0.01) ** 2 + 1e18)
    for slip in (2 * hand, hand / 2, summed, crossed):
        assert abs(predicted / slip - 1) > 0.3


def test_pair_figures_take_each_pair_device_in_the_state_that_selects_it():
    _, _, slopes = hand_ring()
    figures = ring.pair_figures(slopes, ("P1", "P2"), 0.01, 3.0e9)
    assert figures["sigma_df_predicted"] == pytest.approx(3.0e9, rel=1e-12)
    assert figures["pair_part"] == pytest.approx(8 / 9, rel=1e-12)
    assert figures["remainder"] == pytest.approx(1e9, rel=1e-12)
    # (|k1 of P1| + |k2 of P2|) / 2; the configurations swapped would give (0.5e11 + 1.0e11) / 2
    assert figures["k_written"] == pytest.approx(2.75e11, rel=1e-12)
    assert figures["k_rms"] == pytest.approx(2.0e11, rel=1e-12)
    swapped = ring.pair_figures(slopes, ("P2", "P1"), 0.01, 3.0e9)
    assert swapped["k_written"] == pytest.approx(0.75e11, rel=1e-12)


# paired frequencies of the hand ring whose differences have a standard deviation near the prediction
HAND_SAMPLES = ((0, 0, 2.36e10, 2.0e10), (0, 1, 2.0e10, 2.36e10), (1, 0, 2.0e10, 2.12e10), (1, 1, 2.06e10, 2.0e10))


def test_exact_sigma_df_prediction_from_stored_frequencies(tmp_path):
    # f+ and f- are the runs at +1 and -1 sigma, so the stored slope is half their difference
    _, _, slopes = hand_ring()
    figures, gates, _ = ring.recover(stored(tmp_path, slopes, f0=2.0e10, samples=HAND_SAMPLES), 0.15)
    assert figures["sigma_df_predicted"] == pytest.approx(3.0e9, rel=1e-9)
    assert gates[0]["expected"] == pytest.approx(3.0e9, rel=1e-9)
    assert figures["frequency"] == pytest.approx(2.0e10, rel=1e-12)


def test_configurations_that_list_other_devices_fail():
    _, _, slopes = hand_ring()
    del slopes[(1, 1, "N1")]
    with pytest.raises(ring.RingError, match="do not list the same devices"):
        ring.sigma_df_prediction(slopes)
    with pytest.raises(ring.RingError, match="do not list the same devices"):
        ring.sigma_df_prediction({key: value for key, value in hand_ring()[2].items() if key[0] == 0})


# mixed pair
MIXED_META = ("MAJIxp5_ASAP7_75t_SL", "ss_0p50", "mixed", "M0 M6", "M1 M5", "", "2", "1")


def test_mixed_pair_is_held_on_its_exact_prediction_only(tmp_path):
    _, _, slopes = hand_ring()
    figures, gates, separable = ring.recover(stored(tmp_path, slopes, MIXED_META, 2.0e10, HAND_SAMPLES), 0.15)
    assert separable is None
    assert [gate["name"] for gate in gates] == ["sigma_df against its exact prediction"]
    assert gates[0]["expected"] == pytest.approx(3.0e9, rel=1e-9)
    assert "pair_part" not in figures and "recovered_pair_part" not in figures
    out = io.StringIO()
    ring.print_pair(figures, gates, separable, out)
    text = out.getvalue()
    assert "nMOS and pMOS swapped at once, M0 M6 against M1 M5, left out of the recovery" in text
    assert "Eq. 3.5" not in text and "pair part" not in text.split("\n", 1)[1]


def test_mixed_pair_described_in_the_log():
    pair = ring.pair_of(LIBRARY, "MAJIxp5_ASAP7_75t_R")
    assert pair.mixed and pair.describe() == "nMOS and pMOS swapped at once, M0 and M6 against M1 and M5"
    assert ring.pair_of(LIBRARY, "OAI22xp5_ASAP7_75t_L").describe() == "nMOS pair M3 and M2"


# both parts from the command line
def test_ring_command_takes_both_parts():
    words = ["ring", "--cell", "INVx2_ASAP7_75t_R", "--corner", "tt_0p70"]
    args = cli.parser().parse_args(words + ["--part", "both", "--workers", "3"])
    assert (args.part, args.cell, args.corner, args.workers, args.recompute) == (
        "both", "INVx2_ASAP7_75t_R", "tt_0p70", 3, False)
    cli.check_arguments(args)
    assert cli.parser().parse_args(words).part == "pair"
    with pytest.raises(SystemExit):
        cli.parser().parse_args(words + ["--part", "all"])
    for part in ("both", "scan"):
        args = cli.parser().parse_args(words + ["--part", part, "--recompute"])
        with pytest.raises(cli.ArgumentConflict, match=f"--recompute and --part {part} conflict"):
            cli.check_arguments(args)
    cli.check_arguments(cli.parser().parse_args(words + ["--recompute"]))


# make rings
def test_make_rings_runs_every_cell_and_corner_and_reports_every_failure(tmp_path):
    # a stand-in python answers the ring commands, so that no ring runs
    calls = tmp_path / "calls"
    stand_in = tmp_path / "bin" / "python"
    stand_in.parent.mkdir()
    stand_in.write_text(f"""#!/bin/sh
if [ "$1" = "-m" ]; then
  echo "$*" >> {calls}
  case "$*" in
    *"--cell INVx2_ASAP7_75t_R --corner tt_0p70"*|*"--cell MAJIxp5_ASAP7_75t_L --corner ss_0p50"*) exit 1 ;;
  esac
  exit 0
fi
exec {sys.executable} "$@"
""")
    stand_in.chmod(0o755)
    environment = {**os.environ, "PATH": f"{stand_in.parent}:{os.environ['PATH']}", "PYTHONPATH": str(ROOT),
                   "WORKERS": "3"}
    result = subprocess.run(["bash", str(ROOT / "scripts" / "rings.sh")], env=environment, capture_output=True,
                            text=True, timeout=120)
    cell_names = LIBRARY.cell_names(LIBRARY.built)
    assert calls.read_text().splitlines() == [
        f"-m epoch_sentry ring --part both --cell {cell} --corner {corner} --workers 3"
        for corner in ("tt_0p70", "ss_0p50") for cell in cell_names]
    assert result.returncode == 1, result.stdout + result.stderr
    assert "-- ring study 36 of 36" in result.stdout
    assert ("failed: ring study of INVx2_ASAP7_75t_R at tt_0p70 ring study of MAJIxp5_ASAP7_75t_L at ss_0p50"
            in result.stdout)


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
