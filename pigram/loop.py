"""Whole-loop bench"""

import os
import sys
import time
from pathlib import Path

import numpy as np

from . import bands, measure, ngspice

ROOT = Path(__file__).resolve().parent.parent
REF_PERIOD = 10e-9
RATIO = 8
TARGET_HZ = 800e6
COUNT_WINDOW = 32
CYCLES = 45
HOLD_CYCLES = 6
STEP_ERROR = 2.5e-9
WARMUP = 20e-9
PROBE_TIME = 8e-9
PROBE_PERIODS = 12
PRESET_TOLERANCE = 1e-3
SETTLE_TOLERANCE = 50e-12
FINAL_CYCLES = 5
EDGE = 100e-12
REF_EDGE = 150e-12
MAX_STEP = 20e-12

# Every corner integrates with trap. xmu below one half damps the point-to-point ringing of the
# stiff body-resistance nodes of the kit's transistors, which stopped the ss_hot run at a REF breakpoint.
OPTIONS = "method=trap reltol=3e-4 xmu=0.4 klu"
PRESET_START_TOLERANCE = 5e-3

# Controls the loop bench drives, with their levels in the 800 MHz mode
STATIC = {"ring_en": 1, "sel14": 0, "div3": 0, "bypass34": 0}


def count(frequency):
    """Feedback cycles in the search window, counted as the controller does."""
    return int(np.floor(COUNT_WINDOW * frequency / (RATIO / REF_PERIOD)))


def search(at_vmid):
    """Binary band search on counts at vmid, then the nearer of codes c and c+1."""
    code = 0
    for bit in (8, 4, 2, 1):
        if count(at_vmid[code | bit]) <= COUNT_WINDOW:
            code |= bit
    if code < 15 and abs(count(at_vmid[code + 1]) - COUNT_WINDOW) < abs(count(at_vmid[code]) - COUNT_WINDOW):
        code += 1
    return code


def lock_voltage(curve):
    """vctrl at which a band's tuning curve crosses the target, by linear interpolation."""
    volts = np.array(sorted(curve))
    hertz = np.array([curve[v] for v in volts])
    if np.any(np.diff(hertz) <= 0):
        raise measure.MeasurementError(f"tuning curve is not monotonic: {dict(zip(volts, hertz))}")
    if not hertz[0] <= TARGET_HZ <= hertz[-1]:
        raise measure.MeasurementError(f"the band spans {hertz[0] / 1e6:.1f} to {hertz[-1] / 1e6:.1f} MHz, not {TARGET_HZ / 1e6:.0f} MHz")
    return float(np.interp(TARGET_HZ, hertz, volts))


def leading_clock():
    """Clock that leads at the start, fb (the default) or ref, from PIGRAM_LOOP_LEAD."""
    lead = os.environ.get("PIGRAM_LOOP_LEAD", "fb").strip().lower()
    if lead not in ("fb", "ref"):
        raise measure.MeasurementError(f"PIGRAM_LOOP_LEAD must be fb or ref, not {lead!r}")
    return lead


def reference_start(first_fb, ref_delay, lead, release):
    """Time of the REF source edge that puts the first compared REF edge STEP_ERROR from the first fb edge."""
    if lead not in ("fb", "ref"):
        raise measure.MeasurementError(f"the leading clock must be fb or ref, not {lead!r}")
    start = first_fb + (STEP_ERROR if lead == "fb" else -STEP_ERROR) - ref_delay
    if start - REF_EDGE < release + EDGE:
        raise measure.MeasurementError(f"the first reference edge would come {(start - release) * 1e9:.2f} ns after "
                                       f"the release, inside the detector's reset")
    return start


def driven(name, level_or_wave, bench_supply="vbench"):
    """A control through a kit buffer, so the core sees a real edge."""
    return [f"v{name} {name}_src 0 {level_or_wave}",
            f"xb_{name} {name}_src 0 0 {bench_supply} {bench_supply} {name} sky130_fd_sc_hd__buf_2"]


def pulse_window(start, stop, vdd):
    return f"pwl(0 0 {start:.4e} 0 {start + EDGE:.4e} {vdd} {stop:.4e} {vdd} {stop + EDGE:.4e} 0)"


def step_high(start, vdd):
    return f"pwl(0 0 {start:.4e} 0 {start + EDGE:.4e} {vdd})"


PARENTS = [ROOT / "cells" / name for name in ("subring.sp", "vco.sp", "pll_core.sp")]


