"""Lock offset with mismatch"""

import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import measure, ngspice

REF_PERIOD = 10e-9
SEEDS = tuple(range(1, 11))
VCTRL_DEFAULT = 0.85

# Edge timing of the lock cycle
# The detector and the dividers leave reset together, as on div_rst, and div34 counts by four in the
# 800 MHz mode, so fb first rises on the second clock edge after the release.
RELEASE = 0.3e-9
CLOCK_PERIOD = REF_PERIOD / 4
CLOCK_FIRST = 0.8e-9
REF_START = 3.9e-9
EDGE = 100e-12
REF_EDGE = 150e-12
SOURCE_OHMS = 200
MAX_STEP = 20e-12
SENSE_OHMS = 1e3
WINDOW_LEAD = 0.4e-9
RUN_AFTER = 0.3e-9
ALIGN_TOLERANCE = 1e-12
# Operating-point starts, tried in turn, and the Newton iterations of each operating-point step
# With mismatch at ss_cold most samples fail ngspice's 100 iterations in every stepping and fall back to
# its transient operating point, which ran from seconds to over ten minutes. With 1,000 the steppings
# solve most of them, and the few left finish their transient operating point within a minute.
STARTS = ("clamped", "steered")
OP_ITERATIONS = 1000
DRIVES = ("loop", "ramp")

# Inside the loop the filter's switches never move, so in lock hold and preset are tied low here.
# The follower then senses its own output behind the open output switch, and its offset only
# acts while hold is high after a restart, so it counts towards settling, not the static error.
CORE_LOADS = ["cw_up up 0 2f", "cw_dn dn 0 2f", "cw_ref ref 0 2f", "cw_fb_div fb_div 0 3f", "cw_fb fb 0 2f",
              "cw_d2 d2 0 1f",
              "cw_icp icp_pin 0 3f", "cw_vmid vmid 0 5f", "cw_vctrl vctrl 0 5f"]
COLUMNS = ("v(ref)", "v(fb)", "v(up)", "v(dn)", "i(vsense_vctrl)", "v(icp_bias)", "v(icp_pin)", "v(xcp.rep)", "v(vctrl)")


# Headers

def mismatch_header(text, seed):
    """The corner's model header with the kit's device mismatch switched on or off and its seed set.

    seed None gives the matched devices. The header must hold the kit's switch and signoff's seed once each.
    """
    switches = re.findall(r"(?im)^\.param\s+mc_mm_switch\s*=\s*[01]\s*$", text)
    seeds = re.findall(r"(?im)^\.option\s+seed\s*=\s*\d+\b.*$", text)
    if len(switches) != 1 or len(seeds) != 1:
        raise ngspice.SimulationError(f"the model header holds {len(switches)} mismatch switches and {len(seeds)} "
                                      f"seed options, not one of each")
    if seed is not None and (isinstance(seed, bool) or not isinstance(seed, int) or seed < 1):
        raise ngspice.SimulationError(f"a mismatch seed is a whole number of one or more, not {seed!r}")
    text = re.sub(r"(?im)^\.param\s+mc_mm_switch\s*=\s*[01]\s*$", f".param MC_MM_SWITCH={int(seed is not None)}", text)
    return re.sub(r"(?im)^(\.option\s+seed\s*=\s*)\d+", rf"\g<1>{seed or 1}", text)


# Mismatch by device

HELD_MULT = "1e8"


