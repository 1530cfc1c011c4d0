# Fixtures of the unit tests
import re
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]


@pytest.fixture
def project(tmp_path):
    """A copy of the bench with a grid of two slews and two loads, so that a real run takes a second."""
    copy = tmp_path / "project"
    for part in ("epoch_sentry", "config", "signoff"):
        shutil.copytree(ROOT / part, copy / part)
    library = copy / "config" / "library.toml"
    text = library.read_text()
    text = re.sub(r"^tt_0p70 = \[.*\]$", "tt_0p70 = [20, 80]", text, flags=re.M)
    text = re.sub(r"^x2 = \[.*\]$", "x2 = [5.76, 11.52]", text, flags=re.M)
    library.write_text(text)
    return copy
