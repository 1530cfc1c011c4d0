# Inhomogeneous ring study
import csv
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

from . import cells as cellfn
from . import bench, decks, files, jobs, kit, nldm, variation
from .config import ROOT
RUN_FIELDS = ["period_found", "points", "tries", "short"]
CALIBRATION_FIELDS = ["span", "start", "points", "tries", "short"]


class RingError(Exception):
    pass


# Netlist analysis
def conducting(netlist, levels, polarity, output):
    """Devices of one polarity on a conducting path from their rail to the output, for port levels."""
    rail = "VDD" if polarity == "p" else "VSS"
    on = []
    for device in netlist.devices:
        if device.polarity != polarity:
            continue
        gate = netlist.net(device.gate)
        if gate not in levels:
            raise RingError(f"{netlist.cell}: device {device.name} is driven by the internal net {gate}, "
                            f"so its state does not follow from the inputs")
        if levels[gate] == (1 if polarity == "n" else 0):
            on.append(device)
    carrying = set()

    def walk(net, used, path):
        if net == output:
            carrying.update(path)
            return
        for device in on:
            if device.name in used:
                continue
            ends = (netlist.net(device.drain), netlist.net(device.source))
            if net in ends:
                other = ends[1] if ends[0] == net else ends[0]
                walk(other, used | {device.name}, path + [device.name])

    walk(rail, frozenset(), [])
    return carrying


def swapped_devices(netlist, function, output, pin, first, second):
    """Devices that only one of two side states puts on a conducting path, for the edge through the switching pin.

    Returns {polarity: (devices of the first state only, devices of the second state only)}, each sorted, for
    every polarity whose two states differ.
    """
    swaps = {}
    for polarity in ("n", "p"):
        # the edge that this polarity drives: the input level that turns it on towards the output
        for level in (0, 1):
            sets = []
            for side in (first, second):
                levels = {**side, pin: level}
                if function(levels) != (0 if polarity == "n" else 1):
                    break
                sets.append(conducting(netlist, levels, polarity, output))
            if len(sets) == 2:
                only_first, only_second = sets[0] - sets[1], sets[1] - sets[0]
                if only_first or only_second:
                    swaps[polarity] = (tuple(sorted(only_first)), tuple(sorted(only_second)))
    return swaps


def find_pair(netlist, function, output, pin, first, second):
    """The matched device pair that two side states select for the edge through the switching pin.

    Returns (polarity, device of the first state, device of the second state), or
    None with the reason when the states swap devices of both polarities, or more
    than one device, or devices of unequal fins.
    """
    swaps = swapped_devices(netlist, function, output, pin, first, second)
    if not swaps:
        return None, "the two states select the same devices"
    if len(swaps) > 1:
        return None, "the two states swap an nMOS and a pMOS pair at once"
    polarity, (only_first, only_second) = next(iter(swaps.items()))
    if len(only_first) != 1 or len(only_second) != 1:
        return None, f"the two states swap {list(only_first)} against {list(only_second)}, not one device each"
    one, two = netlist.device(only_first[0]), netlist.device(only_second[0])
    if one.nfin != two.nfin:
        return None, f"{one.name} and {two.name} have {one.nfin} and {two.nfin} fins"
    return (polarity, one.name, two.name), ""


def check_inverting(function, pin, states, stages):
    """A ring oscillates only with an odd number of inverting stages."""
    for side in states:
        low, high = function({**side, pin: 0}), function({**side, pin: 1})
        if not (low == 1 and high == 0):
            raise RingError(f"pin {pin} does not invert the output with {side}, so the ring cannot be built")
    if stages % 2 == 0:
        raise RingError(f"a ring of {stages} inverting stages has an even number of inversions and cannot oscillate")


# Ring settings of a cell kind
MIXED = "mixed"


