"""Band bench"""

import argparse
import os
import resource
import sys
import time
from pathlib import Path

import numpy as np

from . import measure, ngspice

ROOT = Path(__file__).resolve().parent.parent
PARENTS = ("cells/ring_core.sp", "cells/subring.sp", "cells/vco.sp")
VMID = 0.85
VCTRLS = (0.5, VMID, 1.2)
CODES = tuple(range(16))
STAGES = {"four": 4, "fourteen": 14}
STAGE_NODES = ("out1p", "out1n", "out4p", "out4n", "subp", "subn")

# Rough tuning at tt, used only to size the time step and the run length
GUESS_HZ = 550e6
GUESS_PROBE_MARGIN = 0.6
GUESS_MARGIN = 0.95
SETTLE_PERIODS = 2
MEASURE_PERIODS = 4
STEPS_PER_CYCLE = 50
QUAD_PERIODS = 10
QUAD_STEPS_PER_CYCLE = 100
QUAD_TARGET_HZ = 800e6
DELAY_CODE = 7


def kick_lines(prefix, vdd):
    """Initial conditions that start the core ring in one direction."""
    high, low = vdd, vdd - 0.6
    levels = {"out1p": high, "out1n": low, "out2p": low, "out2n": high,
              "out3p": low, "out3n": high, "out4p": high, "out4n": low}
    return [" ".join([".ic"] + [f"v({prefix}.{node})={level:.3f}" for node, level in levels.items()])]


def guess_hz(mode, code, vctrl):
    """Rough frequency of a band, for the step and the stop time only."""
    return GUESS_HZ * ((8 + code) / 8) ** 0.7 * (1 + 0.4 * (vctrl - VMID)) * 4 / STAGES[mode]


def bits(code):
    return [(code >> bit) & 1 for bit in range(4)]


