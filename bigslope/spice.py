"""ngspice runs for the benches, on the corner that signoff hands over."""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

ERROR = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|"
                   r"no such command|unable to open input file|undefined parameter|"
                   r"too (few|many) parameters for subcircuit|could not find a valid modelname|"
                   r"unknown subckt|unknown model", re.I | re.M)
FAILED_MEASURE = re.compile(r"^\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)", re.I | re.M)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|nan)(?=\s|$)", re.M)


class SimulationError(RuntimeError):
    """ngspice failed, or a result that a figure needs is missing."""


class Corner:
    """The corner that signoff names in the environment."""

    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        missing = [key for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER") if not environ.get(key)]
        if missing:
            raise SimulationError(f"not started by signoff: {', '.join(missing)} unset")
        self.header = Path(environ["SIGNOFF_HEADER"])
        self.netlist = Path(environ["SIGNOFF_NETLIST"])
        self.folder = Path(environ["SIGNOFF_DIR"])
        self.name = environ["SIGNOFF_CORNER"]
        self.process = environ.get("SIGNOFF_PROCESS", "tt")
        self.vdd = float(environ.get("SIGNOFF_VDD", "1.2"))
        self.vddq = float(environ.get("SIGNOFF_VDDQ", "0.4"))
        self.temp = float(environ.get("SIGNOFF_TEMP", "25"))
        self.seed = environ.get("SIGNOFF_SEED", "")
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError(f"missing file {path}")


def deck(title, corner, parents, body):
    """A whole deck: header and listed cells first, then the parent blocks, then the bench."""
    lines = [f"* {title}", f'.include "{corner.header}"', f'.include "{corner.netlist}"']
    for parent in parents:
        path = ROOT / parent
        if not path.is_file():
            raise SimulationError(f"missing parent block {path}")
        lines.append(f'.include "{path}"')
    lines += [body.strip(), ".end", ""]
    return "\n".join(lines)


def run(name, text, folder, niceness=0):
    """Run one deck in its own folder and return the log; any ngspice error raises. A bench that is not on the
    longest path of a sign-off run may lower its ngspice's priority (niceness 1 to 19), so that the lane, the
    longest bench, keeps its threads; the result is the same."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(text)
    if isinstance(niceness, bool) or not isinstance(niceness, int) or not 0 <= niceness <= 19:
        raise SimulationError(f"niceness must be 0 to 19, got {niceness!r}")
    command = ["ngspice", "-b", path.name]
    if niceness:
        command = ["nice", "-n", str(niceness)] + command
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    found = [line.strip() for line in log.split("\n") if ERROR.search(line)]
    if done.returncode != 0 or found:
        reason = found[0] if found else f"exit code {done.returncode}"
        raise SimulationError(f"ngspice {name} failed: {reason} (see {folder / (name + '.log')})")
    return log


def measures(log, allowed_to_fail=()):
    """The 'name = number' lines of a log; a failed measure raises unless it is allowed to fail."""
    failed = {(match[1] or match[2]).lower() for match in FAILED_MEASURE.finditer(log)}
    bad = failed - {name.lower() for name in allowed_to_fail}
    if bad:
        raise SimulationError(f"measure found nothing: {', '.join(sorted(bad))}")
    return {match[1].lower(): float(match[2]) for match in VALUE.finditer(log) if match[1].lower() not in failed}


def read_wrdata(path, count):
    """Time and each vector's values from a wrdata file, with one shared time column or one for each vector."""
    import numpy as np

    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"missing waveform file {path}")
    with open(path) as handle:
        first = handle.readline().split()
    try:
        [float(word) for word in first]
        skip = 0
    except ValueError:
        skip = 1
    try:
        table = np.loadtxt(path, ndmin=2, skiprows=skip)
    except ValueError as error:
        raise SimulationError(f"{path}: unreadable ({error})") from None
    if table.shape[0] < 2:
        raise SimulationError(f"{path}: no data rows")
    if table.shape[1] == count + 1:
        return table[:, 0], [table[:, index + 1] for index in range(count)]
    if table.shape[1] == 2 * count:
        return table[:, 0], [table[:, 2 * index + 1] for index in range(count)]
    raise SimulationError(f"{path}: {table.shape[1]} columns for {count} vectors")


def report(name, work, errors=(SimulationError, ValueError, KeyError)):
    """Print a bench's figures as 'name = value' lines, or one line on its failure. Returns the exit code."""
    try:
        figures = work()
    except errors as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for key, value in figures.items():
        print(f"{key} = {value:.4g}")
    return 0


def cpu_seconds():
    """User and system time of this process and of every run it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