def deck(header, netlist, vdd, code, vctrl, release, ref_start, stop, pump, kick, output, parents=PARENTS):
    """The whole transistor loop, preset to a band and vctrl, dividers released at release."""
    lines = [f"* PIGRAM loop, band {code}, vctrl {vctrl:.4f} V",
             f".include {header}", f".include {netlist}", *(f".include {path}" for path in parents),
             f"vip vdd 0 {vdd}", f"vbench vbench 0 {vdd}"]

    # reference with real edges through a source resistance
    lines += [f"vref ref_src 0 pulse(0 {vdd} {ref_start - REF_EDGE / 2:.4e} {REF_EDGE:.1e} {REF_EDGE:.1e} {REF_PERIOD / 2 - REF_EDGE:.4e} {REF_PERIOD:.4e})",
              "rref ref_src ref 200"]

    # controls through kit buffers
    bits = [(code >> index) & 1 for index in range(4)]
    for index, bit in enumerate(bits):
        lines += driven(f"b{index}", f"dc {bit * vdd}")
    for name, level in STATIC.items():
        lines += driven(name, f"dc {level * vdd}")
    lines += driven("vc_preset", "dc 0")
    lines += driven("div_rst", f"pwl(0 {vdd} {release:.4e} {vdd} {release + EDGE:.4e} 0)")
    if pump:
        lines += driven("cp_en", step_high(release, vdd))
        lines += driven("int_hold", pulse_window(release, ref_start + (HOLD_CYCLES - 0.5) * REF_PERIOD, vdd))
    else:
        lines += driven("cp_en", "dc 0")
        lines += driven("int_hold", "dc 0")

    # core and its output loads
    lines += ["xpll ref b0 b1 b2 b3 ring_en sel14 div3 bypass34 cp_en vc_preset int_hold div_rst",
              "+ clk0 clk90 clk180 clk270 fb fbc win vctrl vdd 0 pll_core"]
    lines += [f"cl_{name} {name} 0 30f" for name in ("clk0", "clk90", "clk180", "clk270")]
    lines += ["cl_fbc fbc 0 5f", "cl_win win 0 5f"]

    # preset filter and kick the ring
    # The nodeset steers the operating point to the preset. At ff_cold the operating point once failed
    # its gmin stepping, and the fallback dropped the .ic, so the ring started at vctrl = 0.07 V.
    lines += [f".ic v(vctrl)={vctrl:.4f} v(xpll.xlf.c1)={vctrl:.4f}",
              f".nodeset v(vctrl)={vctrl:.4f} v(xpll.xlf.c1)={vctrl:.4f}", *kick]
    lines += [f".options {OPTIONS}", f".tran 5p {stop:.4e} 0 {MAX_STEP:.1e}",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "run", "rusage all",
              f"wrdata {output} v(xpll.refi) v(fb) v(vctrl) v(xpll.xlf.c1) i(vip) v(win) v(fbc) v(clk0)",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def preset_held(table, vctrl):
    """Refuse a run whose operating point lost the preset of vctrl."""
    start = float(table["v(vctrl)"][0])
    if abs(start - vctrl) > PRESET_START_TOLERANCE:
        raise measure.MeasurementError(f"vctrl starts at {start:.4f} V, not at its preset {vctrl:.4f} V: "
                                       f"the operating point lost the .ic")
    return table


def probe(header, netlist, vdd, code, vctrl, kick, folder, name):
    """First feedback edge, reference buffer delay and ring frequency of the whole loop with the pump off."""
    release = WARMUP
    text = deck(header, netlist, vdd, code, vctrl, release, release + 1e-9, release + PROBE_TIME, False, kick, f"{name}.txt")
    ngspice.run(text, folder, name)
    table = preset_held(ngspice.read_table(Path(folder) / f"{name}.txt"), vctrl)
    fb_edges = measure.crossings(table["time"], table["v(fb)"], vdd / 2)
    ref_edges = measure.crossings(table["time"], table["v(xpll.refi)"], vdd / 2)
    if fb_edges.size == 0 or ref_edges.size == 0:
        raise measure.MeasurementError(f"no feedback or reference edge in the {name} run: the ring, the dividers or "
                                       f"the reference buffer did not start")
    hertz = measure.frequency(table["time"], table["v(clk0)"], vdd / 2, periods=PROBE_PERIODS)
    return float(fb_edges[0]), float(ref_edges[0] - (release + 1e-9)), hertz


def main():
    from . import model, modelbench, offset

    started = time.process_time()
    header, netlist = ngspice.signoff_files()
    folder = ngspice.run_folder()
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    print(f"loop bench at {corner}, vdd {vdd} V", flush=True)

    # measure the blocks as the model bench does: band search, lock voltage, gains, pump, detector, filter
    parameters, _ = modelbench.block_work(folder)
    code, vctrl, gain = parameters.lock_code, parameters.lock_vctrl, parameters.kvco
    tuned = vctrl
    print(f"stored_band = {code}")
    print(f"tuned_vctrl_v = {vctrl:.4f}")
    print(f"kvco_mhz_per_v = {gain / 1e6:.1f}")

    # preset vctrl where the ring runs at the target inside the loop, with the pump off
    kick = bands.kick_lines("xpll.xvco", vdd)
    release = WARMUP
    first_fb, ref_delay, hertz = probe(header, netlist, vdd, code, vctrl, kick, folder, "probe")
    shift = (TARGET_HZ - hertz) / gain
    if abs(shift) > PRESET_TOLERANCE:
        print(f"ring runs at {hertz / 1e6:.2f} MHz in the loop at {vctrl:.4f} V, preset moved by {shift * 1e3:.1f} mV",
              flush=True)
        vctrl += shift
        first_fb, ref_delay, hertz = probe(header, netlist, vdd, code, vctrl, kick, folder, "probe_again")
    print(f"ring runs at {hertz / 1e6:.2f} MHz in the loop at the preset; first feedback edge "
          f"{(first_fb - release) * 1e9:.3f} ns after release, reference buffer delay {ref_delay * 1e12:.0f} ps", flush=True)
    print(f"preset_vctrl_v = {vctrl:.4f}")
    print(f"preset_shift_mv = {(vctrl - tuned) * 1e3:.1f}")

    # place the first compared reference edge STEP_ERROR from the first feedback edge, on the chosen side
    lead = leading_clock()
    ref_start = reference_start(first_fb, ref_delay, lead, release)
    print(f"loop starts with {lead} leading by {STEP_ERROR * 1e9:.1f} ns", flush=True)
    stop = ref_start + (CYCLES - 0.5) * REF_PERIOD
    text = deck(header, netlist, vdd, code, vctrl, release, ref_start, stop, True, kick, "loop.txt")
    log = ngspice.run(text, folder, "loop", minutes=30)
    work = ngspice.transient_work(log)
    print(f"loop run: {work['points']} time points, {work['iterations']} iterations, "
          f"{work['rejected']} rejected", flush=True)
    table = preset_held(ngspice.read_table(folder / "loop.txt"), vctrl)

    # phase error per reference cycle at the detector's inputs
    ref_edges = measure.crossings(table["time"], table["v(xpll.refi)"], vdd / 2)
    ref_edges = ref_edges[ref_edges > release]
    fb_edges = measure.crossings(table["time"], table["v(fb)"], vdd / 2)
    errors = measure.phase_errors(ref_edges, fb_edges)

    # A run that has not settled by its end reports the whole run, so the row fails with a figure
    try:
        settle = measure.settle_cycles(errors, SETTLE_TOLERANCE, FINAL_CYCLES)
    except measure.MeasurementError as error:
        print(f"not settled: {error}", flush=True)
        settle = errors.size
    static = measure.static_phase_error(errors, FINAL_CYCLES)
    window = (ref_edges[-FINAL_CYCLES - 1], ref_edges[-1])
    power = measure.average_power(table["time"], table["i(vip)"], vdd, *window)
    final_vctrl = float(np.interp(ref_edges[-1], table["time"], table["v(vctrl)"]))

    for cycle, error in enumerate(errors):
        print(f"cycle {cycle:2d}: phase error {error * 1e12:8.1f} ps", flush=True)
    print(f"initial_error_ps = {errors[0] * 1e12:.1f}")
    print(f"settle_cycles = {settle}")
    print(f"matched_static_phase_error_ps = {abs(static) * 1e12:.2f}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"final_vctrl_v = {final_vctrl:.4f}")
    print(f"preset_error_mv = {(vctrl - final_vctrl) * 1e3:.1f}")

    # add the worst shift of the lock offset that mismatch of detector, pump and filter gives at the final vctrl
    # A run that fails leaves static_phase_error_ps unprinted, so its row fails and the others stand.
    try:
        worst, _ = offset.worst_offset_ps(header, netlist, vdd, final_vctrl, folder)
    except (ngspice.SimulationError, measure.MeasurementError) as error:
        print(f"mismatch offset failed: {error}", flush=True)
    else:
        print(f"mismatch_offset_ps = {worst:.2f}")
        print(f"static_phase_error_ps = {offset.total_ps(static, worst):.2f}")

    # compare with the model stepped from this run's own start
    # A model that cannot run leaves step_error_pct unprinted, so its row fails and the others stand.
    try:
        model_errors = model.step_response(parameters, float(errors[0]), errors.size, HOLD_CYCLES)
        step_error = model.agreement_pct(model_errors, errors, errors[0])
    except (model.ModelError, measure.MeasurementError) as error:
        print(f"model comparison failed: {error}", flush=True)
        model_errors = np.full(errors.size, np.nan)
    else:
        for cycle, error in enumerate(model_errors):
            print(f"model cycle {cycle:2d}: phase error {error * 1e12:8.1f} ps", flush=True)
        print(f"step_error_pct = {step_error:.2f}")

    print(f"cpu_s = {time.process_time() - started + ngspice.children_seconds():.1f}")
    np.savez_compressed(folder / "loop_summary.npz", errors=errors, model_errors=model_errors, time=table["time"],
                        vctrl=table["v(vctrl)"])
    return 0


if __name__ == "__main__":
    sys.exit(main())
