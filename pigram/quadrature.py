"""Quadrature bench"""

import os
import sys
import time
from pathlib import Path

import numpy as np

from . import bands, measure, ngspice

TARGET_HZ = 800e6
CLOCKS = ("clk0", "clk90", "clk180", "clk270")
ORDER = CLOCKS + ("clk0",)
RING_STAGES = ("out1", "out3")
CLOCK_LOAD = "30f"

# Run lengths in ring periods, and time steps per period
STEPS_PER_CYCLE = 100
# The buffers' coupling capacitors settle within 0.1 degree in 8 ring periods after the start kick
SETTLE_PERIODS = 8
MEASURE_PERIODS = 7
PROBE_STEPS_PER_CYCLE = 50
PROBE_PERIODS = 6
PROBE_MEASURED = 3
# The first probe may run up to 1.3 times faster than the band bench's guess, and as slow as 0.6 of it.
# The drawn core at ss_hot with mismatch ran at 0.7 of the guess, and a probe of six guessed periods
# then held only three rising crossings.
PROBE_SPEED_MARGIN = 1.3
PROBE_SLOW_MARGIN = 0.6

# Band search: f grows about as (8 + code)^0.7, and by about 38% of itself per volt of vctrl near 800 MHz
FIRST_CODE = 7
CODE_OFFSET = 8
CODE_EXPONENT = 0.7
GAIN_PER_VOLT = 0.38
VCTRL_LOW, VCTRL_HIGH = 0.5, 1.2

# Full swing needed on the divider tap, as a share of vdd
TAP_LOW, TAP_HIGH = 0.1, 0.9

# Clock gates of the TSPC divide-by-two on the divider tap, with its wire
DIVIDER_LOAD = [
    "xdp1 vdd clkdiv vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58",
    "xdp2 vdd clkdiv vdd vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
    "xdn1 0 clkdiv 0 0 sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58",
    "xdn2 0 clkdiv 0 0 sky130_fd_pr__nfet_01v8 W=1.2 L=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98",
    "cw_clkdiv clkdiv 0 2f",
]


# Operating-point methods of a session: Newton, then source stepping alone, or ngspice's default ladder
SOURCE_STEPPING = ["option gminsteps=0", "optran 1 0 1 0 10u 0"]
GMIN_LADDER = ["option gminsteps=1", "optran 1 1 1 100n 10u 0"]

PROBES = [f"v({clock})" for clock in CLOCKS + ("clkdiv",)] + \
    [f"v(xvco.{stage}{side})" for stage in RING_STAGES for side in "pn"] + ["i(vdd)"]


def session_deck(header, netlist, vdd):
    """The oscillator with its bias, all eight buffers and their loads, for a session that runs nothing by itself.

    The sources start at the first probe's point, and the session keeps only the probed vectors.
    """
    lines = ["* Quadrature run", f".include {header}", f".include {netlist}"]
    lines += [f".include {bands.ROOT / parent}" for parent in bands.PARENTS]

    # Sources
    lines += [f"vdd vdd 0 {vdd}", f"vctrl vctrl 0 {bands.VMID:.4f}", f"ven ring_en 0 {vdd}", "vsel sel14 0 0"]
    lines += [f"vb{bit} b{bit} 0 {vdd * level}" for bit, level in enumerate(bands.bits(FIRST_CODE))]
    lines += ["xvco vctrl b0 b1 b2 b3 ring_en sel14 clk0 clk90 clk180 clk270 clkdiv vmid icp vdd 0 vco"]
    lines += ["xmcp icp icp 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58"]

    # Loads
    lines += [f"cl_{clock} {clock} 0 {CLOCK_LOAD}" for clock in CLOCKS]
    lines += DIVIDER_LOAD
    lines += bands.kick_lines("xvco", vdd)

    # Options and kept vectors
    lines += [".options method=trap klu", ".save " + " ".join(PROBES)]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def point_commands(vdd, code, vctrl, step, stop, name):
    """Session commands that set one band code and vctrl, run the transient and write its table."""
    commands = [f"alter vctrl dc = {vctrl:.4f}"]
    commands += [f"alter vb{bit} dc = {vdd * level}" for bit, level in enumerate(bands.bits(code))]
    commands += [f"tran {step:.4e} {stop:.4e}", f"wrdata {name}.txt {' '.join(PROBES)}", "destroy all"]
    return commands


# Band and vctrl

def positive(hertz):
    hertz = float(hertz)
    if not np.isfinite(hertz) or hertz <= 0:
        raise measure.MeasurementError(f"frequency must be finite and positive, not {hertz}")
    return hertz


def next_code(hertz, code, target=TARGET_HZ):
    """Band code whose frequency at the same vctrl lies nearest the target, from one measured band."""
    hertz = positive(hertz)
    wanted = (CODE_OFFSET + code) * (target / hertz) ** (1 / CODE_EXPONENT) - CODE_OFFSET
    return int(np.clip(np.round(wanted), 0, 15))


