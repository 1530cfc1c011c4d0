# Plain decks and written Liberty for the checks after the build
import os
import re
import subprocess
from pathlib import Path

from epoch_sentry import kit, spice

ROOT = Path(__file__).resolve().parents[2]


def sample_cell(cell, corner):
    """Text of one cell group in the sample's written Liberty."""
    path = ROOT / "build" / "sample" / "lib" / corner / f"epoch_asap7_{kit.flavour_of(cell)}_{corner}.lib"
    assert path.is_file(), f"{path} is missing: characterise the sample first"
    match = re.search(rf"cell \({cell}\) \{{(.*?)\n  \}}", path.read_text(), re.S)
    assert match, f"{cell} is not in {path}"
    return match.group(1)


def model_file(process):
    return Path(os.environ["PDK_ROOT"]) / "asap7" / "models" / "ngspice" / f"7nm_{process.upper()}.pm"


def run(folder, cell, name, body):
    """Run a deck that includes the cell netlist, and return the .meas values it printed."""
    folder = Path(folder)
    (folder / ".spiceinit").write_text(spice.spiceinit_text(kit.osdi_path()))
    (folder / "cell.sp").write_text(kit.read_cell(cell).text)
    (folder / name).write_text(f"* plain check of {cell}\n.include \"cell.sp\"\n{body}.end\n")
    result = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True,
                            env={**os.environ, "HOME": str(folder)})
    values = dict(re.findall(r"^(\w+)\s+=\s+(\S+)", result.stdout, re.M))
    return {key: float(value) for key, value in values.items()}


def measure(values, name, deck):
    assert name in values, f"no {name} in the run of {deck}"
    return values[name]
