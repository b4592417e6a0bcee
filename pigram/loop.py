"""Whole-loop bench"""

import os
import shutil
import subprocess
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

# REF's tanh edges rise from 10% to 90% in the time of a 150 ps linear edge, and the phase step takes 0.1 ns
SHARPNESS = 2 * np.arctanh(0.8) * REF_PERIOD / (2 * np.pi * 0.8 * REF_EDGE)
PHASE_TIME = 0.1e-9
MAX_STEP = 20e-12

# Every corner integrates with trap. xmu below one half damps the point-to-point ringing of the
# stiff body-resistance nodes of the kit's transistors, which stopped the ss_hot run at a REF breakpoint.
OPTIONS = "method=trap reltol=3e-4 xmu=0.4 klu"

# ngspice cuts trtol from 7 to 1 in any deck with an XSPICE device, which halves the step of the running
# ring and rejects one point in five. xtrtol keeps 7, so the controller's run integrates as its probes do.
TRUNCATION = 7
PRESET_START_TOLERANCE = 5e-3

# Controls the loop bench drives, with their levels in the 800 MHz mode
STATIC = {"ring_en": 1, "sel14": 0, "div3": 0, "bypass34": 0}

# Controller in the whole loop
FIRST_EDGE = 10e-9
COSIM_DELAY = 300e-12
BRIDGE_EDGE = 100e-12
PLACEMENT_TOLERANCE = 0.2e-9
CONTROLS = ["div_rst", "cp_en", "int_hold", "vc_preset", "ring_en", "sel14", "div3", "bypass34", "b3", "b2", "b1", "b0"]
SOURCES = [ROOT / line for line in (ROOT / "rtl" / "controller.f").read_text().split()]
WRAPPER = ROOT / "dv" / "cosim" / "controller_cosim.sv"
COSIM_LIBRARIES = ("ivlng.so", "ivlng.vpi", "libvvp.so")

# Register writes, by the REF edge that samples them
BAND_800 = 2
CTRL = 0
ENABLE = 0x01
SELF_REFRESH = 0x08
VALID = 0x80
LOCK_CFG = 5
COLD_LOCK_CFG = 0x62
DEFAULT_LOCK_CFG = 0x68
WRITE_BAND = 2
WRITE_ENABLE = 3
WRITE_COLD_LOCK_CFG = WRITE_ENABLE + 1

# REF edges of the run: the cold start's pump-on follows 20 bias cycles and the release
PRELUDE_PUMP_ON = WRITE_ENABLE + 23
PRELUDE_TRACK = 30
REFRESH_CYCLES = 3
REFRESH_ENTRY = PRELUDE_PUMP_ON + PRELUDE_TRACK
REFRESH_EXIT = REFRESH_ENTRY + REFRESH_CYCLES
WRITE_DEFAULT_LOCK_CFG = REFRESH_ENTRY - 1
EXIT_RING_ON = REFRESH_EXIT + 1
EXIT_PUMP_ON = REFRESH_EXIT + 3
RUN_EDGES = EXIT_PUMP_ON + CYCLES + 1

# REF edges of the probe's replay of the exit
PROBE_RING_OFF = 4
PROBE_RING_ON = PROBE_RING_OFF + REFRESH_CYCLES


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


def edge_time(edge):
    """Middle of a REF source edge on the run's grid, before any phase step."""
    return FIRST_EDGE + edge * REF_PERIOD


def reference_shift(first_fb, ref_delay, lead):
    """Phase step of REF at the exit's pump-on edge that puts the first compared edges STEP_ERROR apart.

    first_fb is the first feedback edge after the falling REF edge that releases the dividers, measured
    from that edge.
    """
    if lead not in ("fb", "ref"):
        raise measure.MeasurementError(f"the leading clock must be fb or ref, not {lead!r}")
    target = -STEP_ERROR if lead == "fb" else STEP_ERROR
    shift = first_fb - target - ref_delay - REF_PERIOD / 2
    low = REF_PERIOD / 2 + shift
    if low - REF_EDGE < COSIM_DELAY + BRIDGE_EDGE + EDGE:
        raise measure.MeasurementError(f"the pump-on edge would come {low * 1e9:.2f} ns after the releasing edge, "
                                       f"inside the detector's reset")
    if shift > REF_PERIOD / 2:
        raise measure.MeasurementError(f"a REF phase step of {shift * 1e9:.2f} ns is more than half a period")
    return shift


