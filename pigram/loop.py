"""Whole-loop bench"""

import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import bands, measure, model, modelbench, ngspice, offset, replay
from .restart import CYCLES, FINAL_CYCLES, HOLD_CYCLES, LEADS, REF_PERIOD, SETTLE_TOLERANCE, STEP_ERROR, TARGET_HZ

ROOT = Path(__file__).resolve().parent.parent
WARMUP = 20e-9
PROBE_TIME = 8e-9
PROBE_PERIODS = 12
PROBES = ("probe", "probe_again", "probe_last")
PRESET_TOLERANCE = 1e-3
EDGE = 100e-12
REF_EDGE = 150e-12
# 50 steps a ring cycle at 800 MHz
MAX_STEP = 25e-12

# Every corner integrates with trap. xmu below one half damps the point-to-point ringing of the
# stiff body-resistance nodes of the kit's transistors, which stopped the ss_hot run at a REF breakpoint.
OPTIONS = "method=trap reltol=3e-4 xmu=0.4 klu"
PRESET_START_TOLERANCE = 5e-3

# Bench pass gate that holds the preset until PRESET_RELEASE, minimum devices for the least charge and junction
PRESET_RELEASE = 5e-9
PRESET_OHMS = 1e3
PASS_NMOS = "sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42"
PASS_PMOS = "sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42"

# Controls the loop bench drives, with their levels in the 800 MHz mode
STATIC = {"ring_en": 1, "sel14": 0, "div3": 0, "bypass34": 0}
RATE_800 = 0

# Nodes that a held start takes from the loop solved with the ring disabled: bias generator, pump and
# filter, but not the ring enable's own inverter, which differs once the ring is on
HELD_PREFIXES = ("xpll.xvco.xbias.", "xpll.xcp.", "xpll.xlf.")
HELD_NODES = ("xpll.icp", "xpll.vmid")
FREE_NODES = ("xpll.xvco.xbias.ring_off",)
HELD_STOP = 10e-12
REFERENCE_FILTER = ("xpll.xvco.xbias.nref", "xpll.xvco.xbias.nref_quiet")
FILTER_TOLERANCE = 50e-6
TRANSIENT_ONLY = "gminsteps=0 srcsteps=0"

# Figures that each sign prints and whose worse the rows judge
ROW_FIGURES = {"settle_cycles": "{:d}", "matched_static_phase_error_ps": "{:.2f}", "static_phase_error_ps": "{:.2f}",
               "power_mw": "{:.3f}", "step_error_pct": "{:.2f}"}


def reference_start(first_fb, ref_delay, lead, release):
    """Time of the REF source edge that puts the first compared REF edge STEP_ERROR from the first fb edge."""
    if lead not in LEADS:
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


def buffer_starts(prefix, vco=ROOT / "cells" / "vco.sp"):
    """Initial conditions that start every ring buffer's inverter input at vss.

    At the operating point each buffer's self-biased inverter rests at its own trip point, so the divider
    tap sits mid-rail, and at ss_cold no stepping then finds a solution for the dividers and detector
    behind it. From vss the output starts at a rail, and the self-bias restores the input within about
    1 ns, long before the dividers are released.
    """
    names = [line.split()[0].lower() for line in Path(vco).read_text().splitlines()
             if line.split() and line.split()[-1] == "buf_d2s" and line[0] in "xX"]
    if not names:
        raise measure.MeasurementError(f"no buf_d2s instance in {vco}")
    return [".ic " + " ".join(f"v({prefix}.{name}.ia)=0" for name in names)]


