"""Stock flow run of the controller"""

import os
import resource
import shutil
import subprocess
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
KIT_LIB = Path("sky130A/libs.ref/sky130_fd_sc_hd/lib")
CORNER_LIBS = ["sky130_fd_sc_hd__ss_100C_1v60.lib", "sky130_fd_sc_hd__ff_n40C_1v95.lib"]
TOOLS = ["make", "openroad", "yosys", "klayout"]
LAST_STEP = "6_report"


class FlowError(RuntimeError):
    pass


def work_folder():
    """Work folder under $SIGNOFF_DIR when set, else build/flow."""
    base = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build"
    return (base / "flow").resolve()


def setup():
    """Environment for the flow, or FlowError naming what is missing."""
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise FlowError(f"missing tools: {' '.join(missing)}")
    flow_home = os.environ.get("FLOW_HOME", "")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError(f"FLOW_HOME ({flow_home or 'unset'}) does not hold the OpenROAD flow scripts")
    pdk_root = os.environ.get("PDK_ROOT", "")
    for name in CORNER_LIBS:
        if not (Path(pdk_root) / KIT_LIB / name).is_file():
            raise FlowError(f"PDK_ROOT ({pdk_root or 'unset'}) has no {KIT_LIB / name}")
    signoff = shutil.which("signoff")
    clock_arrival = Path(signoff).resolve().parent.parent / "sdc.tcl" if signoff else None
    if clock_arrival is None or not clock_arrival.is_file():
        raise FlowError("signoff's sdc.tcl, which the SDC sources for its port budgets, was not found")

    # Keep TMPDIR short, because Yosys's abc hangs on a long one when TERM is unset or dumb
    return dict(os.environ, FLOW_HOME=flow_home, CLOCK_ARRIVAL_TCL=str(clock_arrival), TMPDIR="/tmp")


def run(work, cores=1):
    """Run the flow from synthesis to the final report in a new work folder.

    Returns the CPU seconds (user and system) and wall seconds of the whole flow.
    """
    environment = setup()
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    log_path = work / "flow.log"
    command = ["make", "-f", str(Path(environment["FLOW_HOME"]) / "Makefile"),
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"NUM_CORES={cores}", "finish"]
    print(f"flow: {' '.join(command)}", flush=True)
    print(f"flow: log in {log_path}", flush=True)

    # Run the flow and echo each finished step
    # Every step ends with a one-row table of its run time. The summary table after the last step is not echoed.
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    started = time.monotonic()
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, cwd=work, env=environment, stdin=subprocess.DEVNULL,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        step_row = False
        last_done = False
        for line in process.stdout:
            log.write(line)
            if step_row and not last_done and line.strip():
                step = line.split()[0]
                print(f"flow: step {step} done", flush=True)
                last_done = step == LAST_STEP
            step_row = line.startswith("Log ") and "Elapsed/s" in line
        code = process.wait()
    wall = time.monotonic() - started
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if code != 0:
        raise FlowError(f"the flow stopped with code {code}, see {log_path}")
    return cpu, wall