def reference_rises(edges, shift, shifted_from):
    """Middles of the rising REF edges, every edge from shifted_from on moved by shift."""
    return [edge_time(edge) + (shift if edge >= shifted_from else 0.0) for edge in range(edges)]


def reference_expression(vdd, shift, shifted_from):
    """REF as a smooth function of time: tanh edges centred on the grid, the phase step between two edges.

    The phase moves by shift halfway between the falling edge before shifted_from and the shifted rising
    edge, while REF is low, and the wave is held low up to a quarter period before the first edge.
    """
    middle = (edge_time(shifted_from - 0.5) + edge_time(shifted_from) + shift) / 2
    phase = f"{shift:.6e}*0.5*(1+tanh((time-{middle:.6e})/{PHASE_TIME:.1e}))"
    wave = f"tanh({SHARPNESS:.4f}*sin({2 * np.pi / REF_PERIOD:.9e}*(time-{FIRST_EDGE:.4e}-{phase})))"
    start = FIRST_EDGE - REF_PERIOD / 4
    return f"{vdd / 2:g}*(1+{wave})*0.5*(1+tanh((time-{start:.4e})/{PHASE_TIME:.1e}))"


def reference_lines(vdd, shift=0.0, shifted_from=0):
    """REF through its source resistance; a behavioural source, because a PWL corner is a breakpoint."""
    return [f"bref ref_src 0 v={reference_expression(vdd, shift, shifted_from)}", "rref ref_src ref 200"]


def reference_clock(edges, shift, shifted_from):
    """d_source lines of the controller's clock, switching at the middle of every REF source edge."""
    lines = ["* time ref_clk", f"{0.0:.5e} 0s"]
    for rise in reference_rises(edges, shift, shifted_from):
        lines += [f"{rise:.5e} 1s", f"{rise + REF_PERIOD / 2:.5e} 0s"]
    return "\n".join(lines) + "\n"


def register_script(code):
    """d_source lines for rst_n and the register port: band, enable, lock settings, self-refresh set and cleared.

    The cold start flags lock after two clean cycles instead of eight, so that it reliably enters self-refresh
    from lock, and LOCK_CFG is back at its reset value before self-refresh, so the exit is judged with it.
    """
    writes = {WRITE_BAND: (BAND_800, VALID | code), WRITE_ENABLE: (CTRL, ENABLE),
              WRITE_COLD_LOCK_CFG: (LOCK_CFG, COLD_LOCK_CFG), WRITE_DEFAULT_LOCK_CFG: (LOCK_CFG, DEFAULT_LOCK_CFG),
              REFRESH_ENTRY: (CTRL, ENABLE | SELF_REFRESH), REFRESH_EXIT: (CTRL, ENABLE)}

    def row(time, reset_high, enable, address, data):
        bits = [reset_high, enable] + [(address >> bit) & 1 for bit in (2, 1, 0)] + [(data >> bit) & 1 for bit in range(7, -1, -1)]
        return f"{time:.5e} " + " ".join(f"{bit}s" for bit in bits)

    # Change the port at the falling edge before its sampling edge; a write at the next edge replaces the idle row
    rows = {0.0: (0, 0, 0, 0), edge_time(-0.5): (1, 0, 0, 0)}
    for edge, (address, data) in sorted(writes.items()):
        rows[round(edge_time(edge + 0.5), 15)] = (1, 0, address, data)
        rows[round(edge_time(edge - 0.5), 15)] = (1, 1, address, data)
    lines = ["* time rst_n reg_we reg_addr[2:0] reg_wdata[7:0]"]
    lines += [row(time, *rows[time]) for time in sorted(rows)]
    return "\n".join(lines) + "\n"


