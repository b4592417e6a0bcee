"""Icarus runs of the controller: the reset test and the closed-loop bench"""

import os
import subprocess
from pathlib import Path

from . import reference

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / line for line in (ROOT / "rtl" / "controller.f").read_text().split()]


def run_folder(name):
    """Run folder under $SIGNOFF_DIR when set, else under build/."""
    base = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "logic"
    folder = (base / name).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def reset_test(folder):
    """Compile and run the reset test, and return its count of unknown output bits."""
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "reset.vvp"
    log = folder / "reset.log"
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-s", "reset_test", "-o", str(image),
         *map(str, SOURCES), str(ROOT / "dv" / "reset_test.sv")],
        capture_output=True, text=True)
    if compiled.returncode != 0 or compiled.stderr.strip():
        raise reference.BenchError(f"reset test did not compile cleanly:\n{compiled.stderr}")
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    log.write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise reference.BenchError(f"reset test stopped with code {ran.returncode}, see {log}")
    return reference.read_figure(ran.stdout, "reset_unknowns")


def closed_loop(folder, mode, environment=None):
    """Build the controller and run the cocotb bench in one mode, returning its results file."""
    from cocotb_tools.runner import get_runner

    folder.mkdir(parents=True, exist_ok=True)
    results = folder / "results.json"
    results.unlink(missing_ok=True)
    runner = get_runner("icarus")
    runner.build(sources=SOURCES, hdl_toplevel="controller", build_dir=folder / "sim_build",
                 timescale=("1ns", "1ps"), always=True, log_file=folder / "build.log")
    python_path = os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH")]))
    runner.test(test_module="dv.bench", hdl_toplevel="controller", build_dir=folder / "sim_build",
                test_dir=folder, seed=1, results_xml=str(folder / "cocotb.xml"), log_file=folder / "bench.log",
                extra_env={"PYTHONPATH": python_path, "DV_BENCH": mode, "DV_RESULTS": str(results),
                           **(environment or {})})
    return results
