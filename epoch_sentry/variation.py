# LVF moments from per-device threshold shifts
import math

from . import decks, nldm

TIMING = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"]
MOMENTS = ["std_dev", "mean_shift", "skewness", "linear"]


class VariationError(Exception):
    pass


def device_sigma(library, netlist, device):
    """Threshold sigma of one device in volts, from its flavour, polarity and fin count."""
    return library.sigma_vt(netlist.flavour, device.polarity, device.nfin)


def delvtrand(threshold_shift):
    # BSIM-CMG subtracts DELVTRAND from the threshold of either polarity, so a
    # threshold raised by dV is written as delvtrand = -dV
    return -threshold_shift


def point_settings(nominal, rule):
    """Settle time of every point of a nominal job, and the marker windows of a windowed rule."""
    settings = {}
    for case, row in zip(nominal["cases"], nominal["results"]):
        point = (case["slew_ps"], case["load_ff"])
        settings[point] = {"settle_s": row["settle"]}
        if rule.get("window_corners"):
            settings[point]["window"] = decks.windows(case, row, rule)
    return settings


def shift_cases(slews_ps, loads_ff, param, sigma, settings):
    cases = []
    for slew in slews_ps:
        for load in loads_ff:
            for shift in (sigma, -sigma):
                cases.append({"slew_ps": slew, "load_ff": load, "shifts": {param: delvtrand(shift)},
                              **settings[(slew, load)]})
    return cases


def device_jobs(library, netlist, arc, output, corner, slews_ps, loads_ff, nominal):
    """One job per device, +sigma and -sigma at every point, with the stop times of the nominal job."""
    rule = library.rule("shifted")
    settings = point_settings(nominal, rule)
    jobs = []
    for device in netlist.devices:
        param = f"dvt_{device.name}"
        sigma = device_sigma(library, netlist, device)
        key = nldm.job_key("lvf", corner, netlist.cell, arc, device.name)
        jobs.append((device, decks.arc_job(key, netlist, arc, output, corner, slews_ps, loads_ff,
                                           shift_cases(slews_ps, loads_ff, param, sigma, settings),
                                           rule, shift_params=[param])))
    return jobs


def zero_job(library, netlist, arc, output, corner, slews_ps, loads_ff, nominal):
    """T0 of the curvature: no shift, with the stop times and step rule of the shifted runs."""
    rule = library.rule("shifted")
    settings = point_settings(nominal, rule)
    cases = [{"slew_ps": slew, "load_ff": load, "shifts": {}, **settings[(slew, load)]}
             for slew in slews_ps for load in loads_ff]
    key = nldm.job_key("lvf", corner, netlist.cell, arc, "zero")
    return decks.arc_job(key, netlist, arc, output, corner, slews_ps, loads_ff, cases, rule)


def check_same_steps(zero_stored, stored):
    """Every shifted run must have stopped at the retry of its zero-shift run, because a retried transient
    takes a finer step and its difference from T0 would be partly a step error."""
    retries = {}
    for case, row in zip(zero_stored["cases"], zero_stored["results"]):
        retries[(case["slew_ps"], case["load_ff"])] = row["tries"]
    for case, row in zip(stored["cases"], stored["results"]):
        point = (case["slew_ps"], case["load_ff"])
        if point not in retries:
            raise VariationError(f"{stored['key']}: no zero-shift run at slew {point[0]} ps, load {point[1]} fF")
        if row["tries"] != retries[point]:
            raise VariationError(
                f"{stored['key']}: at slew {point[0]} ps, load {point[1]} fF a shifted run took {row['tries']:g} "
                f"retries and the zero-shift run {zero_stored['key']} {retries[point]:g}, so their steps differ")


def device_terms(key, stored, zero_rows, sense, vdd, slews_ps, loads_ff, fraction):
    """Slope s = (T+ - T-) / 2 and curvature c = (T+ + T- - 2 T0) / 2 of one device, per table and point, in ps."""
    rows = nldm.figures(key, stored, sense, vdd, fraction)
    plus, minus = rows[0::2], rows[1::2]
    if len(plus) != len(minus) or len(plus) != len(zero_rows):
        raise VariationError(f"{key}: {len(plus)} +sigma, {len(minus)} -sigma and {len(zero_rows)} zero-shift runs")
    terms = {}
    for name in TIMING:
        slope = [{name: 0.5 * (high[name] - low[name])} for high, low in zip(plus, minus)]
        curve = [{name: 0.5 * (high[name] + low[name] - 2 * zero[name])}
                 for high, low, zero in zip(plus, minus, zero_rows)]
        terms[name] = (nldm.to_table(slope, name, slews_ps, loads_ff), nldm.to_table(curve, name, slews_ps, loads_ff))
    return terms