def deck(header, netlist, vdd, code, vctrl, release, ref_start, stop, pump, kick, output, parents=PARENTS, options="",
         start=None, hold=None, ring=True, controls=STATIC, vmid_preset=False, max_step=MAX_STEP):
    """The whole transistor loop, preset to a band and vctrl, dividers released at release.

    hold, node voltages of the same deck solved with the ring disabled (held_levels), fixes those nodes
    in the operating point with .ic, so stepping has only the ring and the logic to solve. start, the
    initial solution of an earlier deck of the same loop, steers every other node there, so Newton can
    solve the operating point without stepping. ring False holds the ring disabled. controls gives the
    mode's static controls. vmid_preset holds vctrl at vmid through the core's own preset until release,
    as the controller does on a rate change, in place of the bench's preset to vctrl.
    """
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
    for name, level in controls.items():
        lines += driven(name, f"dc {(level if ring or name != 'ring_en' else 0) * vdd}")
    lines += driven("vc_preset", f"pwl(0 {vdd} {release:.4e} {vdd} {release + EDGE:.4e} 0)" if vmid_preset else "dc 0")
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

    # Hold vctrl, and with it C1, at the preset through a kit pass gate, then kick the ring
    # An operating point that falls back to its transient search drops every .ic, so the preset must
    # come from the circuit itself. The pass gate opens at PRESET_RELEASE, long before the dividers
    # start, and its injected charge spreads onto C1.
    if not vmid_preset:
        lines += [f"vpreset preset_src 0 {vctrl:.4f}", f"rpreset preset_src preset {PRESET_OHMS:g}",
                  f"xpreset_n vctrl preset_on preset 0 {PASS_NMOS}", f"xpreset_p vctrl preset_off preset vbench {PASS_PMOS}"]
        lines += driven("preset_on", f"pwl(0 {vdd} {PRESET_RELEASE:.4e} {vdd} {PRESET_RELEASE + EDGE:.4e} 0)")
        lines += driven("preset_off", step_high(PRESET_RELEASE, vdd))
    lines += [*kick]

    # Start C1 at the preset and steer the hold follower there
    # Only C1 is clamped. Clamping the follower's output as well let its stage start away from its
    # working level, and at ss_cold the follower was still slewing back when int_hold rose.
    lines += [f".ic v(xpll.xlf.c1)={vctrl:.4f}",
              f".nodeset v(xpll.xlf.sense)={vctrl:.4f} v(xpll.xlf.fout)={vctrl:.4f}"]
    if hold:
        lines += ngspice.nodeset_lines(hold, "\n".join(lines), card=".ic")
    if start:
        lines += ngspice.nodeset_lines(start, "\n".join(lines))
    lines += [f".options {OPTIONS} {options}".rstrip(), f".tran 5p {stop:.4e} 0 {max_step:.1e}",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "run", "rusage all",
              f"wrdata {output} v(xpll.refi) v(fb) v(vctrl) v(xpll.xlf.c1) i(vip) v(win) v(fbc) v(clk0)",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def filter_error(solution):
    """How far the bias generator's reference low-pass is from its input in a solution, volts.

    No current flows through its resistor at DC, so a solved operating point holds both ends equal.
    """
    missing = [node for node in REFERENCE_FILTER if node not in solution]
    if missing:
        raise measure.MeasurementError(f"the ring-off solution holds no level for {', '.join(missing)}")
    return abs(solution[REFERENCE_FILTER[1]] - solution[REFERENCE_FILTER[0]])


def held_levels(header, netlist, vdd, code, vctrl, kick, folder, name, start=None, options="", **mode):
    """Levels of the bias generator, pump and filter with the loop preset at vctrl and the ring disabled,
    the whole solution, and the options for the next such run, from the initial solution of a run of
    HELD_STOP.

    With the ring on, its balanced DC point and the loop around it defeat gmin and source stepping at
    ss, 1.71 V, -40 C near 0.79 V, and ngspice's transient search for the operating point then runs the
    ring for many minutes. With the ring off the same search takes under a minute, and start (an earlier
    such solution) lets Newton solve it at once at tt and ss_hot. A transient search that follows failed
    stepping left the reference low-pass 1.6 mV short of its input at ss_cold, which moved the ring by
    0.2%, so a solution whose low-pass is not settled is solved again by the transient search alone.
    """
    tries = [options] + ([TRANSIENT_ONLY] if options != TRANSIENT_ONLY else [])
    for attempt, choice in enumerate(tries):
        run = f"{name}_again" if attempt else name
        text = deck(header, netlist, vdd, code, vctrl, WARMUP, WARMUP + 1e-9, HELD_STOP, False, kick, f"{run}.txt",
                    options=choice, start=start, ring=False, **mode)
        log = ngspice.run(text, folder, run)
        solution = ngspice.initial_solution(log)
        error = filter_error(solution)
        if error <= FILTER_TOLERANCE:
            break
        print(f"{run}: the reference low-pass is {error * 1e3:.2f} mV from its input", flush=True)
    else:
        raise measure.MeasurementError(f"no ring-off run at {vctrl:.4f} V settled the reference low-pass")
    levels = {node: level for node, level in solution.items()
              if (node.startswith(HELD_PREFIXES) or node in HELD_NODES) and node not in FREE_NODES}
    missing = [node for node in HELD_NODES if node not in levels]
    if missing or not any(node.startswith(HELD_PREFIXES[0]) for node in levels):
        raise measure.MeasurementError(f"the {name} run holds no level for {missing or HELD_PREFIXES[0]}")
    print(f"{name}: {len(levels)} levels of the bias generator, pump and filter at {vctrl:.4f} V, ring off, "
          f"options {choice or 'none'}", flush=True)
    return levels, solution, choice or ngspice.repeat_options(log)


def preset_held(table, vctrl, release=WARMUP):
    """Refuse a run whose vctrl was not at its preset from the start to the divider release."""
    time, volts = np.asarray(table["time"], float), np.asarray(table["v(vctrl)"], float)
    if time.size < 2 or time[-1] < release:
        raise measure.MeasurementError(f"the run ends at {time[-1]:.4g} s, before the release at {release:.4g} s")
    for label, at in (("starts", time[0]), ("reaches the release", release)):
        level = float(np.interp(at, time, volts))
        if abs(level - vctrl) > PRESET_START_TOLERANCE:
            raise measure.MeasurementError(f"vctrl {label} at {level:.4f} V, not at its preset {vctrl:.4f} V: "
                                           f"the run lost its preset")
    return table


def preset_shift(points, gain):
    """Move of vctrl that brings the ring to the target, from the (vctrl, Hz) probes so far.

    One probe is moved by the static gain, and later ones by the slope between the last two probes.
    """
    if not points:
        raise measure.MeasurementError("no probe to move the preset from")
    if len(points) == 1:
        slope = gain
    elif points[-1][0] == points[-2][0]:
        raise measure.MeasurementError(f"the last two probes share vctrl {points[-1][0]:.4f} V")
    else:
        slope = (points[-1][1] - points[-2][1]) / (points[-1][0] - points[-2][0])
    if not np.isfinite(slope) or slope <= 0:
        raise measure.MeasurementError(f"a tuning slope of {slope / 1e6:.4g} MHz/V between the probes")
    return (TARGET_HZ - points[-1][1]) / slope


def probe(header, netlist, vdd, code, vctrl, kick, folder, name, options="", start=None, hold=None):
    """First feedback edge, reference buffer delay and ring frequency of the whole loop with the pump off,
    and the run's log."""
    release = WARMUP
    text = deck(header, netlist, vdd, code, vctrl, release, release + 1e-9, release + PROBE_TIME, False, kick,
                f"{name}.txt", options=options, start=start, hold=hold)
    log = ngspice.run(text, folder, name)
    table = preset_held(ngspice.read_table(Path(folder) / f"{name}.txt"), vctrl)
    fb_edges = measure.crossings(table["time"], table["v(fb)"], vdd / 2)
    ref_edges = measure.crossings(table["time"], table["v(xpll.refi)"], vdd / 2)
    if fb_edges.size == 0 or ref_edges.size == 0:
        raise measure.MeasurementError(f"no feedback or reference edge in the {name} run: the ring, the dividers or "
                                       f"the reference buffer did not start")
    hertz = measure.frequency(table["time"], table["v(clk0)"], vdd / 2, periods=PROBE_PERIODS)
    return float(fb_edges[0]), float(ref_edges[0] - (release + 1e-9)), hertz, log


def worse(by_sign):
    """Sign and value of the larger figure of the two signs, since every row it feeds is an upper limit."""
    if set(by_sign) != set(LEADS):
        raise measure.MeasurementError(f"figures for {sorted(by_sign)}, not for both signs {list(LEADS)}")
    values = {}
    for lead in LEADS:
        value = by_sign[lead]
        if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)) or not np.isfinite(value):
            raise measure.MeasurementError(f"the {lead}-leading figure is {value!r}, not a finite number")
        values[lead] = value
    lead = max(LEADS, key=lambda name: values[name])
    return lead, values[lead]


