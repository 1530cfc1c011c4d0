# LVF sigma from per-device threshold shifts
import math

from . import decks, nldm

LVF_TABLES = {
    "cell_rise": "ocv_sigma_cell_rise",
    "cell_fall": "ocv_sigma_cell_fall",
    "rise_transition": "ocv_sigma_rise_transition",
    "fall_transition": "ocv_sigma_fall_transition",
}


def device_sigma(library, netlist, device):
    """Threshold sigma of one device in volts, from its flavour, polarity and fin count."""
    return library.sigma_vt(netlist.flavour, device.polarity, device.nfin)


def delvtrand(threshold_shift):
    # BSIM-CMG subtracts DELVTRAND from the threshold of either polarity, so a
    # threshold raised by dV is written as delvtrand = -dV
    return -threshold_shift


def point_settings(nominal, rule):
    """Settle time and marker windows of every grid point, from the nominal job's own runs."""
    settings = {}
    for case, row in zip(nominal["cases"], nominal["results"]):
        point = (case["slew_ps"], case["load_ff"])
        settings[point] = {"settle_s": row["settle"], "window": decks.windows(case, row, rule)}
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
    """One job per device, +sigma and -sigma at every point, windowed from the nominal job."""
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


def device_changes(key, stored, sense, vdd, slews_ps, loads_ff, fraction):
    """Half the difference between the +sigma and -sigma runs, per table and point, in ps."""
    rows = nldm.figures(key, stored, sense, vdd, fraction)
    plus, minus = rows[0::2], rows[1::2]
    changes = {}
    for name in LVF_TABLES:
        half = [{name: 0.5 * (high[name] - low[name])} for high, low in zip(plus, minus)]
        changes[name] = nldm.to_table(half, name, slews_ps, loads_ff)
    return changes


def root_sum_square(tables):
    tables = list(tables)
    if not tables:
        raise ValueError("no device changes to combine")
    rows, columns = len(tables[0]), len(tables[0][0])
    return [[math.sqrt(sum(table[i][j] ** 2 for table in tables)) for j in range(columns)] for i in range(rows)]


def sigma_tables(changes_by_device):
    """LVF sigma per table: root sum square over devices of the signed half-differences."""
    return {LVF_TABLES[name]: root_sum_square(changes[name] for changes in changes_by_device.values())
            for name in LVF_TABLES}
