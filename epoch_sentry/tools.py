# External tools
import os
import re
import signal
import subprocess
from pathlib import Path

from . import files


class ToolError(Exception):
    pass


def run(command, folder, name, timeout, environment=None):
    """Run a tool in folder and keep its output in NAME.log. A missing tool, a time-out or a non-zero exit fails."""
    folder = Path(folder)
    try:
        process = subprocess.Popen(command, cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                   start_new_session=True)
    except FileNotFoundError:
        raise ToolError(f"{command[0]} is not on PATH") from None
    try:
        output, _ = process.communicate(timeout=timeout)
    except subprocess.TimeoutExpired:
        # Kill the whole group, because killing yosys alone leaves its ABC child running
        os.killpg(process.pid, signal.SIGKILL)
        process.communicate()
        raise ToolError(f"{command[0]} {name} in {folder} did not end within {timeout} s") from None
    log = files.write_text(folder / f"{name}.log", output)
    if process.returncode != 0:
        how = f"was killed by signal {-process.returncode}" if process.returncode < 0 else \
            f"exited {process.returncode}"
        errors = [line.strip() for line in output.splitlines() if re.match(r"\s*(ERROR|Error)\b", line)]
        raise ToolError(f"{command[0]} {name} {how}" + (f" ({errors[0]})" if errors else "") + f", see {log}")
    return output


def tcl_settings(settings, script):
    lines = [f"set {name} {{{value}}}" for name, value in settings.items()]
    return "\n".join(lines + [f"source {{{script}}}", ""])
