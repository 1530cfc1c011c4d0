# Nominal tables from arc runs
from . import crossing, decks

TABLES = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"]


class MeasurementError(Exception):
    pass


class GridError(Exception):
    pass


def grid_cases(slews_ps, loads_ff):
    return [{"slew_ps": slew, "load_ff": load, "shifts": {}} for slew in slews_ps for load in loads_ff]


def job_key(kind, corner, cell, arc, extra=""):
    key = f"{kind}/{corner.name}/{cell}/{arc.label}"
    return f"{key}/{extra}" if extra else key


def nominal_job(library, netlist, arc, output, corner, slews_ps, loads_ff):
    key = job_key("nldm", corner, netlist.cell, arc)
    return decks.arc_job(key, netlist, arc, output, corner, slews_ps, loads_ff, grid_cases(slews_ps, loads_ff),
                         library.rule("nominal"), calibration=library.transient)


def edge_names(sense):
    # the input rises first, so a negative unate output falls first
    if sense == "negative_unate":
        return {"d1": "cell_fall", "s1": "fall_transition", "d2": "cell_rise", "s2": "rise_transition"}
    return {"d1": "cell_rise", "s1": "rise_transition", "d2": "cell_fall", "s2": "fall_transition"}


def check_settled(key, case, row, sense, vdd, fraction):
    first, second = (0.0, vdd) if sense == "negative_unate" else (vdd, 0.0)
    for field, target in (("v_end1", first), ("v_end2", second)):
        if abs(row[field] - target) > fraction * vdd:
            raise MeasurementError(
                f"{key}: output at the end of its slot is {row[field]:.4f} V, not {target:.2f} V "
                f"(slew {case['slew_ps']} ps, load {case['load_ff']} fF)")


def edge_times(key, case, row, sense, vdd):
    """Delays and slews d1, d2, s1 and s2 of one run in seconds, from cubic crossings where the deck printed
    their samples."""
    if crossing.sample_fields()[0] not in row:
        return {field: row[field] for field in ("d1", "d2", "s1", "s2")}
    try:
        return crossing.refine(row, sense, vdd)
    except crossing.CrossingError as error:
        raise MeasurementError(f"{key}: {error} (slew {case['slew_ps']} ps, load {case['load_ff']} fF)") from None


def edge_rows(stored, sense, vdd):
    return [edge_times(stored["key"], case, row, sense, vdd) for case, row in zip(stored["cases"], stored["results"])]


def figures(key, stored, sense, vdd, fraction):
    """Per-case delay and slew in ps by Liberty table name, after the settle check."""
    names = edge_names(sense)
    rows = []
    for case, row in zip(stored["cases"], stored["results"]):
        check_settled(key, case, row, sense, vdd, fraction)
        edges = edge_times(key, case, row, sense, vdd)
        entry = {names[field]: edges[field] * 1e12 for field in names}
        for field in ("s1", "s2"):
            if edges[field] <= 0:
                raise MeasurementError(f"{key}: non-positive slew {edges[field]:g} s at {case}")
        if "q_in1" in row:
            entry["q_in_rise"] = -row["q_in1"]
            entry["q_in_fall"] = row["q_in2"]
            entry["q_dd1"] = -row["q_dd1"]
            entry["q_dd2"] = -row["q_dd2"]
        rows.append(entry)
    return rows


def to_table(rows, name, slews_ps, loads_ff):
    if len(rows) != len(slews_ps) * len(loads_ff):
        raise MeasurementError(f"{len(rows)} points for a {len(slews_ps)} by {len(loads_ff)} grid")
    width = len(loads_ff)
    return [[rows[i * width + j][name] for j in range(width)] for i in range(len(slews_ps))]


def nominal_tables(key, stored, sense, vdd, slews_ps, loads_ff, fraction):
    rows = figures(key, stored, sense, vdd, fraction)
    tables = {name: to_table(rows, name, slews_ps, loads_ff) for name in TABLES}
    tables["_rows"] = rows
    return tables


def pin_capacitance(rows, vdd):
    """Charge drawn through the input source over the whole slot, over the swing, in fF.

    The median over the grid is taken: the charge over a settled slot hardly depends on slew or load.
    """
    def median(values):
        ordered = sorted(values)
        middle = len(ordered) // 2
        return ordered[middle] if len(ordered) % 2 else 0.5 * (ordered[middle - 1] + ordered[middle])

    rise = median([row["q_in_rise"] for row in rows]) / vdd * 1e15
    fall = median([row["q_in_fall"] for row in rows]) / vdd * 1e15
    if rise <= 0 or fall <= 0:
        raise MeasurementError(f"input charge has the wrong sign (rise {rise:g} fF, fall {fall:g} fF)")
    return rise, fall


def _bracket(index, value, axis):
    if not index[0] <= value <= index[-1]:
        raise GridError(f"{value} lies outside the {axis} index {index[0]} to {index[-1]}")
    for position in range(len(index) - 1):
        if value <= index[position + 1]:
            return position
    return len(index) - 2


def interpolate(table, slews_ps, loads_ff, slew, load):
    """Bilinear interpolation in the index values, as a Liberty reader does inside the grid."""
    i, j = _bracket(slews_ps, slew, "slew"), _bracket(loads_ff, load, "load")
    x = (slew - slews_ps[i]) / (slews_ps[i + 1] - slews_ps[i])
    y = (load - loads_ff[j]) / (loads_ff[j + 1] - loads_ff[j])
    return ((1 - x) * (1 - y) * table[i][j] + x * (1 - y) * table[i + 1][j]
            + (1 - x) * y * table[i][j + 1] + x * y * table[i + 1][j + 1])


def regrid(table, slews_ps, loads_ff, to_slews_ps, to_loads_ff):
    """A table interpolated from its own grid onto another inside it."""
    return [[interpolate(table, slews_ps, loads_ff, slew, load) for load in to_loads_ff] for slew in to_slews_ps]
