# Step check against a coarsened nominal rule
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
PATCH = ROOT / "tests" / "faults" / "coarse_nominal_rule.patch"
SAMPLE = '''cells = ["INVx2_ASAP7_75t_R"]
limits = "tests/cases/step_rule.limits.toml"
lib_dir = "build/sample/lib"
lvf_corners = []
lvf_cells = []

[ring_gate]
cell = "AOI21xp5_ASAP7_75t_SL"
corner = "ss_0p50"

[lvf_between]
point_runs = 0
'''


def narrow_copy(tmp_path, patch=None):
    """The bench with one cell at tt_0p70 on a grid of four slews and three loads."""
    copy = tmp_path / "project"
    for part in ("epoch_sentry", "config", "signoff", "tests"):
        shutil.copytree(ROOT / part, copy / part, ignore=shutil.ignore_patterns("__pycache__"))
    if patch:
        subprocess.run(["patch", "-s", "-p1", "-d", str(copy), "-i", str(patch)], check=True)
    (copy / "config" / "sample.toml").write_text(SAMPLE)
    library = copy / "config" / "library.toml"
    text = re.sub(r"^tt_0p70 = \[.*\]$", "tt_0p70 = [5, 20, 80, 640]", library.read_text(), flags=re.M)
    library.write_text(re.sub(r"^x2 = \[.*\]$", "x2 = [1.44, 5.76, 92.16]", text, flags=re.M))
    return copy


def step_check(copy):
    environment = {**os.environ, "PYTHONPATH": str(copy)}
    result = subprocess.run([sys.executable, "-m", "epoch_sentry", "steps", "--workers", "2"], cwd=copy,
                            env=environment, capture_output=True, text=True, timeout=600)
    print(f"exit {result.returncode}\n{result.stdout[-1500:]}{result.stderr[-800:]}")
    return result


def test_step_check_passes_on_the_project(tmp_path):
    result = step_check(narrow_copy(tmp_path))
    assert result.returncode == 0, result.stderr


def test_step_check_fails_on_a_coarsened_rule(tmp_path):
    assert PATCH.read_text().startswith("Deliberate test bug")
    result = step_check(narrow_copy(tmp_path, PATCH))
    assert result.returncode == 1
    assert "values are off the fine-step run" in result.stderr
