"""Loop model bench"""

import concurrent.futures
import functools
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np
import scipy.optimize
import scipy.signal

from . import bands, jitter, measure, model, ngspice, restart

ROOT = Path(__file__).resolve().parent.parent
VMID = bands.VMID
TARGET_HZ = restart.TARGET_HZ
NEAR_SPAN = 0.01
KICK_SPAN = (-0.3, -0.15, 0.15)
SETTLE_TIME = 20e-9
SPREAD_START = 100e-9
RUN_STOP = 150e-9
STEP_AT = 150e-9
STEP_MV = 20
STEP_STOP = 200e-9
PATH_STOP = 350e-9
NODE_START = 100.0
NODE_STOP = 3e9
NODE_POINTS = 20
OSC_STEPS_PER_CYCLE = 50
FIT_BEFORE = 10e-9
STEP_FIT_CYCLES = 0.01
SWEEP_STEP = 0.02
RAMP_START = 100e-9
RAMP_TIME = 1e-6
RAMP_STEP = 10e-9
AC_HZ = 1e6
LOAD_HZ = 5e6
LOCK_CYCLES = 2
WORKERS = 2
# Exit status of dv.run when the controller never flagged lock
UNLOCKED = 3


# Corner and netlists

def corner_inputs():
    header, netlist = ngspice.signoff_files()
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    return header, netlist, vdd


def deck_head(title, header, netlist, parents=()):
    lines = [f"* {title}", f".include {header}", f".include {netlist}"]
    return lines + [f".include {ROOT / parent}" for parent in parents]


def control_lines():
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]


# Starting levels of the bias generator's own nodes

def subckt_lines(netlist, name):
    """Ports and device lines, continuations joined, of one subcircuit of a netlist."""
    text = Path(netlist).read_text()
    found = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends", text, re.M | re.S | re.I)
    if not found:
        raise measure.MeasurementError(f"{netlist} holds no {name} subcircuit")
    head, *body = found.group(0).split("\n")[:-1]
    lines = []
    for line in body:
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line.strip())
    return head.split()[2:], lines


def device_nodes(words):
    """Nodes of one device line: up to the model name of a subcircuit instance, two of a resistor or capacitor."""
    kind = words[0][0].upper()
    if kind == "X":
        model = next((word for word in reversed(words[1:]) if "=" not in word), "")
        return words[1:words.index(model)]
    return words[1:3] if kind in "RC" else []


@functools.lru_cache(maxsize=None)
def own_nodes(netlist, name="bias_gen"):
    """Nodes of a subcircuit that are neither its ports nor ground, in netlist order, lower case."""
    try:
        ports, lines = subckt_lines(netlist, name)
    except (OSError, measure.MeasurementError):
        return ()
    outside = {port.lower() for port in ports} | {"0"}
    found = []
    for line in lines:
        for node in device_nodes(line.split()):
            if node.lower() not in outside and node.lower() not in found:
                found.append(node.lower())
    return tuple(found)


class BiasStarts(dict):
    """Levels of the bias generator's own nodes at the start of the latest ring run, by band code.

    The pump ramp starts from all of them. The held-ring noise runs start from the reference alone
    (REFERENCE), which sent every noise point at ff_cold and ss_cold through gmin stepping, 1.6 s
    each, while the whole set slowed the noise runs at tt by four fifths. A start moves the operating
    point within its tolerance, which moved the oscillator's step fit by up to 1.2% at ff_cold, so
    the ring's own transients start without one.
    """

    def note(self, code, path, netlist):
        """Keep the levels at the start of a band point's table, which must hold every node."""
        nodes = own_nodes(netlist)
        if nodes:
            table = ngspice.read_table(path)
            missing = [node for node in nodes if f"v(xvco.xbias.{node})" not in table]
            if missing:
                raise measure.MeasurementError(f"{path} lacks the bias generator's {', '.join(missing)}")
            self[code] = {node: float(table[f"v(xvco.xbias.{node})"][0]) for node in nodes}


STARTS = BiasStarts()
REFERENCE = ("pref",)


# Band search at vmid, counted as the controller counts

def point_deck(header, netlist, vdd, code, points, run, mode="four"):
    """The band deck for (vctrl, step, stop) points of one code, each also writing stage 1's outputs."""
    text = bands.deck(header, netlist, vdd, mode, [(code, vctrl, step, stop) for vctrl, step, stop in points], run)
    levels = " ".join(f"v(xvco.xbias.{node})" for node in own_nodes(netlist))
    for index in range(len(points)):
        probes = f"wrdata {run}_{index}.txt v(clk0)"
        written = next((line for line in text.split("\n") if line.startswith(probes)), None)
        if written is None:
            raise measure.MeasurementError(f"the band deck no longer writes {probes!r}")
        wanted = written if "v(xvco.out1p)" in written else f"{probes} v(xvco.out1p) v(xvco.out1n){written[len(probes):]}"
        text = text.replace(written, f"{wanted} {levels}".rstrip())
    return text


def point_frequency(path):
    """Frequency of stage 1 over the last periods of one band point's table."""
    table = ngspice.read_table(path)
    return measure.frequency(table["time"], table["v(xvco.out1p)"] - table["v(xvco.out1n)"], 0.0,
                             periods=bands.MEASURE_PERIODS)


def point_ok(hertz, step, stop):
    """Whether a point's run was fine and long enough for its frequency."""
    return hertz * step * bands.STEPS_PER_CYCLE <= 1.001 and hertz * (stop - SETTLE_TIME) >= bands.MEASURE_PERIODS


def point_plan(guess_hz):
    return (bands.GUESS_MARGIN / (bands.STEPS_PER_CYCLE * guess_hz),
            SETTLE_TIME + bands.MEASURE_PERIODS / (bands.GUESS_PROBE_MARGIN * guess_hz))


