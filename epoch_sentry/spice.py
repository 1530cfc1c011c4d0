# ngspice runs and strict output parsing
import functools
import hashlib
import os
import re
import shutil
import signal
import subprocess
import threading
import tomllib
from pathlib import Path


class SpiceError(Exception):
    pass


# an aborted transient is retried inside the deck with a finer step, so it is
# judged by the completeness flag of its case, not by its message
_ERROR = re.compile(r"\berror\b|\bfailed\b|\bfatal\b", re.I)


def ngspice_binary():
    path = shutil.which("ngspice")
    if not path:
        raise SpiceError("ngspice is not on PATH")
    return path


def launcher():
    """setpriv gives ngspice a parent-death signal, so it ends with the thread that waits for it, even when the
    run itself is killed, and never writes on in a run folder that the next run takes over."""
    path = shutil.which("setpriv")
    if not path:
        raise SpiceError("setpriv (util-linux) is not on PATH, so ngspice could outlive a killed run")
    return [path, "--pdeathsig", "KILL", "--"]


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
    try:
        result = subprocess.run([ngspice_binary(), "-v"], capture_output=True, text=True, timeout=60)
    except subprocess.TimeoutExpired:
        raise SpiceError("ngspice -v did not return within 60 s") from None
    for line in result.stdout.splitlines():
        if "ngspice-" in line:
            return line.strip(" *")
    raise SpiceError("ngspice -v printed no version line")


def spiceinit_text(osdi):
    # ngspice 45 keeps double quotes as part of the osdi file name, so the path goes in single quotes
    path = str(Path(osdi).resolve())
    if "'" in path:
        raise SpiceError(f"the OSDI path {path} holds a single quote, which .spiceinit cannot carry")
    return f"set num_threads=1\nosdi '{path}'\n"


# messages of a good run
MESSAGES = Path(__file__).resolve().parent.parent / "config" / "ngspice.toml"
_IGNORED = re.compile(r"^unrecognized parameter \((\w+)\) - ignored$")
_MODEL_ISSUE = re.compile(r"^Warning: Model issue on line (\d+) :$")
_MODEL_ECHO = re.compile(r"^\.model (\S+) ", re.I)


class MessageError(SpiceError):
    pass


@functools.lru_cache(maxsize=None)
def known_messages(path=MESSAGES):
    """Parameters that ngspice may ignore, and the other stderr lines of a good run."""
    try:
        data = tomllib.loads(Path(path).read_text())
        ignored = {name.lower(): str(reason) for name, reason in data["ignored_parameters"].items()}
        patterns = [(re.compile(entry["pattern"]), str(entry["reason"])) for entry in data["message"]]
    except (OSError, KeyError, TypeError, re.error, tomllib.TOMLDecodeError) as error:
        raise SpiceError(f"{path}: cannot read the known ngspice messages ({error})") from None
    return ignored, patterns


def check_messages(stderr, model=None, known=None):
    """Every stderr line of a run must be a known message.

    ngspice ignores a model parameter that the OSDI device does not define with
    only a warning, so a misspelled name such as uo for u0 would pass silently.
    """
    ignored, patterns = known or known_messages()
    card, line_no = None, None
    for raw in stderr.splitlines():
        line = raw.strip()
        if not line:
            continue
        issue = _MODEL_ISSUE.match(line)
        if issue:
            card, line_no = None, int(issue.group(1))
            continue
        echo = _MODEL_ECHO.match(line)
        if echo and line_no is not None and card is None:
            card = echo.group(1)
            continue
        parameter = _IGNORED.match(line)
        if parameter:
            name = parameter.group(1).lower()
            if name not in ignored:
                where = f"{model}, " if model else ""
                raise MessageError(f"{where}card {card or 'unknown'} (line {line_no}): ngspice ignored the "
                                   f"parameter {parameter.group(1)}, which the OSDI device does not define")
            continue
        if not any(pattern.search(line) for pattern, _ in patterns):
            raise MessageError(f"ngspice wrote an unknown message: '{line}'")


_BLOCK = re.compile(r"^@ (case|end) (\w+)$")
_DONE = re.compile(r"^@ done cases (\d+)$")
# print names a vector of another plot by its plot (tran1.d1)
_PRINTED = re.compile(r"^(?:\w+\.)?(\w+) = (\S+)$")


def _number(raw, where):
    try:
        value = float(raw)
    except ValueError:
        raise SpiceError(f"{where}: '{raw}' is not a number") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise SpiceError(f"{where}: {raw} is not finite")
    return value