def keep_mismatch(text, varied):
    """The netlist with the kit's mismatch held off in every kit device outside varied.

    varied names subcircuit definitions ("cpump") or single devices in them ("cpump:XM4"), in any case.
    The kit's transistors, res_high_po and cap_mim_m3_1 divide their mismatch by sqrt(area * mult) and
    use mult nowhere else, so a mult of 1e8 shrinks a device's mismatch 10^4 times while every device
    still draws its number in the same order. The varied devices of a seed therefore keep the offsets
    they have with every device varied.
    """
    wanted = {name.strip().lower() for name in varied if name.strip()}
    if not wanted:
        raise ngspice.SimulationError("no subcircuit or device is named to keep its mismatch")
    found, kept, held, lines, cell = set(), 0, 0, [], None
    for line in text.splitlines():
        words = line.lower().split()
        if words and words[0] == ".subckt" and len(words) > 1:
            cell = words[1]
        elif words and words[0] == ".ends":
            cell = None
        elif words and words[0].startswith("x") and any(word.startswith("sky130_fd_pr__") for word in words[1:]):
            if any(re.match(r"mult\s*=", word) for word in words):
                raise ngspice.SimulationError(f"device {words[0]} in {cell} already sets mult")
            names = {name for name in (cell, f"{cell}:{words[0]}") if name in wanted}
            if names:
                found |= names
                kept += 1
            else:
                line += f" mult={HELD_MULT}"
                held += 1
        lines.append(line)
    missing = sorted(wanted - found)
    if missing:
        raise ngspice.SimulationError(f"the netlist holds no kit device under {', '.join(missing)}")
    return "\n".join(lines) + "\n", kept, held


# Deck

def ramp(name, node, start, vdd, edge=EDGE):
    """A 100 MHz clock with linear edges through the bench's source resistance."""
    high = REF_PERIOD / 2 - edge
    return [f"v{name} {name}_src 0 pulse(0 {vdd} {start - edge / 2:.4e} {edge:.1e} {edge:.1e} {high:.4e} {REF_PERIOD:.4e})",
            f"r{name} {name}_src {node} {SOURCE_OHMS}"]


