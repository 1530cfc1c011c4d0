# Kit netlist access
import math
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

FLAVOURS = {"R": "rvt", "L": "lvt", "SL": "slvt"}
KIT_NAME = "asap7"


class KitError(Exception):
    pass


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    polarity: str
    nfin: int
    length: float


@dataclass
class CellNetlist:
    cell: str
    flavour: str
    ports: list
    devices: list
    text: str
    source: Path
    parasitic_subckts: list = field(default_factory=list)
    nets: dict = field(default_factory=dict)

    def device(self, name):
        for device in self.devices:
            if device.name == name:
                return device
        raise KitError(f"{self.source}: {self.cell} has no device {name}")

    @property
    def param_names(self):
        return [f"dvt_{device.name}" for device in self.devices]

    def parallel_pairs(self):
        """Pairs of devices of one polarity that share their gate and channel nets, such as the fingers of
        one transistor. Their mixed second-order term is as large as their own curvatures."""
        pairs = []
        for index, one in enumerate(self.devices):
            for two in self.devices[index + 1:]:
                if one.polarity != two.polarity or self.net(one.gate) != self.net(two.gate):
                    continue
                if {self.net(one.drain), self.net(one.source)} == {self.net(two.drain), self.net(two.source)}:
                    pairs.append((one.name, two.name))
        return pairs

    def net(self, node):
        """The port or internal net of a device terminal, through the parasitic networks."""
        if node.upper() in ("VDD", "VSS"):
            return node.upper()
        return self.nets.get(node, node)


def kit_root(kit=KIT_NAME):
    if kit != KIT_NAME:
        raise KitError(f"unknown kit '{kit}': only {KIT_NAME} is supported")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    # every deck runs in its own folder, so a relative PDK_ROOT would point elsewhere there
    path = Path(root).resolve() / kit
    if not path.is_dir():
        raise KitError(f"kit folder {path} does not exist")
    return path


def netlist_path(flavour, kit=KIT_NAME):
    if flavour not in FLAVOURS:
        raise KitError(f"unknown flavour '{flavour}'")
    return kit_root(kit) / "netlist" / f"asap7sc7p5t_28_{flavour}.sp"


def model_path(process, kit=KIT_NAME):
    path = kit_root(kit) / "models" / "ngspice" / f"7nm_{process.upper()}.pm"
    if not path.is_file():
        raise KitError(f"model file {path} does not exist")
    return path


def osdi_path(kit=KIT_NAME):
    path = kit_root(kit) / "models" / "osdi" / "bsimcmg.osdi"
    if not path.is_file():
        raise KitError(f"OSDI file {path} does not exist")
    return path


# a SPICE number with an optional known scale factor and nothing after it
_SPICE_NUMBER = re.compile(r"^[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?(meg|mil|[tgkmunpfa])?$", re.I)
_SCALED = re.compile(r"(meg|mil|[tgkmunpfa])$", re.I)
_PARAMETER = re.compile(r"(\w+)\s*=\s*(\S+)")