def cosim_libraries():
    """The Icarus shim and library that d_cosim loads, next to ngspice's own code models."""
    simulator = shutil.which("ngspice")
    if simulator is None:
        raise ngspice.SimulationError("ngspice is not installed")
    folder = Path(simulator).resolve().parent.parent / "lib" / "ngspice"
    missing = [name for name in COSIM_LIBRARIES if not (folder / name).is_file()]
    if missing:
        raise ngspice.SimulationError(f"d_cosim cannot run the controller: {', '.join(missing)} missing from {folder}")
    return folder


def build_controller(folder):
    """Compile the controller and its port wrapper for d_cosim, in the run's own folder."""
    cosim_libraries()
    if shutil.which("iverilog") is None:
        raise ngspice.SimulationError("iverilog is not installed, so the controller cannot join the loop")
    build = Path(folder).resolve() / "cosim"
    build.mkdir(parents=True, exist_ok=True)
    commands = build / "controller.cmd"
    commands.write_text("+timescale+1ns/1ps\n")
    image = build / "controller.vvp"
    image.unlink(missing_ok=True)
    done = subprocess.run(["iverilog", "-g2012", "-Wall", "-c", str(commands), "-s", "controller_cosim",
                           "-o", str(image), str(WRAPPER), *map(str, SOURCES)], capture_output=True, text=True)
    if done.returncode != 0 or done.stderr.strip() or not image.is_file():
        raise ngspice.SimulationError(f"the controller did not compile cleanly for d_cosim:\n{done.stderr}")
    return image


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
              ".control", "set num_threads=1", f"set xtrtol={TRUNCATION}", "set wr_singlescale", "set wr_vecnames",
              "run", "rusage all",
              f"wrdata {output} v(xpll.refi) v(fb) v(vctrl) v(xpll.xlf.c1) i(vip) v(win) v(fbc) v(clk0)",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def control_edge(edge, vdd, rising):
    """A controller output that changes at a REF edge, as d_cosim and its bridge give it."""
    time = edge_time(edge) + COSIM_DELAY
    low, high = (0, vdd) if rising else (vdd, 0)
    return time, f"{time:.5e} {low} {time + BRIDGE_EDGE:.5e} {high}"


def exit_probe_deck(header, netlist, vdd, code, vctrl, kick, output, parents=PARENTS):
    """The core with the pump off: the ring runs, stops for the self-refresh and restarts as at the exit."""
    lines = [f"* PIGRAM exit probe, band {code}, vctrl {vctrl:.4f} V",
             f".include {header}", f".include {netlist}", *(f".include {path}" for path in parents),
             f"vip vdd 0 {vdd}", f"vbench vbench 0 {vdd}"]

    # reference on the run's grid
    lines += reference_lines(vdd)

    # controls with the controller's self-refresh timing
    _, ring_off = control_edge(PROBE_RING_OFF, vdd, False)
    _, ring_on = control_edge(PROBE_RING_ON, vdd, True)
    _, hold = control_edge(PROBE_RING_OFF + 0.5, vdd, True)
    release_time, release = control_edge(PROBE_RING_ON + 1.5, vdd, False)
    bits = [(code >> index) & 1 for index in range(4)]
    for index, bit in enumerate(bits):
        lines += driven(f"b{index}", f"dc {bit * vdd}")
    for name in ("sel14", "div3", "bypass34", "vc_preset", "cp_en", "int_hold"):
        lines += driven(name, "dc 0")
    lines += driven("ring_en", f"pwl(0 {vdd} {ring_off} {ring_on})")
    lines += driven("div_rst", f"pwl(0 {vdd} {WARMUP:.4e} {vdd} {WARMUP + EDGE:.4e} 0 {hold} {release})")
    lines += core_lines()
    lines += [f".ic v(vctrl)={vctrl:.4f} v(xpll.xlf.c1)={vctrl:.4f}",
              f".nodeset v(vctrl)={vctrl:.4f} v(xpll.xlf.c1)={vctrl:.4f}", *kick]
    stop = release_time + PROBE_TIME
    lines += analysis_lines(stop, output, ["v(xpll.refi)", "v(fb)", "v(vctrl)", "v(clk0)"])
    return "\n".join(lines) + "\n"


