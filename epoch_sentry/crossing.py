# Output crossings between samples

# output crossings of both edges: 50%, 90% and 10% of the supply
CROSSINGS = ["m1", "h1", "l1", "m2", "h2", "l2"]
LEVELS = {"m": 0.5, "h": 0.9, "l": 0.1}
STENCIL = 4

# meas keeps seven significant digits of a crossing time
ROUNDING = 1e-6


class CrossingError(Exception):
    pass


def sample_fields():
    return [f"x{name}" for name in CROSSINGS] + [f"x{name}_{axis}{index}" for name in CROSSINGS for axis in "tv"
                                                 for index in range(STENCIL)]


def bracket(times, values, level):
    """Index of the first sample of the interval that holds the crossing, the middle one first.

    meas keeps a crossing time to seven digits, so a crossing within that of a sample can place the four
    samples one step late or early, and the crossing then lies in the first or last interval."""
    if len(times) != STENCIL or len(values) != STENCIL:
        raise CrossingError(f"{len(times)} times and {len(values)} values, {STENCIL} of each expected")
    if not all(later > earlier for earlier, later in zip(times, times[1:])):
        raise CrossingError(f"sample times {times} do not rise")
    for start in (1, 0, 2):
        below, above = values[start] - level, values[start + 1] - level
        if below == 0 or above == 0 or (below > 0) != (above > 0):
            return start
    raise CrossingError(f"the samples {[f'{value:g}' for value in values]} V do not cross {level:g} V")


def linear_time(times, values, level):
    """Crossing of the line through the two samples around it, as meas takes it."""
    start = bracket(times, values, level)
    (t1, t2), (v1, v2) = times[start:start + 2], values[start:start + 2]
    return t1 + (level - v1) * (t2 - t1) / (v2 - v1)


def cubic_time(times, values, level):
    """Root of the cubic through all four samples, between the two samples around the crossing."""
    start = bracket(times, values, level)
    low, high = times[start], times[start + 1]
    below, above = values[start] - level, values[start + 1] - level
    if below == 0:
        return low
    if above == 0:
        return high

    # Lagrange form in a scaled time, so the step size does not matter
    scale = high - low
    points = [(time - low) / scale for time in times]

    def cubic(x):
        total = 0.0
        for i, (xi, vi) in enumerate(zip(points, values)):
            term = vi
            for j, xj in enumerate(points):
                if j != i:
                    term *= (x - xj) / (xi - xj)
            total += term
        return total - level

    # bisect, since the cubic meets both samples and so changes sign between them
    left, right, at_left = 0.0, 1.0, below
    for _ in range(60):
        middle = 0.5 * (left + right)
        at_middle = cubic(middle)
        if (at_middle > 0) == (at_left > 0):
            left, at_left = middle, at_middle
        else:
            right = middle
    return low + 0.5 * (left + right) * scale


# meas puts a crossing on the line between two samples, and the error of that
# line moves with the crossing's place between two steps, so it does not cancel
# between the +sigma and -sigma runs of a device
def correction(row, name, vdd):
    """Cubic crossing time minus the linear one of one output crossing, in seconds."""
    try:
        found = row[f"x{name}"]
        times = [row[f"x{name}_t{index}"] for index in range(STENCIL)]
        values = [row[f"x{name}_v{index}"] for index in range(STENCIL)]
    except KeyError as error:
        raise CrossingError(f"no sample {error} of crossing {name}") from None
    level = LEVELS[name[0]] * vdd
    linear = linear_time(times, values, level)

    # samples left over from another crossing would still bracket their own level
    start = bracket(times, values, level)
    slack = ROUNDING * abs(found)
    if not times[start] - slack <= found <= times[start + 1] + slack:
        raise CrossingError(f"crossing {name} at {found:.7g} s lies outside its samples "
                            f"{times[start]:.7g} s to {times[start + 1]:.7g} s")
    return cubic_time(times, values, level) - linear


def refine(row, sense, vdd):
    """Delays and slews d1, d2, s1 and s2 of a run with cubic crossings.

    The input rises first, so a negative unate output falls first: its first slew
    runs from the 90% crossing to the 10% one, and its second from 10% to 90%.
    """
    shift = {name: correction(row, name, vdd) for name in CROSSINGS}
    falls_first = sense == "negative_unate"
    first_start, first_end = ("h1", "l1") if falls_first else ("l1", "h1")
    second_start, second_end = ("l2", "h2") if falls_first else ("h2", "l2")
    return {"d1": row["d1"] + shift["m1"],
            "d2": row["d2"] + shift["m2"],
            "s1": row["s1"] + shift[first_end] - shift[first_start],
            "s2": row["s2"] + shift[second_end] - shift[second_start]}