def run_signs(header, netlist, vdd, code, vctrl, release, first_fb, ref_delay, kick, folder, options="", start=None,
              hold=None, cycles=CYCLES, **mode):
    """Both signs of the step, each its own run of cycles, side by side in two ngspice processes."""
    decks = {}
    for lead in LEADS:
        ref_start = reference_start(first_fb, ref_delay, lead, release)
        stop = ref_start + (cycles - 0.5) * REF_PERIOD
        decks[lead] = deck(header, netlist, vdd, code, vctrl, release, ref_start, stop, True, kick, f"loop_{lead}.txt",
                           options=options, start=start, hold=hold, **mode)
    with ThreadPoolExecutor(max_workers=len(LEADS)) as pool:
        logs = {lead: pool.submit(ngspice.run, decks[lead], folder, f"loop_{lead}", 30) for lead in LEADS}
        return {lead: logs[lead].result() for lead in LEADS}


def sign_figures(table, vdd, release, parameters):
    """Phase errors and the figures of one sign's run, with the model stepped from its own first error."""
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
    window = (ref_edges[-FINAL_CYCLES - 1], ref_edges[-1])
    figures = {"errors": errors, "settle_cycles": settle, "static": measure.static_phase_error(errors, FINAL_CYCLES),
               "power_mw": measure.average_power(table["time"], table["i(vip)"], vdd, *window) * 1e3,
               "final_vctrl_v": float(np.interp(ref_edges[-1], table["time"], table["v(vctrl)"]))}
    figures["matched_static_phase_error_ps"] = abs(figures["static"]) * 1e12

    # A model that cannot run leaves step_error_pct out, so its row fails and the others stand
    try:
        figures["model_errors"] = model.step_response(parameters, float(errors[0]), errors.size, HOLD_CYCLES)
        figures["step_error_pct"] = model.agreement_pct(figures["model_errors"], errors, errors[0])
    except (model.ModelError, measure.MeasurementError) as error:
        print(f"model comparison failed: {error}", flush=True)
        figures["model_errors"] = np.full(errors.size, np.nan)
    return figures


