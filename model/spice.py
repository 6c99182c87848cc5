import re
import subprocess
from pathlib import Path

from model import ModelError

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")

# lines that ngspice prints when a run is void, whatever its exit code
FATAL = ("error", "no such vector", "singular matrix", "timestep too small", "aborted",
         "run simulation(s) aborted", "could not find")


def run(folder, name, deck, minutes=20, nice=0):
    """runs one deck in batch mode in folder and returns its log; nice lowers its priority, so that
    a run that signoff's count of cores does not see gives way to those that it does"""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    command = ["ngspice", "-b", path.name]
    if nice:
        command = ["nice", "-n", str(nice)] + command
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True,
                                text=True, timeout=60 * minutes)
    except FileNotFoundError:
        raise ModelError("ngspice is not on PATH")
    except subprocess.TimeoutExpired:
        raise ModelError(f"{path}: no result after {minutes} min")

    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise ModelError(f"{path}: ngspice exited with {result.returncode}, see {name}.log")
    fatal = fatal_line(log)
    if fatal:
        raise ModelError(f"{path}: {fatal}")
    return log


def fatal_line(log):
    """the first line of an ngspice log that voids the run, or None; the echo of the deck's title
    on the line 'Circuit: ...' is the deck's own words, whatever they say"""
    for line in log.splitlines():
        lower = line.lower()
        if lower.lstrip().startswith("circuit:"):
            continue
        if any(word in lower for word in FATAL) and "warning" not in lower:
            return line.strip()
    return None


def printed(log, names):
    """values that a deck printed as name = number"""
    values = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise ModelError(f"{match.group(1)} printed as {match.group(2)}")
    missing = [name for name in names if name not in values]
    if missing:
        raise ModelError(f"not printed: {', '.join(missing)}")
    return values