def settings_of(library, cell):
    """Switching pin, default state, pair states and recovery of a cell's kind ([cells.KIND.ring]).

    A kind with no pair states has the scan part only. A kind whose pair states swap an nMOS and a pMOS
    device at once sets recovery = false: its sigma_df is held against its exact prediction, with no recovery.
    """
    kind_name = library.kind_of(cell)
    kind = library.kinds[kind_name]
    where = f"{library.path} [cells.{kind_name}.ring]"
    if "ring" not in kind:
        raise RingError(f"{cell}: no ring settings in {where}")
    ring = kind["ring"]
    unknown = sorted(set(ring) - {"pin", "default", "pair", "recovery"})
    if unknown:
        raise RingError(f"{cell}: {where} sets {unknown[0]}, which the ring study does not know")
    missing = [key for key in ("pin", "default") if key not in ring]
    if missing:
        raise RingError(f"{cell}: {where} lacks {missing[0]}")
    function = cellfn.Function(kind["function"])
    pin = ring["pin"]
    if pin not in function.pins:
        raise RingError(f"{cell}: {where} switches pin {pin!r}, which is not an input of {function.text}")
    sides = sorted(name for name in function.pins if name != pin)
    pair = ring.get("pair", [])
    if not isinstance(pair, list) or len(pair) not in (0, 2):
        raise RingError(f"{cell}: {where} pair must list two states, or be left out for a kind with no pair")
    for state in [ring["default"]] + pair:
        if not isinstance(state, dict) or sorted(state) != sides or any(
                isinstance(level, bool) or level not in (0, 1) for level in state.values()):
            raise RingError(f"{cell}: {where} state {state!r} must set each of {sides} to 0 or 1")
    recovery = ring.get("recovery", True)
    if not isinstance(recovery, bool):
        raise RingError(f"{cell}: {where} recovery = {recovery!r} is not true or false")
    if "recovery" in ring and not pair:
        raise RingError(f"{cell}: {where} sets recovery but lists no pair states")
    return {"function": function, "output": kind["output"], "pin": pin, "default": dict(ring["default"]),
            "pair": [dict(state) for state in pair], "recovery": recovery}


@dataclass(frozen=True)
class Pair:
    """The devices that the two pair states select: one device each of one polarity for a matched pair, or
    the swapped devices of both polarities for a mixed pair, which is left out of the recovery."""
    polarity: str
    first: tuple
    second: tuple

    @property
    def mixed(self):
        return self.polarity == MIXED

    def describe(self):
        if self.mixed:
            return (f"nMOS and pMOS swapped at once, {' and '.join(self.first)} against "
                    f"{' and '.join(self.second)}")
        return f"{'pMOS' if self.polarity == 'p' else 'nMOS'} pair {self.first[0]} and {self.second[0]}"


def has_pair(library, cell):
    return bool(settings_of(library, cell)["pair"])


def pair_of(library, cell, netlist=None):
    """The pair of a cell from its netlist and its kind's pair states; a cell with no pair fails here."""
    settings = settings_of(library, cell)
    kind_name = library.kind_of(cell)
    if not settings["pair"]:
        raise RingError(f"{cell}: {kind_name} has no pair states in {library.path} [cells.{kind_name}.ring], "
                        f"so it has no pair part, only the scan part")
    netlist = netlist or kit.read_cell(cell)
    arguments = (netlist, settings["function"], settings["output"], settings["pin"], *settings["pair"])
    if settings["recovery"]:
        pair, reason = find_pair(*arguments)
        if pair is None:
            raise RingError(f"{cell}: the pair states {settings['pair']} select no matched pair ({reason})")
        return Pair(pair[0], (pair[1],), (pair[2],))
    swaps = swapped_devices(*arguments)
    if sorted(swaps) != ["n", "p"]:
        found = ", ".join(f"{polarity}MOS {list(one)} against {list(two)}"
                          for polarity, (one, two) in swaps.items()) or "no device"
        raise RingError(f"{cell}: {kind_name} is left out of the recovery (recovery = false) as a pair that swaps "
                        f"an nMOS and a pMOS device at once, but its pair states swap {found}")
    return Pair(MIXED, swaps["n"][0] + swaps["p"][0], swaps["n"][1] + swaps["p"][1])