def deck(header, netlist, vdd, mode, points, name, quadrature=False):
    """One ngspice process that runs every (code, vctrl) point of a mode in turn."""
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
    lines += kick_lines("xvco", vdd)
    lines += [".options method=trap klu", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]

    # Alter the inputs and run each point
    probes = "v(clk0) v(clk90) v(clk180) v(clk270)" if quadrature else "v(clk0)"
    if mode == "fourteen":
        probes += " " + " ".join(f"v(xvco.{node})" for node in STAGE_NODES)
    for index, (code, vctrl, step, stop) in enumerate(points):
        lines += [f"alter vctrl dc = {vctrl}"]
        lines += [f"alter vb{bit} dc = {vdd * level}" for bit, level in enumerate(bits(code))]
        lines += [f"tran {step:.4e} {stop:.4e}", f"wrdata {name}_{index}.txt {probes}", "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def plan(mode, codes, vctrls, scale=1.0, margin=GUESS_MARGIN):
    """Step and stop time of each point from the guessed tuning times the scale."""
    points = []
    for code in codes:
        for vctrl in vctrls:
            guess = scale * guess_hz(mode, code, vctrl)
            points.append((code, vctrl, margin / (STEPS_PER_CYCLE * guess),
                           (SETTLE_PERIODS + MEASURE_PERIODS) / (margin * guess)))
    return points


def corner_inputs():
    header, netlist = ngspice.signoff_files()
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    return header, netlist, vdd


def tuning(folder, mode, codes, vctrls, files=None):
    """Frequency in Hz of every (code, vctrl) in one ring mode, at the corner that signoff set.

    A dictionary passed as files receives the waveform file of every point.
    """
    if mode not in STAGES:
        raise ValueError(f"mode must be one of {sorted(STAGES)}, not {mode!r}")
    header, netlist, vdd = corner_inputs()
    folder = Path(folder)
    codes, vctrls = list(codes), list(vctrls)

    # Scale the guess from one long point, so the sweep runs only a few periods more than it needs
    probe = plan(mode, [codes[len(codes) // 2]], [vctrls[len(vctrls) // 2]], margin=GUESS_PROBE_MARGIN)
    name = f"probe_{mode}"
    ngspice.run(deck(header, netlist, vdd, mode, probe, name), folder, name)
    (code, vctrl, _, _), = probe
    scale = clk0_hz(folder / f"{name}_0.txt", vdd, mode, code, vctrl) / guess_hz(mode, code, vctrl)
    print(f"{mode}-stage ring runs at {scale:.2f} of the guessed tuning", flush=True)

    points = plan(mode, codes, vctrls, scale)
    name = f"bands_{mode}"
    ngspice.run(deck(header, netlist, vdd, mode, points, name), folder, name)

    # Measure the last periods at clk0, and rerun a point that ran too short or too coarse
    found, again = {}, []
    for index, (code, vctrl, step, stop) in enumerate(points):
        try:
            hertz = clk0_hz(folder / f"{name}_{index}.txt", vdd, mode, code, vctrl)
        except measure.MeasurementError:
            again.append((code, vctrl, step, 2 * stop))
            continue
        if hertz * step * STEPS_PER_CYCLE > 1.001 or hertz * stop < SETTLE_PERIODS + MEASURE_PERIODS:
            again.append((code, vctrl, 1 / (STEPS_PER_CYCLE * hertz),
                           (SETTLE_PERIODS + MEASURE_PERIODS + 0.5) / hertz))
            continue
        found[(code, vctrl)] = hertz
        if files is not None:
            files[(code, vctrl)] = folder / f"{name}_{index}.txt"
    if again:
        print(f"{len(again)} {mode}-stage points rerun with a new step or stop time", flush=True)
        name = f"again_{mode}"
        ngspice.run(deck(header, netlist, vdd, mode, again, name), folder, name)
        for index, (code, vctrl, _, _) in enumerate(again):
            found[(code, vctrl)] = clk0_hz(folder / f"{name}_{index}.txt", vdd, mode, code, vctrl)
            if files is not None:
                files[(code, vctrl)] = folder / f"{name}_{index}.txt"
    for code in codes:
        for vctrl in vctrls:
            print(f"{mode:>8} code {code:2d} vctrl {vctrl:.2f} V: {found[(code, vctrl)] / 1e6:8.1f} MHz", flush=True)
    return found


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


def clk0_hz(path, vdd, mode, code, vctrl):
    table = ngspice.read_table(path)
    try:
        return measure.frequency(table["time"], table["v(clk0)"], vdd / 2, periods=MEASURE_PERIODS)
    except measure.MeasurementError as error:
        raise measure.MeasurementError(f"{mode}-stage code {code} at {vctrl} V: {error}") from None


def overlap_pct(found, codes):
    """Least overlap of adjacent bands, (f_high(c) - f_low(c + 1)) / f_low(c + 1) in percent."""
    low, high = min(VCTRLS), max(VCTRLS)
    return min((found[(code, high)] - found[(code + 1, low)]) / found[(code + 1, low)] * 100
               for code in codes[:-1])


def quadrature(folder, four):
    """Rising-edge spacings of the four phases near 800 MHz, without mismatch."""
    header, netlist, vdd = corner_inputs()

    # Pick the band nearest the target at vmid, then vctrl by interpolation in that band
    code = min(CODES, key=lambda code: abs(four[(code, VMID)] - QUAD_TARGET_HZ))
    curve = np.array([four[(code, vctrl)] for vctrl in VCTRLS])
    vctrl = float(np.clip(np.interp(QUAD_TARGET_HZ, curve, VCTRLS), min(VCTRLS), max(VCTRLS)))
    period = 1 / QUAD_TARGET_HZ
    point = (code, vctrl, period / QUAD_STEPS_PER_CYCLE, (QUAD_PERIODS + SETTLE_PERIODS) * period)
    ngspice.run(deck(header, netlist, vdd, "four", [point], "quadrature", quadrature=True), folder, "quadrature")
    table = ngspice.read_table(Path(folder) / "quadrature_0.txt")

    # Spacings over the last periods
    start = table["time"][-1] - QUAD_PERIODS * period
    edges = {}
    for clock in ("clk0", "clk90", "clk180", "clk270"):
        found = measure.crossings(table["time"], table[f"v({clock})"], vdd / 2)
        edges[clock] = found[found > start]
    measured = 1 / measure.frequency(table["time"], table["v(clk0)"], vdd / 2, periods=QUAD_PERIODS - 2)
    order = ("clk0", "clk90", "clk180", "clk270", "clk0")
    spacings = {}
    for first, second in zip(order[:-1], order[1:]):
        spacings[f"spacing_{first[3:]}_{second[3:]}_deg"] = measure.spacing_degrees(edges[first], edges[second], measured)
    print(f"quadrature at code {code}, vctrl {vctrl:.3f} V, {1e-6 / measured:.1f} MHz", flush=True)
    return spacings


def summary(four, fourteen, spacings, delays):
    """Bench figures from the two sweeps and the quadrature run."""
    low, high = min(VCTRLS), max(VCTRLS)
    core, sub = delays
    figures = {
        "f4_lowest_mhz": min(four[(code, low)] for code in CODES) / 1e6,
        "f4_highest_mhz": max(four[(code, high)] for code in CODES) / 1e6,
        "f14_lowest_mhz": min(fourteen[(code, low)] for code in CODES) / 1e6,
        "f14_highest_mhz": max(fourteen[(code, high)] for code in CODES) / 1e6,
        "overlap_four_pct": overlap_pct(four, CODES),
        "overlap_fourteen_pct": overlap_pct(fourteen, CODES),
        "core_delay_ps": 1e12 / (8 * four[(DELAY_CODE, VMID)]),
        "core_delay_fourteen_ps": core * 1e12,
        "subring_delay_ps": sub * 1e12,
        "subring_mismatch_pct": (sub / core - 1) * 100,
    }
    figures["overlap_min_pct"] = min(figures["overlap_four_pct"], figures["overlap_fourteen_pct"])
    figures.update(spacings)
    figures["quad_error_deg"] = abs(measure.worst_deviation(list(spacings.values()), 90.0))
    return figures


def children_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    folder = ngspice.run_folder()
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    print(f"band bench at {corner}", flush=True)
    started = time.perf_counter()

    # Sweep both ring lengths
    four = tuning(folder, "four", CODES, VCTRLS)
    four_cpu = children_seconds()
    print(f"four-stage sweep: {four_cpu:.1f} s CPU for {len(four)} points", flush=True)
    files = {}
    fourteen = tuning(folder, "fourteen", CODES, VCTRLS, files)
    print(f"fourteen-stage sweep: {children_seconds() - four_cpu:.1f} s CPU for {len(fourteen)} points", flush=True)

    # Check quadrature near 800 MHz
    spacings = quadrature(folder, four)
    delays = stage_delays(files[(DELAY_CODE, VMID)])

    # Save the curves for the plot
    np.savez(folder / "bands.npz", corner=corner, vctrls=np.array(VCTRLS), codes=np.array(CODES),
             four=np.array([[four[(code, vctrl)] for vctrl in VCTRLS] for code in CODES]),
             fourteen=np.array([[fourteen[(code, vctrl)] for vctrl in VCTRLS] for code in CODES]))

    for name, value in summary(four, fourteen, spacings, delays).items():
        print(f"{name} = {value:.4g}")
    print(f"bench CPU time {children_seconds():.1f} s, wall {time.perf_counter() - started:.1f} s", flush=True)


def plot(folder, output):
    """Tuning curves of every band in both ring lengths from a saved bench run."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    path = Path(folder) / "bands.npz"
    if not path.is_file():
        raise SystemExit(f"{path} is missing: run the band bench first")
    data = np.load(path)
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
    arguments = parser.parse_args()
    try:
        if arguments.plot:
            plot(*arguments.plot)
        else:
            main()
    except (ngspice.SimulationError, measure.MeasurementError) as error:
        print(f"band bench failed: {error}", file=sys.stderr)
        sys.exit(1)
