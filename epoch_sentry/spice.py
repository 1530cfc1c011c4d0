# ngspice runs and strict output parsing
import functools
import hashlib
import os
import re
import shutil
import subprocess
from pathlib import Path


class SpiceError(Exception):
    pass


_VALUE_LINE = re.compile(r"^@ (\S+) (\S+) = (\S+)$")
# an aborted transient is retried inside the deck with a finer step, so it is
# judged by the completeness flag of its case, not by its message
_ERROR = re.compile(r"\berror\b|\bfailed\b|\bfatal\b", re.I)


def ngspice_binary():
    path = shutil.which("ngspice")
    if not path:
        raise SpiceError("ngspice is not on PATH")
    return path


def spinit_path():
    return Path(ngspice_binary()).resolve().parent.parent / "share" / "ngspice" / "scripts" / "spinit"


@functools.lru_cache(maxsize=None)
def ngspice_identity():
    """Version line, executable and start-up script: a rebuilt ngspice can print the same version."""
    digest = hashlib.sha256(ngspice_version().encode())
    digest.update(Path(ngspice_binary()).resolve().read_bytes())
    spinit = spinit_path()
    digest.update(spinit.read_bytes() if spinit.is_file() else b"no spinit")
    return digest.hexdigest()


def run_environment(folder):
    # ngspice reads SPICE_* and NGSPICE_* settings that no stamp covers, so runs go without them
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith(("SPICE_", "NGSPICE_"))}
    environment.update(HOME=str(Path(folder).resolve()), LANG="C")
    return environment


@functools.lru_cache(maxsize=None)
def ngspice_version():
    result = subprocess.run([ngspice_binary(), "-v"], capture_output=True, text=True)
    for line in result.stdout.splitlines():
        if "ngspice-" in line:
            return line.strip(" *")
    raise SpiceError("ngspice -v printed no version line")


def spiceinit_text(osdi):
    return f"set num_threads=1\nosdi {osdi}\n"


def parse_output(text, cases, fields):
    """Read '@ CASE FIELD = VALUE' lines; every expected value must be there, once, and numeric."""
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        if _ERROR.search(line):
            raise SpiceError(f"line {number}: ngspice reported '{line.strip()}'")
        if not line.startswith("@"):
            continue
        match = _VALUE_LINE.match(line.strip())
        if not match:
            raise SpiceError(f"line {number}: cannot parse '{line.strip()}'")
        case, field, raw = match.groups()
        try:
            value = float(raw)
        except ValueError:
            raise SpiceError(f"line {number}: '{raw}' is not a number ({case} {field})") from None
        if value != value or value in (float("inf"), float("-inf")):
            raise SpiceError(f"line {number}: {case} {field} is not finite")
        if (case, field) in values:
            raise SpiceError(f"line {number}: {case} {field} printed twice")
        values[(case, field)] = value
    if ("done", "cases") not in values:
        raise SpiceError("the deck did not reach its end")
    if int(values[("done", "cases")]) != len(cases):
        raise SpiceError(f"the deck ran {values[('done', 'cases')]:g} cases, {len(cases)} expected")
    results = {}
    for case in cases:
        row = {}
        for field in fields:
            if (str(case), field) not in values:
                raise SpiceError(f"case {case}: no '{field}' value")
            row[field] = values[(str(case), field)]
        results[case] = row
    extra = {key for key in values if key[0] not in {str(case) for case in cases} | {"done", "cal"}}
    if extra:
        raise SpiceError(f"unexpected values {sorted(extra)[:3]}")
    return results, {field: value for (case, field), value in values.items() if case == "cal"}


def run_ngspice(folder, deck="deck.sp"):
    folder = Path(folder)
    result = subprocess.run(
        [ngspice_binary(), "-b", deck],
        cwd=folder,
        capture_output=True,
        text=True,
        env=run_environment(folder),
    )
    (folder / "stdout.log").write_text(result.stdout)
    (folder / "stderr.log").write_text(result.stderr)
    if result.returncode != 0:
        tail = (result.stderr or result.stdout).strip().splitlines()[-3:]
        raise SpiceError(f"ngspice exited with {result.returncode} in {folder}: {' | '.join(tail)}")
    return result.stdout + "\n" + result.stderr
