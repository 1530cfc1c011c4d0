# Deck rendering
from pathlib import Path

import jinja2

from . import crossing, jobs, kit

_ENV = jinja2.Environment(
    loader=jinja2.FileSystemLoader(Path(__file__).parent / "decks"),
    undefined=jinja2.StrictUndefined,
    keep_trailing_newline=True,
)

LEAD_S = 10e-12
WINDOW_PARAMS = ["w1s", "w1d", "w2s", "w2d"]
EDGE_FIELDS = ["d1", "d2", "s1", "s2", "v_end1", "v_end2"]
CHARGE_FIELDS = ["q_in1", "q_in2", "q_dd1", "q_dd2"]
RUN_FIELDS = ["settle", "points", "tries", "short"]


class DeckError(Exception):
    pass


def render(template, **values):
    return _ENV.get_template(template).render(**values)


def vector_entry(value):
    # compose reads "0 -0.03" as one difference, so a negative entry is bracketed
    text = f"{value:.12g}"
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


def fields_of(charges, cubic=False):
    return EDGE_FIELDS + (CHARGE_FIELDS if charges else []) + (crossing.sample_fields() if cubic else []) + RUN_FIELDS


def arc_job(key, netlist, arc, output, corner, slews_ps, loads_ff, cases, rule, shift_params=(),
            calibration=None):
    """One arc deck whose control block runs every case in one session.

    cases: dicts with slew_ps, load_ff and shifts {param: volts}, plus settle_s when
    the deck has no calibration transient and window {w1s, w1d, w2s, w2d} under a
    windowed rule. rule: the step rule of library.toml [rules.NAME], with its name.
    calibration: the settle rule of library.toml [transient] for a deck that sets its
    own stop times from a calibration transient. Every case starts its operating point
    from the output's level before the first edge.
    """
    if not cases:
        raise DeckError(f"{key}: no cases")
    unknown = {name for case in cases for name in case["shifts"]} - set(shift_params)
    if unknown:
        raise DeckError(f"{key}: shifts {sorted(unknown)} are not deck parameters")
    windowed = bool(rule.get("window_corners"))
    vectors = {
        "slew": [vector_entry(case["slew_ps"] * 1e-12) for case in cases],
        "load": [vector_entry(case["load_ff"] * 1e-15) for case in cases],
    }
    if calibration is None:
        missing = [index for index, case in enumerate(cases) if "settle_s" not in case]
        if missing:
            raise DeckError(f"{key}: cases {missing[:5]} have no settle time and the deck has no calibration")
        vectors["settle"] = [vector_entry(case["settle_s"]) for case in cases]
    if windowed:
        for index, case in enumerate(cases):
            if case["window"]["corners"] != rule["window_corners"]:
                raise DeckError(f"{key}: case {index} was windowed for another rule")
            check_window(key, index, case)
        for name in WINDOW_PARAMS:
            vectors[name] = [vector_entry(case["window"][name]) for case in cases]
    for name in shift_params:
        vectors[name] = [vector_entry(case["shifts"].get(name, 0.0)) for case in cases]

    # a case may start at a retry level, with its largest step divided as often
    levels = [case.get("level", 0) for case in cases]
    for index, level in enumerate(levels):
        if isinstance(level, bool) or not isinstance(level, int) or not 0 <= level <= rule["retries"]:
            raise DeckError(f"{key}: case {index} has the retry level {level!r}")
    if any(levels):
        cases = [{**case, "step_divisor": rule["retry_divisor"] ** level} for case, level in zip(cases, levels)]
        vectors["start"] = [vector_entry(case["step_divisor"]) for case in cases]
        vectors["level"] = [vector_entry(level) for level in levels]

    # ngspice takes a one-entry vector for a scalar that cannot be indexed, so
    # every case vector carries one spare copy of its last entry
    for values in vectors.values():
        values.append(values[-1])
    if calibration is not None:
        ramp_max = max(slews_ps) * 1e-12 / 0.8
        initial = {"slew": f"{max(slews_ps) * 1e-12:.12g}", "load": f"{max(loads_ff) * 1e-15:.12g}",
                   "settle": f"{calibration['calibration_ramps'] * ramp_max:.12g}"}
    else:
        first = cases[0]
        initial = {"slew": f"{first['slew_ps'] * 1e-12:.12g}", "load": f"{first['load_ff'] * 1e-15:.12g}",
                   "settle": f"{first['settle_s']:.12g}"}
    if windowed:
        initial.update({name: f"{cases[0]['window'][name]:.12g}" for name in WINDOW_PARAMS})
    charges = bool(rule.get("charges", False))
    cubic = cubic_crossings(key, rule)
    out_first = "fall" if arc.sense == "negative_unate" else "rise"
    out_second = "rise" if out_first == "fall" else "fall"
    fields = fields_of(charges, cubic)
    deck = render(
        "arc.sp.j2",
        cell=netlist.cell,
        arc_label=arc.label,
        corner=corner,
        model=str(corner.model),
        lead=f"{LEAD_S:g}",
        side=arc.side,
        pin=arc.pin,
        output=output,
        nodes=node_list(netlist),
        rule=rule["name"],
        shift_params=list(shift_params),
        window_params=WINDOW_PARAMS if windowed else [],
        case_vectors=vectors,
        case_indices=list(range(len(cases))),
        initial=initial,
        calibrate=calibration is not None,
        slot_ramps=calibration["slot_ramps"] if calibration else 0,
        slot_spans=calibration["slot_spans"] if calibration else 0,
        load_min=f"{min(loads_ff) * 1e-15:.12g}",
        load_max=f"{max(loads_ff) * 1e-15:.12g}",
        windowed=windowed,
        window_corners=rule.get("window_corners", 0),
        ramp_corners=rule.get("ramp_corners", 0),
        charges=charges,
        fields=fields,
        points=rule["points"],
        method=rule["method"],
        error_control=rule.get("error_control", {}),
        retries=rule["retries"],
        retry_divisor=rule["retry_divisor"],
        levels=any(levels),
        out_first=out_first,
        out_second=out_second,
        cubic=cubic,
        crossings=crossing.CROSSINGS,
    )
    markers = 2 * (rule["window_corners"] + rule["ramp_corners"]) if windowed else 0
    return jobs.Job(key=key, deck=deck, netlist=netlist.text, model=corner.model, cases=cases, fields=fields,
                    calibrated=calibration is not None, points=rule.get("expected_points", rule["points"]),
                    kind=kit.kind_of(netlist.cell),
                    marker_corners=markers)


