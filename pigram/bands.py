"""Band bench"""

import argparse
import json
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

from . import measure, ngspice

ROOT = Path(__file__).resolve().parent.parent
PARENTS = ("cells/subring.sp", "cells/vco.sp")
VMID = 0.85
VCTRLS = (0.5, 1.2)
CODES = tuple(range(16))
STAGES = {"four": 4, "fourteen": 14}
STAGE_NODES = ("out1p", "out1n", "out4p", "out4n", "subp", "subn")
RING_NODES = ("out1p", "out1n")

# The four-stage ring settles at about 0.3 V of swing. A kick of 0.6 V made its first period up to 2% slow.
KICK_SWING = {"four": 0.3, "fourteen": 0.6}

# Rough tuning at tt as (Hz at code 8 and vmid, power of the tail current, fraction per volt of vctrl).
# It plans the first points only, and the rest are planned from those.
GUESS = {"four": (867e6, 0.63, 0.4), "fourteen": (176e6, 0.82, 0.55)}

# Step and window of a band point
STEPS_PER_CYCLE = 50
STEP_TOLERANCE = 0.001
MEASURE_PERIODS = 4
LEAD_PERIODS = 2.0
LEAD_MARGIN = 0.1
END_PERIODS = 0.1

# Margins of the step and of the stop time, as shares of the estimated frequency. A point planned
# between the anchors gets a finer step than stop time, because a band faster than its estimate
# must run again and a slower one only uses up the spare time at the end.
ANCHOR_MARGIN = (0.8, 0.8)
MARGIN = (0.96, 0.985)
MEASURED_MARGIN = (0.995, 0.985)
RERUN_MARGIN = (0.9, 0.9)
SLOW_MARGIN = (0.5, 0.5)
ROUNDS = 3
REST_SWING = 0.01

# Fixed plan of plan()
SETTLE_PERIODS = 2
GUESS_PROBE_MARGIN = 0.6
GUESS_MARGIN = 0.95

# At ff_cold the slow bands took 14 to 20 Newton iterations a time point, against 4 to 6 at tt,
# because the buffers' open dummy outputs switch within one step and ring. A finer step costs fewer
# iterations there, so the sweep takes its step from the anchors (see step_cap).
HARD_ITERATIONS = 10.0
EASY_ITERATIONS = 6.0

# The step is held to 50 a cycle by its maximum. With the default charge tolerance the simulator adds
# about 40% more steps on the fourteen-stage edges, which moved the frequencies by less than 0.3%.
OPTIONS = "method=trap klu vntol=1e-4 abstol=1e-9 chgtol=1e-13"
QUAD_OPTIONS = "method=trap klu"

QUAD_PERIODS = 10
QUAD_SETTLE_PERIODS = 2
QUAD_STEPS_PER_CYCLE = 100
QUAD_TARGET_HZ = 800e6

# Counts of the band search at vmid
COUNT_TARGET = 32
FAST_COUNT_MARGIN = 3
SLOW_COUNT_MARGIN = 2
END_CODES = (min(CODES), max(CODES))

# The count of a window reads the frequency ratio rounded down or up, as its phase falls. The farthest
# target that an end code keeps without cal_fail therefore lies one count beyond its margin.
FAST_COUNT_REACH = FAST_COUNT_MARGIN + 1
SLOW_COUNT_REACH = SLOW_COUNT_MARGIN + 1

RATES = {"four": (800e6, 600e6), "fourteen": (200e6,)}

# Four-stage table over the pump's whole output range, for the temperature drift runs. Below the
# window the ring flattens as the V-to-I converter turns off, and the loop can pull vctrl down there.
TABLE_VCTRLS = (0.0, 0.15, 0.3, 0.5, 0.675, 0.85, 1.025, 1.2, 1.4, 1.6, 1.8)


def kick_lines(prefix, vdd, swing=0.6):
    """Initial conditions that start the core ring in one direction."""
    high, low = vdd, vdd - swing
    levels = {"out1p": high, "out1n": low, "out2p": low, "out2n": high,
              "out3p": low, "out3n": high, "out4p": high, "out4n": low}
    return [" ".join([".ic"] + [f"v({prefix}.{node})={level:.3f}" for node, level in levels.items()])]


def guess_hz(mode, code, vctrl):
    """Rough frequency of a band, for planning the first points only."""
    hertz, power, slope = GUESS[mode]
    return hertz * ((8 + code) / 16) ** power * (1 + slope * (vctrl - VMID))


