"""ngspice runs"""

import os
import re
import resource
import subprocess
from pathlib import Path

import numpy as np

ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|simulation\(s\) aborted|Timestep too small|"
                   r"Unable to open input file|^Too (few|many) parameters for subcircuit|no such vector", re.M)
WORK = {"points": "Transient timepoints", "iterations": "Transient iterations", "rejected": "Rejected timepoints"}


class SimulationError(RuntimeError):
    pass


def signoff_files():
    """The corner's model header and the netlist of the cells under test, as signoff hands them over."""
    found = []
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = os.environ.get(name)
        if not path or not Path(path).is_file():
            raise SimulationError(f"{name} is not set or names no file; run this bench through signoff")
        found.append(Path(path))
    return found


def run_folder():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/bench"))
    folder.mkdir(parents=True, exist_ok=True)
    return folder



def children_seconds():
    """CPU seconds of every finished child process, the ngspice runs included."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def repeat_options(log):
    """Options for a repeat of a deck, from the log of the run that solved its operating point first.

    When both gmin steppings failed and source stepping solved the operating point, a repeat goes
    straight to source stepping, which reaches the same solution.
    """
    notes = re.findall(r"^Note: (Starting dynamic gmin stepping|Starting true gmin stepping|Starting source stepping|"
                       r"Source stepping completed|Transient op finished successfully)", log, re.M)
    if "Transient op finished successfully" in notes:
        return ""
    if notes[-2:] == ["Starting source stepping", "Source stepping completed"] and "Starting true gmin stepping" in notes:
        return "gminsteps=0"
    return ""


def nodeset_lines(levels, prefix):
    """A .nodeset line that starts the nodes of one instance at known levels, or none without levels."""
    if not levels:
        return []
    return [".nodeset " + " ".join(f"v({prefix}.{node})={level:.6f}" for node, level in sorted(levels.items()))]


def run(deck, folder, name, minutes=60):
    """Run one deck in batch mode and return its log. Any ngspice error raises."""
    folder = Path(folder)
    path = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    path.write_text(deck)
    with open(log, "w") as stream:
        try:
            done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                                  timeout=minutes * 60, stdin=subprocess.DEVNULL)
        except subprocess.TimeoutExpired:
            raise SimulationError(f"{path} had not finished after {minutes} minutes") from None
    text = log.read_text(errors="replace")
    if done.returncode != 0 or ERROR.search(text):
        line = next((line for line in text.split("\n") if ERROR.search(line)), f"exit code {done.returncode}")
        raise SimulationError(f"{path}: {line.strip()}")
    return text


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} is missing")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise SimulationError(f"{path} is not a text table") from None

    # Refuse a cut last row, whose final number can still parse as a wrong value
    if text.strip() and not text.endswith("\n"):
        raise SimulationError(f"{path} ends inside a row (truncated)")

    # Read the names
    lines = text.strip().split("\n")
    names = lines[0].split()
    if not names:
        raise SimulationError(f"{path} holds no data")
    if len(set(names)) != len(names):
        raise SimulationError(f"{path}: repeated column names (write it with wr_singlescale set)")
    if len(lines) < 3:
        raise SimulationError(f"{path} holds {len(lines) - 1} data rows, fewer than two")

    # Read the rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names):
            raise SimulationError(f"{path} line {number}: {len(words)} values for {len(names)} names "
                                  f"(a complex vector writes two)")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise SimulationError(f"{path} line {number}: not a number in {line.strip()!r}") from None
        if not all(np.isfinite(row)):
            raise SimulationError(f"{path} line {number}: NaN or infinite value")
        rows.append(row)
    data = np.array(rows)
    return {name: data[:, column] for column, name in enumerate(names)}


def transient_work(log):
    """Time points, Newton iterations and rejected points of a transient, from a log written with rusage all."""
    found = {}
    for key, label in WORK.items():
        values = re.findall(rf"^\s*{label}\s*=\s*(\S+)\s*$", log, re.M)
        if len(values) != 1:
            raise SimulationError(f"the log holds {len(values)} lines of {label!r}, not one (run rusage all after the transient)")
        if not values[0].isdigit():
            raise SimulationError(f"{label} is {values[0]!r}, not a count")
        found[key] = int(values[0])
    if found["points"] < 1 or found["iterations"] < found["points"]:
        raise SimulationError(f"{found['iterations']} iterations for {found['points']} time points")
    return found
