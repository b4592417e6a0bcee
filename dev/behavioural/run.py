"""Behavioural loop run"""

import sys
from pathlib import Path

import numpy as np

from pigram import loop, measure, ngspice

HERE = Path(__file__).resolve().parent


def main(folder, header, kit, offset="0"):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vdd = 1.8

    # band 7 runs at 800 MHz at vctrl 0.85 V in the stand-in
    code, vctrl = 7, 0.85 + float(offset)
    parents = [HERE / "blocks.sp", loop.ROOT / "cells" / "pll_core.sp"]
    text = loop.deck(header, kit, vdd, code, vctrl, loop.WARMUP, loop.WARMUP + 100e-9, loop.WARMUP + 3 * loop.REF_PERIOD,
                     False, [], "latency.txt", parents)
    ngspice.run(text, folder, "latency")
    table = ngspice.read_table(folder / "latency.txt")
    latency = measure.crossings(table["time"], table["v(fb)"], vdd / 2)[0] - loop.WARMUP
    print(f"latency {latency * 1e9:.3f} ns")

    first_ref = loop.WARMUP + loop.REF_PERIOD
    release = first_ref + loop.STEP_ERROR - latency
    stop = first_ref + (loop.CYCLES - 0.5) * loop.REF_PERIOD
    text = loop.deck(header, kit, vdd, code, vctrl, release, first_ref, stop, True, [], "loop.txt", parents)
    ngspice.run(text, folder, "loop")
    table = ngspice.read_table(folder / "loop.txt")
    ref_edges = measure.crossings(table["time"], table["v(xpll.refi)"], vdd / 2)
    ref_edges = ref_edges[ref_edges > release]
    fb_edges = measure.crossings(table["time"], table["v(fb)"], vdd / 2)
    errors = measure.phase_errors(ref_edges, fb_edges)
    for cycle, error in enumerate(errors):
        print(f"cycle {cycle:2d}: {error * 1e12:8.1f} ps")
    print("settle_cycles =", measure.settle_cycles(errors, loop.SETTLE_TOLERANCE, loop.FINAL_CYCLES))


if __name__ == "__main__":
    main(*sys.argv[1:5])
