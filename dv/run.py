"""Controller runs for the model bench"""

import argparse
import json
import sys
from pathlib import Path

from . import reference, simulate

# Exit status of a run that finished without the controller ever flagging lock
UNLOCKED = 3


def cold_lock(parameters):
    """Cold lock at 800 MHz and the relock after self-refresh, closed around the given parameters."""
    path = Path(parameters).resolve()
    if not path.is_file():
        raise reference.BenchError(f"{path} is missing")
    folder = simulate.run_folder("cold_lock")
    print(f"cold lock and relock of the controller against {path}, log in {folder / 'bench.log'}", flush=True)
    results = simulate.closed_loop(folder, "cold_lock", {"DV_PARAMS": str(path)})
    if not results.is_file():
        raise reference.BenchError(f"{results} is missing, so the simulation did not finish")
    try:
        figures = json.loads(results.read_text())
    except json.JSONDecodeError as error:
        raise reference.BenchError(f"{results} is garbled: {error}") from None
    for fault in figures.get("faults", []):
        print(f"controller fault: {fault}")
    return figures


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m dv.run", description=__doc__)
    parser.add_argument("run", choices=["cold_lock"])
    parser.add_argument("--params", required=True, help="loop parameters as written by Parameters.to_json")
    options = parser.parse_args(arguments)
    try:
        figures = cold_lock(options.params)
    except (reference.BenchError, OSError, SystemExit) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    status = 0
    for name in ("cold_lock_us", "relock_cycles"):
        value = figures.get(name)
        if value is None:
            print(f"error: {name} not reached, lock was never asserted", file=sys.stderr)
            status = UNLOCKED
        else:
            print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    if figures.get("faults"):
        status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