# Decks
class Ring:
    """One ring of N stages of a cell, the cases of its jobs, and its deck."""

    def __init__(self, library, cell, corner, stages=None):
        self.library = library
        self.settings = library.ring
        self.cell = cell
        self.corner = corner
        ring = settings_of(library, cell)
        self.function = ring["function"]
        self.output = ring["output"]
        self.pin = ring["pin"]
        self.default = ring["default"]
        self.configurations = ring["pair"]
        self.netlist = kit.read_cell(cell)
        self.stages = int(stages or self.settings["stages"])
        self.side_pins = [name for name in self.function.pins if name != self.pin]
        check_inverting(self.function, self.pin, [self.default] + self.configurations, self.stages)
        self.devices = [device.name for device in self.netlist.devices]
        self.sigma = {device.name: variation.device_sigma(library, self.netlist, device)
                      for device in self.netlist.devices}

    def nodes(self, stage):
        nodes = []
        for port in self.netlist.ports:
            upper = port.upper()
            if upper == "VSS":
                nodes.append("0")
            elif upper == "VDD":
                nodes.append("vdd")
            elif port == self.pin:
                nodes.append(f"n{stage}")
            elif port == self.output:
                nodes.append(f"n{(stage + 1) % self.stages}")
            else:
                nodes.append(f"s{stage}_{port.lower()}")
        return nodes

    def case(self, states=None, loads=None, shifts=None):
        """A ring with a side state and an extra load per stage, and threshold shifts by (stage, device)."""
        return {"states": states or [self.default] * self.stages, "loads_f": loads or [0.0] * self.stages,
                "shifts": dict(shifts or {})}

    def params(self, case):
        values = {}
        for stage in range(self.stages):
            values[f"cl_{stage}"] = case["loads_f"][stage]
            for side in self.side_pins:
                values[f"lvl_{stage}_{side.lower()}"] = case["states"][stage][side]
            for device in self.devices:
                values[f"d_{stage}_{device}"] = variation.delvtrand(case["shifts"].get((stage, device), 0.0)) + 0.0
        return values

    def job(self, key, cases, probe, period_guess):
        if not cases:
            raise RingError(f"{key}: no cases")
        rows = [self.params(case) for case in cases]
        names = list(rows[0])
        # one spare copy of each last entry, as in the arc decks
        vectors = {name: [decks.vector_entry(row[name]) for row in rows] + [decks.vector_entry(rows[-1][name])]
                   for name in names}
        settings = self.settings
        deck = decks.render(
            "ring.sp.j2",
            cell=self.cell, corner=self.corner, model=str(self.corner.model), stages=self.stages, pin=self.pin,
            params=names, initial={name: decks.vector_entry(value) for name, value in rows[0].items()},
            stage_list=list(range(self.stages)), side_pins=self.side_pins,
            nodes=[self.nodes(stage) for stage in range(self.stages)], devices=self.devices, probe=probe,
            method=settings["method"], case_vectors=vectors, case_indices=list(range(len(cases))),
            period_guess=f"{period_guess:.6g}", calibration_periods=settings["calibration_periods"],
            calibration_points=settings["calibration_points"], points_per_period=settings["points_per_period"],
            settle_periods=settings["settle_periods"], measured_periods=settings["measured_periods"],
            stop_periods=settings["settle_periods"] + settings["measured_periods"] + settings["spare_periods"],
            retries=settings["retries"], retry_divisor=settings["retry_divisor"])
        stored_cases = [{"states": case["states"], "loads_f": case["loads_f"],
                         "shifts": [[stage, device, value] for (stage, device), value in case["shifts"].items()]}
                        for case in cases]
        points = settings["points_per_period"] * (settings["settle_periods"] + settings["measured_periods"]
                                                   + settings["spare_periods"])
        return jobs.Job(key=key, deck=deck, netlist=self.netlist.text, model=self.corner.model, cases=stored_cases,
                        fields=RUN_FIELDS, calibrated=True, points=points, kind=f"{kit.kind_of(self.cell)}_ring",
                        calibration_fields=CALIBRATION_FIELDS, calibration_points=settings["calibration_points"])

    def frequencies(self, stored):
        """Frequency of every case of a ring job, in Hz."""
        values = []
        for index, row in enumerate(stored["results"]):
            if row["period_found"] <= 0:
                raise RingError(f"{stored['key']}: case {index} has a period of {row['period_found']} s")
            values.append(1.0 / row["period_found"])
        return values


# Figures
def eq35(sigma_df, k):
    """Device threshold sigma from the paired difference, Eq. 3.5 of the reconfigurable ring-oscillator paper."""
    return sigma_df / (math.sqrt(2) * k)


def sigma_df_prediction(slopes):
    """The exact sigma_df prediction, root sum square over every device of the ring of its slope in the first
    pair configuration less its slope in the second, and each device's difference.

    slopes: {(configuration, stage, device): frequency change for +1 sigma of that device, in Hz}, so each
    slope is already k(d) sigma_d. Both configurations must list the same devices.
    """
    keys = {configuration: {(stage, device) for other, stage, device in slopes if other == configuration}
            for configuration in (0, 1)}
    if set(configuration for configuration, _, _ in slopes) != {0, 1} or keys[0] != keys[1]:
        raise RingError("the two pair configurations do not list the same devices")
    differences = {key: slopes[(0,) + key] - slopes[(1,) + key] for key in sorted(keys[0])}
    return math.sqrt(sum(value ** 2 for value in differences.values())), differences