def cubic_crossings(key, rule):
    """Whether a rule's decks print the samples around each output crossing for a cubic crossing."""
    kind = rule.get("crossings", "linear")
    if kind not in ("linear", "cubic"):
        raise DeckError(f"{key}: rule {rule['name']} has crossings = {kind!r}, not 'linear' or 'cubic'")
    return kind == "cubic"


def crossing_times(case, row):
    """Input-referred 50% crossing times of both output edges of a run, in seconds."""
    ramp = case["slew_ps"] * 1e-12 / 0.8
    first = LEAD_S + 0.5 * ramp + row["d1"]
    second = LEAD_S + ramp + row["settle"] + 0.5 * ramp + row["d2"]
    return first, second


def windows(case, row, rule):
    """Marker windows around both output crossings of a nominal run.

    Each window runs from `before` output slews ahead of the crossing to `after`
    slews past it, clipped at time zero, with window_corners corners.
    """
    spans = []
    for crossing, slew in zip(crossing_times(case, row), (row["s1"], row["s2"])):
        start = max(crossing - rule["window_before"] * slew, 0.0)
        end = crossing + rule["window_after"] * slew
        spans.append((start, (end - start) / (rule["window_corners"] - 1)))
    (w1s, w1d), (w2s, w2d) = spans
    return {"w1s": w1s, "w1d": w1d, "w2s": w2s, "w2d": w2d, "corners": rule["window_corners"]}


def stop_time(case):
    return LEAD_S + 2 * (case["slew_ps"] * 1e-12 / 0.8 + case["settle_s"])


def check_window(key, index, case):
    """Both windows must rise strictly and end inside the stop time of their case."""
    window = case["window"]
    corners = window["corners"]
    tstop = stop_time(case)
    for name in ("w1", "w2"):
        start, spacing = window[f"{name}s"], window[f"{name}d"]
        end = start + (corners - 1) * spacing
        if not spacing > 0 or start < 0:
            raise DeckError(f"{key}: case {index} has an empty or negative {name} window "
                            f"(start {start:g} s, spacing {spacing:g} s)")
        if end > tstop:
            raise DeckError(f"{key}: case {index} window {name} ends at {end * 1e12:.1f} ps, after the stop "
                            f"time {tstop * 1e12:.1f} ps")