def next_vctrl(hertz, vctrl, target=TARGET_HZ, gain=GAIN_PER_VOLT):
    """vctrl that moves a measured frequency to the target, with the relative gain per volt."""
    hertz = positive(hertz)
    return float(np.clip(vctrl + (target / hertz - 1) / gain, VCTRL_LOW, VCTRL_HIGH))


def scaled(hertz, code, new_code):
    """Frequency expected at another band code and the same vctrl."""
    return hertz * ((CODE_OFFSET + new_code) / (CODE_OFFSET + code)) ** CODE_EXPONENT


# Measurements

def require(table):
    """Refuse a table that lacks a column the measurements read."""
    names = ["time", "i(vdd)"] + [f"v({clock})" for clock in CLOCKS + ("clkdiv",)]
    names += [f"v(xvco.{stage}{side})" for stage in RING_STAGES for side in "pn"]
    missing = [name for name in names if name not in table]
    if missing:
        raise measure.MeasurementError(f"the run wrote no {', '.join(missing)}")
    return table


def stage_edges(table, stage, rising=True):
    """Zero crossings of a ring stage's differential output."""
    difference = table[f"v(xvco.{stage}p)"] - table[f"v(xvco.{stage}n)"]
    return measure.crossings(table["time"], difference, 0.0, rising=rising)


def ring_period(table, periods):
    """Mean ring period over the last whole periods, from the differential output of stage 1."""
    edges = stage_edges(table, "out1")
    if edges.size < periods + 1:
        raise measure.MeasurementError(f"the ring shows {edges.size} rising crossings, fewer than the "
                                       f"{periods + 1} needed")
    edges = edges[-(periods + 1):]
    return float((edges[-1] - edges[0]) / periods)


def window_start(table, period, periods):
    return table["time"][-1] - periods * period


def spacings(table, vdd, period, periods):
    """Rising-edge spacings in degrees, CLK0 to CLK90 to CLK180 to CLK270 to CLK0, over the last periods."""
    start = window_start(table, period, periods)
    edges = {}
    for clock in CLOCKS:
        found = measure.crossings(table["time"], table[f"v({clock})"], vdd / 2)
        found = found[found > start]
        if found.size < periods - 1:
            raise measure.MeasurementError(f"{clock} has {found.size} rising edges in the last {periods} "
                                           f"ring periods: its buffer does not switch")
        edges[clock] = found
    return {f"spacing_{first[3:]}_{second[3:]}_deg": measure.spacing_degrees(edges[first], edges[second], period)
            for first, second in zip(ORDER[:-1], ORDER[1:])}


def duties(table, vdd, period, periods):
    """Duty cycle of each clock in percent, at vdd/2 over the whole periods in the last periods."""
    start = window_start(table, period, periods)
    inside = table["time"] > start
    found = {}
    for clock in CLOCKS:
        rises = measure.crossings(table["time"][inside], table[f"v({clock})"][inside], vdd / 2)
        if rises.size < periods - 1:
            raise measure.MeasurementError(f"{clock} has {rises.size} rising edges in the last {periods} "
                                           f"ring periods, too few for its duty cycle")
        found[f"duty_{clock[3:]}_pct"] = 100 * measure.duty_cycle(table["time"][inside],
                                                                  table[f"v({clock})"][inside], vdd / 2)
    return found


def duty_error(values):
    """Largest distance of a duty cycle from 50%, in percent."""
    return abs(measure.worst_deviation(list(values), 50.0))


def ring_spacings(table, period, periods):
    """Spacings of the ring outputs that feed the four clock buffers, rising and falling zero crossings."""
    start = window_start(table, period, periods)
    edges = {}
    for stage in RING_STAGES:
        for rising, name in ((True, "rise"), (False, "fall")):
            found = stage_edges(table, stage, rising)
            edges[f"{stage}_{name}"] = found[found > start]
    order = ("out1_rise", "out3_rise", "out1_fall", "out3_fall", "out1_rise")
    return [measure.spacing_degrees(edges[first], edges[second], period) for first, second in zip(order[:-1], order[1:])]


def spacing_error(values):
    """Largest deviation from 90 degrees, in degrees."""
    return abs(measure.worst_deviation(list(values), 90.0))


def tap_switches(table, vdd, period, periods):
    """1 when the divider tap swings rail to rail once in every ring period of the window, else 0."""
    start = window_start(table, period, periods)
    inside = table["time"] > start
    tap = table["v(clkdiv)"]
    if not np.any(inside):
        raise measure.MeasurementError("the window holds no points")
    rising = measure.crossings(table["time"], tap, vdd / 2)
    count = np.count_nonzero(rising > start)
    full = tap[inside].min() < TAP_LOW * vdd and tap[inside].max() > TAP_HIGH * vdd
    return int(full and abs(count - periods) <= 1)


def average_power(table, vdd, period, periods):
    start = window_start(table, period, periods)
    return measure.average_power(table["time"], table["i(vdd)"], vdd, start, table["time"][-1])