def core_lines():
    """The core and the loads of its outputs."""
    lines = ["xpll ref b0 b1 b2 b3 ring_en sel14 div3 bypass34 cp_en vc_preset int_hold div_rst",
             "+ clk0 clk90 clk180 clk270 fb fbc win vctrl vdd 0 pll_core"]
    lines += [f"cl_{name} {name} 0 30f" for name in ("clk0", "clk90", "clk180", "clk270")]
    lines += ["cl_fbc fbc 0 5f", "cl_win win 0 5f"]
    return lines


def analysis_lines(stop, output, vectors):
    return [f".options {OPTIONS}", f".tran 5p {stop:.4e} 0 {MAX_STEP:.1e}",
            ".control", "set num_threads=1", f"set xtrtol={TRUNCATION}", "set wr_singlescale", "set wr_vecnames",
            "run", "rusage all",
            f"wrdata {output} {' '.join(vectors)}", "quit", ".endc", ".end"]


def cosim_deck(header, netlist, vdd, code, vctrl, shift, image, script, clock, output, parents=PARENTS):
    """The whole transistor loop under its controller, from reset to the self-refresh exit and its lock."""
    lines = [f"* PIGRAM loop under the controller, band {code}",
             f".include {header}", f".include {netlist}", *(f".include {path}" for path in parents),
             f"vip vdd 0 {vdd}", f"vbench vbench 0 {vdd}"]

    # reference stepped at the exit's pump-on edge
    lines += reference_lines(vdd, shift, EXIT_PUMP_ON)

    # controller inputs from the core, its clock and the register script
    # The clock file switches at the middle of each edge of the REF source, where ref_src crosses vdd/2, so
    # the controller takes every REF edge at the instant the detector's source edge crosses, refbuf's delay before it.
    port = ["reg_addr2", "reg_addr1", "reg_addr0"] + [f"reg_wdata{bit}" for bit in range(7, -1, -1)]
    lines += ["asense [fbc win] [fbc_d win_d] sense_bridge",
              f".model sense_bridge adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p",
              "aclock [ref_d] reference_clock",
              f'.model reference_clock d_source input_file="{Path(clock).resolve()}"',
              f"ascript [rst_n_d reg_we_d {' '.join(port)}] register_script",
              f'.model register_script d_source input_file="{Path(script).resolve()}"']

    # controller, its outputs through bridges and kit buffers
    # The bridges switch in BRIDGE_EDGE and d_cosim adds COSIM_DELAY, about a kit flip-flop's clock to output.
    outputs = [f"{name}_d" for name in ["lock"] + CONTROLS]
    lines += [f"acontroller [ref_d rst_n_d fbc_d win_d reg_we_d {' '.join(port)}] [{' '.join(outputs)}] controller",
              f'.model controller d_cosim simulation="ivlng" sim_args=["{image}"] delay={COSIM_DELAY:.1e}',
              f"adrive [{' '.join(outputs)}] [lock {' '.join(f'{name}_src' for name in CONTROLS)}] drive_bridge",
              f".model drive_bridge dac_bridge out_low=0 out_high={vdd} t_rise={BRIDGE_EDGE:.1e} t_fall={BRIDGE_EDGE:.1e}",
              "cl_lock lock 0 5f"]
    lines += [f"xb_{name} {name}_src 0 0 vbench vbench {name} sky130_fd_sc_hd__buf_2" for name in CONTROLS]
    lines += core_lines()

    # start from the preset, which the controller's own preset then moves to vmid
    stop = edge_time(EXIT_PUMP_ON + CYCLES - 0.5) + shift
    lines += [f".ic v(vctrl)={vctrl:.4f} v(xpll.xlf.c1)={vctrl:.4f}",
              f".nodeset v(vctrl)={vctrl:.4f} v(xpll.xlf.c1)={vctrl:.4f}"]
    lines += analysis_lines(stop, output, ["v(xpll.refi)", "v(fb)", "v(vctrl)", "v(xpll.xlf.c1)", "i(vip)", "v(win)",
                                           "v(fbc)", "v(clk0)", "v(cp_en)", "v(ring_en)", "v(lock)"])
    return "\n".join(lines) + "\n"


