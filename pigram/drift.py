"""Band drift over temperature"""

import argparse
import json
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from . import bands, crossings, model

ROOT = Path(__file__).resolve().parents[1]
FOLDER = Path("build/drift")
CASES = ROOT / "tests" / "cases" / "drift_tuning.json"

# Both ends of the temperature range for each process, at the supply and passives of its sign-off corner
ENDS = {
    "tt": ("tt_cold", "tt_hot"),
    "ss": ("ss_cold", "ss_hot"),
    "ff": ("ff_cold", "ff_hot"),
}
CORNERS = [
    {"name": "tt_cold", "process": "tt", "vdd": 1.8, "temp": -40},
    {"name": "tt_hot", "process": "tt", "vdd": 1.8, "temp": 125},
    {"name": "ff_hot", "process": "ff", "vdd": 1.89, "temp": 125, "res": "low", "cap": "low"},
]

# Band search at vmid, and the window that a stored band must reach its rate in
WINDOW = bands.VCTRLS
TARGET_COUNT = bands.COUNT_TARGET
FAST_LIMIT = bands.COUNT_TARGET + bands.FAST_COUNT_MARGIN
SLOW_LIMIT = bands.COUNT_TARGET - bands.SLOW_COUNT_MARGIN
RATES = {800: 800e6, 600: 600e6}

BENCH_FAILED = re.compile(r"the command of bench \w+ exited with \d+")


class DriftError(RuntimeError):
    pass


def read_table(path):
    """Grid and four-stage table of one tuning run, checked for shape and sign."""
    path = Path(path)
    if not path.is_file():
        raise DriftError(f"{path} is missing; run the tuning bench first")
    try:
        saved = json.loads(path.read_text())
        grid = np.asarray(saved["grid"], float)
        four = np.asarray(saved["four"], float)
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise DriftError(f"{path} is not a tuning table: {error}") from None
    if grid.ndim != 1 or grid.size < 2 or np.any(np.diff(grid) <= 0):
        raise DriftError(f"{path}: the grid must rise")
    if four.shape != (16, grid.size) or not np.all(np.isfinite(four)) or np.any(four <= 0):
        raise DriftError(f"{path}: the table must be 16 rows of {grid.size} positive frequencies")
    if not grid[0] <= WINDOW[0] < WINDOW[1] <= grid[-1]:
        raise DriftError(f"{path}: the grid does not cover the window")
    return {"grid": grid, "four": four}


def measured_loop(corner):
    """The model bench's loop at one end with the tuning bench's four-stage table there."""
    table = read_table(saved_path("tuning", corner, "tuning.json"))
    try:
        measured = model.Parameters.from_json(saved_path("model", corner, "parameters.json"))
        source = (f"model bench at {corner} with the tuning bench's four-stage table there, extracted ring core "
                  "and schematic blocks")
        return measured.with_tuning(table["grid"], table["four"].tolist(), source)
    except model.ModelError as error:
        raise DriftError(f"{corner}: {error}") from None


def searched_code(loop, rate):
    """Code that the search keeps with exact counts at the loop's vmid: the nearest to the target, the lower on a tie."""
    counts = [TARGET_COUNT * loop.frequency("four", code, loop.vmid) / RATES[rate] for code in range(16)]
    code = min(range(16), key=lambda code: (abs(counts[code] - TARGET_COUNT), code))
    fail = (code == 0 and counts[code] > FAST_LIMIT) or (code == 15 and counts[code] < SLOW_LIMIT)
    return code, counts[code], bool(fail)


def reach(loop, code, rate):
    """Window ends of one code in Hz, and how far inside them the rate lies as a share of the rate, in percent."""
    low, high = (loop.frequency("four", code, end) for end in WINDOW)
    target = RATES[rate]
    return low, high, min(target - low, high - target) / target * 100


def cases(loops):
    """Each code searched at one end of the temperature range and held at the other, for both rates."""
    rows = []
    for process, (cold, hot) in ENDS.items():
        for rate in RATES:
            for searched_at, held_at in ((cold, hot), (hot, cold)):
                code, count, fail = searched_code(loops[searched_at], rate)
                low, high, margin = reach(loops[held_at], code, rate)
                again, _, _ = searched_code(loops[held_at], rate)
                rows.append({"process": process, "rate": rate, "searched_at": searched_at, "code": code,
                             "count": count, "cal_fail": fail, "held_at": held_at, "low_hz": low,
                             "high_hz": high, "margin_pct": margin, "code_there": again})
    return rows


