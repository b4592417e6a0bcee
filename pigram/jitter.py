"""Random jitter estimate"""

import math
import os
import re
from pathlib import Path

import numpy as np

from . import bands, measure, model, ngspice

ROOT = Path(__file__).resolve().parent.parent
NODES = ("out1p", "out1n", "out2p", "out2n", "out3p", "out3n", "out4p", "out4n")
BIASES = ("vbn", "vbp")
STAGES = (("out1p", "out1n"), ("out2p", "out2n"), ("out3p", "out3n"), ("out4p", "out4n"))
BAND = (100e3, 50e6)
BOLTZMANN = 1.380649e-23

# Impulse sensitivity run
# A kick of 0.5 fC moved the edges by at most 4 ps at ss_hot, a third of a percent of the cycle, so
# the response stays linear. Twenty kicks three cycles apart after 7 ns of settling keep the run near
# 60 CPU seconds at ff_cold. Fewer than 20 kicks leave the sensitivity curve too coarse.
STEPS_PER_CYCLE = 200
SETTLE_TIME = 7e-9
REFERENCE_CYCLES = 2
KICKS = 20
KICK_CYCLES = 3
KICK_SETTLE = 1.5
KICK_CHARGE = 0.5e-15
KICK_STEPS = 2
ISF_POINTS = 256

# Noise runs, at the cycle's bias points and at the pump and filter
NOISE_PHASES = 12
NOISE_DECADES = (4, 9)
GRID_POINTS = 400
CHECK_HZ = 100e3


# Oscillator and its loads, as the model bench's oscillator run

def vco_lines(vdd, code, vctrl, ac=False):
    source = f"vctrl vctrl 0 dc {vctrl:.5f}" + (" ac 1" if ac else "")
    lines = [f"vdd vdd 0 {vdd}", f"ven ring_en 0 {vdd}", "vsel sel14 0 0", source]
    lines += [f"vb{bit} b{bit} 0 {vdd * level}" for bit, level in enumerate(bands.bits(code))]
    lines += ["xvco vctrl b0 b1 b2 b3 ring_en sel14 clk0 clk90 clk180 clk270 clkdiv vmid icp vdd 0 vco"]
    lines += [f"cl_{clock} {clock} 0 30f" for clock in ("clk0", "clk90", "clk180", "clk270")]
    lines += ["cl_clkdiv clkdiv 0 5f"]
    lines += ["xmcp icp icp 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58"]
    return lines


def deck_head(title, header, netlist, parents=()):
    lines = [f"* {title}", f".include {header}", f".include {netlist}"]
    return lines + [f".include {ROOT / parent}" for parent in parents]


def control_lines():
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]


# Impulse sensitivity: charge kicks on out1p in one transient

def kick_times(hertz):
    """Centres of the kicks, each a whole number of cycles and 1/KICKS of a cycle after the last."""
    period = 1 / hertz
    first = SETTLE_TIME + (REFERENCE_CYCLES + 0.5) * period
    return first + np.arange(KICKS) * (KICK_CYCLES + 1 / KICKS) * period