def band_point(folder, code, vctrl, guess_hz, name, mode="four"):
    """Frequency of the ring at one code and vctrl, over its last periods after SETTLE_TIME.

    The ring starts fast from its kick and reaches its frequency only as the bias generator's trim loop
    settles, which took about 15 ns at ss_hot (879 MHz falling to 781 MHz), so a band point of six
    periods reads up to 2.5% high. A run that was too short or too coarse is run again. The frequency
    is taken at the ring's stage 1 outputs, because at ss, 1.71 V and -40 C the ring ran while clk0
    never switched.
    """
    header, netlist, vdd = corner_inputs()
    step, stop = point_plan(guess_hz)
    for attempt in range(3):
        run = f"{name}_{attempt}" if attempt else name
        ngspice.run(point_deck(header, netlist, vdd, code, [(vctrl, step, stop)], run, mode), folder, run)
        try:
            hertz = point_frequency(Path(folder) / f"{run}_0.txt")
        except measure.MeasurementError:
            stop *= 2
            continue
        STARTS.note(code, Path(folder) / f"{run}_0.txt", netlist)
        if point_ok(hertz, step, stop):
            print(f"code {code:2d} at {vctrl:.3f} V: {hertz / 1e6:7.1f} MHz", flush=True)
            return hertz
        step = 1 / (bands.STEPS_PER_CYCLE * hertz)
        stop = SETTLE_TIME + (bands.MEASURE_PERIODS + 0.5) / hertz
    raise measure.MeasurementError(f"code {code} at {vctrl:.3f} V gave no steady frequency in three runs")


def band_points(folder, code, targets, name):
    """Frequencies of one code at several (vctrl, guess_hz) targets, run in one ngspice process.

    A point that the shared run leaves too short or too coarse is run again alone by band_point.
    """
    if not targets:
        return []
    header, netlist, vdd = corner_inputs()
    points = [(vctrl, *point_plan(guess)) for vctrl, guess in targets]
    ngspice.run(point_deck(header, netlist, vdd, code, points, name), folder, name)
    found = []
    for index, ((vctrl, guess), (_, step, stop)) in enumerate(zip(targets, points)):
        try:
            hertz = point_frequency(Path(folder) / f"{name}_{index}.txt")
        except measure.MeasurementError:
            hertz = None
        if hertz is not None:
            STARTS.note(code, Path(folder) / f"{name}_{index}.txt", netlist)
        if hertz is None or not point_ok(hertz, step, stop):
            hertz = band_point(folder, code, vctrl, guess, f"{name}_again_{index}")
        else:
            print(f"code {code:2d} at {vctrl:.3f} V: {hertz / 1e6:7.1f} MHz", flush=True)
        found.append(hertz)
    return found


class SearchPoints(dict):
    """Frequency of each code at vmid, run the first time the search reads it."""

    def __init__(self, folder, mode="four"):
        super().__init__()
        self.folder = folder
        self.mode = mode
        self.scale = 1.0

    def __missing__(self, code):
        guess = self.scale * bands.guess_hz(self.mode, code, VMID)
        name = f"search_{code}" if self.mode == "four" else f"search_{self.mode}_{code}"
        hertz = band_point(self.folder, code, VMID, guess, name, self.mode)
        self.scale = hertz / bands.guess_hz(self.mode, code, VMID)
        self[code] = hertz
        return hertz


def search_band(folder, mode="four", ratio=restart.RATIO):
    """The controller's binary search on counts at vmid (restart.search), run in at most five ring runs."""
    points = SearchPoints(folder, mode)
    code = restart.search(points, ratio)
    return code, dict(points)


def lock_point(folder, code, found):
    """Lock voltage of the chosen band from two or three points about 10 mV either side of it.

    Each point is placed 10 mV past the latest estimate, away from the previous point, so the second
    point lands on the other side of the target from the first whether or not the first overshot.
    A third point is run only when the first two do not straddle the target.
    """
    curve = {VMID: found[code]}
    last = VMID
    estimate = VMID + (TARGET_HZ - found[code]) / (0.38 * found[code])
    for attempt in range(3):
        vctrl = float(np.clip(estimate + NEAR_SPAN * np.sign(estimate - last or 1.0), 0.4, 1.3))
        guess = found[code] * (1 + 0.38 * (vctrl - VMID))
        curve[vctrl] = band_point(folder, code, vctrl, guess, f"near_{attempt}")
        volts = np.array(sorted(curve))
        hertz = np.array([curve[v] for v in volts])
        if np.any(np.diff(hertz) <= 0):
            raise measure.MeasurementError(f"band {code} tuning is not monotonic: {dict(zip(volts, hertz))}")
        if hertz[0] <= TARGET_HZ <= hertz[-1]:
            estimate = float(np.interp(TARGET_HZ, hertz, volts))
            if attempt:
                break
        else:
            slope = (curve[vctrl] - curve[last]) / (vctrl - last)
            estimate = vctrl + (TARGET_HZ - curve[vctrl]) / slope
        last = vctrl
    return restart.lock_voltage(curve), curve


# Oscillator alone: period spread, gain and response to a vctrl step

