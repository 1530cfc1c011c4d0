# Switch-level logic check
import itertools

RAILS = {"VDD": 1, "VSS": 0}


class SwitchError(Exception):
    pass


def _vector(levels):
    return " ".join(f"{pin}={level}" for pin, level in levels.items())


def _inputs(netlist, output):
    ports = list(netlist.ports)
    if output not in ports:
        raise SwitchError(f"{netlist.cell}: output {output} is not a port of {netlist.source}")
    if output.upper() in RAILS:
        raise SwitchError(f"{netlist.cell}: output {output} is a supply rail")
    return [port for port in ports if port != output and port.upper() not in RAILS]


def _check_levels(netlist, levels, inputs):
    missing = [pin for pin in inputs if pin not in levels]
    if missing:
        raise SwitchError(f"{netlist.cell}: no level for input {', '.join(missing)}")
    unknown = [pin for pin in levels if pin not in inputs]
    if unknown:
        raise SwitchError(f"{netlist.cell}: {', '.join(unknown)} is not an input port of {netlist.source}")
    for pin, level in levels.items():
        if isinstance(level, bool) or level not in (0, 1):
            raise SwitchError(f"{netlist.cell}: input {pin} has the level {level!r}, not 0 or 1")


def _reached(rail, channels, held):
    """Nets joined to a rail through conducting channels, without passing through a held net."""
    found = {rail}
    frontier = [rail]
    while frontier:
        net = frontier.pop()
        for one, two in channels:
            other = two if one == net else one if two == net else None
            if other is None or other in found:
                continue
            found.add(other)
            if other not in held:
                frontier.append(other)
    return found


def settle(netlist, levels):
    """Nets joined to VDD and nets joined to VSS once the internal levels stop changing.

    Only the rails drive an internal net. A channel to an input port does not carry
    the input level, so a pass-gate cell reads as floating rather than being guessed.
    """
    held = {**RAILS, **levels}
    terminals = [(device.polarity, netlist.net(device.gate), netlist.net(device.drain), netlist.net(device.source))
                 for device in netlist.devices]
    values = None

    # iterate until no internal level changes; a net that keeps toggling has no static level
    for _ in range(len(terminals) + 2):
        # find conducting channels from the known gates
        known = {**(values or {}), **held}
        channels = [(drain, source) for polarity, gate, drain, source in terminals
                    if known.get(gate) == (1 if polarity == "n" else 0)]

        # level the internal nets joined to one rail only
        high = _reached("VDD", channels, held)
        low = _reached("VSS", channels, held)
        updated = {net: 1 for net in high - low}
        updated.update({net: 0 for net in low - high})
        for net in held:
            updated.pop(net, None)
        if updated == values:
            return high, low
        values = updated
    raise SwitchError(f"{netlist.cell}: at {_vector(levels)} the internal nets do not settle")


def evaluate(netlist, levels, output):
    """Output level of the netlist for the input levels {port: 0 or 1}."""
    inputs = _inputs(netlist, output)
    _check_levels(netlist, levels, inputs)
    high, low = settle(netlist, levels)
    if output in high and output in low:
        raise SwitchError(f"{netlist.cell}: at {_vector(levels)} the output {output} is driven to both rails")
    if output in high:
        return 1
    if output in low:
        return 0
    raise SwitchError(f"{netlist.cell}: at {_vector(levels)} the output {output} floats")


def check_function(netlist, function, output):
    """Every input vector of the function against the netlist; the first disagreement raises.

    Returns the number of vectors checked.
    """
    vectors = 0
    for combination in itertools.product((0, 1), repeat=len(function.pins)):
        levels = dict(zip(function.pins, combination))
        found = evaluate(netlist, levels, output)
        expected = function(levels)
        if found != expected:
            raise SwitchError(f"{netlist.cell}: at {_vector(levels)} the netlist gives {output}={found} "
                              f"but the function '{function.text}' gives {expected}")
        vectors += 1
    return vectors
