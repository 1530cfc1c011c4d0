# Pending-list rules
import fnmatch
import re
import tomllib
from pathlib import Path

from .config import ROOT


class PendingError(Exception):
    pass


_PART = re.compile(r"^[a-z][a-z0-9_]*$")


def read_rows(path, known_checks=None):
    """Rows of a pending list; with known_checks, a row's check must be one of them or the row a bench: part."""
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"{path} does not exist")
    try:
        text = path.read_text(encoding="utf-8")
    except UnicodeDecodeError as error:
        raise PendingError(f"{path} is not UTF-8 text (byte {error.start})") from None
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue
        parts = stripped.split(None, 1)
        if len(parts) < 2 or not parts[1].strip():
            raise PendingError(f"{path}:{number}: row '{stripped}' has no reason")
        key = parts[0]
        if key.count(":") < 1 or any(not piece for piece in key.split(":")[:2]):
            raise PendingError(f"{path}:{number}: '{key}' is not NAME:CHECK or NAME:CHECK:ITEM")
        name, check = key.split(":")[:2]
        if known_checks is not None:
            if name == "bench":
                if not _PART.match(check):
                    raise PendingError(f"{path}:{number}: '{check}' is not a bench part name")
            elif check not in known_checks:
                raise PendingError(f"{path}:{number}: '{check}' is not a check of signoff "
                                   f"({', '.join(known_checks)})")
        rows.append((number, key, parts[1].strip()))
    return rows


def read_gates(path=ROOT / "config" / "gates.toml"):
    """signoff's accuracy checks, every check that signoff knows for models, and the built gates."""
    try:
        data = tomllib.loads(Path(path).read_text())
        checks = list(data["signoff_checks"])
        known = list(data["signoff_known_checks"])
        built = [gate["key"] for gate in data["gates"].values() if gate["built"]]
    except (OSError, KeyError, TypeError, tomllib.TOMLDecodeError) as error:
        raise PendingError(f"{path}: cannot read the gate list ({error})") from None
    return checks, known, built


def forbidden(rows, signoff_checks, built_gates):
    """Rows that must never stand: signoff's accuracy checks and every built accuracy gate."""
    bad = []
    for number, key, reason in rows:
        check = key.split(":")[1]
        if check in signoff_checks:
            bad.append((number, key, f"signoff's {check} check is an accuracy gate"))
            continue
        for gate in built_gates:
            if fnmatch.fnmatchcase(gate, key) or key.startswith(gate + ":"):
                bad.append((number, key, f"{gate} is a built accuracy gate"))
                break
    return bad


def main(path):
    checks, known, built = read_gates()
    rows = read_rows(path, known)
    print(f"signoff/pending: {len(rows)} rows")
    for _, key, reason in rows:
        print(f"  {key:58s} {reason}")
    bad = forbidden(rows, checks, built)
    for number, key, why in bad:
        print(f"pending row {number} ({key}) must not stand: {why}")
    if bad:
        raise PendingError(f"{len(bad)} pending rows stand where an accuracy gate must fail instead")
    return 0