def last_at_each_time(table):
    """The table with one row per instant, the last that ngspice wrote there.

    Around some controller events ngspice restarts from a tiny step and writes several rows at one instant.
    """
    time = measure._vector(table["time"], "time")
    if np.any(np.diff(time) < 0):
        raise measure.MeasurementError("time runs backwards in the table")
    keep = np.append(np.diff(time) > 0, True)
    return {name: np.asarray(values)[keep] for name, values in table.items()}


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


def exit_probe(header, netlist, vdd, code, vctrl, kick, folder, name):
    """Ring frequency before the stop, and the first feedback edge after the exit's release, from its REF edge."""
    text = exit_probe_deck(header, netlist, vdd, code, vctrl, kick, f"{name}.txt")
    ngspice.run(text, folder, name)
    table = preset_held(ngspice.read_table(Path(folder) / f"{name}.txt"), vctrl)
    time = table["time"]
    running = time < edge_time(PROBE_RING_OFF)
    hertz = measure.frequency(time[running], table["v(clk0)"][running], vdd / 2, periods=PROBE_PERIODS)
    releasing = edge_time(PROBE_RING_ON + 1.5)
    fb_edges = measure.crossings(time, table["v(fb)"], vdd / 2)
    fb_edges = fb_edges[fb_edges > releasing]
    ref_edges = measure.crossings(time, table["v(xpll.refi)"], vdd / 2)
    ref_edges = ref_edges[ref_edges > FIRST_EDGE / 2]
    if fb_edges.size == 0 or ref_edges.size == 0:
        raise measure.MeasurementError(f"no feedback or reference edge in the {name} run: the ring did not restart, "
                                       f"or the dividers or the reference buffer did not run")
    ref_delay = float(ref_edges[0] - edge_time(np.round((ref_edges[0] - FIRST_EDGE) / REF_PERIOD)))
    return float(fb_edges[0] - releasing), ref_delay, hertz


def exit_edges(time, wave, vdd, name, expected):
    """Rising edges of a controller output; the run must show exactly the expected count."""
    edges = measure.crossings(time, wave, vdd / 2)
    if edges.size != expected:
        raise measure.MeasurementError(f"{name} rose {edges.size} times in the run, not {expected}")
    return edges


def first_pumped_cycle(ref_edges, errors, pump_on):
    """First cycle whose detector pulse is still open when the pump comes on.

    A cycle's pulse ends at its later edge, the REF edge plus the error when fb is late, so a pump that
    comes on after that edge cannot correct the cycle.
    """
    ref_edges = measure._vector(ref_edges, "reference edges")
    errors = measure._vector(errors, "phase errors")
    if ref_edges.size != errors.size:
        raise measure.MeasurementError(f"{ref_edges.size} reference edges against {errors.size} phase errors")
    later = ref_edges + np.maximum(errors, 0.0)
    pumped = np.flatnonzero(later > pump_on)
    if pumped.size == 0:
        raise measure.MeasurementError("the pump came on after every compared cycle")
    return int(pumped[0])


def flag_cycles(ref_edges, pump_on, lock_rises, cycles):
    """REF edges from the pump-on to the first rise of lock after it; the whole run when lock never rises."""
    ref_edges = np.asarray(ref_edges, float)
    if ref_edges.size < 2 or np.any(np.diff(ref_edges) <= 0):
        raise measure.MeasurementError("the reference edges must be two or more and rise strictly")
    if not ref_edges[0] <= pump_on <= ref_edges[-1]:
        raise measure.MeasurementError(f"the pump-on at {pump_on:.4g} s lies outside the reference edges")
    later = [rise for rise in np.asarray(lock_rises, float) if rise > pump_on]
    if not later:
        return cycles
    return int(np.count_nonzero((ref_edges > pump_on) & (ref_edges <= later[0])))