def oscillator_deck(header, netlist, vdd, code, vctrl, output, stop=STEP_STOP):
    lines = deck_head(f"Oscillator alone, band {code}, vctrl {vctrl:.4f} V", header, netlist, bands.PARENTS)
    volts = STEP_MV * 1e-3
    lines += [f"vdd vdd 0 {vdd}", f"ven ring_en 0 {vdd}", "vsel sel14 0 0",
              f"vctrl vctrl 0 pwl(0 {vctrl:.5f} {STEP_AT:.4e} {vctrl:.5f} {STEP_AT + 100e-12:.4e} {vctrl + volts:.5f})"]
    lines += [f"vb{bit} b{bit} 0 {vdd * level}" for bit, level in enumerate(bands.bits(code))]
    lines += ["xvco vctrl b0 b1 b2 b3 ring_en sel14 clk0 clk90 clk180 clk270 clkdiv vmid icp vdd 0 vco"]
    lines += [f"cl_{clock} {clock} 0 30f" for clock in ("clk0", "clk90", "clk180", "clk270")]
    lines += ["cl_clkdiv clkdiv 0 5f"]
    lines += ["xmcp icp icp 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58"]
    lines += bands.kick_lines("xvco", vdd)
    step = 1 / (OSC_STEPS_PER_CYCLE * TARGET_HZ)
    lines += [".options method=trap klu", f".tran {step:.3e} {stop:.4e} 0 {step:.3e}"]
    lines += control_lines() + ["run", f"wrdata {output} v(xvco.out1p) v(xvco.out1n) v(clk0)",
                                "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ring_edges(table):
    difference = table["v(xvco.out1p)"] - table["v(xvco.out1n)"]
    return measure.crossings(table["time"], difference, 0.0)


def period_spread(edges, start=SPREAD_START, stop=RUN_STOP):
    """Largest less smallest ring period among whole periods between start and stop."""
    edges = np.asarray(edges, float)
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < 3:
        raise measure.MeasurementError(f"{inside.size} ring edges between {start:.3g} and {stop:.3g} s, "
                                       f"too few for a period spread")
    periods = np.diff(inside)
    return float(periods.max() - periods.min())


def settled_integral(natural, damping, times):
    """Integral of the unit step response of w^2 / (s^2 + 2 z w s + w^2), at times of zero or more."""
    grid = np.linspace(0.0, max(float(np.max(times)), 1e-12), 4001)
    omega = 2 * np.pi * natural
    _, response = scipy.signal.step(([omega ** 2], [1, 2 * damping * omega, omega ** 2]), T=grid)
    integral = np.concatenate([[0.0], np.cumsum((response[1:] + response[:-1]) / 2 * np.diff(grid))])
    return np.interp(times, grid, integral)


def step_fit(edges, step_at, volts):
    """Gain and response of the ring to a vctrl step, fitted to the edge times around it.

    The ring's frequency is f0 + K dv h(t - step_at - d), with h the step response of a second-order
    bias path, and its integral must count exactly one cycle from each edge to the next.
    """
    edges = np.asarray(edges, float)
    edges = edges[edges >= step_at - FIT_BEFORE]
    if edges.size < 20 or edges[-1] < step_at + 30e-9:
        raise measure.MeasurementError(f"{edges.size} ring edges around the vctrl step, too few to fit its response")
    period = float(np.median(np.diff(edges[edges < step_at])))

    def residual(values):
        start_hz, gain, delay, natural, damping, offset = values
        after = np.maximum(edges - step_at - delay, 0.0)
        cycles = start_hz * (edges - edges[0]) + gain * volts * settled_integral(natural, damping, after) + offset
        return cycles - np.arange(edges.size)

    guess = (1 / period, 0.38 / period, 1e-9, 50e6, 0.4, 0.0)
    fit = scipy.optimize.least_squares(residual, guess, x_scale=(1e7, 1e7, 1e-9, 1e7, 0.1, 0.01),
                                       bounds=([0, -np.inf, 0, 1e6, 0.05, -1], [np.inf, np.inf, 10e-9, 2e9, 5, 1]))
    worst = float(np.max(np.abs(fit.fun)))
    if not fit.success or worst > STEP_FIT_CYCLES:
        raise measure.MeasurementError(f"the ring's step response does not fit a delayed second-order path "
                                       f"(worst residual {worst:.3g} cycles)")
    start_hz, gain, delay, natural, damping, _ = fit.x
    return {"f0": start_hz, "kvco": gain, "delay": delay, "natural": natural, "damping": damping,
            "residual": worst * period}


def oscillator(folder, code, vctrl, stop=STEP_STOP):
    """Period spread, the fitted step response over STEP_STOP, and the ring edges of a run to stop."""
    header, netlist, vdd = corner_inputs()
    text = oscillator_deck(header, netlist, vdd, code, vctrl, "oscillator.txt", stop)
    ngspice.run(text, folder, "oscillator")
    edges = ring_edges(ngspice.read_table(Path(folder) / "oscillator.txt"))
    if edges.size == 0 or edges[-1] < stop - 2e-9:
        raise measure.MeasurementError(f"the oscillator run to {stop * 1e9:.0f} ns has no ring edge after "
                                       f"{edges[-1] * 1e9 if edges.size else 0:.1f} ns")
    spread = period_spread(edges)
    response = step_fit(edges[edges <= STEP_STOP], STEP_AT, STEP_MV * 1e-3)
    print(f"oscillator at band {code}, {vctrl:.4f} V: {response['f0'] / 1e6:.2f} MHz, period spread "
          f"{spread * 1e12:.2f} ps, gain {response['kvco'] / 1e6:.1f} MHz/V, delay {response['delay'] * 1e9:.2f} ns, "
          f"bias path {response['natural'] / 1e6:.1f} MHz with damping {response['damping']:.2f}", flush=True)
    return spread, response, edges


# Admittance of the loaded vctrl node

def node_deck(header, netlist, vdd, code, vctrl, output):
    """Filter, pump and oscillator on vctrl, driven with 1 V AC at the lock point, pump idle and ring off.

    The ring is disabled because its balanced DC point defeats gmin and source stepping at ss_cold.
    Disabled, it only loses its tails from vbn, which is not on the path from vctrl.
    """
    lines = deck_head(f"vctrl node at band {code}, {vctrl:.4f} V", header, netlist, bands.PARENTS)
    lines += [f"vdd vdd 0 {vdd}", f"vhigh high 0 {vdd}", "vlow low 0 0", "vsel sel14 0 0"]
    lines += [f"vb{bit} b{bit} 0 {vdd * level}" for bit, level in enumerate(bands.bits(code))]
    lines += ["xvco vctrl b0 b1 b2 b3 low sel14 clk0 clk90 clk180 clk270 clkdiv vmid icp vdd 0 vco",
              "xcp low low high icp vctrl vdd 0 cpump",
              "xlf vctrl vmid low low vdd 0 loop_filter",
              f"vnode vctrl 0 dc {vctrl:.4f} ac 1"]
    lines += [f"cl_{clock} {clock} 0 30f" for clock in ("clk0", "clk90", "clk180", "clk270")]
    lines += ["cl_clkdiv clkdiv 0 5f", "cw_vctrl vctrl 0 5f", "cw_icp icp 0 3f", "cw_vmid vmid 0 5f"]
    lines += control_lines() + [f"ac dec {NODE_POINTS} {NODE_START:g} {NODE_STOP:g}",
                                "let node_re = real(-i(vnode))", "let node_im = imag(-i(vnode))",
                                f"wrdata {output} node_re node_im", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def node_admittance(folder, code, vctrl):
    """Frequencies and admittance Y of the loaded vctrl node from an AC run."""
    header, netlist, vdd = corner_inputs()
    ngspice.run(node_deck(header, netlist, vdd, code, vctrl, "node.txt"), folder, "node")
    table = ngspice.read_table(Path(folder) / "node.txt")
    hertz = np.asarray(table["frequency"], float)
    if hertz.size < 10 or hertz[0] > NODE_START * 1.01 or hertz[-1] < NODE_STOP * 0.99:
        raise measure.MeasurementError(f"the node run covers {hertz.size} points, not {NODE_START:g} to {NODE_STOP:g} Hz")
    admittance = np.asarray(table["node_re"], float) + 1j * np.asarray(table["node_im"], float)
    return hertz, admittance


def measured_figures(parameters, edges, node):
    """Bandwidth and phase margin from the measured step of the control path and the node's admittance."""
    times, phase = model.step_phase(edges, STEP_AT)
    hertz, admittance = node
    path = functools.partial(model.path_gain, times, phase, STEP_MV * 1e-3)
    impedance = functools.partial(model.node_impedance, hertz, admittance)
    bandwidth, margin = model.measured_loop_figures(parameters, path, impedance)

    # Report the path's gain and the node's capacitance at 1 MHz, the crossing and 100 MHz
    at = np.array([1e6, bandwidth, 100e6])
    capacitance = np.interp(at, hertz, admittance.imag) / (2 * np.pi * at)
    print(f"measured path {', '.join(f'{value / 1e6:.1f}' for value in np.abs(path(at)))} MHz/V and node "
          f"{', '.join(f'{value * 1e15:.0f}' for value in capacitance)} fF at 1 MHz, the crossing and 100 MHz; "
          f"path gain {path(np.zeros(1))[0].real / 1e6:.1f} MHz/V at {times[-1] * 1e9:.0f} ns", flush=True)
    return {"measured_bandwidth_mhz": bandwidth / 1e6, "measured_phase_margin_deg": margin,
            "node_ff_at_100mhz": capacitance[-1] * 1e15}


# Pump current against vctrl, from the bias generator's own reference

def pump_deck(header, netlist, vdd, code, vctrl, output):
    """Both pumps with the output ramped from 0 V to vdd and back, 1 V/us each way.

    A DC sweep of these pumps needed gmin and source stepping at most points and took two minutes at
    ss and -40 C, where the slow ramp takes seconds. The two directions are averaged to cancel its lag.
    """
    lines = deck_head("Pump current against output voltage", header, netlist)
    lines += [f"vdd vdd 0 {vdd}", f"vctrl vctrl 0 {vctrl:.4f}", f"ven ring_en 0 {vdd}", f"vhigh high 0 {vdd}", "vlow low 0 0"]
    lines += [f"vb{bit} b{bit} 0 {vdd * level}" for bit, level in enumerate(bands.bits(code))]
    top, end = RAMP_START + vdd * RAMP_TIME, RAMP_START + 2 * vdd * RAMP_TIME
    lines += [f"vsweep sweep 0 pwl(0 0 {RAMP_START:.4e} 0 {top:.4e} {vdd} {end:.4e} 0)",
              "vout_up sweep out_up 0", "vout_dn sweep out_dn 0"]
    for name, up, down in (("up", "high", "low"), ("dn", "low", "high")):
        lines += [f"xbias_{name} vctrl b0 b1 b2 b3 ring_en vbn_{name} vbp_{name} vmid_{name} icp_{name} vdd 0 bias_gen",
                  f"cw_vbn_{name} vbn_{name} 0 20f", f"cw_vbp_{name} vbp_{name} 0 20f",
                  f"xcp_{name} {up} {down} high icp_{name} out_{name} vdd 0 cpump"]
    for name in ("up", "dn"):
        lines += ngspice.instance_nodesets(STARTS.get(code), f"xbias_{name}")
    lines += [".options method=trap", f".tran {RAMP_STEP:.3e} {end:.4e} 0 {RAMP_STEP:.3e}"]
    lines += control_lines() + ["run", "let out = v(sweep)", "let up = -i(vout_up)", "let dn = i(vout_dn)",
                                "let vmid = v(vmid_up)", f"wrdata {output} out up dn vmid", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ramp_average(time, out, values, vdd, grid):
    """Mean of a quantity on the rising and falling halves of a ramp of out, on a grid of out."""
    top = RAMP_START + vdd * RAMP_TIME
    rising = (time >= RAMP_START) & (time <= top)
    falling = time >= top
    curves = []
    for half, order in ((rising, 1), (falling, -1)):
        x, y = out[half][::order], values[half][::order]
        if x.size < 10 or np.any(np.diff(x) <= 0) or x[0] > grid[0] + 1e-3 or x[-1] < grid[-1] - 1e-3:
            raise measure.MeasurementError(f"the pump ramp does not cover {grid[0]:.2f} to {grid[-1]:.2f} V in order")
        curves.append(np.interp(grid, x, y))
    return (curves[0] + curves[1]) / 2


def pump_currents(folder, code, vctrl):
    header, netlist, vdd = corner_inputs()
    ngspice.run(pump_deck(header, netlist, vdd, code, vctrl, "pump.txt"), folder, "pump")
    table = ngspice.read_table(Path(folder) / "pump.txt")
    sweep = np.linspace(0.0, vdd, int(round(vdd / SWEEP_STEP)) + 1)
    up = ramp_average(table["time"], table["out"], table["up"], vdd, sweep)
    down = ramp_average(table["time"], table["out"], table["dn"], vdd, sweep)
    vmid = float(np.median(table["vmid"]))
    icp = (np.interp(vctrl, sweep, up) + np.interp(vctrl, sweep, down)) / 2
    if not 1e-6 < icp < 1e-3:
        raise measure.MeasurementError(f"pump current at the lock voltage is {icp * 1e6:.3g} uA")
    print(f"pump at {vctrl:.3f} V: UP {np.interp(vctrl, sweep, up) * 1e6:.2f} uA, "
          f"DN {np.interp(vctrl, sweep, down) * 1e6:.2f} uA; vmid {vmid:.4f} V", flush=True)
    return sweep, up, down, vmid


# Detector reset delay, both pulses with REF and fb aligned

def detector_deck(header, netlist, vdd, output, code=0, level=0.85, skew=0.0, cycles=LOCK_CYCLES):
    """Detector and pump, fb skew after REF, the pump's output held at level and biased at code."""
    lines = deck_head("Detector pulses with aligned inputs", header, netlist)
    period = restart.REF_PERIOD
    band = " ".join("high" if bit else "low" for bit in bands.bits(code))
    lines += [f"vdd vdd 0 {vdd}", f"vhigh high 0 {vdd}", "vlow low 0 0", f"vctrl vctrl 0 {level:.4f}",
              f"vref ref_src 0 pulse(0 {vdd} 1n 150p 150p {period / 2 - 150e-12:.4e} {period:.4e})",
              f"vfb fb_src 0 pulse(0 {vdd} {1e-9 + skew:.4e} 100p 100p {period / 2 - 100e-12:.4e} {period:.4e})",
              "xref_buf ref_src 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2",
              "xfb_buf fb_src 0 0 vdd vdd fb sky130_fd_sc_hd__buf_2",
              "xpfd ref fb low up dn win vdd 0 pfd",
              f"xbias vctrl {band} high vbn vbp vmid icp vdd 0 bias_gen",
              "xcp up dn high icp vctrl_out vdd 0 cpump", f"vout vctrl_out 0 {level:.4f}"]
    lines += [".options method=trap klu", f".tran 5p {cycles * period:.4e}"]
    lines += control_lines() + ["run", "let pump = i(vout)",
                                f"wrdata {output} v(up) v(dn) v(ref) v(fb) pump", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def pulse_widths(time, value, level, after):
    """Widths of the pulses that rise after a time, from each rising crossing to the next falling one."""
    rises = measure.crossings(time, value, level)
    falls = measure.crossings(time, value, level, rising=False)
    rises = rises[rises > after]
    widths = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            widths.append(later[0] - rise)
    if not widths:
        raise measure.MeasurementError(f"no whole pulse after {after:.3g} s")
    return np.array(widths)


def reset_delay(table, vdd):
    """Reset delay and UP less DN width of the last pulse pair of a run with REF and fb aligned."""
    up = pulse_widths(table["time"], table["v(up)"], vdd / 2, restart.REF_PERIOD)
    down = pulse_widths(table["time"], table["v(dn)"], vdd / 2, restart.REF_PERIOD)
    if up.size < LOCK_CYCLES - 1 or down.size < LOCK_CYCLES - 1:
        raise measure.MeasurementError(f"{up.size} UP and {down.size} DN pulses after the first period, "
                                       f"not one a cycle")
    print(f"detector pulses with aligned inputs: UP {up.mean() * 1e12:.0f} ps, DN {down.mean() * 1e12:.0f} ps", flush=True)
    return float((up[-1] + down[-1]) / 2), float(up[-1] - down[-1])


# Pump current through a lock cycle at the lock point, for the reference spur

def lock_cycle(folder, code, vctrl, skew, name):
    """Table and REF edge of the second period of a lock-cycle run.

    The detector deck is run with the pump biased at the lock band and its output held at the lock
    voltage, so the pulse pair and the leakage are those of lock. With the inputs aligned, the second
    pulse pair also gives the detector's reset delay. It matched the fourth pair of a run at band 0
    and 0.85 V to 0.04 ps at every corner, so that run was dropped.
    """
    header, netlist, vdd = corner_inputs()
    text = detector_deck(header, netlist, vdd, f"{name}.txt", code, vctrl, skew, LOCK_CYCLES)
    ngspice.run(text, folder, name)
    table = ngspice.read_table(Path(folder) / f"{name}.txt")
    edges = measure.crossings(table["time"], table["v(ref)"], vdd / 2)
    period = restart.REF_PERIOD
    whole = edges[(edges >= period) & (edges + 3 * period / 4 <= table["time"][-1])]
    if whole.size == 0:
        raise measure.MeasurementError(f"{name} holds no whole period after its first, REF edges at {edges}")
    return table, float(whole[0])


def spur_figures(folder, parameters, aligned=None):
    """Reference spur at the output from the lock cycle's pump current, the filter and the ring gain.

    A first run with REF and fb aligned gives the net charge of the pulse pair. The loop cancels it
    by moving fb, so a second run delays fb by that charge over Icp, and its period is the current of
    lock. What little charge remains is returned at the REF edge by lock_harmonics. The aligned run
    is the one that block_work made (table and edge), or is made here.
    """
    code, vctrl, period = parameters.lock_code, parameters.lock_vctrl, parameters.ref_period
    table, edge = aligned or lock_cycle(folder, code, vctrl, 0.0, "lock_aligned")
    aligned = model.lock_charge(table["time"], table["pump"], edge, period)
    skew = -aligned / parameters.icp
    if abs(skew) > period / 10:
        raise measure.MeasurementError(f"a lock cycle with aligned inputs leaves {aligned * 1e15:.3g} fC, "
                                       f"{skew * 1e12:.0f} ps of fb skew")
    table, edge = lock_cycle(folder, code, vctrl, skew, "lock_cycle")
    time, current = table["time"], table["pump"]
    charge = model.lock_charge(time, current, edge, period)

    # Carry the harmonics of the pump current through the filter to the ring
    harmonics = model.lock_harmonics(time, current, edge, period)
    ripple = model.vctrl_ripple(parameters, harmonics)
    sensed = model.ring_ripple(parameters, ripple)
    quiet = np.linspace(edge + period / 2, edge + 3 * period / 4, 1001)
    offset = 1 / period
    figures = {
        "lock_skew_ps": skew * 1e12,
        "lock_residual_fc": charge * 1e15,
        "pump_leakage_na": float(np.mean(np.interp(quiet, time, current))) * 1e9,
        "ripple_mv": abs(ripple[0]) * 1e3,
        "spur_dbc": model.spur_dbc(parameters.kvco, abs(ripple[0]), offset),
        "spur_bias_path_dbc": model.spur_dbc(parameters.kvco, abs(sensed[0]), offset),
    }
    print(f"lock cycle at band {code}, {vctrl:.4f} V: {aligned * 1e15:.3f} fC with aligned inputs, "
          f"{charge * 1e15:.3f} fC with fb {skew * 1e12:.1f} ps late; pump current "
          + ", ".join(f"{abs(value) * 1e9:.1f}" for value in harmonics) + " nA and vctrl ripple "
          + ", ".join(f"{abs(value) * 1e6:.0f}" for value in ripple) + " uV at 100 MHz and up", flush=True)
    return figures


# R, C1 and C2 from the loop filter's own devices

def filter_devices(netlist):
    """Instance lines of the filter resistor, C1 and C2 in the loop_filter subcircuit of a netlist."""
    _, lines = subckt_lines(netlist, "loop_filter")
    parts = {"resistance": [], "c1": [], "c2": []}
    for line in lines:
        words = line.split()
        kind = words[0][0].upper()
        if kind == "X":
            model = next((word for word in reversed(words[1:]) if "=" not in word), "")
            nodes = words[1:words.index(model)]
            kind = "R" if "res" in model else "C" if "cap" in model else None
        elif kind in "RC":
            nodes = words[1:3]
        else:
            continue
        pair = set(nodes[:2])
        if kind == "R" and "vctrl" in pair:
            parts["resistance"].append(words)
        elif kind == "C" and pair == {"c1", "vss"}:
            parts["c1"].append(words)
        elif kind == "C" and pair == {"vctrl", "vss"}:
            parts["c2"].append(words)
    if len(parts["resistance"]) != 1 or not parts["c1"] or not parts["c2"]:
        raise measure.MeasurementError(f"loop_filter in {netlist}: expected one resistor at vctrl and capacitors "
                                       f"at c1 and vctrl, found {[len(part) for part in parts.values()]}")
    return parts


def passives_deck(header, netlist, parts):
    """Each filter device alone at 0.85 V with a 1 V AC source, so its current gives R or C."""
    lines = deck_head("Loop filter devices", header, netlist)
    probes = []
    for name, devices in parts.items():
        for index, words in enumerate(devices):
            node = f"{name}_{index}"
            far = f"{node}_far" if name == "resistance" else "0"
            if words[0][0].upper() == "X":
                model_at = max(place for place, word in enumerate(words) if "=" not in word)
                body = " 0" if model_at == 4 else ""
                lines.append(f"x{node} {node} {far}{body} {' '.join(words[model_at:])}")
            else:
                lines.append(f"{words[0][0]}{node} {node} {far} {' '.join(words[3:])}")
            lines.append(f"v{node} {node} 0 dc 0.85 ac 1")
            if name == "resistance":
                lines.append(f"v{node}_far {node}_far 0 dc 0.85")
            probes.append(f"v{node}")
    lines += control_lines() + [f"ac lin 1 {AC_HZ:.3e} {AC_HZ:.3e}"]
    for index, probe in enumerate(probes):
        lines += [f"let re_{index} = real(i({probe}))", f"let im_{index} = imag(i({probe}))",
                  f'echo "device {index} = $&re_{index} $&im_{index}"']
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", probes


def filter_values(folder):
    header, netlist, _ = corner_inputs()
    parts = filter_devices(netlist)
    text, probes = passives_deck(header, netlist, parts)
    log = ngspice.run(text, folder, "passives")
    current = []
    for index in range(len(probes)):
        found = re.search(rf"^device {index} = (\S+) (\S+)\s*$", log, re.M)
        if not found:
            raise measure.MeasurementError(f"passives run printed no current for device {index}")
        current.append(complex(float(found.group(1)), float(found.group(2))))
    values, index = {}, 0
    for name, devices in parts.items():
        part = current[index:index + len(devices)]
        index += len(devices)
        if name == "resistance":
            values[name] = 1 / abs(part[0].real)
        else:
            values[name] = sum(abs(value.imag) for value in part) / (2 * np.pi * AC_HZ)
    print(f"filter: R {values['resistance'] / 1e3:.2f} kOhm, C1 {values['c1'] * 1e12:.3f} pF, "
          f"C2 {values['c2'] * 1e12:.3f} pF", flush=True)
    return values


# Load of the pump and bias generator on vctrl

def load_deck(header, netlist, vdd, code, vctrl):
    """Pump and bias generator at the lock point, vctrl driven with 1 V AC at LOAD_HZ.

    The pump is enabled with UP and DN low, as between pulses in lock. Its output holds the replica
    amplifier's input pairs, and the bias generator's input is the gate of its V-to-I device.
    """
    lines = deck_head("Load on vctrl of pump and bias generator", header, netlist)
    lines += [f"vdd vdd 0 {vdd}", f"vhigh high 0 {vdd}", "vlow low 0 0"]
    lines += [f"vb{bit} b{bit} 0 {vdd * level}" for bit, level in enumerate(bands.bits(code))]
    lines += ["xbias vctrl b0 b1 b2 b3 high vbn vbp vmid icp vdd 0 bias_gen",
              "cw_vbn vbn 0 20f", "cw_vbp vbp 0 20f",
              "xcp low low high icp vctrl vdd 0 cpump",
              f"vload vctrl 0 dc {vctrl:.4f} ac 1"]
    lines += control_lines() + [f"ac lin 1 {LOAD_HZ:.3e} {LOAD_HZ:.3e}",
                                "let re_load = real(i(vload))", "let im_load = imag(i(vload))",
                                'echo "load = $&re_load $&im_load"', "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def vctrl_load(folder, code, vctrl):
    """Capacitance that the pump and the bias generator add to vctrl at LOAD_HZ."""
    header, netlist, vdd = corner_inputs()
    log = ngspice.run(load_deck(header, netlist, vdd, code, vctrl), folder, "load")
    found = re.search(r"^load = (\S+) (\S+)\s*$", log, re.M)
    if not found:
        raise measure.MeasurementError("load run printed no current")
    capacitance = abs(float(found.group(2))) / (2 * np.pi * LOAD_HZ)
    if not 1e-15 < capacitance < 10e-12:
        raise measure.MeasurementError(f"load on vctrl of {capacitance * 1e12:.3g} pF")
    print(f"pump and bias generator load vctrl with {capacitance * 1e12:.3f} pF at {LOAD_HZ / 1e6:.0f} MHz", flush=True)
    return capacitance


# Parameters of the loop at this corner

def fitted_tables(found, code, vctrl, kvco, grid, lock_hz=TARGET_HZ, curve=None):
    """Tuning tables of every band, the typical shape fitted to this corner's measured points.

    The code law (8 + code)^a and its scale come from the search points at vmid, and the slope in vctrl
    from the measured gain. The lock band is then scaled to pass through lock_hz at vctrl, which is
    what the long oscillator run measured at the lock voltage found from the short points. Where the
    lock band was measured (curve, Hz by vctrl), its row follows those points scaled the same way, and
    beyond them the straight line is moved to join their ends. The fourteen-stage table is the typical
    one scaled like the four-stage ring, since this bench does not run the fourteen-stage ring.
    """
    codes = np.array(sorted(found))
    hertz = np.array([found[code] for code in codes])
    if codes.size >= 2:
        exponent, scale = np.polyfit(np.log((8 + codes) / 15), np.log(hertz), 1)
        scale = np.exp(scale)
    else:
        exponent = model.TYPICAL_SHAPE["four"][1]
        scale = hertz[0] / ((8 + codes[0]) / 15) ** exponent
    slope = kvco / TARGET_HZ
    line = np.maximum(1 + slope * (grid - VMID), 0.05)
    four = np.array([scale * ((8 + band) / 15) ** exponent * line for band in range(model.CODES)])
    four[code] *= lock_hz / np.interp(vctrl, grid, four[code])

    # Follow the measured lock band and join the line at its ends
    if curve:
        volts = np.array(sorted(curve))
        points = np.array([curve[volt] for volt in volts])
        if not volts[0] <= vctrl <= volts[-1] or np.any(np.diff(points) <= 0):
            raise measure.MeasurementError(f"band {code} points do not rise through {vctrl:.4f} V: "
                                           f"{dict(zip(volts, points))}")
        points = points * lock_hz / np.interp(vctrl, volts, points)
        line = four[code].copy()
        below, above = grid < volts[0], grid > volts[-1]
        four[code] = np.interp(grid, volts, points)
        four[code][below] = line[below] + points[0] - np.interp(volts[0], grid, line)
        four[code][above] = line[above] + points[-1] - np.interp(volts[-1], grid, line)
    corner = scale / model.TYPICAL_SHAPE["four"][0]
    fourteen = np.array([corner * model.typical_hz("fourteen", band, grid) for band in range(model.CODES)])
    return four, fourteen, exponent


def side_by_side(workers, *tasks):
    """Results of tasks (functions of no arguments), in turn or, with two workers, two at a time."""
    if workers < 2:
        return [task() for task in tasks]
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        futures = [pool.submit(task) for task in tasks]
        return [future.result() for future in futures]


def block_work(folder, runs=None, workers=1, measured=False):
    """Measure the blocks at the signoff corner and build the loop's parameters.

    Returns the parameters and the bench figures of the blocks, period_spread_ps among them. A
    dictionary passed as runs receives the aligned lock cycle as (table, REF edge). With two
    workers the oscillator runs beside the kick points and the pump, detector and filter runs.
    measured also runs the oscillator to PATH_STOP and the vctrl node's AC, and adds the loop's
    figures from those measured responses.
    """
    folder = Path(folder)
    header, netlist, vdd = corner_inputs()

    # Find the 800 MHz band and its lock voltage
    code, found = search_band(folder)
    vctrl, curve = lock_point(folder, code, found)
    volts = sorted(curve)
    near = min(range(len(volts) - 1), key=lambda index: abs((volts[index] + volts[index + 1]) / 2 - vctrl))
    chord = (curve[volts[near + 1]] - curve[volts[near]]) / (volts[near + 1] - volts[near])
    print(f"search keeps band {code}, which reaches {TARGET_HZ / 1e6:.0f} MHz at {vctrl:.4f} V", flush=True)
    print(f"search and lock points: {ngspice.children_seconds():.1f} s CPU", flush=True)

    # Measure the lock band where a phase step's kick takes vctrl, then the pump, detector and filter
    kicks = sorted({round(float(np.clip(vctrl + offset, 0.4, 1.3)), 4) for offset in KICK_SPAN} - set(curve))
    targets = [(point, found[code] * (1 + 0.38 * (point - VMID))) for point in kicks]

    def lock_band_and_pump():
        points = band_points(folder, code, targets, "kick")
        pump = pump_currents(folder, code, vctrl)
        aligned = lock_cycle(folder, code, vctrl, 0.0, "lock_aligned")
        node = node_admittance(folder, code, vctrl) if measured else None
        return points, pump, aligned, filter_values(folder), vctrl_load(folder, code, vctrl), node

    # Run the oscillator alone beside them
    oscillator_run = functools.partial(oscillator, folder, code, vctrl, PATH_STOP if measured else STEP_STOP)
    (spread, response, edges), (points, pump, aligned, passives, load, node) = side_by_side(
        workers, oscillator_run, lock_band_and_pump)
    curve.update(zip(kicks, points))
    sweep, up, down, vmid = pump
    delay, difference = reset_delay(aligned[0], vdd)
    if runs is not None:
        runs["lock_aligned"] = aligned
    print(f"oscillator, kick, pump, detector and filter runs: {ngspice.children_seconds():.1f} s CPU so far", flush=True)

    grid = np.array(sorted(set(np.round(list(model.TYPICAL_GRID) + [vctrl] + list(curve), 4))))
    four, fourteen, exponent = fitted_tables(found, code, vctrl, response["kvco"], grid, response["f0"], curve)
    parameters = model.Parameters(
        ref_period=restart.REF_PERIOD, vdd=vdd, vmid=vmid, lock_code=code, lock_vctrl=vctrl,
        kvco=response["kvco"], vco_delay=response["delay"], vco_natural=response["natural"],
        vco_damping=response["damping"], resistance=passives["resistance"], c1=passives["c1"],
        c2=passives["c2"] + load,
        reset_delay=delay, first_edge_delay=model.Parameters.typical().first_edge_delay,
        preset_tau=model.Parameters.typical().preset_tau, ratio=restart.RATIO,
        grid=list(grid), four=four.tolist(), fourteen=fourteen.tolist(),
        pump_vctrl=list(sweep), pump_up=list(up), pump_dn=list(down),
        source=f"model bench at {os.environ.get('SIGNOFF_CORNER', '?')}, schematic")
    figures = {
        "period_spread_ps": spread * 1e12,
        "lock_band": code,
        "lock_vctrl_v": vctrl,
        "oscillator_error_pct": (response["f0"] / TARGET_HZ - 1) * 100,
        "kvco_mhz_per_v": response["kvco"] / 1e6,
        "kvco_points_mhz_per_v": chord / 1e6,
        "bias_delay_ns": response["delay"] * 1e9,
        "bias_natural_mhz": response["natural"] / 1e6,
        "bias_damping": response["damping"],
        "step_fit_residual_ps": response["residual"] * 1e12,
        "code_exponent": exponent,
        "icp_ua": parameters.icp * 1e6,
        "pump_mismatch_pct": 200 * (parameters.pump(vctrl)[0] - parameters.pump(vctrl)[1]) / sum(parameters.pump(vctrl)),
        "reset_delay_ps": delay * 1e12,
        "reset_width_difference_ps": difference * 1e12,
        "resistance_kohm": passives["resistance"] / 1e3,
        "c1_pf": passives["c1"] * 1e12,
        "c2_pf": passives["c2"] * 1e12,
        "vctrl_load_pf": load * 1e12,
        "vmid_v": vmid,
    }

    # A measured loop with no crossing leaves its figures out, so their rows fail and the others stand
    if measured:
        try:
            figures.update(measured_figures(parameters, edges, node))
        except (model.ModelError, measure.MeasurementError) as error:
            print(f"measured_bandwidth_mhz and measured_phase_margin_deg NOT MEASURED: {error}", flush=True)
    return parameters, figures


# Controller against the model

def controller_run(path):
    """Cold lock and relock from the controller's bench closed around the model, or an error."""
    command = [sys.executable, "-m", "dv.run", "cold_lock", "--params", str(path)]
    print(f"running {' '.join(command[1:])}", flush=True)
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600)
    except subprocess.TimeoutExpired:
        raise measure.MeasurementError("the controller's cold-lock run had not finished after 10 minutes") from None
    log = Path(path).with_name("cold_lock.log")
    log.write_text(done.stdout + done.stderr)
    unlocked = done.returncode == UNLOCKED
    if done.returncode != 0 and not unlocked:
        last = (done.stderr.strip() or done.stdout.strip() or "no output").split("\n")[-1]
        raise measure.MeasurementError(f"the controller's cold-lock run failed (exit {done.returncode}): {last}; see {log}")

    # A run that never flagged lock leaves its figures out, so their rows fail and the model's own rows stand
    figures = {}
    for name in ("cold_lock_us", "relock_cycles"):
        found = re.search(rf"^{name} = ([-+0-9.eE]+)\s*$", done.stdout, re.M)
        if found:
            figures[name] = float(found.group(1))
        elif unlocked:
            print(f"{name} NOT MEASURED: the controller never flagged lock in its run; see {log}", flush=True)
        else:
            raise measure.MeasurementError(f"the controller's cold-lock run printed no {name}; see {log}")
    if unlocked and len(figures) == 2:
        raise measure.MeasurementError(f"the controller's run reports no lock but printed both figures; see {log}")
    return figures


def estimated_noise(folder, parameters):
    """Jitter figures and no error, or no figures and the error that stopped them."""
    try:
        levels = STARTS.get(parameters.lock_code, {})
        figures = jitter.estimate(folder, parameters, {node: levels[node] for node in REFERENCE if node in levels})
        print(f"jitter runs: {ngspice.children_seconds():.1f} s CPU so far", flush=True)
        return figures, None
    except (ngspice.SimulationError, measure.MeasurementError, model.ModelError) as error:
        print(f"jitter_ps not measured: {error}", flush=True)
        return {}, error


def spur_and_controller(folder, parameters, aligned, path):
    """Spur figures, the controller's figures (None without its runner) and the last error, if any."""
    spur, controller, failed = {}, None, None
    try:
        spur = spur_figures(folder, parameters, aligned)
    except (ngspice.SimulationError, measure.MeasurementError, model.ModelError) as error:
        failed = error
        print(f"spur_dbc not measured: {error}", flush=True)

    # A missing runner prints no figure, so signoff fails both rows while the model's own rows stand.
    # A runner that fails is a failed simulation and fails the bench.
    if not (ROOT / "dv" / "run.py").is_file():
        message = "cold_lock_us and relock_cycles NOT MEASURED: the controller's runner dv/run.py is missing"
        print(message, flush=True)
        print(message, file=sys.stderr)
    else:
        try:
            controller = controller_run(path)
        except measure.MeasurementError as error:
            failed = error
            print(f"cold_lock_us and relock_cycles not measured: {error}", flush=True)
    return spur, controller, failed


def main():
    folder = ngspice.run_folder()
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    print(f"model bench at {corner}", flush=True)
    started = time.process_time()

    # Measure the blocks and build the model
    runs = {}
    parameters, figures = block_work(folder, runs, WORKERS, measured=True)
    path = folder / "parameters.json"
    parameters.to_json(path)
    bandwidth, margin = model.loop_figures(parameters)
    figures["bandwidth_mhz"] = bandwidth / 1e6
    figures["phase_margin_deg"] = margin

    # Estimate random jitter, in this bench only, beside the spur's lock cycle and the controller's cold lock
    (noise, noise_error), (spur, controller, failed) = side_by_side(
        WORKERS, functools.partial(estimated_noise, folder, parameters),
        functools.partial(spur_and_controller, folder, parameters, runs["lock_aligned"], path))
    figures.update(noise)
    figures.update(spur)
    failed = failed or noise_error

    # Step the model as the transistor loop bench steps the loop
    errors = model.step_response(parameters, -restart.STEP_ERROR, restart.CYCLES, restart.HOLD_CYCLES)
    for cycle, error in enumerate(errors):
        print(f"model cycle {cycle:2d}: phase error {error * 1e12:8.1f} ps", flush=True)
    try:
        figures["model_settle_cycles"] = measure.settle_cycles(errors, restart.SETTLE_TOLERANCE, restart.FINAL_CYCLES)
    except measure.MeasurementError as error:
        print(f"model step not settled: {error}", flush=True)
        figures["model_settle_cycles"] = errors.size
    np.save(folder / "model_step.npy", errors)

    for name, value in {**figures, **(controller or {})}.items():
        print(f"{name} = {value:.4g}")
    print(f"cpu_s = {time.process_time() - started + ngspice.children_seconds():.1f}")
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, measure.MeasurementError, model.ModelError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
