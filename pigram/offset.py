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
# The detector leaves reset through kit gates that are slowest at ss_cold, where a first edge at 1 ns
# came while clear was still high and gave no pulse at all
FIRST_EDGE = 2e-9
EDGE = 100e-12
SOURCE_OHMS = 200
MAX_STEP = 20e-12
SENSE_OHMS = 1e3
WINDOW_LEAD = 0.4e-9

# Inside the loop the filter's switches never move, so in lock hold and preset are tied low here.
# The follower then senses its own output behind the open output switch, and its offset only
# acts while hold is high after a restart, so it counts towards settling, not the static error.
CORE_LOADS = ["cw_up up 0 2f", "cw_dn dn 0 2f", "cw_ref ref 0 2f", "cw_fb fb 0 3f", "cw_icp icp_pin 0 3f",
              "cw_vmid vmid 0 5f", "cw_vctrl vctrl 0 5f"]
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

def deck(header, netlist, vdd, vctrl, output):
    """Detector, pump, bias generator and loop filter for lock cycles with REF and fb aligned at the detector.

    vctrl is held by a source, and the charge that leaves it through vsense_vctrl is the pump's and the
    filter's net charge. REF and fb come from 100 ps ramps through 200 Ohm, not kit buffers, so the
    mismatch of a bench driver adds no skew.
    """
    period = REF_PERIOD
    high = period / 2 - EDGE
    lines = ["* Lock cycle with mismatch", f".include {header}", f".include {netlist}",
             f"vdd vdd 0 {vdd}", f"vhigh high 0 {vdd}", "vlow low 0 0", f"vlevel level 0 {vctrl:.4f}",
             "vsense_vctrl level vctrl 0"]

    # Clear the detector, then align REF and fb
    lines += [f"vrst rst_src 0 pulse({vdd} 0 0.3n {EDGE:.1e} {EDGE:.1e} {2 * period:.4e} {4 * period:.4e})",
              "xrst rst_src 0 0 vdd vdd rst sky130_fd_sc_hd__buf_2"]
    for name in ("ref", "fb"):
        lines += [f"v{name} {name}_src 0 pulse(0 {vdd} {FIRST_EDGE:.4e} {EDGE:.1e} {EDGE:.1e} {high:.4e} {period:.4e})",
                  f"r{name} {name}_src {name} {SOURCE_OHMS}"]
    lines += ["xpfd ref fb rst up dn win vdd 0 pfd", "cl_win win 0 5f"]

    # Bias the pump from the bias generator (band 8, ring off) through a sense resistor
    lines += ["xbias level low low low high low vbn vbp vmid icp_bias vdd 0 bias_gen",
              f"rsense_icp icp_bias icp_pin {SENSE_OHMS:g}",
              "xcp up dn high icp_pin vctrl vdd 0 cpump",
              "xlf vctrl vmid low low vdd 0 loop_filter", *CORE_LOADS]

    # Steer the replica and C1 to the level
    lines += [f".nodeset v(xcp.rep)={vctrl:.4f} v(xlf.c1)={vctrl:.4f}"]
    stop = FIRST_EDGE + period - WINDOW_LEAD
    lines += [".options method=trap klu", f".tran {MAX_STEP:.1e} {stop:.4e} 0 {MAX_STEP:.1e}",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "run",
              f"wrdata {output} {' '.join(COLUMNS)}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# Measurements

def window(table, period=REF_PERIOD, lead=WINDOW_LEAD, first=FIRST_EDGE):
    """One whole reference cycle, from lead before the REF edge to lead before the next one."""
    start = first - lead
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


def edge(time, value, vdd, start, stop):
    """The one rising crossing of half the supply between start and stop."""
    found = measure.crossings(time, value, vdd / 2)
    found = found[(found > start) & (found < stop)]
    if found.size != 1:
        raise measure.MeasurementError(f"{found.size} rising edges in the cycle, not one")
    return float(found[0])


def lock_cycle(table, vdd):
    """Net charge that leaves vctrl in one reference cycle, Icp, the offset it holds and both pulse widths.

    A positive charge leaves vctrl as DN does, so a positive offset is the phase by which fb must lag
    REF in lock to cancel it. The offset is the charge over Icp, as in the pump bench, plus the skew of
    fb after REF at the detector's inputs, where the loop bench reads its phase error.
    """
    missing = [name for name in ("time",) + COLUMNS if name not in table]
    if missing:
        raise measure.MeasurementError(f"the run wrote no {', '.join(missing)}")
    start, stop = window(table)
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
    before = time <= start
    replica = float(np.mean(table["v(xcp.rep)"][before] - table["v(vctrl)"][before]))
    return {"charge_c": charge, "icp_a": icp, "skew_s": skew, "offset_s": charge / icp + skew, "up_s": up, "dn_s": down,
            "replica_v": replica}


def worst_shift(offsets, nominal):
    """Index and signed size of the offset that lies furthest from the matched one."""
    offsets = np.asarray(offsets, float)
    if offsets.ndim != 1 or offsets.size == 0 or not np.all(np.isfinite(offsets)) or not np.isfinite(nominal):
        raise measure.MeasurementError("offsets must be a non-empty list of finite numbers, with a finite nominal")
    shifts = offsets - nominal
    index = int(np.argmax(np.abs(shifts)))
    return index, float(shifts[index])


# Runs

def run_cycle(header, netlist, vdd, vctrl, folder, seed):
    folder = Path(folder)
    name = "offset_matched" if seed is None else f"offset_seed{seed}"
    header_path = folder / f"{name}_header.spice"
    header_path.write_text(mismatch_header(Path(header).read_text(), seed))
    ngspice.run(deck(header_path, netlist, vdd, vctrl, f"{name}.txt"), folder, name)
    return lock_cycle(ngspice.read_table(folder / f"{name}.txt"), vdd)


def describe(label, sample, nominal=None):
    text = (f"{label}: charge {sample['charge_c'] * 1e15:+.3f} fC, Icp {sample['icp_a'] * 1e6:.2f} uA, "
            f"offset {sample['offset_s'] * 1e12:+.2f} ps")
    if nominal is not None:
        text += f", shift {(sample['offset_s'] - nominal['offset_s']) * 1e12:+.2f} ps"
    return text + (f", up {sample['up_s'] * 1e12:.1f} ps, dn {sample['dn_s'] * 1e12:.1f} ps, "
                   f"rep less vctrl {sample['replica_v'] * 1e3:+.2f} mV")


def total_ps(static_s, offset_ps):
    """Static phase error in ps with the mismatch offset added to the matched loop's magnitude."""
    static_s, offset_ps = float(static_s), float(offset_ps)
    if not np.isfinite(static_s) or not np.isfinite(offset_ps) or offset_ps < 0:
        raise measure.MeasurementError(f"cannot add an offset of {offset_ps} ps to a static error of {static_s} s")
    return abs(static_s) * 1e12 + offset_ps


def worst_offset_ps(header, netlist, vdd, vctrl, folder, seeds=SEEDS, workers=2):
    """Largest shift of the lock offset from mismatch at vctrl, in ps, and every sample's figures.

    The matched run comes first, then one ngspice run for each seed, workers at a time. The shift from
    the matched offset is what mismatch adds, because the loop's own static phase error already holds
    the matched offset.
    """
    matched = run_cycle(header, netlist, vdd, vctrl, folder, None)
    print(describe(f"matched at {vctrl:.4f} V", matched), flush=True)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        runs = [pool.submit(run_cycle, header, netlist, vdd, vctrl, folder, seed) for seed in seeds]
        samples = [run.result() for run in runs]
    for seed, sample in zip(seeds, samples):
        sample["seed"] = seed
        print(describe(f"seed {seed}", sample, matched), flush=True)
    index, shift = worst_shift([sample["offset_s"] for sample in samples], matched["offset_s"])
    print(f"largest shift {shift * 1e12:+.2f} ps at seed {samples[index]['seed']}", flush=True)
    return abs(shift) * 1e12, [matched] + samples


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