def bits(code):
    return [(code >> bit) & 1 for bit in range(4)]


def deck(header, netlist, vdd, mode, points, name, quadrature=False, options=OPTIONS, save=False):
    """One ngspice process that runs every (code, vctrl, step, stop) point of a mode in turn.

    With save set, the process keeps only the probed vectors, which saves about a tenth of the CPU of
    each transient and leaves every result as it was.
    """
    probes = probe_names(mode, quadrature)
    lines = circuit(header, netlist, vdd, mode, options)
    if save:
        lines += [".save " + " ".join(probes)]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for index, point in enumerate(points):
        lines += point_commands(vdd, point, f"{name}_{index}", probes)
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def session_deck(header, netlist, vdd, mode):
    """The circuit of deck() for an ngspice session, which keeps only the probed vectors and runs nothing by itself."""
    lines = circuit(header, netlist, vdd, mode, OPTIONS)
    lines += [".save " + " ".join(probe_names(mode)), ".control", "set num_threads=1", "set wr_singlescale",
              "set wr_vecnames", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def circuit(header, netlist, vdd, mode, options):
    """The oscillator with its loads, its kick and its options, with the band sources at code 0 and vmid."""
    lines = ["* Band sweep", f".include {header}", f".include {netlist}"]
    lines += [f".include {ROOT / parent}" for parent in PARENTS]

    # Sources and loads
    lines += [f"vdd vdd 0 {vdd}", f"vctrl vctrl 0 {VMID}", f"ven ring_en 0 {vdd}",
              f"vsel sel14 0 {vdd if mode == 'fourteen' else 0}"]
    lines += [f"vb{bit} b{bit} 0 0" for bit in range(4)]
    lines += ["xvco vctrl b0 b1 b2 b3 ring_en sel14 clk0 clk90 clk180 clk270 clkdiv vmid icp vdd 0 vco"]
    lines += [f"cl_{clock} {clock} 0 30f" for clock in ("clk0", "clk90", "clk180", "clk270")]
    lines += ["cl_clkdiv clkdiv 0 5f"]
    lines += ["xmcp icp icp 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58"]
    lines += kick_lines("xvco", vdd, KICK_SWING[mode])
    lines += [f".options {options}"]
    return lines


def probe_names(mode, quadrature=False):
    probes = ["v(clk0)", "v(clk90)", "v(clk180)", "v(clk270)"] if quadrature else ["v(clk0)"]
    nodes = STAGE_NODES if mode == "fourteen" else RING_NODES
    return probes + [f"v(xvco.{node})" for node in nodes]


def point_commands(vdd, point, name, probes):
    """Commands that set one (code, vctrl, step, stop) point, run it and write its table as NAME.txt."""
    code, vctrl, step, stop = point
    lines = [f"alter vctrl dc = {vctrl}"]
    lines += [f"alter vb{bit} dc = {vdd * level}" for bit, level in enumerate(bits(code))]
    lines += [f"tran {step:.4e} {stop:.4e}", "rusage traniter tranpoints", f"wrdata {name}.txt {' '.join(probes)}",
              "destroy all"]
    return lines


def plan(mode, codes, vctrls, scale=1.0, margin=GUESS_MARGIN):
    """Step and stop time of each point from the guessed tuning times the scale, for a run of 6 periods."""
    points = []
    for code in codes:
        for vctrl in vctrls:
            guess = scale * guess_hz(mode, code, vctrl)
            points.append((code, vctrl, margin / (STEPS_PER_CYCLE * guess),
                           (SETTLE_PERIODS + MEASURE_PERIODS) / (margin * guess)))
    return points


def plan_point(code, vctrl, hertz, margin, lead, cap=None):
    """Step and stop time of a point whose frequency is known to within the (step, stop) margin."""
    step = margin[0] / (STEPS_PER_CYCLE * hertz)
    if cap is not None:
        step = min(step, cap)
    stop = (lead + MEASURE_PERIODS + END_PERIODS) / (margin[1] * hertz)
    return code, vctrl, step, stop


def judge(time, clk0, ring, vdd, step):
    """Frequency of one run as (hertz, None, None), or (None, estimate, margin) to run it again.

    The frequency is the mean over the first MEASURE_PERIODS whole periods of the ring's stage-1 output
    (ring, differential), because the band is the ring's own. clk0 is judged apart by clock_ratio(). A
    ring that stands still over the second half of the run gives 0.
    """
    # A still ring first, because its differential output wanders about zero and crosses it at random
    ring = np.asarray(ring, float)
    if np.ptp(ring[np.asarray(time) >= time[-1] / 2]) < REST_SWING:
        return 0.0, None, None
    edges = measure.crossings(time, ring, 0.0)

    # Enough whole periods, at 50 steps a cycle or finer
    if edges.size > MEASURE_PERIODS:
        hertz = MEASURE_PERIODS / (edges[MEASURE_PERIODS] - edges[0])
        if hertz * step * STEPS_PER_CYCLE <= 1 + STEP_TOLERANCE:
            return hertz, None, None
        return None, hertz, MEASURED_MARGIN

    # Too short, or a ring far slower than planned
    if edges.size >= 2:
        return None, (edges.size - 1) / (edges[-1] - edges[0]), RERUN_MARGIN
    return None, 1 / (time[-1] - time[0]), SLOW_MARGIN


def judge_file(path, vdd, step):
    """The table of a waveform file written by deck() and judge() of its run."""
    table = ngspice.read_table(path)
    missing = [name for name in ("time", "v(clk0)", "v(xvco.out1p)", "v(xvco.out1n)") if name not in table]
    if missing:
        raise ngspice.SimulationError(f"{path} lacks {', '.join(missing)}")
    ring = table["v(xvco.out1p)"] - table["v(xvco.out1n)"]
    return table, judge(table["time"], table["v(clk0)"], ring, vdd, step)


def newton_work(log, runs, before=(0, 0)):
    """Newton iterations and time points of each transient in a log, from its rusage lines.

    rusage gives running totals for the process, so a later batch of a session passes the totals
    that the process had reached before it, as (iterations, time points).
    """
    counts = []
    for label, start in zip(("Transient iterations", "Transient timepoints"), before):
        found = re.findall(rf"^\s*{label}\s*=\s*(\d+)\s*$", log, re.M)
        if len(found) != runs:
            raise ngspice.SimulationError(f"the log holds {len(found)} lines of {label!r} for {runs} runs")
        counts.append(np.diff([start] + [int(value) for value in found]))
    if np.any(counts[1] < 1) or np.any(counts[0] < counts[1]):
        raise ngspice.SimulationError("a transient with no time points, or fewer iterations than time points")
    return list(zip(counts[0].tolist(), counts[1].tolist()))


def step_cap(steps, work):
    """Largest step among runs that converged easily, or else the finest step, once a run needed many iterations a time point."""
    rates = [iterations / points for iterations, points in work]
    if max(rates) <= HARD_ITERATIONS:
        return None
    easy = [step for step, rate in zip(steps, rates) if rate <= EASY_ITERATIONS]
    return max(easy) if easy else min(steps)


def lead_periods(time, ring, hertz):
    """Periods from the start of a run to the first rising edge of the ring's stage-1 output."""
    edges = measure.crossings(time, ring, 0.0)
    if edges.size == 0:
        raise measure.MeasurementError("no rising edge of the ring")
    return float((edges[0] - time[0]) * hertz)


def clock_ratio(time, clk0, ring, vdd):
    """clk0's frequency over the ring's, both from rising edges in the second half of a run.

    A buffer that adds or drops edges reads far from 1, and one that never switches there reads 0.
    """
    half = np.asarray(time) >= time[-1] / 2
    ring_edges = measure.crossings(time[half], np.asarray(ring)[half], 0.0)
    if ring_edges.size < 2:
        raise measure.MeasurementError("fewer than two ring edges in the second half of the run")
    ring_hz = (ring_edges.size - 1) / (ring_edges[-1] - ring_edges[0])
    clock_edges = measure.crossings(time[half], np.asarray(clk0)[half], vdd / 2)
    if clock_edges.size < 2:
        return 0.0
    return float((clock_edges.size - 1) / (clock_edges[-1] - clock_edges[0]) / ring_hz)


def spread(values):
    """The least, middle and greatest of a list, without repeats."""
    ordered = sorted(set(values))
    return sorted({ordered[0], ordered[len(ordered) // 2], ordered[-1]})


def lagrange(nodes, at):
    """Weights of the polynomial through the nodes, evaluated at a point."""
    nodes = np.asarray(nodes, float)
    weights = np.ones(nodes.size)
    for index, node in enumerate(nodes):
        for other in np.delete(nodes, index):
            weights[index] *= (at - other) / (node - other)
    return weights


def estimate_hz(anchors, mode, code, vctrl):
    """Frequency of a point from the measured anchors, as the guess times a correction interpolated between them.

    The correction is a polynomial in log(8 + code) and in vctrl through the anchors. If an anchor is
    missing or stands still, the mean correction of the others is used, and with none the guess alone.
    """
    codes = sorted({point[0] for point in anchors})
    vctrls = sorted({point[1] for point in anchors})
    correction = {point: np.log(hertz / guess_hz(mode, *point)) for point, hertz in anchors.items() if hertz > 0}
    if not correction:
        return guess_hz(mode, code, vctrl)
    if len(correction) < len(codes) * len(vctrls) or any((c, v) not in correction for c in codes for v in vctrls):
        return guess_hz(mode, code, vctrl) * float(np.exp(np.mean(list(correction.values()))))
    table = np.array([[correction[(c, v)] for v in vctrls] for c in codes])
    across = lagrange(np.log(8 + np.array(codes)), np.log(8 + code))
    along = lagrange(vctrls, vctrl)
    return guess_hz(mode, code, vctrl) * float(np.exp(across @ table @ along))


def corner_inputs():
    header, netlist = ngspice.signoff_files()
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    return header, netlist, vdd


class Sweep:
    """The ngspice session of one ring length, which runs every batch of its points in one process."""

    def __init__(self, folder, mode):
        header, netlist, self.vdd = corner_inputs()
        self.session = ngspice.Session(session_deck(header, netlist, self.vdd, mode), folder, mode)
        self.probes = probe_names(mode)
        self.totals = (0, 0)

    def run(self, points, label):
        """Run the points, and give the Newton iterations and time points of each."""
        commands = []
        for index, point in enumerate(points):
            commands += point_commands(self.vdd, point, f"{label}_{index}", self.probes)
        log = self.session.send(commands)
        work = newton_work(log, len(points), self.totals)
        self.totals = tuple(total + sum(part) for total, part in zip(self.totals, zip(*work)))
        return work

    def __enter__(self):
        return self

    def __exit__(self, kind, value, trace):
        self.session.__exit__(kind, value, trace)


def run_points(sweep, folder, mode, name, estimates, lead, found, files, cap=None, ratios=None):
    """Run points in rounds until each has a frequency or stands still.

    estimates maps each (code, vctrl) to its (estimated Hz, margin). A point that ran too short or too
    coarse runs again in the next round, planned from what it showed, and after ROUNDS rounds it fails.
    """
    vdd = sweep.vdd
    leads, steps, work, runs = [], [], [], 0
    pending = dict(estimates)
    for attempt in range(ROUNDS):
        if not pending:
            break
        runs += 1
        if attempt:
            print(f"{len(pending)} {mode}-stage points run again with a new step or stop time", flush=True)

        # Run every pending point in the session of the ring length
        points = [plan_point(code, vctrl, hertz, margin, lead, cap) for (code, vctrl), (hertz, margin) in pending.items()]
        label = f"{name}{attempt}"
        work += sweep.run(points, label)
        steps += [point[2] for point in points]

        # Judge each run
        again = {}
        for index, (code, vctrl, step, _) in enumerate(points):
            path = Path(folder) / f"{label}_{index}.txt"
            table, (hertz, estimate, margin) = judge_file(path, vdd, step)
            if hertz is None:
                again[(code, vctrl)] = (estimate, margin)
                continue
            found[(code, vctrl)] = hertz
            if files is not None:
                files[(code, vctrl)] = path
            if hertz > 0:
                ring = table["v(xvco.out1p)"] - table["v(xvco.out1n)"]
                leads.append(lead_periods(table["time"], ring, hertz))
                if ratios is not None:
                    ratios[(code, vctrl)] = clock_ratio(table["time"], table["v(clk0)"], ring, vdd)
            else:
                print(f"{mode}-stage ring stands still at code {code}, vctrl {vctrl:.2f} V", flush=True)
        pending = again
    if pending:
        missed = ", ".join(f"code {code} at {vctrl:.2f} V" for code, vctrl in pending)
        raise measure.MeasurementError(f"{mode}-stage points not measured after {ROUNDS} runs: {missed}")
    iterations, points_run = np.sum(work, axis=0)
    print(f"{name}: {points_run} time points and {iterations} Newton iterations in {runs} runs", flush=True)
    return leads, steps, work


def tuning(folder, mode, codes, vctrls, files=None, ratios=None, extra=()):
    """Frequency in Hz of every (code, vctrl) in one ring mode, at the corner that signoff set.

    A ring that stands still gives 0. A dictionary passed as files receives the waveform file of
    every point, and one passed as ratios receives clock_ratio() of every running point. The
    (code, vctrl) points in extra run with the rest of the grid, planned from the same anchors.
    """
    if mode not in STAGES:
        raise ValueError(f"mode must be one of {sorted(STAGES)}, not {mode!r}")
    codes, vctrls = list(codes), list(vctrls)
    grid = [(code, vctrl) for code in codes for vctrl in vctrls]
    grid += [point for point in extra if point not in grid]
    found = {}

    with Sweep(folder, mode) as sweep:
        plan_and_run(sweep, folder, mode, grid, codes, vctrls, found, files, ratios)

    for code, vctrl in grid:
        print(f"{mode:>8} code {code:2d} vctrl {vctrl:.2f} V: {found[(code, vctrl)] / 1e6:8.1f} MHz", flush=True)
    return found


def plan_and_run(sweep, folder, mode, grid, codes, vctrls, found, files, ratios):
    """Run the anchors from the guess, then every other point of the grid planned from the anchors."""

    # Run the anchors from the guess, with a wide margin
    anchors = [(code, vctrl) for code in spread(codes) for vctrl in spread(vctrls)]
    estimates = {point: (guess_hz(mode, *point), ANCHOR_MARGIN) for point in anchors}
    leads, steps, work = run_points(sweep, folder, mode, f"{mode}_anchors", estimates, LEAD_PERIODS, found, files,
                                    ratios=ratios)

    # Plan the other points from the anchors
    rest = [point for point in grid if point not in anchors]
    if rest:
        measured = {point: found[point] for point in anchors}
        estimates = {point: (estimate_hz(measured, mode, *point), MARGIN) for point in rest}
        lead = max(leads) + LEAD_MARGIN if leads else LEAD_PERIODS
        cap = step_cap(steps, work)
        if cap is not None:
            hardest = max(iterations / points for iterations, points in work)
            print(f"{mode}-stage anchors needed up to {hardest:.1f} Newton iterations a time point, "
                  f"so the steps are held to {cap * 1e12:.1f} ps", flush=True)
        run_points(sweep, folder, mode, f"{mode}_sweep", estimates, lead, found, files, cap, ratios)


def stage_delays(path):
    """Core and sub-ring stage delays from a fourteen-stage run, out1 to out4 and out4 to the sub-ring output."""
    table = ngspice.read_table(path)
    first = zero_crossings(table, "out1")
    fourth = zero_crossings(table, "out4")
    last = zero_crossings(table, "sub")
    start = table["time"][-1] / 2
    core = np.mean(following(first[first > start], fourth)) / 3
    sub = np.mean(following(fourth[fourth > start], last)) / 10
    return core, sub


def zero_crossings(table, stage):
    """Both crossings of a stage's differential output."""
    difference = table[f"v(xvco.{stage}p)"] - table[f"v(xvco.{stage}n)"]
    both = np.concatenate([measure.crossings(table["time"], difference, 0.0, rising=True),
                           measure.crossings(table["time"], difference, 0.0, rising=False)])
    return np.sort(both)


def following(edges, later):
    """Time from each edge to the first later edge."""
    index = np.searchsorted(later, edges)
    keep = index < later.size
    if not np.any(keep):
        raise measure.MeasurementError("no later edge to pair with")
    return later[index[keep]] - edges[keep]


def worst_mismatch(delays):
    """The point whose sub-ring stage delay differs most from its core stage delay, as (point, core, sub)."""
    if not delays:
        raise measure.MeasurementError("no stage delays to compare")
    point = max(delays, key=lambda point: abs(delays[point][1] / delays[point][0] - 1))
    return (point, *delays[point])


def overlap_pct(found, codes):
    """Least overlap of adjacent bands, (f_high(c) - f_low(c + 1)) / f_low(c + 1) in percent.

    A band that stands still at either end overlaps nothing, which counts as -100%.
    """
    low, high = min(VCTRLS), max(VCTRLS)
    overlaps = []
    for code in codes[:-1]:
        top, bottom = found[(code, high)], found[(code + 1, low)]
        overlaps.append((top - bottom) / bottom * 100 if top > 0 and bottom > 0 else -100.0)
    return min(overlaps)


def quadrature_point(four):
    """Band and vctrl nearest 800 MHz, by linear interpolation between the window ends, with its estimated Hz."""
    low, high = min(VCTRLS), max(VCTRLS)
    running = [code for code in CODES if four[(code, low)] > 0 and four[(code, high)] > 0]
    if not running:
        return None
    code = min(running, key=lambda code: abs((four[(code, low)] + four[(code, high)]) / 2 - QUAD_TARGET_HZ))
    ends = np.array([four[(code, low)], four[(code, high)]])
    if ends[1] > ends[0]:
        vctrl = float(np.clip(np.interp(QUAD_TARGET_HZ, ends, [low, high]), low, high))
    else:
        vctrl = VMID
    return code, vctrl, float(np.interp(vctrl, [low, high], ends))


def quadrature(folder, four):
    """Rising-edge spacings of the four phases near 800 MHz without mismatch, and the core stage delay there."""
    header, netlist, vdd = corner_inputs()
    chosen = quadrature_point(four)
    if chosen is None:
        print("no four-stage band runs at both window ends, so the quadrature run is left out", flush=True)
        return {}
    code, vctrl, hertz = chosen

    # Run long enough for the measured periods even if the estimate is 5% high
    period = 1 / hertz
    point = (code, vctrl, period / QUAD_STEPS_PER_CYCLE, (QUAD_PERIODS + QUAD_SETTLE_PERIODS) * period / 0.95)
    ngspice.run(deck(header, netlist, vdd, "four", [point], "quadrature", quadrature=True, options=QUAD_OPTIONS,
                     save=True), folder, "quadrature")
    table = ngspice.read_table(Path(folder) / "quadrature_0.txt")

    # Spacings over the last periods
    measured = 1 / measure.frequency(table["time"], table["v(clk0)"], vdd / 2, periods=QUAD_PERIODS - 2)
    start = table["time"][-1] - QUAD_PERIODS * measured
    edges = {}
    for clock in ("clk0", "clk90", "clk180", "clk270"):
        found = measure.crossings(table["time"], table[f"v({clock})"], vdd / 2)
        edges[clock] = found[found > start]
    order = ("clk0", "clk90", "clk180", "clk270", "clk0")
    figures = {"core_delay_ps": measured / 8 * 1e12}
    for first, second in zip(order[:-1], order[1:]):
        figures[f"spacing_{first[3:]}_{second[3:]}_deg"] = measure.spacing_degrees(edges[first], edges[second], measured)
    print(f"quadrature at code {code}, vctrl {vctrl:.3f} V, {1e-6 / measured:.1f} MHz", flush=True)
    return figures


def end_code_margin_pct(found, code):
    """How far inside the window of an end code lies the farthest target that it keeps without cal_fail, in percent.

    Code 0 is kept for targets down to f(0, vmid) * COUNT_TARGET / (COUNT_TARGET + FAST_COUNT_REACH),
    and the margin is (target - f(0, 0.5 V)) / target. Code 15 is kept for targets up to
    f(15, vmid) * COUNT_TARGET / (COUNT_TARGET - SLOW_COUNT_REACH), and the margin is
    (f(15, 1.2 V) - target) / target. The tuning curve is continuous, so only vmid and the window end on
    the target's side are needed. A band that stands still at either point reaches nothing and gives -100.
    """
    if code not in END_CODES:
        raise ValueError(f"code must be one of {END_CODES}, not {code}")
    if code == min(END_CODES):
        count, end, sign = COUNT_TARGET + FAST_COUNT_REACH, min(VCTRLS), -1
    else:
        count, end, sign = COUNT_TARGET - SLOW_COUNT_REACH, max(VCTRLS), 1
    middle, edge = found[(code, VMID)], found[(code, end)]
    if middle <= 0 or edge <= 0:
        return -100.0
    target = middle * COUNT_TARGET / count
    return sign * (edge - target) / target * 100


def end_code_figures(four, fourteen):
    """End-code margins of each ring length and their least, and whether each rate lies in some band's window.

    The count is relative to the target, so the rates of one ring length share its margin.
    """
    low, high = min(VCTRLS), max(VCTRLS)
    figures, reached = {}, True
    for mode, found in (("four", four), ("fourteen", fourteen)):
        figures[f"end_code_margin_{mode}_pct"] = min(end_code_margin_pct(found, code) for code in END_CODES)
        for rate in RATES[mode]:
            reached &= any(0 < found[(code, low)] <= rate <= found[(code, high)] for code in CODES)
    figures["end_code_margin_pct"] = min(figures["end_code_margin_four_pct"], figures["end_code_margin_fourteen_pct"])
    figures["rates_in_window"] = 1 if reached else 0
    return figures


def clock_error(ratios):
    """The point whose clk0-to-ring frequency ratio lies farthest from 1, and that distance in percent."""
    if not ratios:
        raise measure.MeasurementError("no clk0 ratio to judge")
    point = max(ratios, key=lambda key: abs(ratios[key] - 1))
    return point, abs(ratios[point] - 1) * 100


def summary(four, fourteen, quadrature_figures, mismatch):
    """Bench figures from the two sweeps, the quadrature run and the worst stage-delay mismatch.

    A band that stands still counts as 0 MHz in the highest frequency and as no overlap, and is left
    out of the lowest frequency, which is not printed when no band runs.
    """
    low, high = min(VCTRLS), max(VCTRLS)
    figures = {}
    for name, found in (("f4", four), ("f14", fourteen)):
        running = [found[(code, low)] for code in CODES if found[(code, low)] > 0]
        if running:
            figures[f"{name}_lowest_mhz"] = min(running) / 1e6
        figures[f"{name}_highest_mhz"] = max(found[(code, high)] for code in CODES) / 1e6
    figures["overlap_four_pct"] = overlap_pct(four, CODES)
    figures["overlap_fourteen_pct"] = overlap_pct(fourteen, CODES)
    figures["overlap_min_pct"] = min(figures["overlap_four_pct"], figures["overlap_fourteen_pct"])
    if mismatch is not None:
        _, core, sub = mismatch
        figures["core_delay_fourteen_ps"] = core * 1e12
        figures["subring_delay_ps"] = sub * 1e12
        figures["subring_mismatch_pct"] = (sub / core - 1) * 100
    figures.update(quadrature_figures)
    spacings = [value for name, value in quadrature_figures.items() if name.startswith("spacing_")]
    if spacings:
        figures["quad_error_deg"] = abs(measure.worst_deviation(spacings, 90.0))
    return figures


def main():
    folder = ngspice.run_folder()
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    print(f"band bench at {corner}", flush=True)
    started = time.perf_counter()

    # Sweep both ring lengths at the window ends
    ratios = {"four": {}, "fourteen": {}}
    ends = [(code, VMID) for code in END_CODES]
    four = tuning(folder, "four", CODES, VCTRLS, ratios=ratios["four"], extra=ends)
    four_cpu = ngspice.children_seconds()
    print(f"four-stage sweep: {four_cpu:.1f} s CPU for {len(four)} points", flush=True)
    files = {}
    fourteen = tuning(folder, "fourteen", CODES, VCTRLS, files, ratios["fourteen"], extra=ends)
    print(f"fourteen-stage sweep: {ngspice.children_seconds() - four_cpu:.1f} s CPU for {len(fourteen)} points", flush=True)

    # Compare the stage delays at every running fourteen-stage point
    delays = {point: stage_delays(path) for point, path in files.items() if fourteen[point] > 0}
    mismatch = None
    if delays:
        mismatch = worst_mismatch(delays)
        (code, vctrl), core, sub = mismatch
        print(f"largest stage-delay mismatch at code {code}, vctrl {vctrl:.2f} V", flush=True)
    else:
        print("no fourteen-stage band runs, so no stage delays are measured", flush=True)

    # Check quadrature near 800 MHz
    quadrature_figures = quadrature(folder, four)

    # Save the curves for the plot
    np.savez(folder / "bands.npz", corner=corner, vctrls=np.array(VCTRLS), codes=np.array(CODES),
             four=np.array([[four[(code, vctrl)] for vctrl in VCTRLS] for code in CODES]),
             fourteen=np.array([[fourteen[(code, vctrl)] for vctrl in VCTRLS] for code in CODES]))

    figures = summary(four, fourteen, quadrature_figures, mismatch)

    # Reach of the end codes that the search keeps without cal_fail
    for mode, found in (("four", four), ("fourteen", fourteen)):
        for code in END_CODES:
            print(f"{mode}-stage code {code} at vmid {found[(code, VMID)] / 1e6:.1f} MHz, "
                  f"end-code margin {end_code_margin_pct(found, code):.2f}%", flush=True)
    figures.update(end_code_figures(four, fourteen))

    # Hold clk0 to the ring in both ring lengths
    for mode, found in ratios.items():
        if found:
            (code, vctrl), error = clock_error(found)
            print(f"{mode}-stage clk0 worst at code {code}, vctrl {vctrl:.2f} V", flush=True)
            figures[f"clk0_error_{mode}_pct"] = error
    if all(ratios.values()):
        figures["clk0_error_pct"] = max(figures["clk0_error_four_pct"], figures["clk0_error_fourteen_pct"])
    for name in ("f4_lowest_mhz", "f14_lowest_mhz"):
        if name not in figures:
            print(f"{name} is not measured: no band of that ring length runs", flush=True)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    print(f"bench CPU time {ngspice.children_seconds():.1f} s, wall {time.perf_counter() - started:.1f} s", flush=True)


def table():
    """Four-stage frequency of every band over TABLE_VCTRLS at the corner that signoff set, saved as tuning.json."""
    folder = ngspice.run_folder()
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    print(f"tuning table at {corner}", flush=True)
    started = time.perf_counter()
    four = tuning(folder, "four", CODES, TABLE_VCTRLS)
    rows = [[four[(code, vctrl)] for vctrl in TABLE_VCTRLS] for code in CODES]
    still = [(code, vctrl) for (code, vctrl), hertz in four.items() if hertz <= 0]
    if still:
        raise measure.MeasurementError("the ring stands still at " + ", ".join(f"code {code} and {vctrl:.2f} V"
                                                                            for code, vctrl in still))

    # Save the table with the corner that made it
    saved = {"corner": corner, "process": os.environ.get("SIGNOFF_PROCESS", "?"),
             "vdd": float(os.environ.get("SIGNOFF_VDD", "nan")), "temp": float(os.environ.get("SIGNOFF_TEMP", "nan")),
             "grid": list(TABLE_VCTRLS), "four": rows}
    (folder / "tuning.json").write_text(json.dumps(saved, indent=1) + "\n")
    low, high = min(VCTRLS), max(VCTRLS)
    print(f"f4_lowest_mhz = {min(four[(code, low)] for code in CODES) / 1e6:.4g}")
    print(f"f4_highest_mhz = {max(four[(code, high)] for code in CODES) / 1e6:.4g}")
    print(f"table_points = {len(four)}")
    print(f"bench CPU time {ngspice.children_seconds():.1f} s, wall {time.perf_counter() - started:.1f} s", flush=True)


def plot(folder, output):
    """Tuning curves of every band in both ring lengths from a saved bench run."""
    from .plots import saved_run

    plt, data = saved_run(folder, "bands.npz", "band")
    figure, axes = plt.subplots(1, 2, figsize=(7, 3.2))
    for axis, mode, title in zip(axes, ("four", "fourteen"), ("four stages", "fourteen stages")):
        for code, curve in zip(data["codes"], data[mode]):
            axis.plot(data["vctrls"], curve / 1e6, "o-", markersize=2, linewidth=0.8,
                      color=plt.cm.viridis(code / 15))
        axis.set_title(title, fontsize=9)
        axis.set_xlabel("vctrl (V)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("frequency (MHz)")
    figure.suptitle(f"Band tuning, bands bench at {data['corner']}, schematic, codes 0 (dark) to 15", fontsize=9)
    figure.tight_layout()
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=80)
    print(f"wrote {output}")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(prog="python -m pigram.bands")
    parser.add_argument("--plot", nargs=2, metavar=("RUN_FOLDER", "OUTPUT"),
                        help="draw the tuning curves of a finished run instead of simulating")
    parser.add_argument("--table", action="store_true",
                        help="measure the four-stage tuning table over the pump's range instead of the bands")
    arguments = parser.parse_args()
    try:
        if arguments.plot:
            plot(*arguments.plot)
        elif arguments.table:
            table()
        else:
            main()
    except (ngspice.SimulationError, measure.MeasurementError) as error:
        print(f"band bench failed: {error}", file=sys.stderr)
        sys.exit(1)