def isf_deck(header, netlist, vdd, code, vctrl, hertz, output):
    period = 1 / hertz
    step = period / STEPS_PER_CYCLE
    width = KICK_STEPS * step
    peak = 2 * KICK_CHARGE / width
    times = kick_times(hertz)
    stop = times[-1] + (KICK_CYCLES + 1 / KICKS) * period
    points = ["0 0"]
    for time in times:
        points += [f"{time - width / 2:.6e} 0", f"{time:.6e} {peak:.6e}", f"{time + width / 2:.6e} 0"]
    lines = deck_head(f"Impulse sensitivity of the ring, band {code}, vctrl {vctrl:.4f} V", header, netlist,
                      bands.PARENTS)
    lines += vco_lines(vdd, code, vctrl)

    # The source pushes its current into out1p, so a kick adds charge to that node
    lines += [f"ikick 0 xvco.out1p pwl({' '.join(points)})"]
    lines += bands.kick_lines("xvco", vdd, bands.KICK_SWING["four"])
    lines += [".options method=trap klu", f".tran {step:.4e} {stop:.4e} 0 {step:.4e}"]
    probes = " ".join(f"v(xvco.{node})" for node in NODES + BIASES)
    lines += control_lines() + ["run", f"wrdata {output} {probes}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", times


def stage_edges(time, waves):
    """Zero crossings of each stage's differential output, rising then falling, stage 1 rising first."""
    edges = []
    for positive, negative in STAGES:
        difference = np.asarray(waves[positive]) - np.asarray(waves[negative])
        edges.append(measure.crossings(time, difference, 0.0))
        edges.append(measure.crossings(time, difference, 0.0, rising=False))
    return edges


def phase_shifts(edges, kicks, start, settle=KICK_SETTLE):
    """Phase and edge shift of every kick, from the edge trains either side of it.

    Every edge of every train is fitted to t = a_w + d_m + n T + b n^2, with one offset a_w for each
    stretch between kicks (less settle cycles after the kick), one offset d_m for each train and n the
    edge's count in its own train. The shift of kick k is a_(k+1) - a_k, positive when the edges come
    later. The phase is the kick's place in the cycle after the first train's edge, 0 to 1.
    """
    kicks = measure._rising(kicks, "kick times")
    start = measure._number(start, "start")
    if len(edges) < 1:
        raise measure.MeasurementError("no edge trains")
    trains = [measure._rising(train, f"edge train {index}", 2) for index, train in enumerate(edges)]
    trains = [train[train >= start] for train in trains]
    reference = trains[0]
    if reference.size < 2 or reference[1] > kicks[0]:
        raise measure.MeasurementError("fewer than two reference edges before the first kick")
    guess = float(np.median(np.diff(reference[reference < kicks[0]])))
    if reference[-1] < kicks[-1] + (settle + 0.5) * guess:
        raise measure.MeasurementError(f"the edges end at {reference[-1]:.4g} s, before the last kick has settled")
    guard = 0.02 * guess
    starts = np.concatenate([[start], kicks + settle * guess])
    stops = np.concatenate([kicks - guard, [np.inf]])

    # Gather the rows of the least-squares problem
    windows = kicks.size + 1
    columns = 2 + (len(trains) - 1) + windows
    rows, times = [], []
    for train_index, train in enumerate(trains):
        if train.size < 2:
            raise measure.MeasurementError(f"edge train {train_index} holds fewer than two edges")
        count = np.arange(train.size)
        for window in range(windows):
            inside = (train >= starts[window]) & (train < stops[window])
            if train_index == 0 and np.count_nonzero(inside) == 0:
                raise measure.MeasurementError(f"no reference edge between kicks {window - 1} and {window}")
            for n, time in zip(count[inside], train[inside]):
                row = np.zeros(columns)
                row[0], row[1] = n, n * n
                if train_index:
                    row[1 + train_index] = 1.0
                row[1 + len(trains) + window] = 1.0
                rows.append(row)
                times.append(time)
    matrix, times = np.array(rows), np.array(times)
    scale = np.ones(columns)
    scale[0], scale[1] = 1 / max(reference.size, 1), 1 / max(reference.size, 1) ** 2
    solution, *_ = np.linalg.lstsq(matrix * scale, times - reference[0], rcond=None)
    solution *= scale
    residual = float(np.max(np.abs(matrix @ solution - (times - reference[0]))))
    period, drift = solution[0], solution[1]
    offsets = solution[1 + len(trains):] + reference[0]
    shifts = np.diff(offsets)

    # Place each kick in the cycle of the reference train before it
    before = (kicks - offsets[:-1]) / period
    cycle = np.floor(before)
    phases = ((kicks - offsets[:-1] - cycle * period - drift * cycle ** 2) / period) % 1.0
    return phases, shifts, float(period), residual


def isf_grid(phases, sensitivity, points=ISF_POINTS):
    """Sensitivity on an even grid of the cycle, linear between the kicks and periodic."""
    phases = measure._vector(phases, "phases", 3)
    sensitivity = measure._vector(sensitivity, "sensitivity", 3)
    if phases.shape != sensitivity.shape:
        raise measure.MeasurementError(f"{phases.size} phases against {sensitivity.size} sensitivities")
    if np.any((phases < 0) | (phases >= 1)):
        raise measure.MeasurementError("phases must lie in [0, 1)")
    order = np.argsort(phases)
    grid = np.arange(points) / points
    values = np.interp(grid, phases[order], sensitivity[order], period=1.0)
    return grid, values


def node_lags(time, waves, start, stop, period):
    """Share of a cycle by which each node's waveform follows out1p's, from their fundamentals."""
    time = measure._rising(time, "time", 2)
    count = int(np.floor((stop - start) / period))
    if count < 1:
        raise measure.MeasurementError("less than one whole cycle to compare the nodes")
    even = start + np.arange(count * 64) * period / 64
    carrier = np.exp(-2j * np.pi * even / period)
    angles = {node: np.angle(np.sum(np.interp(even, time, waves[node]) * carrier)) for node in NODES}
    return {node: float((angles["out1p"] - angles[node]) / (2 * np.pi) % 1.0) for node in NODES}


def node_levels(time, waves, reference, period, phases, nodes=NODES):
    """Voltage of every node at the given shares of the cycle after a reference edge."""
    at = reference + np.asarray(phases) * period
    return np.array([[float(np.interp(moment, time, waves[node])) for node in nodes] for moment in at])


def run_isf(folder, header, netlist, vdd, code, vctrl, hertz):
    text, kicks = isf_deck(header, netlist, vdd, code, vctrl, hertz, "isf.txt")
    ngspice.run(text, folder, "isf")
    table = ngspice.read_table(Path(folder) / "isf.txt")
    waves = {node: table[f"v(xvco.{node})"] for node in NODES + BIASES}
    edges = stage_edges(table["time"], waves)
    phases, shifts, period, residual = phase_shifts(edges, kicks, SETTLE_TIME)
    sensitivity = shifts / KICK_CHARGE
    grid, values = isf_grid(phases, sensitivity)

    # Find the cycle's bias points in the stretch before the first kick
    reference = edges[0][(edges[0] >= SETTLE_TIME) & (edges[0] < kicks[0] - period)]
    if reference.size < 1:
        raise measure.MeasurementError("no whole cycle before the first kick")
    lags = node_lags(table["time"], waves, reference[0], kicks[0] - 0.1 * period, period)
    noise_phases = np.arange(NOISE_PHASES) / NOISE_PHASES
    levels = node_levels(table["time"], waves, reference[0], period, noise_phases)
    biases = node_levels(table["time"], waves, reference[0], period, noise_phases, BIASES)
    largest = float(np.max(np.abs(shifts)))
    print(f"impulse sensitivity: {KICKS} kicks of {KICK_CHARGE * 1e15:.2f} fC on out1p, ring period "
          f"{period * 1e12:.2f} ps, largest shift {largest * 1e12:.3f} ps, worst fit residual "
          f"{residual * 1e15:.1f} fs", flush=True)
    if largest > 0.01 * period:
        raise measure.MeasurementError(f"a kick moved the edges by {largest * 1e12:.2f} ps, too far to be linear")
    return {"phases": phases, "sensitivity": sensitivity, "grid": grid, "isf": values, "period": period,
            "residual": residual, "lags": lags, "noise_phases": noise_phases, "levels": levels, "biases": biases}


# Device noise of the ring at the cycle's bias points

def weights(grid, isf, lags, phase):
    """Sensitivity of every node at one share of the cycle, each node's curve out1p's moved by its lag."""
    return np.array([float(np.interp((phase - lags[node]) % 1.0, grid, isf, period=1.0)) for node in NODES])


def ring_noise_deck(header, netlist, vdd, code, vctrl, levels, weight_rows, bias_guess, biases=None,
                    name="ring_noise", starts=None):
    """The ring broken at every output, each held at one bias point of the cycle.

    The sources that hold the outputs take each node's noise current. Their currents are weighted
    with each node's impulse sensitivity at that point and summed into one output, so the output is
    the rate of change of the edge time that the device noise drives, correlations included. With
    biases given, vbn and vbp are held as well, so the bias generator's noise is left out. Without
    them, each point also prints the summed output for 1 V on vctrl at CHECK_HZ, whose mean over the
    cycle must match Kvco / f0. Starts, when given, are levels of the bias generator's own nodes.
    """
    lines = deck_head(f"Ring noise at {len(levels)} points of the cycle, band {code}", header, netlist, bands.PARENTS)
    lines += vco_lines(vdd, code, vctrl, ac=biases is None)
    previous = "0"
    for index, node in enumerate(NODES):
        lines += [f"vhold_{node} xvco.{node} 0 dc {levels[0][index]:.6f}",
                  f"hsense_{node} sense_{node} 0 vhold_{node} 1",
                  f"esum_{node} sum_{node} {previous} sense_{node} 0 {weight_rows[0][index]:.6e}"]
        previous = f"sum_{node}"
    if biases is not None:
        lines += [f"vhold_{node} xvco.{node} 0 dc {biases[0][index]:.6f}" for index, node in enumerate(BIASES)]
    else:
        # Start vbn and vbp near the cycle's levels. Without it the operating point at tt needed
        # gmin stepping at every point, which took 35 of the bench's CPU seconds.
        guess = np.mean(bias_guess, axis=0)
        lines += [".nodeset " + " ".join(f"v(xvco.{node})={guess[index]:.5f}" for index, node in enumerate(BIASES))]
    lines += ngspice.instance_nodesets(starts, "xvco.xbias")
    lines += ["vin in 0 dc 0 ac 1", "rin in 0 1k"]
    lines += control_lines()
    first, last = NOISE_DECADES
    for point, (row, weight) in enumerate(zip(levels, weight_rows)):
        for index, node in enumerate(NODES):
            lines += [f"alter vhold_{node} dc = {row[index]:.6f}", f"alter esum_{node} gain = {weight[index]:.6e}"]
        if biases is not None:
            lines += [f"alter vhold_{node} dc = {biases[point][index]:.6f}" for index, node in enumerate(BIASES)]
        lines += [f"noise v({previous}) vin dec 1 1e{first} 1e{last}", f"setplot noise{2 * point + 1}",
                  f"wrdata {name}_{point}.txt onoise_spectrum"]
        if biases is None:
            lines += [f"ac lin 1 {CHECK_HZ:.3e} {CHECK_HZ:.3e}", f"let re_{point} = real(v({previous}))",
                      f"let im_{point} = imag(v({previous}))", f'echo "vctrl point {point} = $&re_{point} $&im_{point}"']
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def loop_noise_deck(header, netlist, vdd, code, vctrl, vmid):
    """Pump with UP and DN both on, and the loop filter, each output held at the lock voltage."""
    lines = deck_head("Pump and filter noise at the lock voltage", header, netlist)
    lines += [f"vdd vdd 0 {vdd}", f"vhigh high 0 {vdd}", "vlow low 0 0", f"vctrl vctrl 0 {vctrl:.5f}",
              f"vmid mid 0 {vmid:.5f}"]
    lines += [f"vb{bit} b{bit} 0 {vdd * level}" for bit, level in enumerate(bands.bits(code))]
    lines += ["xbias vctrl b0 b1 b2 b3 high vbn vbp vmid icp vdd 0 bias_gen", "cw_vbn vbn 0 20f", "cw_vbp vbp 0 20f",
              "xcp high high high icp pump vdd 0 cpump",
              f"vpump pump 0 dc {vctrl:.5f}", "hpump pump_sense 0 vpump 1",
              "xfilter filter mid low low vdd 0 loop_filter",
              f"vfilter filter 0 dc {vctrl:.5f}", "hfilter filter_sense 0 vfilter 1",
              "vin in 0 dc 0 ac 1", "rin in 0 1k"]
    first, last = NOISE_DECADES
    lines += control_lines()
    lines += [f"noise v(pump_sense) vin dec 1 1e{first} 1e{last}", "setplot noise1",
              "wrdata pump_noise.txt onoise_spectrum",
              f"noise v(filter_sense) vin dec 1 1e{first} 1e{last}", "setplot noise3",
              "wrdata filter_noise.txt onoise_spectrum", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_spectrum(path):
    """Frequency and one-sided power density of a noise run's onoise_spectrum (written in units per root hertz)."""
    table = ngspice.read_table(path)
    if "onoise_spectrum" not in table:
        raise measure.MeasurementError(f"{path} holds no onoise_spectrum")
    return table["frequency"], table["onoise_spectrum"] ** 2


# Rate noise from the cycle's points, then the timing noise of the free ring

def excess_density(hertz, excess, at):
    """Low-frequency excess at frequencies at, straight between points on log-log axes.

    Below the first point the lowest segment's slope is carried on.
    """
    hertz = measure._rising(hertz, "frequency", 2)
    excess = measure._vector(excess, "excess", 2)
    if excess.shape != hertz.shape or np.any(excess < 0):
        raise measure.MeasurementError(f"{excess.size} excess densities of zero or more needed for {hertz.size} frequencies")
    at = np.asarray(at, float)
    logs = np.log(np.maximum(excess, 1e-300))
    values = np.interp(np.log(at), np.log(hertz), logs)
    slope = (logs[1] - logs[0]) / (np.log(hertz[1]) - np.log(hertz[0]))
    below = at < hertz[0]
    values[below] = logs[0] + slope * (np.log(at[below]) - np.log(hertz[0]))
    return np.where(values < -600, 0.0, np.exp(values))


def rate_parts(hertz, every, held):
    """White level and low-frequency excesses of the rate density, from runs with and without vbn and vbp held.

    The white level is the density of the whole ring at the highest frequency. The bias generator's
    part is the difference of the two runs above its own value there, and the ring's own excess is the
    held run above its value there.
    """
    hertz = measure._rising(hertz, "frequency", 2)
    every = measure._vector(every, "density", 2)
    held = measure._vector(held, "held density", 2)
    if every.shape != hertz.shape or held.shape != hertz.shape:
        raise measure.MeasurementError("the two ring noise runs must cover the same frequencies")
    white = float(every[-1])
    bias = np.maximum(every - held - (every[-1] - held[-1]), 0.0)
    own = np.maximum(held - held[-1], 0.0)
    return white, bias, own


def rate_density(hertz, white, bias, own, ratio, at):
    """Density of the rate of edge-time change (1/Hz) at frequencies at.

    The white level acts through the whole sensitivity curve. Noise near dc acts through the curve's
    mean. The bias generator's noise reaches every output alike, and summed over the eight outputs its
    weight hardly moves over the cycle, so the run's weighted density is already the mean's. The
    ring's own low-frequency noise is scaled by ratio = (mean / rms)^2 of one output's curve.
    """
    return white + excess_density(hertz, bias, at) + ratio * excess_density(hertz, own, at)


def timing_density(rate, at):
    """One-sided density of the free ring's edge time, s^2/Hz, from the rate density."""
    return np.asarray(rate, float) / (2 * np.pi * np.asarray(at, float)) ** 2


def run_ring_noise(folder, header, netlist, vdd, code, vctrl, isf, starts=None):
    """Mean weighted density over the cycle's points, with the bias lines free and with them held."""
    rows = np.array([weights(isf["grid"], isf["isf"], isf["lags"], phase) for phase in isf["noise_phases"]])
    means, check = [], None
    for name, biases in (("ring_noise", None), ("ring_noise_held", isf["biases"])):
        text = ring_noise_deck(header, netlist, vdd, code, vctrl, isf["levels"], rows, isf["biases"], biases, name,
                               starts)
        log = ngspice.run(text, folder, name)
        if biases is None:
            found = re.findall(r"^vctrl point \d+ = (\S+) (\S+)\s*$", log, re.M)
            if len(found) != len(isf["noise_phases"]):
                raise measure.MeasurementError(f"the ring noise run printed {len(found)} vctrl points, "
                                               f"not {len(isf['noise_phases'])}")
            check = complex(np.mean([complex(float(real), float(imag)) for real, imag in found]))
        spectra = []
        for point in range(len(isf["noise_phases"])):
            hertz, density = read_spectrum(Path(folder) / f"{name}_{point}.txt")
            spectra.append(density)
        means.append(np.mean(spectra, axis=0))
    return hertz, means[0], means[1], check


def run_loop_noise(folder, header, netlist, vdd, code, vctrl, vmid):
    ngspice.run(loop_noise_deck(header, netlist, vdd, code, vctrl, vmid), folder, "loop_noise")
    hertz, pump = read_spectrum(Path(folder) / "pump_noise.txt")
    _, resistor = read_spectrum(Path(folder) / "filter_noise.txt")
    return hertz, pump, resistor


def gated_density(hertz, density, duty, rate, at):
    """Density of a current that flows for a share duty of every cycle of the given rate.

    Noise far slower than the cycle keeps a share duty^2. The rest of the share duty is spread over
    the sidebands at whole multiples of the rate, so it takes the mean density at and above the rate.
    """
    hertz = measure._rising(hertz, "frequency", 2)
    density = measure._vector(density, "density", 2)
    if density.shape != hertz.shape or np.any(density <= 0):
        raise measure.MeasurementError(f"{density.size} positive densities needed for {hertz.size} frequencies")
    if not 0 < duty <= 1:
        raise measure.MeasurementError(f"duty must lie in (0, 1], not {duty}")
    above = hertz >= rate
    if not np.any(above):
        raise measure.MeasurementError(f"no noise point at or above {rate:.3g} Hz")
    baseband = np.exp(np.interp(np.log(np.asarray(at, float)), np.log(hertz), np.log(density)))
    return duty ** 2 * baseband + (duty - duty ** 2) * float(np.mean(density[above]))


def estimate(folder, parameters, starts=None):
    """Random jitter of the locked loop at this corner, 100 kHz to 50 MHz, and its parts, in ps rms.

    Every figure is an estimate from simulated sensitivities and device noise, because ngspice's
    transient holds no device noise. Starts, when given, are levels of the bias generator's own
    nodes, from which the held-ring noise runs start their operating points. The impulse
    sensitivity run starts without them, because its fit residual moved by 1.7% with them.
    """
    folder = Path(folder)
    header, netlist = ngspice.signoff_files()
    vdd = parameters.vdd
    code, vctrl = parameters.lock_code, parameters.lock_vctrl
    hertz = parameters.frequency("four", code, vctrl)
    centre = parameters.ratio / parameters.ref_period

    # Impulse sensitivity, then the ring's noise at points of the cycle
    isf = run_isf(folder, header, netlist, vdd, code, vctrl, hertz)
    print(f"impulse sensitivity run: {ngspice.children_seconds():.1f} s CPU so far", flush=True)
    noise_hertz, every, held, check = run_ring_noise(folder, header, netlist, vdd, code, vctrl, isf, starts)
    print(f"summed sensitivity to vctrl at {CHECK_HZ / 1e3:.0f} kHz: {abs(check) * centre / 1e6:.1f} MHz/V, "
          f"against a measured gain of {parameters.kvco / 1e6:.1f} MHz/V", flush=True)
    rms = float(np.sqrt(np.mean(isf["isf"] ** 2)))
    mean = float(np.mean(isf["isf"]))
    ratio = (mean / rms) ** 2
    white, bias, own = rate_parts(noise_hertz, every, held)

    # Pump and filter noise at the lock voltage
    loop_hertz, pump, resistor = run_loop_noise(folder, header, netlist, vdd, code, vctrl, parameters.vmid)
    print(f"noise runs: {ngspice.children_seconds():.1f} s CPU so far", flush=True)
    duty = parameters.reset_delay / parameters.ref_period
    temperature = float(os.environ.get("SIGNOFF_TEMP", "27")) + 273.15
    expected = 4 * BOLTZMANN * temperature * parameters.resistance / (
        parameters.resistance ** 2 + 1 / (2 * np.pi * 1e6 * parameters.c1) ** 2)
    print(f"filter noise current at 1 MHz: {np.interp(1e6, loop_hertz, resistor):.3e} A^2/Hz simulated, "
          f"{expected:.3e} from 4kT R with C1 in series", flush=True)

    # Output timing noise of each source through the loop
    grid = np.logspace(math.log10(BAND[0]) - 1, math.log10(BAND[1]) + 1, GRID_POINTS)
    free = timing_density(rate_density(noise_hertz, white, bias, own, ratio, grid), grid)
    bound = timing_density(rate_density(noise_hertz, white, bias, own, 1.0, grid), grid)
    currents = {"pump": gated_density(loop_hertz, pump, duty, 1 / parameters.ref_period, grid),
                "resistor": np.exp(np.interp(np.log(grid), np.log(loop_hertz), np.log(resistor)))}
    output = model.output_timing_noise(parameters, grid, free, currents["pump"], currents["resistor"])
    upper = model.output_timing_noise(parameters, grid, bound, currents["pump"], currents["resistor"])
    jitter = {name: model.integrated_jitter(grid, density, *BAND) for name, density in output.items()}
    np.savez(folder / "jitter.npz", hertz=grid, free=free, bound=bound, centre=centre,
             ring=output["ring"], pump=output["pump"], resistor=output["resistor"], total=output["total"],
             phases=isf["phases"], sensitivity=isf["sensitivity"], isf_grid=isf["grid"], isf=isf["isf"],
             noise_hertz=noise_hertz, every=every, held=held, corner=os.environ.get("SIGNOFF_CORNER", "?"))
    print("jitter and phase noise below are estimates from simulated impulse sensitivity and device noise "
          "(.noise), because ngspice's transient holds no device noise", flush=True)
    return {
        "jitter_ps": jitter["total"] * 1e12,
        "jitter_ring_ps": jitter["ring"] * 1e12,
        "jitter_pump_ps": jitter["pump"] * 1e12,
        "jitter_resistor_ps": jitter["resistor"] * 1e12,
        "jitter_bound_ps": model.integrated_jitter(grid, upper["total"], *BAND) * 1e12,
        "ring_noise_dbc_1mhz": float(model.phase_noise_dbc(np.interp(1e6, grid, free), centre)),
        "ring_white_dbc_1mhz": float(model.phase_noise_dbc(timing_density(white, 1e6), centre)),
        "isf_rms_ps_per_fc": rms * 1e-3,
        "isf_dc_ratio": mean / rms,
        "isf_residual_ps": isf["residual"] * 1e12,
        "isf_kvco_ratio": abs(check) * centre / parameters.kvco,
    }
