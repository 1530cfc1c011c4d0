# Configuration and corners
import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import kit

ROOT = Path(__file__).resolve().parent.parent


class ConfigError(Exception):
    pass


# settings of every step rule, and of a rule whose steps ngspice's error control chooses
RULE_SETTINGS = ("method", "points", "retries", "retry_divisor")
ERROR_CONTROL_SETTINGS = ["expected_points", "check_points"]
ERROR_CONTROL_OPTIONS = ("chgtol", "trtol", "reltol")


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    lib: str
    unlike_kit: str = ""

    @property
    def model(self):
        return kit.model_path(self.process)


def _read(path):
    path = Path(path)
    if not path.is_file():
        raise ConfigError(f"{path} does not exist")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(f"{path}: {error}") from None


def read_corners(limits_path):
    data = _read(limits_path)
    # the corners are simulated with the one kit the bench reads, so a limits file for another fails here
    named = data.get("kit")
    if named != kit.KIT_NAME:
        raise ConfigError(f"{limits_path}: kit = {named!r}, but the bench runs only {kit.KIT_NAME!r}")
    corners = []
    for entry in data.get("corner", []):
        try:
            corners.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                                  entry["lib"][0], entry.get("unlike_kit", "")))
        except (KeyError, IndexError, TypeError, ValueError) as error:
            raise ConfigError(f"{limits_path}: corner entry {entry} lacks {error}") from None
    if not corners:
        raise ConfigError(f"{limits_path}: no [[corner]]")
    names = [corner.name for corner in corners]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise ConfigError(f"{limits_path}: corners {twice} are listed more than once")
    return corners


class Library:
    def __init__(self, path=ROOT / "config" / "library.toml"):
        self.path = Path(path)
        data = _read(self.path)
        try:
            self.kinds = data["cells"]
            self.built = data["built"]
            self.flavours = data["flavours"]
            self.corners_file = ROOT / data["corners"]
            self.grid = data["grid"]
            self.sigma_vt_mv = data["sigma_vt_mv"]
            self.transient = data["transient"]
            self.rules = {name: {**rule, "name": name} for name, rule in data["rules"].items()}
            self.step_check = data["step_check"]
            self.step_study = data["step_study"]
            self.monte_carlo = data["monte_carlo"]
            self.ring = data["ring"]
            self.grid_study = data["grid_study"]
            self.state_choice = data["state_choice"]
            self.drift = data["drift"]
            self.lvf_between = data["lvf_between"]
        except KeyError as error:
            raise ConfigError(f"{self.path}: missing {error}") from None
        for name in self.built:
            if name not in self.kinds:
                raise ConfigError(f"{self.path}: built kind {name} has no [cells.{name}]")

    def rule(self, name):
        try:
            rule = self.rules[name]
        except KeyError:
            raise ConfigError(f"{self.path}: no step rule [rules.{name}]") from None
        needed = list(RULE_SETTINGS)
        if "error_control" in rule:
            needed += ERROR_CONTROL_SETTINGS
            missing = [key for key in ERROR_CONTROL_OPTIONS if key not in rule["error_control"]]
            if missing:
                raise ConfigError(f"{self.path}: [rules.{name}] error_control lacks {missing[0]}")
        missing = [key for key in needed if key not in rule]
        if missing:
            raise ConfigError(f"{self.path}: [rules.{name}] lacks {missing[0]}")
        return rule

    def kind_of(self, cell):
        base = cell.rsplit("_ASAP7_75t_", 1)[0]
        if base not in self.kinds:
            raise ConfigError(f"cell {cell} is not a phase 1 cell kind")
        return base

    def is_built(self, cell):
        return self.kind_of(cell) in self.built

    def cell_names(self, kinds=None):
        return [f"{kind}_ASAP7_75t_{flavour}" for kind in (kinds or self.kinds) for flavour in self.flavours]

    def slews_ps(self, corner):
        try:
            return list(self.grid["slew_ps"][corner.name])
        except KeyError:
            raise ConfigError(f"{self.path}: no slew index for corner {corner.name}") from None

    def loads_ff(self, cell):
        drive = self.kinds[self.kind_of(cell)]["drive"]
        return list(self.grid["load_ff"][drive])

    def sigma_vt(self, flavour, polarity, nfin):
        # one-fin threshold sigma in volts, scaled by 1/sqrt(nfin)
        try:
            one_fin = self.sigma_vt_mv[flavour][polarity]
        except KeyError:
            raise ConfigError(f"no threshold sigma for flavour {flavour}, polarity {polarity}") from None
        return one_fin * 1e-3 / math.sqrt(nfin)


class Sample:
    def __init__(self, path=ROOT / "config" / "sample.toml"):
        data = _read(path)
        try:
            self.cells = data["cells"]
            self.limits = ROOT / data["limits"]
            self.lib_dir = data["lib_dir"]
            self.lvf_cells = data["lvf_cells"]
            self.lvf_corners = data["lvf_corners"]
            self.ring_gate = data["ring_gate"]
            self.lvf_between = data["lvf_between"]
        except KeyError as error:
            raise ConfigError(f"{path}: missing {error}") from None