def run_figures(table, vdd, periods):
    """Frequency, divider tap, supply power and ring spacing error over the last periods, with the period."""
    period = ring_period(require(table), periods)
    figures = {"frequency_mhz": 1e-6 / period,
               "divider_tap_switches": tap_switches(table, vdd, period, periods),
               "vco_power_mw": 1e3 * average_power(table, vdd, period, periods),
               "ring_spacing_error_deg": spacing_error(ring_spacings(table, period, periods))}
    return figures, period


# Runs

class Sample:
    """One corner and mismatch sample: two probes to find the band and vctrl, then the measured run.

    The three runs share one ngspice session, so the deck is parsed and its mismatch drawn once.
    """

    def __init__(self, folder):
        self.folder = Path(folder)
        self.header, self.netlist, self.vdd = bands.corner_inputs()
        self.session = None

    def __enter__(self):
        self.session = ngspice.Session(session_deck(self.header, self.netlist, self.vdd), self.folder, "quadrature")
        return self

    def __exit__(self, kind, value, trace):
        self.session.__exit__(kind, value, trace)

    def run(self, name, code, vctrl, hertz, steps, periods, slowest=None, probe=False):
        """One run of the session, its table checked for every column that the measurements read.

        A probe solves its operating point by source stepping once Newton alone fails, in a third to a
        quarter of the iterations of the gmin ladder, with the transient operating point turned off,
        which would otherwise take minutes where source stepping fails. A probe that misses runs again
        on the ladder. The measured run keeps the ladder, because the floating switch nodes of the
        buffers settle where the ladder leaves them and the clock spacings moved by up to 0.07 degree
        with them.
        """
        step = 1 / (steps * hertz)
        stop = periods / (hertz if slowest is None else slowest)
        commands = point_commands(self.vdd, code, vctrl, step, stop, name)
        if probe:
            text = self.session.send(SOURCE_STEPPING + commands, check=False)
            if ngspice.solved_by_source_stepping(text):
                return require(ngspice.read_table(self.folder / f"{name}.txt"))
            print(f"{name}: source stepping missed the operating point, so it runs again on the gmin ladder",
                  flush=True)
        self.session.send(GMIN_LADDER + commands)
        return require(ngspice.read_table(self.folder / f"{name}.txt"))

    def find(self):
        """Band code and vctrl near the target, and the frequency expected there."""
        guess = bands.guess_hz("four", FIRST_CODE, bands.VMID)
        table = self.run("probe_first", FIRST_CODE, bands.VMID, PROBE_SPEED_MARGIN * guess,
                         PROBE_STEPS_PER_CYCLE, PROBE_PERIODS, slowest=PROBE_SLOW_MARGIN * guess, probe=True)
        first = 1 / ring_period(table, PROBE_MEASURED)
        code = next_code(first, FIRST_CODE)
        vctrl = next_vctrl(scaled(first, FIRST_CODE, code), bands.VMID)
        print(f"code {FIRST_CODE} at {bands.VMID} V runs at {first / 1e6:.1f} MHz, next code {code} at "
              f"{vctrl:.3f} V", flush=True)

        table = self.run("probe_second", code, vctrl, TARGET_HZ, PROBE_STEPS_PER_CYCLE, PROBE_PERIODS, probe=True)
        second = 1 / ring_period(table, PROBE_MEASURED)
        final = next_vctrl(second, vctrl)
        expected = second * (1 + GAIN_PER_VOLT * (final - vctrl))
        print(f"code {code} at {vctrl:.3f} V runs at {second / 1e6:.1f} MHz, final vctrl {final:.3f} V", flush=True)
        return code, final, expected

    def measure(self, code, vctrl, expected):
        table = self.run("quadrature", code, vctrl, expected, STEPS_PER_CYCLE,
                         SETTLE_PERIODS + MEASURE_PERIODS + 0.5)
        figures, period = run_figures(table, self.vdd, MEASURE_PERIODS)
        return {"code": code, "vctrl_v": vctrl, **figures}, table, period


def main():
    folder = ngspice.run_folder()
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    seed = os.environ.get("SIGNOFF_SEED", "none")
    print(f"quadrature bench at {corner}, seed {seed}", flush=True)
    started = time.perf_counter()

    # Find the band and vctrl, then run the ring with its buffers
    with Sample(folder) as sample:
        code, vctrl, expected = sample.find()
        figures, table, period = sample.measure(code, vctrl, expected)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)

    # Measure the clock spacings and duty cycles, which fail when a buffer never switches
    try:
        found = spacings(table, sample.vdd, period, MEASURE_PERIODS)
        duty = duties(table, sample.vdd, period, MEASURE_PERIODS)
    finally:
        print(f"bench CPU time {ngspice.children_seconds():.1f} s, wall {time.perf_counter() - started:.1f} s", flush=True)
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    print(f"spacing_error_deg = {spacing_error(found.values()):.6g}")
    for name, value in duty.items():
        print(f"{name} = {value:.6g}")
    print(f"duty_error_pct = {duty_error(duty.values()):.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, measure.MeasurementError) as error:
        print(f"quadrature bench failed: {error}", file=sys.stderr)
        sys.exit(1)