def point_moments(terms, mixed=()):
    """Moments of T0 + sum over devices of (s x + c x^2) + sum over pairs of (m x_i x_j), x a standard normal
    draw per device.

    terms: (s, c) per device; mixed: (i, j, m) per pair, i and j indices into terms. Returns the standard
    deviation sqrt(sum(s^2 + 2 c^2) + sum(m^2)), the mean shift sum(c), the skewness from the third central
    moment sum(6 s^2 c + 8 c^3) + sum over pairs of 6 m (s_i s_j + m (c_i + c_j)) + 6 m_ij m_jk m_ik over
    every triangle of pairs, and the linear sigma sqrt(sum(s^2)).
    """
    terms = list(terms)
    mixed = list(mixed)
    if not terms:
        raise VariationError("no device terms to combine")
    variance = sum(slope ** 2 + 2 * curve ** 2 for slope, curve in terms)
    third = sum(6 * slope ** 2 * curve + 8 * curve ** 3 for slope, curve in terms)
    by_pair = {}
    for first, second, value in mixed:
        if first == second or not (0 <= first < len(terms) and 0 <= second < len(terms)):
            raise VariationError(f"mixed term of devices {first} and {second} of {len(terms)}")
        pair = (min(first, second), max(first, second))
        if pair in by_pair:
            raise VariationError(f"two mixed terms of devices {pair}")
        by_pair[pair] = value
        (slope_1, curve_1), (slope_2, curve_2) = terms[first], terms[second]
        variance += value ** 2
        third += 6 * value * (slope_1 * slope_2 + value * (curve_1 + curve_2))
    for (first, second), value in by_pair.items():
        for third_device in range(second + 1, len(terms)):
            if (first, third_device) in by_pair and (second, third_device) in by_pair:
                third += 6 * value * by_pair[(first, third_device)] * by_pair[(second, third_device)]
    deviation = math.sqrt(variance)
    if deviation == 0:
        raise VariationError("every device term is zero, so the skewness is undefined")
    return {"std_dev": deviation, "mean_shift": sum(curve for _, curve in terms),
            "skewness": third / deviation ** 3, "linear": math.sqrt(sum(slope ** 2 for slope, _ in terms))}


def moment_tables(terms_by_device, mixed_by_pair=None):
    """Per timing table, a table of each moment over the grid.

    mixed_by_pair: {(device, device): {table name: table of m}} for the pairs of parallel devices.
    """
    if not terms_by_device:
        raise VariationError("no device terms to combine")
    devices = list(terms_by_device)
    mixed_by_pair = mixed_by_pair or {}
    for pair in mixed_by_pair:
        missing = [device for device in pair if device not in terms_by_device]
        if missing:
            raise VariationError(f"mixed term of {pair} has no device terms of {missing}")
    tables = {}
    for name in TIMING:
        first = next(iter(terms_by_device.values()))[name][0]
        rows, columns = len(first), len(first[0])
        grid = {moment: [[0.0] * columns for _ in range(rows)] for moment in MOMENTS}
        for i in range(rows):
            for j in range(columns):
                values = point_moments([(terms_by_device[device][name][0][i][j],
                                         terms_by_device[device][name][1][i][j]) for device in devices],
                                       [(devices.index(one), devices.index(two), tables_by_name[name][i][j])
                                        for (one, two), tables_by_name in mixed_by_pair.items()])
                for moment in MOMENTS:
                    grid[moment][i][j] = values[moment]
        tables[name] = grid
    return tables


def mixed_jobs(library, netlist, arc, output, corner, slews_ps, loads_ff, nominal):
    """One job per pair of parallel devices, both raised by +1 sigma at every point."""
    rule = library.rule("shifted")
    settings = point_settings(nominal, rule)
    jobs = []
    for pair in netlist.parallel_pairs():
        shifts = {f"dvt_{name}": delvtrand(device_sigma(library, netlist, netlist.device(name))) for name in pair}
        cases = [{"slew_ps": slew, "load_ff": load, "shifts": dict(shifts), **settings[(slew, load)]}
                 for slew in slews_ps for load in loads_ff]
        key = nldm.job_key("lvf", corner, netlist.cell, arc, "_".join(pair))
        jobs.append((pair, decks.arc_job(key, netlist, arc, output, corner, slews_ps, loads_ff, cases, rule,
                                         shift_params=[f"dvt_{name}" for name in pair])))
    return jobs


def mixed_term(key, stored, first, second, zero_rows, sense, vdd, slews_ps, loads_ff, fraction):
    """Mixed term m = T(+,+) - T(+,0) - T(0,+) + T0 of a pair, per table and point, in ps.

    first, second: the stored device jobs of the pair, whose even cases are the +sigma runs.
    """
    rows = nldm.figures(key, stored, sense, vdd, fraction)
    plus_first = nldm.figures(first["key"], first, sense, vdd, fraction)[0::2]
    plus_second = nldm.figures(second["key"], second, sense, vdd, fraction)[0::2]
    if not len(rows) == len(plus_first) == len(plus_second) == len(zero_rows):
        raise VariationError(f"{key}: {len(rows)} pair runs, {len(plus_first)} and {len(plus_second)} single runs "
                             f"and {len(zero_rows)} zero-shift runs")
    tables = {}
    for name in TIMING:
        values = [{name: both[name] - one[name] - two[name] + zero[name]}
                  for both, one, two, zero in zip(rows, plus_first, plus_second, zero_rows)]
        tables[name] = nldm.to_table(values, name, slews_ps, loads_ff)
    return tables


def liberty_groups(name, moments):
    """LVF groups of one timing table: the sigma table and the moment tables of the 2017.06 format."""
    return {f"ocv_sigma_{name}": moments["std_dev"], f"ocv_std_dev_{name}": moments["std_dev"],
            f"ocv_mean_shift_{name}": moments["mean_shift"], f"ocv_skewness_{name}": moments["skewness"]}