def scan_model(path):
    """Cards of a model file with their parameter names, after a check of every value.

    ngspice reads a garbled value such as 4.3r2 as some other number without a
    warning, so the run stops here with the file, line and text instead. The
    kit writes every value in plain or exponent form, so a scale factor (4.372meg)
    is refused as well. A card that lacks a parameter which every other card of
    its file sets has most likely lost a continuation line, which ngspice would
    fill with the model's default without a word.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise KitError(f"model file {path} cannot be read ({error})") from None
    cards, current = {}, None
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.lower().startswith(".model"):
            parts = line.split(None, 3)
            if len(parts) < 3:
                raise KitError(f"{path}:{number}: garbled model card '{line}'")
            current = parts[1].lower()
            if current in cards:
                raise KitError(f"{path}:{number}: a second card named {parts[1]}")
            cards[current] = {}
            body = parts[3] if len(parts) == 4 else ""
        elif line.startswith("+") and current:
            body = line[1:]
        else:
            raise KitError(f"{path}:{number}: unexpected line '{line}'")
        for name, value in _PARAMETER.findall(body):
            if not _SPICE_NUMBER.match(value):
                raise KitError(f"{path}:{number}: {name} = {value} is not a SPICE number")
            if _SCALED.search(value):
                raise KitError(f"{path}:{number}: {name} = {value} carries a scale factor, which no card of the "
                               f"kit uses")
            if not math.isfinite(float(value)):
                raise KitError(f"{path}:{number}: {name} = {value} is not a finite number")
            if name.lower() in cards[current]:
                raise KitError(f"{path}:{number}: {name} is set twice in card {current}")
            cards[current][name.lower()] = number
        leftover = _PARAMETER.sub("", body).strip()
        if leftover:
            raise KitError(f"{path}:{number}: cannot read '{leftover}' as name = value")
    if not cards:
        raise KitError(f"{path}: no .model card")
    for name, parameters in cards.items():
        others = [set(other) for key, other in cards.items() if key != name]
        shared = set.intersection(*others) if others else set()
        lacking = sorted(shared - set(parameters))
        if lacking:
            extra = sorted(set(parameters) - set.union(*others))
            why = (f" and sets {', '.join(extra[:4])}, which no other card does" if extra
                   else ", so a continuation line may have been cut")
            raise KitError(f"{path}: card {name} lacks {len(lacking)} parameters that every other card sets "
                           f"({', '.join(lacking[:4])}){why}")
    return {name: sorted(parameters) for name, parameters in cards.items()}


def flavour_of(cell):
    match = re.search(r"_ASAP7_75t_(R|L|SL)$", cell)
    if not match:
        raise KitError(f"cell name '{cell}' carries no ASAP7 flavour")
    return match.group(1)


def kind_of(cell):
    """Cell kind without the library suffix (INVx2 of INVx2_ASAP7_75t_R)."""
    kind, _, flavour = cell.rpartition("_ASAP7_75t_")
    if not kind or flavour not in FLAVOURS:
        raise KitError(f"cell name '{cell}' carries no ASAP7 flavour")
    return kind


def _joined_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise KitError("continuation line before any statement")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def _subckt_blocks(lines, source):
    blocks = {}
    current = None
    body = []
    for line in lines:
        lowered = line.lower()
        if lowered.startswith(".subckt"):
            if current is not None:
                raise KitError(f"{source}: subcircuit {current} has no .ends")
            current = line.split()[1]
            body = [line]
        elif lowered.startswith(".ends"):
            if current is None:
                raise KitError(f"{source}: .ends without .subckt")
            body.append(".ends")
            blocks[current] = body
            current = None
        elif current is not None:
            body.append(line)
    if current is not None:
        raise KitError(f"{source}: subcircuit {current} has no .ends")
    return blocks


def _strip_coordinates(line):
    return re.sub(r"\s+\$\S+", "", line)


def _parse_device(line, source, cell):
    tokens = _strip_coordinates(line).split()
    if len(tokens) < 6:
        raise KitError(f"{source}: {cell}: garbled device line '{line}'")
    name, drain, gate, src, bulk, model = tokens[:6]
    params = {}
    for token in tokens[6:]:
        if "=" not in token:
            raise KitError(f"{source}: {cell}: garbled device parameter '{token}'")
        key, value = token.split("=", 1)
        params[key.lower()] = value
    if model.startswith("nmos"):
        polarity = "n"
    elif model.startswith("pmos"):
        polarity = "p"
    else:
        raise KitError(f"{source}: {cell}: device {name} has unknown model '{model}'")
    try:
        nfin = int(params["nfin"])
        length = float(params["l"])
    except (KeyError, ValueError):
        raise KitError(f"{source}: {cell}: device {name} lacks a valid nfin or L") from None
    return Device(name, drain, gate, src, bulk, model, polarity, nfin, length)


def read_cell(cell, kit=KIT_NAME, path=None):
    source = Path(path) if path else netlist_path(flavour_of(cell), kit)
    if not source.is_file():
        raise KitError(f"netlist {source} does not exist (cell {cell})")
    blocks = _subckt_blocks(_joined_lines(source.read_text()), source)
    if cell not in blocks:
        raise KitError(f"{source}: cell {cell} not found")

    # cell body: devices renamed, W and coordinates dropped, threshold shift added
    header = blocks[cell][0].split()
    ports = header[2:]
    if not ports:
        raise KitError(f"{source}: {cell}: subcircuit has no ports")
    devices = []
    body = []
    for line in blocks[cell][1:-1]:
        if not line or line.startswith("*"):
            continue
        if line[0] in "mM":
            device = _parse_device(line, source, cell)
            devices.append(device)
            body.append(
                f"N{device.name} {device.drain} {device.gate} {device.source} {device.bulk} "
                f"{device.model} l={device.length:g} nfin={device.nfin} delvtrand={{dvt_{device.name}}}"
            )
        else:
            body.append(_strip_coordinates(line))
    if not devices:
        raise KitError(f"{source}: {cell}: subcircuit has no transistors")

    # parasitic subcircuits of this cell only
    prefix = f"PM_{cell}%"
    parasitic = [name for name in blocks if name.startswith(prefix)]
    used = {line.split()[-1] for line in body if line[0] in "xX"}
    missing = used - set(parasitic)
    if missing:
        raise KitError(f"{source}: {cell}: calls unknown subcircuits {sorted(missing)}")
    # each parasitic network joins the nodes of one net; its first node is the substrate reference
    nets = {}
    for line in body:
        if line[0] in "xX":
            tokens = line.split()
            net = tokens[-1].split("%", 1)[1] if "%" in tokens[-1] else tokens[-1]
            for node in tokens[2:-1]:
                nets[node] = net
    lines = []
    for name in parasitic:
        lines.extend(_strip_coordinates(line) for line in blocks[name] if line and not line.startswith("*"))
        lines.append("")
    params = " ".join(f"dvt_{device.name}=0" for device in devices)
    lines.append(f".subckt {cell} {' '.join(ports)} {params}")
    lines.extend(body)
    lines.append(".ends")
    return CellNetlist(cell, flavour_of(cell), ports, devices, "\n".join(lines) + "\n", source, parasitic, nets)