def pair_figures(slopes, pair, sigma_pair, sigma_df):
    """Predictions and recoveries of the pair part.

    slopes: {(configuration, stage, device): frequency change for +1 sigma of that
    device, in Hz}, configuration 0 and 1 with stage 0 in the pair state.
    pair: (device selected by configuration 0, device selected by configuration 1).
    sigma_pair: the input threshold sigma of the pair devices, in volts.
    sigma_df: the Monte Carlo standard deviation of f1 - f2, in Hz.
    """
    predicted, differences = sigma_df_prediction(slopes)
    pair_keys = [(0, pair[0]), (0, pair[1])]
    pair_variance = sum(differences[key] ** 2 for key in pair_keys)
    remainder = math.sqrt(max(predicted ** 2 - pair_variance, 0.0))
    # Eq. 3.5 as written takes each pair device's sensitivity in the state that selects it
    selected = [abs(slopes[(0, 0, pair[0])]), abs(slopes[(1, 0, pair[1])])]
    k_written = sum(selected) / 2 / sigma_pair
    k_rms = math.sqrt(sum(differences[key] ** 2 for key in pair_keys) / 2) / sigma_pair
    part = sigma_df ** 2 - remainder ** 2
    return {
        "sigma_df_predicted": predicted,
        "pair_part": pair_variance / predicted ** 2 if predicted else math.nan,
        "remainder": remainder,
        "k_written": k_written,
        "k_rms": k_rms,
        "recovered_written": eq35(sigma_df, k_written),
        "recovered_pair_part": eq35(math.sqrt(part), k_rms) if part > 0 else math.nan,
    }


def stage_sigmas(slopes, stages, devices):
    """Root sum square over a stage's devices of their frequency slopes, per position after the loaded stage."""
    return [math.sqrt(sum(slopes[(position, device)] ** 2 for device in devices)) for position in range(stages)]


def scan_figures(slopes, stages, devices, frequency):
    """Scan predictions from the slopes {(position after the loaded stage, device): Hz per sigma}."""
    sigmas = stage_sigmas(slopes, stages, devices)
    reference = [sigmas[position] for position in range(2, 6)]
    sigma_x = math.sqrt(sum(value ** 2 for value in reference) / len(reference))
    sigma_xs = sigmas[0]
    m = sigma_xs / sigma_x
    exact = 0.0
    shared = 0.0
    gains = {}
    for device in devices:
        values = [slopes[(position, device)] for position in range(stages)]
        mean = sum(values) / stages
        exact += sum((value - mean) ** 2 for value in values)
        far = sum(slopes[(position, device)] for position in range(2, 6)) / 4
        shared += (slopes[(0, device)] - far) ** 2
        gains[device] = far and slopes[(0, device)] / far
    # a device that is off in the default state has no gain worth the name
    for device in devices:
        far = sum(slopes[(position, device)] for position in range(2, 6)) / 4
        if abs(far) < 0.01 * sigma_x:
            gains[device] = None
    return {
        "stage_sigmas": sigmas,
        "sigma_x": sigma_x,
        "sigma_xs": sigma_xs,
        "m": m,
        "gains": gains,
        "eq23": math.sqrt(m ** 2 + 1) * sigma_x,
        "shared": math.sqrt(shared),
        "exact": math.sqrt(stages / (stages - 1) * exact),
        "frequency": frequency,
    }


def scan_spread(frequencies):
    """Square root of the mean over samples of the variance (divisor N - 1) over the scanned positions."""
    if not frequencies:
        raise RingError("no Monte Carlo samples")
    variances = []
    for row in frequencies:
        if len(row) < 2:
            raise RingError("a sample needs two scanned positions or more")
        mean = sum(row) / len(row)
        variances.append(sum((value - mean) ** 2 for value in row) / (len(row) - 1))
    return math.sqrt(sum(variances) / len(variances))


