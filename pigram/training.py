"""Whole-loop bench in the 200 MHz mode"""

import sys
import time
from pathlib import Path

import numpy as np

from . import bands, loop, measure, modelbench, ngspice, replay
from .restart import FINAL_CYCLES, LEADS, SETTLE_TOLERANCE, STEP_ERROR

ROOT = Path(__file__).resolve().parent.parent
MODE = "fourteen"
RATIO = 2
RATE = 2
CONTROLS = {"ring_en": 1, "sel14": 1, "div3": 0, "bypass34": 1}

# The sequencer's preset on a rate change, 16 REF cycles, ends at the pump-on
RELEASE = 160e-9
CYCLES = 120
PROBE_TIME = 20e-9
# 50 steps a ring cycle at 200 MHz
MAX_STEP = 100e-12
VMID_TOLERANCE = 1e-3
# The detector missed a REF edge 0.4 ns after its reset release at tt, and kept one 1.0 ns after it at 800 MHz
REF_RECOVERY = 1e-9


def vmid_level(header, netlist, vdd, code, kick, folder):
    """vmid as the core makes it, with the ring-off levels there, from runs at the divider's ratio and then at vmid."""
    level, solution, options = 0.4724 * vdd, None, ""
    for attempt in range(3):
        held, solution, options = loop.held_levels(header, netlist, vdd, code, level, kick, folder, f"held_{attempt}",
                                                   solution, options, controls=CONTROLS, vmid_preset=True)
        found = solution.get("xpll.vmid")
        if found is None:
            raise measure.MeasurementError("the ring-off run holds no level for xpll.vmid")
        if abs(found - level) <= VMID_TOLERANCE:
            return level, held
        level = found
    raise measure.MeasurementError(f"vmid did not settle in three ring-off runs, last {level:.4f} V")


def first_edges(header, netlist, vdd, code, vmid, kick, folder, hold, release, name):
    """First feedback edge after the divider release, the reference buffer's delay and the log, pump off."""
    text = loop.deck(header, netlist, vdd, code, vmid, release, release + 1e-9, release + PROBE_TIME, False, kick,
                     f"{name}.txt", hold=hold, controls=CONTROLS, vmid_preset=True, max_step=MAX_STEP)
    log = ngspice.run(text, folder, name)
    table = loop.preset_held(ngspice.read_table(Path(folder) / f"{name}.txt"), vmid, release)
    fb_edges = measure.crossings(table["time"], table["v(fb)"], vdd / 2)
    ref_edges = measure.crossings(table["time"], table["v(xpll.refi)"], vdd / 2)
    fb_edges = fb_edges[fb_edges > release]
    if fb_edges.size == 0 or ref_edges.size == 0:
        raise measure.MeasurementError(f"no feedback or reference edge after the release in the {name} run")
    return float(fb_edges[0]), float(ref_edges[0] - (release + 1e-9)), log


def wrapped_errors(ref_edges, fb_edges):
    """Feedback less reference edge time at each reference edge, from the nearest feedback edge.

    From the vmid preset the error can pass half a period, where the detector slips a cycle, so the
    errors are not refused there as in the 800 MHz bench.
    """
    ref_edges, fb_edges = np.asarray(ref_edges, float), np.asarray(fb_edges, float)
    if ref_edges.size < 2 or fb_edges.size < 2:
        raise measure.MeasurementError(f"{ref_edges.size} reference and {fb_edges.size} feedback edges")
    after = np.clip(np.searchsorted(fb_edges, ref_edges), 1, fb_edges.size - 1)
    before = after - 1
    nearest = np.where(np.abs(fb_edges[after] - ref_edges) < np.abs(fb_edges[before] - ref_edges), after, before)
    return fb_edges[nearest] - ref_edges