def main():
    from . import model, modelbench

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

    # build the controller for d_cosim and write its register script
    image = build_controller(folder)
    script = folder / "registers.txt"
    script.write_text(register_script(code))
    print(f"controller built for d_cosim: {image}", flush=True)

    # preset vctrl where the ring runs at the target inside the loop, with the pump off
    kick = bands.kick_lines("xpll.xvco", vdd)
    _, _, hertz = probe(header, netlist, vdd, code, vctrl, kick, folder, "probe")
    shift = (TARGET_HZ - hertz) / gain
    if abs(shift) > PRESET_TOLERANCE:
        print(f"ring runs at {hertz / 1e6:.2f} MHz in the loop at {vctrl:.4f} V, preset moved by {shift * 1e3:.1f} mV",
              flush=True)
        vctrl += shift
    print(f"preset_vctrl_v = {vctrl:.4f}")
    print(f"preset_shift_mv = {(vctrl - tuned) * 1e3:.1f}")

    # replay the self-refresh exit on the core to find its first feedback edge
    first_fb, ref_delay, hertz = exit_probe(header, netlist, vdd, code, vctrl, kick, folder, "exit_probe")
    print(f"ring runs at {hertz / 1e6:.2f} MHz in the loop at the preset; after the exit the first feedback edge "
          f"comes {first_fb * 1e9:.3f} ns after the releasing REF edge, reference buffer delay {ref_delay * 1e12:.0f} ps",
          flush=True)

    # The controller releases the dividers on a falling REF edge and starts the pump on the next rising one,
    # and the first fb edge lies on the restarted ring's own edges. A REF duty cycle would move that release
    # and so snap the first error to the ring's grid, so REF takes one phase step at the pump-on edge instead.
    lead = leading_clock()
    step = reference_shift(first_fb, ref_delay, lead)
    print(f"loop starts with {lead} leading by {STEP_ERROR * 1e9:.1f} ns, REF stepped by {step * 1e9:.3f} ns "
          f"at the exit's pump-on edge", flush=True)

    # run the controller's cold start, lock, self-refresh and exit in the whole transistor loop
    clock = folder / "reference.txt"
    clock.write_text(reference_clock(RUN_EDGES, step, EXIT_PUMP_ON))
    text = cosim_deck(header, netlist, vdd, code, vctrl, step, image, script, clock, "loop.txt")
    log = ngspice.run(text, folder, "loop", minutes=30)
    work = ngspice.transient_work(log)
    print(f"loop run: {work['points']} time points, {work['iterations']} iterations, "
          f"{work['rejected']} rejected, {EXIT_PUMP_ON + CYCLES} REF cycles", flush=True)
    table = preset_held(last_at_each_time(ngspice.read_table(folder / "loop.txt")), vctrl)
    time_points = table["time"]

    # find the two pump-ons and check that the exit started from lock
    pump_ons = exit_edges(time_points, table["v(cp_en)"], vdd, "cp_en", 2)
    exit_edges(time_points, table["v(ring_en)"], vdd, "ring_en", 2)
    lock_rises = measure.crossings(time_points, table["v(lock)"], vdd / 2)
    pump_on = float(pump_ons[1])
    expected = edge_time(EXIT_PUMP_ON) + step
    if not expected < pump_on < expected + REF_PERIOD / 4:
        raise measure.MeasurementError(f"the exit's pump-on came at {pump_on * 1e9:.2f} ns, not just after the REF edge "
                                       f"at {expected * 1e9:.2f} ns: the controller did not take the short exit")
    before = lock_rises[(lock_rises > pump_ons[0]) & (lock_rises < edge_time(REFRESH_ENTRY))]
    if before.size == 0:
        raise measure.MeasurementError("the controller did not flag lock before self-refresh, so the run is no "
                                       "self-refresh exit from lock")
    print(f"cold start: pump on at {pump_ons[0] * 1e9:.1f} ns, lock after "
          f"{(before[0] - pump_ons[0]) / REF_PERIOD:.1f} REF cycles, self-refresh from REF edge {REFRESH_ENTRY} "
          f"to {REFRESH_EXIT}", flush=True)

    # phase error per reference cycle at the detector's inputs, from the exit's pump-on edge
    ref_edges = measure.crossings(time_points, table["v(xpll.refi)"], vdd / 2)
    ref_edges = ref_edges[ref_edges > pump_on - REF_PERIOD / 2]
    fb_edges = measure.crossings(time_points, table["v(fb)"], vdd / 2)
    errors = measure.phase_errors(ref_edges, fb_edges)
    flag = flag_cycles(ref_edges, pump_on, lock_rises, CYCLES)

    # A run that has not settled by its end reports the whole run, so the row fails with a figure
    try:
        settle = measure.settle_cycles(errors, SETTLE_TOLERANCE, FINAL_CYCLES)
    except measure.MeasurementError as error:
        print(f"not settled: {error}", flush=True)
        settle = errors.size
    static = measure.static_phase_error(errors, FINAL_CYCLES)

    # measure power and vctrl over the exit
    window = (ref_edges[-FINAL_CYCLES - 1], ref_edges[-1])
    power = measure.average_power(time_points, table["i(vip)"], vdd, *window)
    held = float(np.interp(pump_on, time_points, table["v(vctrl)"]))
    final_vctrl = float(np.interp(ref_edges[-1], time_points, table["v(vctrl)"]))

    for cycle, error in enumerate(errors):
        print(f"cycle {cycle:2d}: phase error {error * 1e12:8.1f} ps", flush=True)
    print(f"initial_error_ps = {errors[0] * 1e12:.1f}")
    print(f"settle_cycles = {settle}")
    print(f"flag_cycles = {flag}")
    print(f"static_phase_error_ps = {abs(static) * 1e12:.2f}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"held_vctrl_v = {held:.4f}")
    print(f"final_vctrl_v = {final_vctrl:.4f}")
    print(f"preset_error_mv = {(held - final_vctrl) * 1e3:.1f}")

    # refuse a start that missed the step
    target = -STEP_ERROR if lead == "fb" else STEP_ERROR
    if abs(errors[0] - target) > PLACEMENT_TOLERANCE:
        raise measure.MeasurementError(f"the first compared error is {errors[0] * 1e9:.3f} ns, not within "
                                       f"{PLACEMENT_TOLERANCE * 1e9:.1f} ns of {target * 1e9:.1f} ns")

    # compare with the model stepped from the first cycle that the pump corrects
    # With fb leading, cp_en reaches the pump after the detector has reset cycle 0's DN pulse, as the
    # controller times it, so the transistor loop first corrects cycle 1. The model pumps from its own start.
    # A model that cannot run leaves step_error_pct unprinted, so its row fails and the others stand.
    model_errors = np.full(errors.size, np.nan)
    try:
        first = first_pumped_cycle(ref_edges[:errors.size], errors, pump_on)
        print(f"the pump first acts in cycle {first}; the model starts there", flush=True)
        model_errors[first:] = model.step_response(parameters, float(errors[first]), errors.size - first,
                                                   max(HOLD_CYCLES - first, 0))
        step_error = model.agreement_pct(model_errors[first:], errors[first:], errors[first])
    except (model.ModelError, measure.MeasurementError) as error:
        print(f"model comparison failed: {error}", flush=True)
    else:
        for cycle in range(first, errors.size):
            print(f"model cycle {cycle:2d}: phase error {model_errors[cycle] * 1e12:8.1f} ps", flush=True)
        print(f"step_error_pct = {step_error:.2f}")

    print(f"cpu_s = {time.process_time() - started + ngspice.children_seconds():.1f}")
    exit_part = time_points >= pump_on - REF_PERIOD / 2
    np.savez_compressed(folder / "loop_summary.npz", errors=errors, model_errors=model_errors,
                        time=time_points[exit_part] - pump_on, vctrl=table["v(vctrl)"][exit_part])
    return 0


if __name__ == "__main__":
    sys.exit(main())