def bench_inputs(title):
    """The corner's model header, netlist, run folder and supply, announced under title."""
    header, netlist = ngspice.signoff_files()
    folder = ngspice.run_folder()
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    print(f"{title} at {os.environ.get('SIGNOFF_CORNER', '?')}, vdd {vdd} V", flush=True)
    return header, netlist, folder, vdd


def main():
    started = time.process_time()
    header, netlist, folder, vdd = bench_inputs("loop bench")

    # Measure the blocks as the model bench does: band search, lock voltage, gains, pump, detector, filter
    parameters, blocks = modelbench.block_work(folder)
    code, vctrl = parameters.lock_code, parameters.lock_vctrl
    gain = blocks["kvco_points_mhz_per_v"] * 1e6
    tuned = vctrl
    print(f"stored_band = {code}")
    print(f"tuned_vctrl_v = {vctrl:.4f}")
    print(f"kvco_mhz_per_v = {parameters.kvco / 1e6:.1f}")
    print(f"kvco_points_mhz_per_v = {gain / 1e6:.1f}")
    print(f"block work: {ngspice.children_seconds():.1f} s CPU", flush=True)

    # Preset vctrl where the ring runs at the target inside the loop, with the pump off
    # The first move takes the chord of the two static band points about the lock voltage, not the
    # oscillator's 50 ns gain, which at ss_hot is a quarter below the slope that a probe sees after 20 ns.
    kick = bands.kick_lines("xpll.xvco", vdd) + buffer_starts("xpll.xvco")
    release = WARMUP
    # Hold the bias generator, pump and filter at their ring-off levels at each preset, and start every
    # repeat of the deck at the first probe's solution
    # A repeat goes straight to source stepping once a probe needed it after both gmin steppings failed.
    # At ff_cold the first probe is solved by gmin stepping but its repeats at the moved preset are not.
    points, options, start, solved, held_options = [], "", None, None, ""
    for attempt, name in enumerate(PROBES):
        hold, solved, held_options = held_levels(header, netlist, vdd, code, vctrl, kick, folder, f"{name}_held",
                                                 solved, held_options)
        first_fb, ref_delay, hertz, log = probe(header, netlist, vdd, code, vctrl, kick, folder, name, options, start,
                                                hold)
        if not attempt:
            start = ngspice.initial_solution(log)
            print(f"{len(start)} nodes of the repeats steered to the first probe's solution", flush=True)
        if not options:
            options = ngspice.repeat_options(log)
            print(f"operating point options after the {name} run: {options or 'none'}", flush=True)
        points.append((vctrl, hertz))
        shift = preset_shift(points, gain)
        if abs(shift) <= PRESET_TOLERANCE or attempt == len(PROBES) - 1:
            break
        print(f"ring runs at {hertz / 1e6:.2f} MHz in the loop at {vctrl:.4f} V, preset moved by {shift * 1e3:.1f} mV",
              flush=True)
        vctrl += shift
    print(f"ring runs at {hertz / 1e6:.2f} MHz in the loop at the preset; first feedback edge "
          f"{(first_fb - release) * 1e9:.3f} ns after release, reference buffer delay {ref_delay * 1e12:.0f} ps", flush=True)
    print(f"preset_vctrl_v = {vctrl:.4f}")
    print(f"preset_shift_mv = {(vctrl - tuned) * 1e3:.1f}")
    print(f"probes: {ngspice.children_seconds():.1f} s CPU so far", flush=True)

    # Run both signs, each with its first compared reference edge STEP_ERROR from the first feedback edge
    print(f"loop starts with fb leading and with REF leading by {STEP_ERROR * 1e9:.1f} ns, one run each", flush=True)
    logs = run_signs(header, netlist, vdd, code, vctrl, release, first_fb, ref_delay, kick, folder, options, start, hold)
    signs = {}
    for lead in LEADS:
        work = ngspice.transient_work(logs[lead])
        print(f"loop run, {lead} leading: {work['points']} time points, {work['iterations']} iterations, "
              f"{work['rejected']} rejected", flush=True)
        table = preset_held(ngspice.read_table(folder / f"loop_{lead}.txt"), vctrl)
        signs[lead] = sign_figures(table, vdd, release, parameters)
        signs[lead]["table"] = table
    print(f"loop runs: {ngspice.children_seconds():.1f} s CPU so far", flush=True)

    # Print each sign's own figures
    for lead in LEADS:
        figures = signs[lead]
        for cycle, error in enumerate(figures["errors"]):
            print(f"{lead} leading, cycle {cycle:2d}: phase error {error * 1e12:8.1f} ps, "
                  f"model {figures['model_errors'][cycle] * 1e12:8.1f} ps", flush=True)
        print(f"initial_error_ps_{lead} = {figures['errors'][0] * 1e12:.1f}")
        print(f"settle_cycles_{lead} = {figures['settle_cycles']}")
        print(f"matched_static_phase_error_ps_{lead} = {figures['matched_static_phase_error_ps']:.2f}")
        print(f"power_mw_{lead} = {figures['power_mw']:.3f}")
        print(f"final_vctrl_v_{lead} = {figures['final_vctrl_v']:.4f}")
        print(f"preset_error_mv_{lead} = {(vctrl - figures['final_vctrl_v']) * 1e3:.1f}")
        if "step_error_pct" in figures:
            print(f"step_error_pct_{lead} = {figures['step_error_pct']:.2f}")

    # Replay each sign's win flag through the controller, from the pump-on of a restart on the stored band
    # A replay that fails or never holds lock leaves flag_cycles out, so the lock_flag row fails and the others stand.
    flagged = {}
    try:
        image = replay.build(folder)
        for lead in LEADS:
            flags = replay.win_flags(signs[lead]["table"], vdd, release)
            for clean, setting in replay.LOCK_SETTINGS.items():
                figures = replay.run(image, flags, RATE_800, code, setting, folder, f"replay_{lead}_{clean}")
                print(f"{lead} leading, {clean} clean cycles: lock from edge {figures['lock_edge']} of the pump-on, "
                      f"{figures['lock_falls']} falls, band dropped at edge {figures['band_dropped_edge']}", flush=True)
                if figures["lock_edge"] > 0 and figures["final_lock"] == 1 and figures["band_dropped_edge"] < 0:
                    flagged[(lead, clean)] = figures["lock_edge"]
    except measure.MeasurementError as error:
        print(f"controller replay failed: {error}", flush=True)
    for clean, name in zip(replay.LOCK_SETTINGS, ("flag_cycles", "flag_cycles_most_clean")):
        if all((lead, clean) in flagged for lead in LEADS):
            lead, value = worse({lead: flagged[(lead, clean)] for lead in LEADS})
            print(f"{name} = {value}")
            print(f"{name} from the {lead}-leading run, {clean} clean cycles", flush=True)
        else:
            print(f"{name} not printed: a sign did not hold lock by the end of its run", flush=True)

    # Run the mismatch offset once, at the final vctrl of the sign with the larger matched error
    # A run that fails leaves static_phase_error_ps unprinted, so its row fails and the others stand.
    lead, _ = worse({lead: signs[lead]["matched_static_phase_error_ps"] for lead in LEADS})
    final_vctrl = signs[lead]["final_vctrl_v"]
    print(f"mismatch offset at the final vctrl of the {lead}-leading run, {final_vctrl:.4f} V", flush=True)
    try:
        shift_ps, _ = offset.worst_offset_ps(header, netlist, vdd, final_vctrl, folder)
    except (ngspice.SimulationError, measure.MeasurementError) as error:
        print(f"mismatch offset failed: {error}", flush=True)
    else:
        print(f"mismatch_offset_ps = {shift_ps:.2f}")
        for lead in LEADS:
            signs[lead]["static_phase_error_ps"] = offset.total_ps(signs[lead]["static"], shift_ps)
            print(f"static_phase_error_ps_{lead} = {signs[lead]['static_phase_error_ps']:.2f}")

    # Give each row the worse sign, and leave out a figure that a sign lacks
    for name, form in ROW_FIGURES.items():
        if not all(name in signs[lead] for lead in LEADS):
            print(f"{name} not printed: a sign has no figure", flush=True)
            continue
        lead, value = worse({lead: signs[lead][name] for lead in LEADS})
        print(f"{name} = {form.format(value)}")
        print(f"{name} from the {lead}-leading run", flush=True)

    print(f"cpu_s = {time.process_time() - started + ngspice.children_seconds():.1f}")
    arrays = {"time": signs[LEADS[0]]["table"]["time"], "vctrl": signs[LEADS[0]]["table"]["v(vctrl)"]}
    for lead in LEADS:
        arrays[f"errors_{lead}"] = signs[lead]["errors"]
        arrays[f"model_errors_{lead}"] = signs[lead]["model_errors"]
        arrays[f"time_{lead}"] = signs[lead]["table"]["time"]
        arrays[f"vctrl_{lead}"] = signs[lead]["table"]["v(vctrl)"]
    np.savez_compressed(folder / "loop_summary.npz", **{key: value for key, value in arrays.items()
                                                          if key not in ("time", "vctrl")})
    return 0


if __name__ == "__main__":
    sys.exit(main())
