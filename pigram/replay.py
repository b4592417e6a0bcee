"""The controller's RTL on a transistor loop's detector flag"""

import re
import subprocess
from pathlib import Path

import numpy as np

from . import measure

ROOT = Path(__file__).resolve().parent.parent

# LOCK_CFG at its reset value of 8 clean cycles and at the most, both with a hold of 6 cycles
LOCK_SETTINGS = {8: 0x68, 15: 0x6F}
# win is read this long before each REF edge at the detector, where its flop holds the last cycle's flag
WIN_LEAD = 1e-9
REPLAY = ROOT / "dv" / "win_replay.sv"
SOURCES = [ROOT / line for line in (ROOT / "rtl" / "controller.f").read_text().split()]
FIGURES = ("lock_edge", "lock_falls", "detector_lock_edge", "band_dropped_edge", "final_lock", "pump_on_edges")


def win_flags(table, vdd, release):
    """The detector's win flag just before each compared REF edge, as the controller samples it."""
    ref_edges = measure.crossings(table["time"], table["v(xpll.refi)"], vdd / 2)
    ref_edges = ref_edges[ref_edges > release]
    levels = np.interp(ref_edges - WIN_LEAD, table["time"], table["v(win)"])
    unsure = np.abs(levels - vdd / 2) < vdd / 4
    if np.any(unsure):
        raise measure.MeasurementError(f"win is between levels before REF edges {np.nonzero(unsure)[0].tolist()}")
    return (levels > vdd / 2).astype(int)


def build(folder):
    image = Path(folder).resolve() / "win_replay.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "win_replay", "-o", str(image),
                               *map(str, SOURCES), str(REPLAY)], capture_output=True, text=True)
    if compiled.returncode != 0 or compiled.stderr.strip():
        raise measure.MeasurementError(f"the controller replay did not compile cleanly:\n{compiled.stderr}")
    return image


def run(image, flags, rate, code, setting, folder, name):
    """The controller's lock edge, lock falls and band drop on a recorded win sequence, from a rate change."""
    path = Path(folder).resolve() / f"{name}_flags.txt"
    path.write_text("".join(f"{flag}\n" for flag in flags))
    ran = subprocess.run(["vvp", "-n", str(image), f"+flags={path}", f"+cycles={len(flags)}", f"+code={code}",
                          f"+lock_cfg={setting}", f"+rate={rate}"], capture_output=True, text=True, cwd=folder)
    (Path(folder) / f"{name}.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0 or "error" in ran.stdout.lower() or "warning" in ran.stdout.lower():
        raise measure.MeasurementError(f"the controller replay {name} failed:\n{ran.stdout}{ran.stderr}")
    figures = {}
    for key in FIGURES:
        found = re.search(rf"^{key} = (-?\d+)$", ran.stdout, re.M)
        if not found:
            raise measure.MeasurementError(f"the controller replay {name} printed no {key}")
        figures[key] = int(found.group(1))
    if figures["pump_on_edges"] != len(flags):
        raise measure.MeasurementError(f"the replay {name} ran {figures['pump_on_edges']} of {len(flags)} cycles")
    return figures