def rst_table(rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    lines += ["   * - " + "\n     - ".join(("Rate", "Searched at", "Code", "Held at", "0.5 V", "1.2 V", "Margin",
                                           "Search there"))]
    for row in rows:
        cells = (f"{row['rate']} MHz", row["searched_at"], str(row["code"]), row["held_at"],
                 f"{row['low_hz'] / 1e6:.1f} MHz", f"{row['high_hz'] / 1e6:.1f} MHz", f"{row['margin_pct']:+.1f}%",
                 str(row["code_there"]))
        lines += ["   * - " + "\n     - ".join(cells)]
    return "\n".join(lines) + "\n"


def run_folder(bench, corner):
    return FOLDER / "runs" / bench / corner


def log_path(bench, corner):
    return FOLDER / "logs" / f"{bench}_{corner}.log"


def start(config, bench, corner):
    out = run_folder(bench, corner)
    shutil.rmtree(out, ignore_errors=True)
    log = log_path(bench, corner)
    log.parent.mkdir(parents=True, exist_ok=True)
    command = ["signoff", "sim", str(config), bench, "--corner", corner, "--out", str(out)]
    print(f"drift: {bench} bench at {corner}", flush=True)
    with open(log, "w") as handle:
        return subprocess.Popen(command, stdout=handle, stderr=subprocess.STDOUT)


def saved_path(bench, corner, name):
    found = sorted((run_folder(bench, corner) / "spec" / bench).glob(f"*/{name}"))
    if len(found) != 1:
        raise DriftError(f"expected one {name} under {run_folder(bench, corner)}, found {len(found)}")
    return found[0]


def write_cases(loops):
    """Store the loop of every end for the logic bench."""
    saved = {"generator": "written by make drift (python3 -m pigram.drift) from the tuning and model benches",
             "corners": {corner: loop.to_dict() for corner, loop in loops.items()}}
    CASES.write_text(json.dumps(saved, indent=1) + "\n")
    print(f"drift: wrote {CASES.relative_to(ROOT)}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Tuning at both ends of the temperature range, and the bands held across it")
    parser.add_argument("--jobs", type=int, default=6, help="signoff sim runs side by side, one ngspice each")
    parser.add_argument("--table", action="store_true", help="read the stored runs and simulate nothing")
    names = [corner for pair in ENDS.values() for corner in pair]
    runs = [(bench, corner) for bench in ("tuning", "model") for corner in names]
    parser.add_argument("--run", action="append", choices=[f"{bench}:{corner}" for bench, corner in runs],
                        help="only this bench and end (repeatable)")
    args = parser.parse_args(argv)

    # Run the tuning and model benches at every end
    FOLDER.mkdir(parents=True, exist_ok=True)
    config = FOLDER / "drift.toml"
    config.write_text(crossings.config_text(CORNERS))
    if not args.table:
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        started = time.monotonic()
        waiting = [tuple(item.split(":")) for item in args.run] if args.run else list(runs)
        running, failed = [], []
        while waiting or running:
            while waiting and len(running) < args.jobs:
                bench, corner = waiting.pop(0)
                running.append((bench, corner, start(config, bench, corner)))
            time.sleep(5)

            # A missed row of the model bench also ends signoff sim with an error, so judge the bench's own exit
            for item in list(running):
                bench, corner, process = item
                if process.poll() is not None:
                    running.remove(item)
                    crashed = BENCH_FAILED.search(log_path(bench, corner).read_text())
                    print(f"drift: {bench} at {corner} ended, signoff sim exit {process.returncode}"
                          + (f", {crashed.group(0)}" if crashed else ""), flush=True)
                    if crashed:
                        failed.append(f"{bench} at {corner}")
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
        print(f"drift: {cpu / 60:.1f} CPU minutes, {(time.monotonic() - started) / 60:.1f} minutes of wall time",
              flush=True)
        if failed:
            print(f"drift: failed: {', '.join(failed)}", file=sys.stderr)
            return 1

    # Hold each searched code at the other end
    try:
        loops = {corner: measured_loop(corner) for corner in names}
        rows = cases(loops)
        text = rst_table(rows)
        (FOLDER / "table.rst").write_text(text)
        print(text)
        (FOLDER / "cases.json").write_text(json.dumps(rows, indent=1) + "\n")
        write_cases(loops)
    except DriftError as error:
        print(f"drift: {error}", file=sys.stderr)
        return 1
    missed = [row for row in rows if row["margin_pct"] < 0]
    print(f"drift: {len(missed)} of {len(rows)} held codes leave their rate outside {WINDOW[0]} to {WINDOW[1]} V")
    return 0


if __name__ == "__main__":
    sys.exit(main())