def parse_output(text, cases, fields, calibration_fields=None):
    """Read the printed blocks of a deck: '@ case N', 'NAME = VALUE' lines, '@ end N'.

    Every case, and the calibration when calibration_fields is given, must print
    each of its fields exactly once as a finite number.
    """
    blocks = {}
    current = None
    done = None
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if _ERROR.search(stripped):
            raise SpiceError(f"line {number}: ngspice reported '{stripped}'")
        if current is not None:
            block = _BLOCK.match(stripped)
            if block:
                if block.groups() != ("end", current):
                    raise SpiceError(f"line {number}: '{stripped}' inside the block of case {current}")
                current = None
                continue
            printed = _PRINTED.match(stripped)
            if not printed:
                raise SpiceError(f"line {number}: cannot parse '{stripped}' (case {current})")
            name, raw = printed.groups()
            if name in blocks[current]:
                raise SpiceError(f"line {number}: case {current} {name} printed twice")
            blocks[current][name] = _number(raw, f"line {number}, case {current} {name}")
            continue
        if not stripped.startswith("@"):
            continue
        block = _BLOCK.match(stripped)
        finished = _DONE.match(stripped)
        if block and block.group(1) == "case":
            current = block.group(2)
            if current in blocks:
                raise SpiceError(f"line {number}: case {current} printed twice")
            blocks[current] = {}
        elif finished:
            done = int(finished.group(1))
        else:
            raise SpiceError(f"line {number}: cannot parse '{stripped}'")
    if current is not None:
        raise SpiceError(f"the block of case {current} has no end")
    if done is None:
        raise SpiceError("the deck did not reach its end")
    if done != len(cases):
        raise SpiceError(f"the deck ran {done} cases, {len(cases)} expected")

    expected = {str(case): fields for case in cases}
    if calibration_fields is not None:
        expected["cal"] = calibration_fields
    unexpected = sorted(set(blocks) - set(expected))
    if unexpected:
        raise SpiceError(f"unexpected cases {unexpected[:3]}")
    for name, wanted in expected.items():
        if name not in blocks:
            raise SpiceError(f"case {name}: no values")
        missing = [field for field in wanted if field not in blocks[name]]
        if missing:
            raise SpiceError(f"case {name}: no '{missing[0]}' value")
        extra = sorted(set(blocks[name]) - set(wanted))
        if extra:
            raise SpiceError(f"case {name}: unexpected values {extra[:3]}")
    results = {case: blocks[str(case)] for case in cases}
    return results, blocks.get("cal")


class Running:
    """ngspice processes of a run, so that an interrupt or a watchdog can end them by their ids."""

    def __init__(self):
        self._lock = threading.Lock()
        self._live = set()
        self._ended = set()
        self.stopping = False

    def start(self, pid):
        with self._lock:
            self._live.add(pid)
            stop = self.stopping
        if stop:
            self.end(pid)

    def finish(self, pid):
        with self._lock:
            self._live.discard(pid)
            self._ended.discard(pid)

    def end(self, pid):
        # only a process that has not been reaped yet is signalled, so a reused id is never hit
        with self._lock:
            if pid not in self._live:
                return False
            try:
                os.kill(pid, signal.SIGKILL)
            except ProcessLookupError:
                # its waiting thread reaped it a moment before taking it off the live set
                return False
            self._ended.add(pid)
            return True

    def end_all(self):
        """End every running process; the ids ended here and not by an earlier call."""
        with self._lock:
            self.stopping = True
            live = [pid for pid in self._live if pid not in self._ended]
        return [pid for pid in live if self.end(pid)]


class WatchdogError(SpiceError):
    pass


class Interrupted(SpiceError):
    pass


def run_ngspice(folder, deck="deck.sp", limit_s=None, running=None):
    """Run ngspice in batch mode; return its output and CPU seconds.

    A run past limit_s is ended and fails. Output goes to files in the folder,
    and the process is reaped with wait4, which also gives its own CPU time.
    """
    folder = Path(folder)
    running = running or Running()
    with open(folder / "stdout.log", "w") as out, open(folder / "stderr.log", "w") as err:
        process = subprocess.Popen(launcher() + [ngspice_binary(), "-b", deck], cwd=folder, stdout=out,
                                   stderr=err, env=run_environment(folder))
    running.start(process.pid)
    fired = threading.Event()

    def expire():
        fired.set()
        running.end(process.pid)

    timer = threading.Timer(limit_s, expire) if limit_s else None
    try:
        if timer:
            timer.start()
        _, status, usage = os.wait4(process.pid, 0)
    finally:
        running.finish(process.pid)
        if timer:
            timer.cancel()
    process.returncode = os.waitstatus_to_exitcode(status)
    if fired.is_set():
        raise WatchdogError(f"ngspice ran past its watchdog limit of {limit_s:.0f} s and was ended")
    if running.stopping:
        raise Interrupted("ngspice was ended by an interrupt")
    stdout = (folder / "stdout.log").read_text(errors="replace")
    stderr = (folder / "stderr.log").read_text(errors="replace")
    if process.returncode != 0:
        tail = (stderr or stdout).strip().splitlines()[-3:]
        raise SpiceError(f"ngspice exited with {process.returncode} in {folder}: {' | '.join(tail)}")
    return stdout + "\n" + stderr, usage.ru_utime + usage.ru_stime