def main():
    started = time.process_time()
    header, netlist, folder, vdd = loop.bench_inputs("200 MHz loop bench")

    # Search the band as the controller does, counting the feedback clock at vmid
    code, found = modelbench.search_band(folder, MODE, RATIO)
    print(f"stored_band = {code}")
    print(f"search: {ngspice.children_seconds():.1f} s CPU, band {code} runs at {found[code] / 1e6:.1f} MHz at "
          f"{bands.VMID} V", flush=True)

    # Solve the ring-off loop at vmid, then find the first feedback edge
    kick = bands.kick_lines("xpll.xvco", vdd) + loop.buffer_starts("xpll.xvco")
    # The ring-off runs' options are theirs alone, and the ring-on probe starts from the held levels instead
    vmid, hold = vmid_level(header, netlist, vdd, code, kick, folder)
    print(f"vmid_v = {vmid:.4f}")
    release = RELEASE
    first_fb, ref_delay, log = first_edges(header, netlist, vdd, code, vmid, kick, folder, hold, release, "probe")

    # Release at that feedback edge instead when a leading REF edge would fall inside the detector's recovery
    # The divider then starts a ring period later, so its first edge comes about a ring period after release.
    if first_fb - STEP_ERROR - release < REF_RECOVERY:
        print(f"first feedback edge {(first_fb - release) * 1e9:.3f} ns after release leaves no room for REF to lead "
              f"by {STEP_ERROR * 1e9:.1f} ns, release moved to it", flush=True)
        release = first_fb
        first_fb, ref_delay, log = first_edges(header, netlist, vdd, code, vmid, kick, folder, hold, release,
                                               "probe_again")
        if first_fb - STEP_ERROR - release < REF_RECOVERY:
            raise measure.MeasurementError(f"the first feedback edge is {(first_fb - release) * 1e9:.3f} ns after the "
                                           f"moved release too")
    start = ngspice.initial_solution(log)
    options = ngspice.repeat_options(log)
    print(f"first feedback edge {(first_fb - release) * 1e9:.3f} ns after release at {release * 1e9:.3f} ns, reference "
          f"buffer delay {ref_delay * 1e12:.0f} ps; {ngspice.children_seconds():.1f} s CPU so far", flush=True)

    # Run both signs of the 2.5 ns step from the vmid preset
    logs = loop.run_signs(header, netlist, vdd, code, vmid, release, first_fb, ref_delay, kick, folder, options, start,
                          hold, cycles=CYCLES, controls=CONTROLS, vmid_preset=True, max_step=MAX_STEP)
    image = replay.build(folder)
    results = {}
    for lead in LEADS:
        work = ngspice.transient_work(logs[lead])
        print(f"loop run, {lead} leading: {work['points']} time points, {work['iterations']} iterations, "
              f"{work['rejected']} rejected", flush=True)
        table = loop.preset_held(ngspice.read_table(folder / f"loop_{lead}.txt"), vmid, release)
        ref_edges = measure.crossings(table["time"], table["v(xpll.refi)"], vdd / 2)
        ref_edges = ref_edges[ref_edges > release]
        fb_edges = measure.crossings(table["time"], table["v(fb)"], vdd / 2)
        errors = wrapped_errors(ref_edges, fb_edges)
        flags = replay.win_flags(table, vdd, release)
        for cycle, error in enumerate(errors):
            print(f"{lead} leading, cycle {cycle:3d}: phase error {error * 1e12:8.1f} ps, win {flags[cycle]}", flush=True)
        try:
            settle = measure.settle_cycles(errors, SETTLE_TOLERANCE, FINAL_CYCLES)
        except measure.MeasurementError as error:
            print(f"not settled: {error}", flush=True)
            settle = errors.size
        print(f"initial_error_ps_{lead} = {errors[0] * 1e12:.1f}")
        print(f"settle_cycles_{lead} = {settle}")
        print(f"final_vctrl_v_{lead} = {float(np.interp(ref_edges[-1], table['time'], table['v(vctrl)'])):.4f}")

        # Replay the win sequence through the controller at each setting, counted from the pump-on edge
        for clean, setting in replay.LOCK_SETTINGS.items():
            figures = replay.run(image, flags, RATE, code, setting, folder, f"replay_{lead}_{clean}")
            results[(lead, clean)] = figures
            print(f"{lead} leading, {clean} clean cycles: lock at edge {figures['lock_edge']}, "
                  f"{figures['lock_falls']} falls, band dropped at edge {figures['band_dropped_edge']}, "
                  f"detector alone locked from edge {figures['detector_lock_edge']}", flush=True)
            if figures["lock_edge"] > 0:
                print(f"flag_cycles_{lead}_{clean} = {figures['lock_edge']}")

    # Worst lock edge over both signs and settings, printed only when every run kept its band and locked
    dropped = sum(figures["band_dropped_edge"] >= 0 for figures in results.values())
    print(f"bands_dropped = {dropped}")
    if all(figures["detector_lock_edge"] > 0 for figures in results.values()):
        print(f"detector_flag_cycles = {max(figures['detector_lock_edge'] for figures in results.values())}")
    else:
        print("detector_flag_cycles not printed: the detector alone did not hold lock by the end of a run", flush=True)
    if all(figures["lock_edge"] > 0 and figures["final_lock"] == 1 for figures in results.values()):
        lead, clean = max(results, key=lambda key: results[key]["lock_edge"])
        print(f"flag_cycles = {results[(lead, clean)]['lock_edge']}")
        print(f"flag_cycles from the {lead}-leading run with {clean} clean cycles", flush=True)
    else:
        print(f"flag_cycles not printed: a run did not hold lock by its end ({CYCLES} cycles)", flush=True)
    print(f"cpu_s = {time.process_time() - started + ngspice.children_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