def deck(header, netlist, vdd, vctrl, output, ref_start=REF_START, ref_drive="loop", fb_drive="loop", pump=True,
         start="clamped"):
    """Detector, pump, bias generator and loop filter for one lock cycle, driven as in the loop.

    vctrl is held by a source, and the charge that leaves it through vsense_vctrl is the pump's and the
    filter's net charge. With the loop drive REF and fb reach the detector through refbuf cells, fb's
    from div34 with div2c and the wires on it, as in pll_core. The ramp drive puts equal 100 ps ramps
    through 200 Ohm on the detector's inputs instead, with fb's ramp where the divider's edge lands.
    ref_start places the REF source's edge, and pump False holds the pump's enable low. start "clamped"
    holds C1 at vctrl through the operating point, and "steered" only steers it there.
    """
    if start not in STARTS:
        raise ngspice.SimulationError(f"the operating point starts {' or '.join(STARTS)}, not {start!r}")
    for drive in (ref_drive, fb_drive):
        if drive not in DRIVES:
            raise ngspice.SimulationError(f"a detector input is driven by {' or '.join(DRIVES)}, not {drive!r}")
    lines = ["* Lock cycle with mismatch", f".include {header}", f".include {netlist}",
             f"vdd vdd 0 {vdd}", f"vhigh high 0 {vdd}", "vlow low 0 0", f"vlevel level 0 {vctrl:.4f}",
             "vsense_vctrl level vctrl 0"]

    # Release detector and dividers together
    lines += [f"vrst rst_src 0 pulse({vdd} 0 {RELEASE:.1e} {EDGE:.1e} {EDGE:.1e} {4 * REF_PERIOD:.4e} {8 * REF_PERIOD:.4e})",
              "xrst rst_src 0 0 vdd vdd rst sky130_fd_sc_hd__buf_2"]

    # Drive REF
    if ref_drive == "loop":
        lines += ramp("ref", "ref_pin", ref_start, vdd, REF_EDGE) + ["xrefbuf ref_pin ref vdd 0 refbuf"]
    else:
        lines += ramp("ref", "ref", ref_start, vdd)

    # Drive fb from div34 in the 800 MHz mode, clocked through a kit buffer
    lines += [f"vclock clock_src 0 pulse(0 {vdd} {CLOCK_FIRST:.4e} {EDGE:.1e} {EDGE:.1e} "
              f"{CLOCK_PERIOD / 2 - EDGE:.4e} {CLOCK_PERIOD:.4e})",
              "xclock clock_src 0 0 vdd vdd d2 sky130_fd_sc_hd__buf_2"]
    lines += ["xd34 d2 rst low low fb_div vdd 0 div34", "xd2c fb_div rst fbc vdd 0 div2c", "cl_fbc fbc 0 5f"]
    if fb_drive == "loop":
        lines += ["xfbbuf fb_div fb vdd 0 refbuf"]
    else:
        lines += ramp("fb", "fb", REF_START, vdd)
    lines += ["xpfd ref fb rst up dn win vdd 0 pfd", "cl_win win 0 5f"]

    # Bias the pump from the bias generator (band 8, ring off) through a sense resistor
    lines += ["xbias level low low low high low vbn vbp vmid icp_bias vdd 0 bias_gen",
              f"rsense_icp icp_bias icp_pin {SENSE_OHMS:g}",
              f"xcp up dn {'high' if pump else 'low'} icp_pin vctrl vdd 0 cpump",
              "xlf vctrl vmid low low vdd 0 loop_filter", *CORE_LOADS]

    # Steer the replica and C1 to the level
    lines += [f".nodeset v(xcp.rep)={vctrl:.4f} v(xlf.c1)={vctrl:.4f}"]

    # Start C1 at vctrl, clamped or steered, and steer the hold follower there too
    # Clamping C1 keeps most ss_cold samples out of the transient fallback, and the steered start is
    # the second try for those it does not. The follower's output is never clamped: that rails its
    # inner nodes, and their recovery flows through R and reads as lock charge.
    if start == "clamped":
        lines += [f".ic v(xlf.c1)={vctrl:.4f}"]
    lines += [f".nodeset v(xlf.sense)={vctrl:.4f} v(xlf.fout)={vctrl:.4f}"]
    stop = ref_start + REF_PERIOD - WINDOW_LEAD + RUN_AFTER
    lines += [f".options method=trap klu itl1={OP_ITERATIONS}", f".tran {MAX_STEP:.1e} {stop:.4e} 0 {MAX_STEP:.1e}",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "run",
              f"wrdata {output} {' '.join(COLUMNS)}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# Measurements

def window(table, vdd, period=REF_PERIOD, lead=WINDOW_LEAD):
    """One whole reference cycle, from lead before the first REF edge to lead before the next one."""
    rises = measure.crossings(table["time"], table["v(ref)"], vdd / 2)
    if rises.size == 0:
        raise measure.MeasurementError("REF never rises at the detector")
    start = float(rises[0]) - lead
    stop = start + period
    end = float(table["time"][-1])
    if not table["time"][0] < start or end < stop * (1 - 1e-9):
        raise measure.MeasurementError(f"the run covers {table['time'][0]:.4g} to {end:.4g} s, not the cycle from "
                                       f"{start:.4g} to {stop:.4g} s")
    return start, min(stop, end)


def pulse_width(time, value, level, start, stop):
    """Width of the one pulse that rises between start and stop."""
    rises = measure.crossings(time, value, level)
    falls = measure.crossings(time, value, level, rising=False)
    rises = rises[(rises > start) & (rises < stop)]
    if rises.size != 1:
        raise measure.MeasurementError(f"{rises.size} pulses rise in the cycle, not one")
    later = falls[falls > rises[0]]
    if later.size == 0 or later[0] > stop:
        raise measure.MeasurementError("the pulse does not end inside the cycle")
    return float(later[0] - rises[0])


def edge(time, value, vdd, start, stop, share=0.5):
    """The one rising crossing of share of the supply (half unless told) between start and stop."""
    found = measure.crossings(time, value, share * vdd)
    found = found[(found > start) & (found < stop)]
    if found.size != 1:
        raise measure.MeasurementError(f"{found.size} rising edges in the cycle, not one")
    return float(found[0])


def rise_time(time, value, vdd, start, stop):
    """10 to 90% rise time of the one rising edge between start and stop."""
    low = edge(time, value, vdd, start, stop, 0.1)
    high = edge(time, value, vdd, start, stop, 0.9)
    if high <= low:
        raise measure.MeasurementError("the edge reaches 90% before 10%")
    return high - low


def lock_cycle(table, vdd):
    """Net charge that leaves vctrl in one reference cycle, Icp, the offset it holds and both pulse widths.

    A positive charge leaves vctrl as DN does, so a positive offset is the phase by which fb must lag
    REF in lock to cancel it. The offset is the charge over Icp, as in the pump bench, plus the skew of
    fb after REF at the detector's inputs, where the loop bench reads its phase error.
    """
    missing = [name for name in ("time",) + COLUMNS if name not in table]
    if missing:
        raise measure.MeasurementError(f"the run wrote no {', '.join(missing)}")
    start, stop = window(table, vdd)
    time = table["time"]
    charge = measure.window_integral(time, table["i(vsense_vctrl)"], start, stop)
    if not np.isfinite(charge):
        raise measure.MeasurementError("the charge of the cycle is not a finite number")
    icp = measure.window_integral(time, table["v(icp_bias)"] - table["v(icp_pin)"], start, stop) / (stop - start) / SENSE_OHMS
    if not 1e-6 < icp < 1e-3:
        raise measure.MeasurementError(f"Icp is {icp * 1e6:.4g} uA, outside 1 uA to 1 mA")
    up = pulse_width(time, table["v(up)"], vdd / 2, start, stop)
    down = pulse_width(time, table["v(dn)"], vdd / 2, start, stop)
    skew = edge(time, table["v(fb)"], vdd, start, stop) - edge(time, table["v(ref)"], vdd, start, stop)
    rises = {f"{name}_rise_s": rise_time(time, table[f"v({name})"], vdd, start, stop) for name in ("ref", "fb")}
    before = time <= start
    replica = float(np.mean(table["v(xcp.rep)"][before] - table["v(vctrl)"][before]))
    return {"charge_c": charge, "icp_a": icp, "skew_s": skew, "offset_s": charge / icp + skew, "up_s": up, "dn_s": down,
            "replica_v": replica, **rises}


def worst_shift(offsets, nominal):
    """Index and signed size of the offset that lies furthest from the matched one."""
    offsets = np.asarray(offsets, float)
    if offsets.ndim != 1 or offsets.size == 0 or not np.all(np.isfinite(offsets)) or not np.isfinite(nominal):
        raise measure.MeasurementError("offsets must be a non-empty list of finite numbers, with a finite nominal")
    shifts = offsets - nominal
    index = int(np.argmax(np.abs(shifts)))
    return index, float(shifts[index])


# Runs

def run_cycle(header, netlist, vdd, vctrl, folder, seed, ref_start=REF_START, name=None, **drive):
    """One lock cycle, started again from the other operating-point start if ngspice fails in the first.

    Both starts give the same lock offset within 0.2 ps where both finish.
    """
    folder = Path(folder)
    name = name or ("offset_matched" if seed is None else f"offset_seed{seed}")
    header_path = folder / f"{name}_header.spice"
    header_path.write_text(mismatch_header(Path(header).read_text(), seed))
    failures = []
    for start in STARTS:
        run = name if start == STARTS[0] else f"{name}_{start}"
        try:
            ngspice.run(deck(header_path, netlist, vdd, vctrl, f"{run}.txt", ref_start, start=start, **drive),
                        folder, run)
        except ngspice.SimulationError as error:
            print(f"{run}: {error}; next start", flush=True)
            failures.append(str(error))
            continue
        return lock_cycle(ngspice.read_table(folder / f"{run}.txt"), vdd)
    raise ngspice.SimulationError(f"{name} failed from every start: {'; '.join(failures)}")


def aligned_cycle(header, netlist, vdd, vctrl, folder, name="offset_matched", tries=3, **drive):
    """Matched lock cycle with REF moved until both detector inputs cross half the supply together.

    Returns the REF source's start and the aligned cycle. Moving REF leaves the divider's timing alone,
    so one correction normally aligns the edges within a fraction of a ps.
    """
    start = REF_START
    for attempt in range(tries):
        sample = run_cycle(header, netlist, vdd, vctrl, folder, None, start, name, **drive)
        if abs(sample["skew_s"]) <= ALIGN_TOLERANCE:
            return start, sample
        start += sample["skew_s"]
    raise measure.MeasurementError(f"REF and fb still lie {sample['skew_s'] * 1e12:+.2f} ps apart after {tries} runs")


def describe(label, sample, nominal=None):
    text = (f"{label}: charge {sample['charge_c'] * 1e15:+.3f} fC, Icp {sample['icp_a'] * 1e6:.2f} uA, "
            f"offset {sample['offset_s'] * 1e12:+.2f} ps")
    if nominal is not None:
        text += f", shift {(sample['offset_s'] - nominal['offset_s']) * 1e12:+.2f} ps"
    return text + (f", up {sample['up_s'] * 1e12:.1f} ps, dn {sample['dn_s'] * 1e12:.1f} ps, "
                   f"rep less vctrl {sample['replica_v'] * 1e3:+.2f} mV, REF and fb rise in "
                   f"{sample['ref_rise_s'] * 1e12:.1f} and {sample['fb_rise_s'] * 1e12:.1f} ps")


def total_ps(static_s, offset_ps):
    """Static phase error in ps with the mismatch offset added to the matched loop's magnitude."""
    static_s, offset_ps = float(static_s), float(offset_ps)
    if not np.isfinite(static_s) or not np.isfinite(offset_ps) or offset_ps < 0:
        raise measure.MeasurementError(f"cannot add an offset of {offset_ps} ps to a static error of {static_s} s")
    return abs(static_s) * 1e12 + offset_ps


def worst_offset_ps(header, netlist, vdd, vctrl, folder, seeds=SEEDS, workers=2):
    """Largest shift of the lock offset from mismatch at vctrl, in ps, and every sample's figures.

    The aligned matched run comes first, then one ngspice run for each seed with the same REF timing,
    workers at a time. The shift from the matched offset is what mismatch adds, because the loop's own
    static phase error already holds the matched offset.
    """
    start, matched = aligned_cycle(header, netlist, vdd, vctrl, folder)
    print(describe(f"matched at {vctrl:.4f} V", matched), flush=True)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        runs = [pool.submit(run_cycle, header, netlist, vdd, vctrl, folder, seed, start) for seed in seeds]
        samples = [run.result() for run in runs]
    for seed, sample in zip(seeds, samples):
        sample["seed"] = seed
        print(describe(f"seed {seed}", sample, matched), flush=True)
    index, shift = worst_shift([sample["offset_s"] for sample in samples], matched["offset_s"])
    print(f"largest shift {shift * 1e12:+.2f} ps at seed {samples[index]['seed']}", flush=True)
    return abs(shift) * 1e12, [matched] + samples


# Parts of the matched offset

PARTS = ("detector", "pump", "filter", "reference_edge", "feedback_edge", "edges_together")


def split(ramps, ref_loop, fb_loop, both, idle):
    """The matched lock offset of the loop drive, in s, split into its parts.

    ramps, ref_loop, fb_loop and both are aligned cycles with ramps on both inputs, refbuf on REF alone,
    the divider on fb alone and the loop drive on both. idle is the ramp cycle with the pump disabled. The
    detector's part is its dn less up width, the filter's the charge of the idle cycle over Icp, and the
    pump's the rest of the ramp cycle. Each edge's part is the move from the ramp cycle when that input
    takes its loop drive, and edges_together is what the two moves leave unexplained together.
    """
    cycles = (ramps, ref_loop, fb_loop, both, idle)
    for sample in cycles:
        if not all(np.isfinite(sample.get(key, np.nan)) for key in ("offset_s", "charge_c", "icp_a", "up_s", "dn_s")):
            raise measure.MeasurementError("a lock cycle of the split lacks a finite offset, charge, Icp or width")
    detector = ramps["dn_s"] - ramps["up_s"]
    filtered = idle["charge_c"] / ramps["icp_a"]
    reference = ref_loop["offset_s"] - ramps["offset_s"]
    feedback = fb_loop["offset_s"] - ramps["offset_s"]
    found = {"detector": detector, "pump": ramps["offset_s"] - detector - filtered, "filter": filtered,
             "reference_edge": reference, "feedback_edge": feedback,
             "edges_together": both["offset_s"] - ramps["offset_s"] - reference - feedback}
    found["total"] = both["offset_s"]
    return found


def offset_parts(header, netlist, vdd, vctrl, folder):
    """Aligned matched lock cycles for every drive, the idle cycle, and the split of the offset in s."""
    cycles = {}
    for ref_drive, fb_drive in (("ramp", "ramp"), ("loop", "ramp"), ("ramp", "loop"), ("loop", "loop")):
        name = f"parts_ref_{ref_drive}_fb_{fb_drive}"
        start, cycles[name] = aligned_cycle(header, netlist, vdd, vctrl, folder, name, ref_drive=ref_drive,
                                            fb_drive=fb_drive)
        if ref_drive == fb_drive == "ramp":
            ramp_start = start
        print(describe(f"REF {ref_drive}, fb {fb_drive}", cycles[name]), flush=True)
    cycles["parts_idle"] = run_cycle(header, netlist, vdd, vctrl, folder, None, ramp_start, "parts_idle",
                                     ref_drive="ramp", fb_drive="ramp", pump=False)
    print(describe("pump disabled", cycles["parts_idle"]), flush=True)
    return split(*cycles.values()), cycles


def main():
    started = time.perf_counter()
    header, netlist = ngspice.signoff_files()
    folder = ngspice.run_folder()
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    vctrl = float(os.environ.get("PIGRAM_OFFSET_VCTRL", VCTRL_DEFAULT))
    print(f"lock offset with mismatch at {os.environ.get('SIGNOFF_CORNER', '?')}, vctrl {vctrl:.4f} V", flush=True)

    # Keep the mismatch in part of the blocks only, when asked
    varied = os.environ.get("PIGRAM_OFFSET_VARIED", "").split(",")
    if any(name.strip() for name in varied):
        text, kept, held = keep_mismatch(netlist.read_text(), varied)
        netlist = folder / "cells_varied.spice"
        netlist.write_text(text)
        print(f"mismatch kept in {kept} kit devices of {', '.join(name.strip() for name in varied)}, "
              f"held off in {held}", flush=True)

    # Split the matched offset by its sources instead, when asked
    if os.environ.get("PIGRAM_OFFSET_PARTS", "").strip() not in ("", "0"):
        found, cycles = offset_parts(header, netlist, vdd, vctrl, folder)
        for name in PARTS + ("total",):
            print(f"part_{name}_ps = {found[name] * 1e12:.3f}")
        print(f"loop_drive_up_ps = {cycles['parts_ref_loop_fb_loop']['up_s'] * 1e12:.2f}")
        print(f"loop_drive_dn_ps = {cycles['parts_ref_loop_fb_loop']['dn_s'] * 1e12:.2f}")
        print(f"offset CPU time {ngspice.children_seconds():.1f} s, wall {time.perf_counter() - started:.1f} s", flush=True)
        return 0

    worst, samples = worst_offset_ps(header, netlist, vdd, vctrl, folder)
    print(f"matched_offset_ps = {samples[0]['offset_s'] * 1e12:.3f}")
    print(f"matched_icp_ua = {samples[0]['icp_a'] * 1e6:.3f}")
    print(f"mismatch_offset_ps = {worst:.3f}")
    print(f"offset CPU time {ngspice.children_seconds():.1f} s, wall {time.perf_counter() - started:.1f} s", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, measure.MeasurementError) as error:
        print(f"offset bench failed: {error}", file=sys.stderr)
        sys.exit(1)