def check(name, found, expected, bound):
    """One gate: |found / expected - 1| within bound, with the error."""
    for label, value in (("found", found), ("expected", expected)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise RingError(f"{name}: the {label} value {value!r} is not a finite number")
    if expected == 0:
        raise RingError(f"{name}: the expected value is zero")
    error = found / expected - 1
    return {"name": name, "found": found, "expected": expected, "error": error, "passed": abs(error) <= bound}


# Runs
PROBE = 3


def slope_cases(ring, states, loads, positions):
    """The unshifted ring, then +1 and -1 sigma of each device of each listed stage."""
    cases = [ring.case(states, loads)]
    keys = []
    for stage in positions:
        for device in ring.devices:
            for sign in (1, -1):
                cases.append(ring.case(states, loads, {(stage, device): sign * ring.sigma[device]}))
            keys.append((stage, device))
    return cases, keys


def slopes_of(ring, stored, keys):
    """Frequency change for +1 sigma of each device, (f+ - f-) / 2, and the unshifted frequency, in Hz."""
    frequencies = ring.frequencies(stored)
    if len(frequencies) != 1 + 2 * len(keys):
        raise RingError(f"{stored['key']}: {len(frequencies)} runs, {1 + 2 * len(keys)} expected")
    slopes = {key: 0.5 * (frequencies[1 + 2 * index] - frequencies[2 + 2 * index]) for index, key in enumerate(keys)}
    return frequencies[0], slopes, {key: (frequencies[1 + 2 * index], frequencies[2 + 2 * index])
                                    for index, key in enumerate(keys)}


def rotated(ring, draws, offset):
    """Threshold shifts of one sample with the inhomogeneous stage moved `offset` stages on.

    The ring is symmetric, so moving the inhomogeneous stage is the same as keeping it
    at stage 0 and rotating the draws the other way, and the period stays measured
    three stages after it.
    """
    return {(stage, device): float(draws[(stage + offset) % ring.stages][index]) * ring.sigma[device]
            for stage in range(ring.stages) for index, device in enumerate(ring.devices)}


def sample_draws(ring, seed, samples):
    generator = numpy.random.default_rng(seed)
    return generator.standard_normal((samples, ring.stages, len(ring.devices)))


def folder(cell, corner_name, out_dir=ROOT / "build" / "ring", stages=None):
    """Stored figures of a cell and corner; a ring of another length than the study's keeps its own."""
    where = Path(out_dir) / cell / corner_name
    return where / f"{stages}_stages" if stages else where


def own_length(library, stages):
    """The length of a ring that differs from the study's, or None."""
    return int(stages) if stages and int(stages) != int(library.ring["stages"]) else None


def run_pair(library, cell, corner, workers=None, runs_dir=ROOT / "build" / "runs", out_dir=ROOT / "build" / "ring",
             log=sys.stdout, stages=None):
    """Slopes of every device of the ring with stage 0 in each pair state, and the Monte Carlo of both states
    at every stage; stored as CSV for the recovery. stages: the ring's length, if not the study's."""
    pair = pair_of(library, cell)
    bench.preflight([cell], [corner], Path(runs_dir).parent / "preflight")
    ring = Ring(library, cell, corner, stages)
    settings = ring.settings
    guess = settings["period_guess_ps"] * 1e-12
    own = own_length(library, ring.stages)

    # drop the figures of an earlier run, so that a run that stops leaves none behind
    where = folder(cell, corner.name, out_dir, own)
    for name in ("pair_slopes.csv", "pair_samples.csv", "pair.csv"):
        (where / name).unlink(missing_ok=True)
    base = f"ring/{corner.name}/{cell}/pair" + (f"/{own}_stages" if own else "")
    job_list, layout = [], []
    for configuration, state in enumerate(ring.configurations):
        states = [state] + [ring.default] * (ring.stages - 1)
        for stage in range(ring.stages):
            cases, keys = slope_cases(ring, states, None, [stage])
            job_list.append(ring.job(f"{base}/slopes_{configuration}_{stage}", cases, PROBE, guess))
            layout.append(("slopes", configuration, stage, keys))
    draws = sample_draws(ring, settings["seed"], settings["samples"])
    for sample in range(settings["samples"]):
        cases = []
        for offset in range(ring.stages):
            for state in ring.configurations:
                states = [state] + [ring.default] * (ring.stages - 1)
                cases.append(ring.case(states, None, rotated(ring, draws[sample], offset)))
        job_list.append(ring.job(f"{base}/sample_{sample}", cases, PROBE, guess))
        layout.append(("sample", sample, None, None))
    print(f"{cell} {corner.name} pair part: {ring.stages} stages, {pair.describe()}, {len(job_list)} ring jobs, "
          f"{settings['samples']} samples, seed {settings['seed']}", file=log, flush=True)
    results = jobs.run_all(job_list, runs_dir, workers=workers, log=log)

    with files.replacing(where / "pair_slopes.csv", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["configuration", "stage", "device", "polarity", "sigma_v", "f0_hz", "f_plus_hz",
                         "f_minus_hz"])
        for job, (kind, configuration, stage, keys) in zip(job_list, layout):
            if kind != "slopes":
                continue
            f0, _, pairs = slopes_of(ring, results[job.key], keys)
            for (position, device), (plus, minus) in pairs.items():
                writer.writerow([configuration, position, device, ring.netlist.device(device).polarity,
                                 f"{ring.sigma[device]:.9g}", f"{f0:.12g}", f"{plus:.12g}", f"{minus:.12g}"])
    with files.replacing(where / "pair_samples.csv", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["sample", "stage", "f_first_hz", "f_second_hz"])
        for job, (kind, sample, _, _) in zip(job_list, layout):
            if kind != "sample":
                continue
            frequencies = ring.frequencies(results[job.key])
            for offset in range(ring.stages):
                writer.writerow([sample, offset, f"{frequencies[2 * offset]:.12g}",
                                 f"{frequencies[2 * offset + 1]:.12g}"])
    with files.replacing(where / "pair.csv", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cell", "corner", "polarity", "first", "second", "sigma_v", "samples", "seed"])
        # leave sigma_v empty for a mixed pair, which has no single input sigma to recover
        sigma = "" if pair.mixed else f"{ring.sigma[pair.first[0]]:.9g}"
        writer.writerow([cell, corner.name, pair.polarity, " ".join(pair.first), " ".join(pair.second), sigma,
                         settings["samples"], settings["seed"]])
    return where


def read_table(path, columns):
    path = Path(path)
    if not path.is_file():
        raise RingError(f"{path} does not exist: run the ring study first")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != columns:
            raise RingError(f"{path}: columns {reader.fieldnames}, {columns} expected")
        rows = list(reader)
    if not rows:
        raise RingError(f"{path} holds no rows")
    return rows


def _number(path, row, name):
    try:
        value = float(row[name])
    except (TypeError, ValueError):
        raise RingError(f"{path}: '{row[name]}' in {name} is not a number") from None
    if not math.isfinite(value):
        raise RingError(f"{path}: {name} {value} is not finite")
    return value


def _whole(path, row, name):
    text = row[name] or ""
    if not text.isdigit():
        raise RingError(f"{path}: '{text}' in {name} is not a whole number")
    return int(text)


def recover(where, bound):
    """The pair part from the stored frequencies and slopes, with its gates; no simulation.

    A mixed pair is held on sigma_df against its exact prediction only, and its separability is None.
    """
    where = Path(where)
    meta_path, slopes_path, samples_path = where / "pair.csv", where / "pair_slopes.csv", where / "pair_samples.csv"
    meta = read_table(meta_path, ["cell", "corner", "polarity", "first", "second", "sigma_v", "samples", "seed"])[0]
    if meta["polarity"] not in ("n", "p", MIXED):
        raise RingError(f"{meta_path}: polarity '{meta['polarity']}' is not n, p or {MIXED}")
    expected_samples = _whole(meta_path, meta, "samples")
    slopes, unshifted = {}, []
    for row in read_table(slopes_path, ["configuration", "stage", "device", "polarity", "sigma_v", "f0_hz",
                                        "f_plus_hz", "f_minus_hz"]):
        key = (_whole(slopes_path, row, "configuration"), _whole(slopes_path, row, "stage"), row["device"])
        if key in slopes:
            raise RingError(f"{slopes_path}: {key} appears twice")
        slopes[key] = 0.5 * (_number(slopes_path, row, "f_plus_hz") - _number(slopes_path, row, "f_minus_hz"))
        if key[0] == 0:
            unshifted.append(_number(slopes_path, row, "f0_hz"))
    configurations = {key[0] for key in slopes}
    if configurations != {0, 1} or {key[1:] for key in slopes if key[0] == 0} != {key[1:] for key in slopes
                                                                                    if key[0] == 1}:
        raise RingError(f"{slopes_path}: the two pair states do not list the same devices")
    differences = []
    samples = set()
    for row in read_table(samples_path, ["sample", "stage", "f_first_hz", "f_second_hz"]):
        samples.add(_whole(samples_path, row, "sample"))
        differences.append(_number(samples_path, row, "f_first_hz") - _number(samples_path, row, "f_second_hz"))
    if len(samples) != expected_samples:
        raise RingError(f"{samples_path}: {len(samples)} samples, {expected_samples} expected")
    if len(differences) < 3:
        raise RingError(f"{samples_path}: too few paired differences")
    sigma_df = float(numpy.std(differences, ddof=1))
    common = dict(sigma_df=sigma_df, differences=len(differences), meta=meta,
                  frequency=sum(unshifted) / len(unshifted))
    gate = "sigma_df against its exact prediction"
    if meta["polarity"] == MIXED:
        predicted, _ = sigma_df_prediction(slopes)
        figures = {"sigma_df_predicted": predicted, "sigma_pair": None, **common}
        return figures, [check(gate, sigma_df, predicted, bound)], None
    for name in ("first", "second"):
        if (0, 0, meta[name]) not in slopes:
            raise RingError(f"{meta_path}: pair device '{meta[name]}' has no slope at stage 0 in {slopes_path}")
    sigma_pair = _number(meta_path, meta, "sigma_v")
    figures = pair_figures(slopes, (meta["first"], meta["second"]), sigma_pair, sigma_df)
    figures.update(sigma_pair=sigma_pair, **common)
    gates = [check(gate, sigma_df, figures["sigma_df_predicted"], bound),
             check("Eq. 3.5 on the pair part against the input sigma", figures["recovered_pair_part"]
                   if math.isfinite(figures["recovered_pair_part"]) else math.nan, sigma_pair, bound)]
    separable = figures["pair_part"] >= 0.5
    return figures, gates, separable


def print_pair(figures, gates, separable, log=sys.stdout):
    meta = figures["meta"]
    counts = f"{meta['samples']} samples, seed {meta['seed']}, {figures['differences']} paired differences"
    if meta["polarity"] == MIXED:
        print(f"ring pair part of {meta['cell']} at {meta['corner']}: nMOS and pMOS swapped at once, "
              f"{meta['first']} against {meta['second']}, left out of the recovery, {counts}", file=log)
    else:
        polarity = "pMOS" if meta["polarity"] == "p" else "nMOS"
        print(f"ring pair part of {meta['cell']} at {meta['corner']}: {polarity} pair {meta['first']} and "
              f"{meta['second']}, input sigma {1e3 * figures['sigma_pair']:.2f} mV, {counts}", file=log)
    print(f"  sigma_df {figures['sigma_df'] / 1e6:.4f} MHz, exact prediction "
          f"{figures['sigma_df_predicted'] / 1e6:.4f} MHz", file=log)
    if separable is not None:
        print(f"  pair part {figures['pair_part']:.3f} of the predicted variance"
              f"{'' if separable else ', under half: not separable'}", file=log)
        print(f"  Eq. 3.5 as written {1e3 * figures['recovered_written']:.2f} mV "
              f"({100 * (figures['recovered_written'] / figures['sigma_pair'] - 1):+.1f}% against the input), "
              f"k {figures['k_written'] / 1e9:.4f} GHz/V", file=log)
        print(f"  Eq. 3.5 on the pair part {1e3 * figures['recovered_pair_part']:.2f} mV, k_rms "
              f"{figures['k_rms'] / 1e9:.4f} GHz/V, remainder {figures['remainder'] / 1e6:.4f} MHz", file=log)
    for gate in gates:
        state = "pass" if gate["passed"] else "MISS"
        print(f"  {state}  {gate['name']}: {gate['error'] * 100:+.1f}% (bound 15%)", file=log)
    print(file=log, flush=True)


# Scan part
def capacitance_job(library, ring):
    """A nominal run of the switching pin in the default state at one point, for its input capacitance."""
    arcs = [arc for arc in cellfn.measured_arcs(cellfn.arcs_of(ring.function))
            if arc.pin == ring.pin and arc.side == ring.default]
    if len(arcs) != 1:
        raise RingError(f"{ring.cell}: no arc of pin {ring.pin} in the state {ring.default}")
    loads = library.loads_ff(ring.cell)
    job = nldm.nominal_job(library, ring.netlist, arcs[0], ring.output, ring.corner, [20], [loads[2]])
    return job, arcs[0]


def run_scan(library, cell, corner, workers=None, runs_dir=ROOT / "build" / "runs", out_dir=ROOT / "build" / "ring",
             log=sys.stdout):
    """Load search on the input node of stage 0, slopes at every position, and the Monte Carlo of the scan."""
    bench.preflight([cell], [corner], Path(runs_dir).parent / "preflight")
    ring = Ring(library, cell, corner)
    settings = ring.settings
    base = f"ring/{corner.name}/{cell}/scan"
    states = [ring.default] * ring.stages
    job, arc = capacitance_job(library, ring)
    stored = jobs.run_all([job], runs_dir, workers=workers, log=log)[job.key]
    rows = nldm.nominal_tables(job.key, stored, arc.sense, corner.vdd, [20],
                               [library.loads_ff(cell)[2]], library.transient["settle_fraction"])["_rows"]
    start = max(nldm.pin_capacitance(rows, corner.vdd)) * 1e-15
    print(f"{cell} {corner.name} scan part: input capacitance of {ring.pin} {start * 1e15:.3f} fF", file=log)

    def slopes_at(load, positions, guess):
        loads = [load] + [0.0] * (ring.stages - 1)
        made, keys = [], []
        for position in positions:
            cases, position_keys = slope_cases(ring, states, loads, [position])
            made.append(ring.job(f"{base}/load_{load * 1e15:.6g}fF/position_{position}", cases, PROBE, guess))
            keys.append(position_keys)
        results = jobs.run_all(made, runs_dir, workers=workers, log=log)
        slopes, f0 = {}, None
        for job, position_keys in zip(made, keys):
            frequency, found, _ = slopes_of(ring, results[job.key], position_keys)
            f0 = frequency if f0 is None else f0
            slopes.update(found)
        return f0, slopes

    steps, guess, previous = [], settings["period_guess_ps"] * 1e-12, None
    for doubling in range(settings["load_doublings"] + 1):
        load = start * 2 ** doubling
        f0, slopes = slopes_at(load, [0, 2, 3, 4, 5], guess)
        own = math.sqrt(sum(slopes[(0, device)] ** 2 for device in ring.devices)) / f0
        far = [math.sqrt(sum(slopes[(position, device)] ** 2 for device in ring.devices)) / f0
               for position in range(2, 6)]
        m = own / math.sqrt(sum(value ** 2 for value in far) / len(far))
        growth = own / previous - 1 if previous else math.inf
        steps.append({"load_f": load, "frequency": f0, "own": own, "m": m, "growth": growth, "guess": guess})
        print(f"  load {load * 1e15:8.2f} fF: f {f0 / 1e9:.4f} GHz, loaded stage sigma {100 * own:.3f}%, m {m:.2f}"
              f"{'' if previous is None else f', growth {100 * growth:+.1f}%'}", file=log, flush=True)
        guess = 2.5 / f0
        if previous is not None and growth < settings["growth_stop"]:
            break
        previous = own
    final = steps[-1]
    if final["m"] < settings["m_floor"]:
        raise RingError(f"{cell} {corner.name}: m reached {final['m']:.2f} at {final['load_f'] * 1e15:.1f} fF, "
                        f"under the floor of {settings['m_floor']}")
    # the same period guess as the final step, so that its runs are reused
    f0, slopes = slopes_at(final["load_f"], list(range(ring.stages)), final["guess"])

    draws = sample_draws(ring, settings["seed"], settings["samples"])
    loads = [final["load_f"]] + [0.0] * (ring.stages - 1)
    sample_jobs = [ring.job(f"{base}/load_{final['load_f'] * 1e15:.6g}fF/sample_{sample}",
                            [ring.case(states, loads, rotated(ring, draws[sample], offset))
                             for offset in range(ring.stages)], PROBE, final["guess"])
                   for sample in range(settings["samples"])]
    results = jobs.run_all(sample_jobs, runs_dir, workers=workers, log=log)
    samples = [ring.frequencies(results[job.key]) for job in sample_jobs]

    where = folder(cell, corner.name, out_dir)
    with files.replacing(where / "scan_steps.csv", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["load_ff", "frequency_hz", "loaded_stage_sigma", "m", "growth"])
        for step in steps:
            writer.writerow([f"{step['load_f'] * 1e15:.6g}", f"{step['frequency']:.9g}", f"{step['own']:.6g}",
                             f"{step['m']:.6g}", f"{step['growth']:.6g}"])
    with files.replacing(where / "scan_slopes.csv", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["position", "device", "polarity", "sigma_v", "slope_hz"])
        for (position, device), value in sorted(slopes.items()):
            writer.writerow([position, device, ring.netlist.device(device).polarity, f"{ring.sigma[device]:.9g}",
                             f"{value:.9g}"])
    with files.replacing(where / "scan_samples.csv", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["sample", "offset", "frequency_hz"])
        for sample, row in enumerate(samples):
            for offset, value in enumerate(row):
                writer.writerow([sample, offset, f"{value:.12g}"])
    figures = scan_figures(slopes, ring.stages, ring.devices, f0)
    figures.update(spread=scan_spread(samples), steps=steps, load_f=final["load_f"], start_f=start,
                   samples=settings["samples"], seed=settings["seed"], cell=cell, corner=corner.name,
                   polarity={device: ring.netlist.device(device).polarity for device in ring.devices})
    bound = settings["bound"]
    figures["gates"] = [check("scan spread against the exact scan prediction", figures["spread"], figures["exact"],
                              bound),
                        check("scan spread against the shared-device form of Eq. 2.3", figures["spread"],
                              figures["shared"], bound)]
    return figures


def print_scan(figures, log=sys.stdout):
    f0 = figures["frequency"]
    print(f"ring scan part of {figures['cell']} at {figures['corner']}: extra load {figures['load_f'] * 1e15:.1f} fF "
          f"on the input of stage 0, f {f0 / 1e9:.4f} GHz, {figures['samples']} samples, seed {figures['seed']}",
          file=log)
    print("  stage sigmas by position after the loaded stage: "
          + ", ".join(f"{100 * value / f0:.3f}%" for value in figures["stage_sigmas"]), file=log)
    print(f"  sigma_xs {100 * figures['sigma_xs'] / f0:.3f}%, sigma_x {100 * figures['sigma_x'] / f0:.4f}%, "
          f"m {figures['m']:.2f}", file=log)
    print("  device gains: " + ", ".join(f"{device} ({figures['polarity'][device]}MOS) "
                                        + (f"{gain:.1f}" if gain is not None else "off in the default state")
                                        for device, gain in figures["gains"].items()), file=log)
    exact = figures["exact"]
    print(f"  scan spread {100 * figures['spread'] / f0:.4f}%, exact prediction {100 * exact / f0:.4f}%, "
          f"shared-device form {100 * figures['shared'] / f0:.4f}%, Eq. 2.3 as written "
          f"{100 * figures['eq23'] / f0:.4f}% ({100 * (figures['eq23'] / exact - 1):+.1f}% against the exact "
          f"prediction)", file=log)
    for gate in figures["gates"]:
        state = "pass" if gate["passed"] else "MISS"
        print(f"  {state}  {gate['name']}: {gate['error'] * 100:+.1f}% (bound 15%)", file=log)
    print(file=log, flush=True)
