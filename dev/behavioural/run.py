"""Behavioural loop run"""

import sys
from pathlib import Path

from pigram import loop, measure, ngspice

HERE = Path(__file__).resolve().parent


def main(folder, header, kit, offset="0"):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vdd = 1.8

    # band 7 runs at 800 MHz at vctrl 0.85 V in the stand-in
    code, vctrl = 7, 0.85 + float(offset)
    parents = [HERE / "blocks.sp", loop.ROOT / "cells" / "pll_core.sp"]

    # probe the first feedback edge with the pump off
    release = loop.WARMUP
    text = loop.deck(header, kit, vdd, code, vctrl, release, release + 1e-9, release + loop.PROBE_TIME,
                     False, [], "probe.txt", parents)
    ngspice.run(text, folder, "probe")
    table = ngspice.read_table(folder / "probe.txt")
    first_fb = measure.crossings(table["time"], table["v(fb)"], vdd / 2)[0]
    ref_delay = measure.crossings(table["time"], table["v(xpll.refi)"], vdd / 2)[0] - (release + 1e-9)

    # run the loop with fb leading by the step
    ref_start = first_fb + loop.STEP_ERROR - ref_delay
    stop = ref_start + (loop.CYCLES - 0.5) * loop.REF_PERIOD
    text = loop.deck(header, kit, vdd, code, vctrl, release, ref_start, stop, True, [], "loop.txt", parents)
    ngspice.run(text, folder, "loop")
    table = ngspice.read_table(folder / "loop.txt")
    ref_edges = measure.crossings(table["time"], table["v(xpll.refi)"], vdd / 2)
    fb_edges = measure.crossings(table["time"], table["v(fb)"], vdd / 2)
    errors = measure.phase_errors(ref_edges[ref_edges > release], fb_edges)
    for cycle, error in enumerate(errors):
        print(f"cycle {cycle:2d}: {error * 1e12:8.1f} ps")
    print("settle_cycles =", measure.settle_cycles(errors, loop.SETTLE_TOLERANCE, loop.FINAL_CYCLES))


if __name__ == "__main__":
    main(*sys.argv[1:5])
