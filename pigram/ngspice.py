"""ngspice runs"""

import os
import queue
import re
import resource
import subprocess
import threading
import time
from pathlib import Path

import numpy as np

ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|simulation\(s\) aborted|Timestep too small|"
                   r"Unable to open input file|^Too (few|many) parameters for subcircuit|no such vector", re.M)
# ngspice goes on past a command that it does not know, so a session stops there itself
UNKNOWN = re.compile(r"no such command available", re.M)
OP_NOTES = re.compile(r"^(?:Note|Warning): (Starting dynamic gmin stepping|Dynamic gmin stepping completed|"
                      r"Dynamic gmin stepping failed|Starting true gmin stepping|True gmin stepping completed|"
                      r"True gmin stepping failed|Starting source stepping|Source stepping completed|"
                      r"source stepping failed|Transient op started|Transient op finished successfully)", re.M)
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
    kept = ("Starting dynamic gmin stepping", "Starting true gmin stepping", "Starting source stepping",
            "Source stepping completed", "Transient op finished successfully")
    notes = [note for note in op_steps(log) if note in kept]
    if "Transient op finished successfully" in notes:
        return ""
    if notes[-2:] == ["Starting source stepping", "Source stepping completed"] and "Starting true gmin stepping" in notes:
        return "gminsteps=0"
    return ""


def instance_nodesets(levels, prefix):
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


def op_steps(text):
    """The operating-point notes of a log, in order, without their prefix."""
    return OP_NOTES.findall(text)


def solved_by_source_stepping(text):
    """True when every operating point in a log was solved by Newton alone or by source stepping, without error."""
    notes = op_steps(text)
    return notes.count("Starting source stepping") == notes.count("Source stepping completed") and \
        not any("gmin" in note for note in notes) and "Transient op started" not in notes and not ERROR.search(text)


class Session:
    """One ngspice process in pipe mode that loads a deck once and runs the commands sent to it in turn.

    Runs that depend on earlier results share the parse of the deck and its mismatch draw. Everything
    ngspice prints goes to NAME.log, and any ngspice error raises as it would in a batch run.
    """

    def __init__(self, deck, folder, name, minutes=60):
        self.folder = Path(folder)
        self.path = self.folder / f"{name}.sp"
        self.path.write_text(deck)
        self.log = open(self.folder / f"{name}.log", "w")
        self.deadline = time.monotonic() + minutes * 60
        self.minutes = minutes
        self.count = 0
        self.ended = False
        self.lines = queue.Queue()
        self.process = subprocess.Popen(["ngspice", "-p", self.path.name], cwd=self.folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                        errors="replace")
        threading.Thread(target=self._pump, daemon=True).start()
        self.send([])

    def _pump(self):
        for line in self.process.stdout:
            self.lines.put(line)
        self.lines.put(None)

    def send(self, commands, check=True):
        """Run the commands and return what ngspice printed for them.

        With check cleared, an ngspice error is left to the caller, who may run the commands again
        another way, and only a command that ngspice does not know raises.
        """
        self.count += 1
        mark = f"session_mark_{self.count}"
        try:
            self.process.stdin.write("\n".join(list(commands) + [f"echo {mark}"]) + "\n")
            self.process.stdin.flush()
        except (BrokenPipeError, OSError):
            self.close()
            raise SimulationError(f"{self.path}: ngspice stopped before the commands were sent") from None

        # Read up to the mark
        text = []
        while True:
            try:
                line = self.lines.get(timeout=max(self.deadline - time.monotonic(), 0.01))
            except queue.Empty:
                self.process.kill()
                self.close()
                raise SimulationError(f"{self.path} had not finished after {self.minutes} minutes") from None
            if line is None:
                self.ended = True
                self.close()
                raise SimulationError(f"{self.path}: ngspice stopped (exit code {self.process.returncode})")
            self.log.write(line)
            if line.strip() == mark:
                break
            text.append(line)
        self.log.flush()
        text = "".join(text)
        if UNKNOWN.search(text) or (check and ERROR.search(text)):
            line = next(line for line in text.split("\n") if ERROR.search(line) or UNKNOWN.search(line))
            self.close()
            raise SimulationError(f"{self.path}: {line.strip()}")
        return text

    def close(self):
        """Quit ngspice and wait for it, so that its CPU time counts among the finished children."""
        if self.log.closed:
            return self.process.returncode
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
                self.process.stdin.close()
            except (BrokenPipeError, OSError):
                pass
            try:
                self.process.wait(timeout=60)
            except subprocess.TimeoutExpired:
                self.process.kill()
                self.process.wait()

        # Keep the last lines in the log
        while not self.ended:
            try:
                line = self.lines.get(timeout=5)
            except queue.Empty:
                break
            if line is None:
                self.ended = True
                break
            self.log.write(line)
        self.log.close()
        return self.process.returncode

    def __enter__(self):
        return self

    def __exit__(self, kind, value, trace):
        code = self.close()
        if kind is None and code != 0:
            raise SimulationError(f"{self.path}: exit code {code}")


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


def initial_solution(log):
    """Node voltages of the initial transient solution that ngspice prints in batch mode, by node name."""
    lines = log.split("\n")
    starts = [number for number, line in enumerate(lines) if line.strip() == "Initial Transient Solution"]
    if len(starts) != 1:
        raise SimulationError(f"the log holds {len(starts)} initial transient solutions, not one")

    # Skip the title, the column names and their rules
    number = starts[0] + 1
    rules = 0
    while number < len(lines) and rules < 2:
        rules += lines[number].startswith("----")
        number += 1
    if rules < 2:
        raise SimulationError("the initial transient solution has no table")

    # Read node voltages up to the blank line, leaving out branch currents
    solution = {}
    for index, line in enumerate(lines[number:], start=number):
        words = line.split()
        if not words and index < len(lines) - 1:
            break
        if not words:
            continue
        if len(words) != 2:
            raise SimulationError(f"unreadable line in the initial transient solution: {line.strip()!r}")
        try:
            value = float(words[1])
        except ValueError:
            raise SimulationError(f"not a voltage in the initial transient solution: {line.strip()!r}") from None
        if not np.isfinite(value):
            raise SimulationError(f"NaN or infinite value in the initial transient solution: {line.strip()!r}")
        if not words[0].endswith("#branch"):
            solution[words[0].lower()] = value
    else:
        raise SimulationError("the initial transient solution ends without its closing blank line")
    if not solution:
        raise SimulationError("the initial transient solution holds no node voltage")
    return solution


def nodeset_lines(solution, deck, per_line=8, card=".nodeset"):
    """.nodeset lines that start a deck's operating point at an earlier solution of the same circuit, or
    with card ".ic" lines that fix those nodes there.

    Nodes that the deck sets with its own .ic or .nodeset keep those values.
    """
    own = {name.lower() for line in deck.split("\n") if re.match(r"\s*\.(ic|nodeset)\b", line, re.I)
           for name in re.findall(r"v\(([^)]+)\)", line, re.I)}
    names = [name for name in solution if name not in own]
    return [f"{card} " + " ".join(f"v({name})={solution[name]:.6g}" for name in names[index:index + per_line])
            for index in range(0, len(names), per_line)]
