# Deck rendering
from pathlib import Path

import jinja2

from . import jobs

_ENV = jinja2.Environment(
    loader=jinja2.FileSystemLoader(Path(__file__).parent / "decks"),
    undefined=jinja2.StrictUndefined,
    keep_trailing_newline=True,
)

LEAD_S = 10e-12


def vector_entry(value):
    # compose reads "0 -0.03" as one difference, so a negative entry is bracketed
    text = f"{value:.6g}"
    return f"({text})" if text.startswith("-") else text


def node_list(netlist, vdd_node="vdd"):
    nodes = []
    for port in netlist.ports:
        upper = port.upper()
        if upper == "VSS":
            nodes.append("0")
        elif upper == "VDD":
            nodes.append(vdd_node)
        else:
            nodes.append(port.lower())
    return nodes


def arc_job(key, netlist, arc, output, corner, slews_ps, loads_ff, cases, transient, shift_params=()):
    """One arc deck: a calibration transient, then every case in one session.

    cases: dicts with slew_ps, load_ff and shifts {param: volts}.
    """
    if not cases:
        raise ValueError(f"{key}: no cases")
    unknown = {name for case in cases for name in case["shifts"]} - set(shift_params)
    if unknown:
        raise ValueError(f"{key}: shifts {sorted(unknown)} are not deck parameters")
    vectors = {
        "slew": [vector_entry(case["slew_ps"] * 1e-12) for case in cases],
        "load": [vector_entry(case["load_ff"] * 1e-15) for case in cases],
    }
    for name in shift_params:
        vectors[name] = [vector_entry(case["shifts"].get(name, 0.0)) for case in cases]

    # ngspice takes a one-entry vector for a scalar that cannot be indexed, so
    # every case vector carries one spare copy of its last entry
    for values in vectors.values():
        values.append(values[-1])
    ramp_max = max(slews_ps) * 1e-12 / 0.8
    first = "fall" if arc.sense == "negative_unate" else "rise"
    deck = _ENV.get_template("arc.sp.j2").render(
        cell=netlist.cell,
        arc_label=arc.label,
        corner=corner,
        model=str(corner.model),
        lead=f"{LEAD_S:g}",
        side=arc.side,
        pin=arc.pin,
        output=output,
        nodes=node_list(netlist),
        shift_params=list(shift_params),
        case_vectors=vectors,
        case_indices=list(range(len(cases))),
        calibration={
            "slew": f"{max(slews_ps) * 1e-12:.6g}",
            "load": f"{max(loads_ff) * 1e-15:.6g}",
            "settle": f"{transient['calibration_ramps'] * ramp_max:.6g}",
        },
        load_min=f"{min(loads_ff) * 1e-15:.6g}",
        load_max=f"{max(loads_ff) * 1e-15:.6g}",
        slot_ramps=transient["slot_ramps"],
        slot_spans=transient["slot_spans"],
        points=transient["points_per_transient"],
        method=transient["method"],
        retries=transient["retries"],
        retry_divisor=transient["retry_divisor"],
        out_first=first,
        out_second="rise" if first == "fall" else "fall",
    )
    return jobs.Job(key=key, deck=deck, netlist=netlist.text, model=corner.model, cases=cases)
