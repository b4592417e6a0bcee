"""Sampled loop model"""

import copy
import json
import math
from pathlib import Path

import control
import numpy as np
import scipy.linalg
import scipy.optimize

from . import measure

CODES = 16
MODES = ("four", "fourteen")
WINDOW = 200e-12
SPUR_HARMONICS = 5
PATH_BEFORE = 10e-9
PATH_FINAL = 40e-9
IMAGES = 20
CHUNK = 2000
CONTROLS = ("band", "sel14", "div3", "bypass34", "ring_en", "cp_en", "vc_preset", "int_hold", "div_rst")

# Typical tuning at tt, fitted to the band bench's extremes (four stages: 488 MHz at code 0 and 0.5 V,
# 1189 MHz at code 15 and 1.2 V; fourteen stages: 82.5 and 263 MHz) and to the loop bench's gain of
# 307 MHz/V at the 800 MHz band. These are figures from earlier bench runs, not a simulation. A code
# law of (8 + code)^0.59 and +-13% over 0.5 to 1.2 V meet all three and the band bench's 22% overlap,
# where (8 + code)^0.7 and +-20% would overshoot the top band by 14%.
TYPICAL_GRID = (0.3, 0.5, 0.675, 0.85, 1.025, 1.2, 1.4)
TYPICAL_SLOPE = 0.384
TYPICAL_SHAPE = {"four": (816e6, 0.59), "fourteen": (161.7e6, 0.843)}


class ModelError(ValueError):
    pass


def typical_hz(mode, code, vctrl, vmid=0.85):
    """Frequency of one band from the typical fit, (8 + code)^a times a line in vctrl."""
    scale, exponent = TYPICAL_SHAPE[mode]
    line = np.maximum(1 + TYPICAL_SLOPE * (np.asarray(vctrl, float) - vmid), 0.05)
    return scale * ((8 + code) / 15) ** exponent * line


class Parameters:
    """Loop parameters at one corner."""

    FIELDS = {
        "ref_period": float, "vdd": float, "vmid": float, "lock_code": int, "lock_vctrl": float,
        "kvco": float, "vco_delay": float, "vco_natural": float, "vco_damping": float,
        "resistance": float, "c1": float, "c2": float,
        "reset_delay": float, "first_edge_delay": float, "preset_tau": float, "ratio": int,
        "grid": list, "four": list, "fourteen": list, "pump_vctrl": list, "pump_up": list, "pump_dn": list,
        "source": str,
    }

    def __init__(self, **values):
        missing = sorted(set(self.FIELDS) - set(values))
        extra = sorted(set(values) - set(self.FIELDS))
        if missing or extra:
            raise ModelError(f"parameters missing {missing}, unknown {extra}")
        for name, kind in self.FIELDS.items():
            setattr(self, name, self._check(name, kind, values[name]))
        self.grid = np.asarray(self.grid, float)
        self.four, self.fourteen = np.asarray(self.four, float), np.asarray(self.fourteen, float)
        self.pump_vctrl = np.asarray(self.pump_vctrl, float)
        self.pump_up, self.pump_dn = np.asarray(self.pump_up, float), np.asarray(self.pump_dn, float)
        self._validate()

    @staticmethod
    def _check(name, kind, value):
        if kind is str:
            if not isinstance(value, str):
                raise ModelError(f"{name} must be text, not {value!r}")
            return value
        if kind is list:
            try:
                array = np.asarray(value, float)
            except (TypeError, ValueError):
                raise ModelError(f"{name} is not a numeric array") from None
            if array.size == 0 or not np.all(np.isfinite(array)):
                raise ModelError(f"{name} is empty or holds NaN or infinite values")
            return array
        if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
            raise ModelError(f"{name} must be a number, not {value!r}")
        if kind is int:
            if value != int(value):
                raise ModelError(f"{name} must be a whole number, not {value}")
            return int(value)
        value = float(value)
        if not math.isfinite(value):
            raise ModelError(f"{name} must be finite, not {value}")
        return value

    def _validate(self):
        positive = ("ref_period", "vdd", "vmid", "kvco", "vco_natural", "vco_damping", "resistance", "c1", "c2",
                    "reset_delay", "first_edge_delay", "preset_tau", "ratio")
        for name in positive:
            if getattr(self, name) <= 0:
                raise ModelError(f"{name} must be positive, not {getattr(self, name)}")
        if self.vco_delay < 0:
            raise ModelError("vco_delay must not be negative")
        if not 0 <= self.lock_code < CODES:
            raise ModelError(f"lock_code {self.lock_code} is not a band code")
        if self.grid.ndim != 1 or self.grid.size < 2 or np.any(np.diff(self.grid) <= 0):
            raise ModelError("grid must be a rising list of two or more vctrl values")
        for mode in MODES:
            table = getattr(self, mode)
            if table.shape != (CODES, self.grid.size):
                raise ModelError(f"{mode}-stage tuning must be {CODES} rows of {self.grid.size}, not {table.shape}")
            if np.any(table <= 0):
                raise ModelError(f"{mode}-stage tuning holds a frequency that is not positive")
        sweep = self.pump_vctrl
        if sweep.ndim != 1 or sweep.size < 2 or np.any(np.diff(sweep) <= 0):
            raise ModelError("pump_vctrl must be a rising list of two or more values")
        for name in ("pump_up", "pump_dn"):
            if getattr(self, name).shape != sweep.shape:
                raise ModelError(f"{name} must have one value for each pump_vctrl")

    # Build, read and write

    @classmethod
    def typical(cls):
        """Typical figures from earlier bench runs at tt, no simulation.

        The tuning is the typical fit above. The bias path (3 ns, 53 MHz, damping 0.22) is the model
        bench's oscillator step at tt, and the pump, detector and filter figures are the plan's values
        that the pump, PFD and filter benches confirmed at tt.
        """
        grid = np.array(TYPICAL_GRID)
        sweep = np.linspace(0.0, 1.8, 37)
        up = 25e-6 * np.clip((1.8 - sweep) / 0.3, 0, 1)
        down = 25e-6 * np.clip(sweep / 0.25, 0, 1)
        tables = {mode: [list(typical_hz(mode, code, grid)) for code in range(CODES)] for mode in MODES}
        parameters = cls(
            ref_period=10e-9, vdd=1.8, vmid=0.85, lock_code=6, lock_vctrl=0.85, kvco=1.0,
            vco_delay=3e-9, vco_natural=53e6, vco_damping=0.22, resistance=27e3, c1=4.2e-12, c2=0.28e-12,
            reset_delay=0.35e-9, first_edge_delay=4e-9, preset_tau=30e-9, ratio=8,
            grid=list(grid), four=tables["four"], fourteen=tables["fourteen"],
            pump_vctrl=list(sweep), pump_up=list(up), pump_dn=list(down),
            source="typical figures at tt from earlier bench runs, no simulation")
        parameters.settle_lock_point()
        return parameters

    def with_tuning(self, grid, four, source):
        """A copy with another four-stage tuning table, the fourteen-stage ring's typical fit on its grid."""
        values = self.to_dict()
        values.update(grid=list(grid), four=four, source=source,
                      fourteen=[list(typical_hz("fourteen", code, grid, self.vmid)) for code in range(CODES)])
        other = type(self)(**values)
        other.settle_lock_point()
        return other

    def to_dict(self):
        values = {}
        for name in self.FIELDS:
            value = getattr(self, name)
            values[name] = value.tolist() if isinstance(value, np.ndarray) else value
        return values

    def to_json(self, path):
        Path(path).write_text(json.dumps(self.to_dict(), indent=1) + "\n")

    @classmethod
    def from_json(cls, path):
        path = Path(path)
        if not path.is_file():
            raise ModelError(f"{path} is missing")
        try:
            values = json.loads(path.read_text())
        except (json.JSONDecodeError, UnicodeDecodeError) as error:
            raise ModelError(f"{path} is not a parameters file: {error}") from None
        if not isinstance(values, dict):
            raise ModelError(f"{path} does not hold a table of parameters")
        return cls(**values)

    def scaled(self, factor):
        """A copy with every oscillator frequency, and so the gain, multiplied by factor."""
        factor = float(factor)
        if not factor > 0:
            raise ModelError(f"scale factor must be positive, not {factor}")
        other = copy.deepcopy(self)
        other.four = self.four * factor
        other.fourteen = self.fourteen * factor
        other.kvco = self.kvco * factor
        return other

    # Block behaviour

    def frequency(self, mode, code, vctrl):
        """Oscillator frequency from the tuning table, straight-line beyond its ends."""
        row = getattr(self, mode)[code]
        grid = self.grid
        if vctrl <= grid[0]:
            hertz = row[0] + (vctrl - grid[0]) * (row[1] - row[0]) / (grid[1] - grid[0])
        elif vctrl >= grid[-1]:
            hertz = row[-1] + (vctrl - grid[-1]) * (row[-1] - row[-2]) / (grid[-1] - grid[-2])
        else:
            hertz = np.interp(vctrl, grid, row)
        return max(float(hertz), 0.05 * float(row[0]))

    def tuning_slope(self, mode, code, vctrl):
        """Slope of the tuning table in Hz/V on the segment that holds vctrl."""
        index = int(np.clip(np.searchsorted(self.grid, vctrl) - 1, 0, self.grid.size - 2))
        row = getattr(self, mode)[code]
        return float((row[index + 1] - row[index]) / (self.grid[index + 1] - self.grid[index]))

    def lock_point(self, target):
        """Band nearest the target at vmid and the vctrl at which it reaches the target."""
        code = min(range(CODES), key=lambda code: abs(self.frequency("four", code, self.vmid) - target))
        vctrl = scipy.optimize.brentq(lambda v: self.frequency("four", code, v) - target, -1.0, 3.0)
        return code, float(vctrl)

    def settle_lock_point(self, target=800e6):
        """Set the lock band, its vctrl and the gain there from the tuning table."""
        self.lock_code, self.lock_vctrl = self.lock_point(target)
        self.kvco = self.tuning_slope("four", self.lock_code, self.lock_vctrl)

    def pump(self, vctrl):
        """UP and DN current at the pump's output voltage."""
        return (float(np.interp(vctrl, self.pump_vctrl, self.pump_up)),
                float(np.interp(vctrl, self.pump_vctrl, self.pump_dn)))

    @property
    def icp(self):
        return sum(self.pump(self.lock_vctrl)) / 2

    def bias_path(self):
        """Unity-gain response of the ring's control to vctrl, the trim loop of the bias generator."""
        omega = 2 * math.pi * self.vco_natural
        return control.tf([omega ** 2], [1, 2 * self.vco_damping * omega, omega ** 2])


# Sampled open loop

def filter_impedance(parameters):
    """Z(s) of the passive filter seen by the pump: R in series with C1, both beside C2."""
    r, c1, c2 = parameters.resistance, parameters.c1, parameters.c2
    return control.tf([r * c1, 1], [r * c1 * c2, c1 + c2, 0])


def continuous_loop(parameters):
    """Open loop L(s) = Icp Kvco Z(s) / (N s) from phase error to feedback phase, no sampling, no lag."""
    s = control.tf("s")
    return parameters.icp * parameters.kvco * filter_impedance(parameters) / (parameters.ratio * s)


def sampled_loop(parameters):
    """Sampled open loop L(z) from the error of one REF edge to the errors of the following edges.

    Each cycle's pump pulse is a charge Icp e, and the feedback edge moves by T Kvco / N times the
    integral of vctrl, which reaches the ring through the bias path H(s) after a delay d. L(z) is the
    modified z-transform of that impulse response sampled at the REF edges.
    """
    period = parameters.ref_period
    s = control.tf("s")
    plant = control.ss(parameters.icp * parameters.kvco * period * filter_impedance(parameters)
                       * parameters.bias_path() / (parameters.ratio * s))
    a, b, c = plant.A, plant.B, plant.C

    # Sample g(kT) = C exp(A (kT - d)) B for kT > d as a delayed discrete system
    whole = int(math.floor(parameters.vco_delay / period))
    fraction = parameters.vco_delay - whole * period
    phi = scipy.linalg.expm(a * period)
    start = scipy.linalg.expm(a * (period - fraction)) @ b
    sampled = control.ss(phi, start, c, np.zeros((1, 1)), period)
    if whole:
        sampled = sampled * control.tf([1], [1] + [0] * whole, period)
    return sampled


def loop_figures(parameters, system=None):
    """Unity-gain frequency in Hz and phase margin in degrees of the sampled open loop.

    The bandwidth is the lowest unity-gain crossing below half the reference rate. A lightly damped
    bias path can lift the gain through 1 again near that rate, so the margin is the least over
    every crossing.
    """
    system = sampled_loop(parameters) if system is None else system
    period = system.dt if system.dt not in (None, True, 0) else None
    top = math.pi / period if period else 1e12

    def response(omegas):
        points = np.exp(1j * omegas * period) if period else 1j * omegas
        return np.array([complex(np.asarray(system(point)).ravel()[0]) for point in points])

    return crossing_figures(response, top)


def crossing_figures(response, top):
    """Lowest unity-gain frequency in Hz and least phase margin of an open loop below top rad/s.

    response takes an array of angular frequencies and returns L there.
    """
    omega = np.logspace(math.log10(top) - 5, math.log10(top), 4000, endpoint=False)
    values = response(omega)
    above = np.abs(values) >= 1
    if not above[0]:
        raise ModelError("the open-loop gain is below 1 five decades under half the reference rate")
    changes = np.nonzero(above[:-1] != above[1:])[0]
    if changes.size == 0:
        raise ModelError("the open loop has no unity-gain crossing below half the reference rate")

    # Refine each crossing between the grid points that bracket it
    crossings, margins = [], []
    for index in changes:
        low, high = omega[index], omega[index + 1]
        crossing = scipy.optimize.brentq(lambda w: abs(response(np.array([w]))[0]) - 1, low, high, xtol=low * 1e-9)
        margin = (180 + math.degrees(np.angle(response(np.array([crossing]))[0])) + 180) % 360 - 180
        crossings.append(crossing)
        margins.append(margin)
    return crossings[0] / (2 * math.pi), min(margins)


# Open loop from measured responses

def step_phase(edges, step_at, before=PATH_BEFORE):
    """Times after a vctrl step and the ring's excess phase at them, in cycles, one edge a cycle.

    A line through the edges of the last `before` seconds ahead of the step gives the free-running
    phase, and the excess is counted from it, so it is zero at the step.
    """
    edges = measure._rising(edges, "ring edges", 4)
    count = np.arange(edges.size)
    ahead = (edges < step_at) & (edges >= step_at - before)
    after = edges > step_at
    if np.count_nonzero(ahead) < 4 or np.count_nonzero(after) < 4:
        raise ModelError(f"{np.count_nonzero(ahead)} ring edges in the {before * 1e9:.0f} ns before the step and "
                         f"{np.count_nonzero(after)} after it, too few for its excess phase")
    slope, intercept = np.polyfit(edges[ahead] - step_at, count[ahead], 1)
    times = edges[after] - step_at
    excess = count[after] - (slope * times + intercept)
    return np.concatenate([[0.0], times]), np.concatenate([[0.0], excess])


def path_gain(times, phase, volts, hertz, final=PATH_FINAL):
    """K(j 2 pi f) in Hz/V of the path from vctrl to the ring's frequency, from its step's excess phase.

    Between edges the frequency step is taken as constant, and after the last edge it stays at the
    slope of the excess phase over the last `final` seconds, so
    K = sum over edges of g_i (exp(-s t_i) - exp(-s t_i+1)) + g_end exp(-s T).
    """
    times, phase = measure._rising(times, "step times", 4), measure._vector(phase, "excess phase", 4)
    if phase.shape != times.shape or times[0] != 0:
        raise ModelError("the excess phase needs one value for each time, from the step at zero")
    if not volts or not math.isfinite(volts):
        raise ModelError(f"a vctrl step of {volts} V")
    tail = times >= times[-1] - final
    if times[-1] < 4 * final or np.count_nonzero(tail) < 4:
        raise ModelError(f"a step run of {times[-1] * 1e9:.1f} ns is too short for its final {final * 1e9:.0f} ns")
    ending = np.polyfit(times[tail], phase[tail], 1)[0] / volts
    steps = np.diff(phase) / np.diff(times) / volts
    hertz = np.asarray(hertz, float)
    flat = hertz.ravel()
    gain = np.empty(flat.size, complex)
    for start in range(0, flat.size, CHUNK):
        turns = np.exp(-2j * np.pi * flat[start:start + CHUNK, None] * times[None, :])
        gain[start:start + CHUNK] = (turns[:, :-1] - turns[:, 1:]) @ steps + ending * turns[:, -1]
    return gain.reshape(hertz.shape)


def node_impedance(hertz, admittance, wanted):
    """Z = 1 / Y of the vctrl node at wanted frequencies, log-interpolated from an AC run's admittance."""
    hertz = measure._rising(hertz, "node frequencies", 4)
    admittance = np.asarray(admittance, complex)
    wanted = np.asarray(wanted, float)
    if admittance.shape != hertz.shape or not np.all(np.isfinite(admittance)) or np.any(admittance == 0):
        raise ModelError("the vctrl node needs one finite, nonzero admittance for each frequency")
    if np.any(wanted < hertz[0]) or np.any(wanted > hertz[-1]):
        raise ModelError(f"the node was run from {hertz[0]:.3g} to {hertz[-1]:.3g} Hz, short of "
                         f"{wanted.min():.3g} to {wanted.max():.3g} Hz")
    impedance = 1 / admittance
    scale = np.log(hertz)
    size = np.interp(np.log(wanted), scale, np.log(np.abs(impedance)))
    angle = np.interp(np.log(wanted), scale, np.unwrap(np.angle(impedance)))
    return np.exp(size + 1j * angle)


def measured_loop_figures(parameters, path, impedance, images=IMAGES):
    """Bandwidth in Hz and phase margin of the sampled loop from a measured path gain and node impedance.

    path(f) is K in Hz/V and impedance(f) is Z in ohms, both callables of a frequency array. The pump
    gives each cycle a charge Icp e, and the loop is the continuous G(s) = Icp T Z(s) K(s) / (N s)
    sampled at the REF edges, (1/T) times the sum of G over the images w + m 2 pi / T.
    """
    period = parameters.ref_period
    orders = np.arange(-images, images + 1)
    scale = parameters.icp / parameters.ratio
    static = complex(np.ravel(path(np.zeros(1)))[0])
    if not static.real > 0:
        raise ModelError(f"the control path's final gain is {static.real / 1e6:.4g} MHz/V, not positive")

    def response(omegas):
        shifted = omegas[:, None] + orders[None, :] * 2 * np.pi / period
        hertz = np.abs(shifted) / (2 * np.pi)
        gain = scale * impedance(hertz.ravel()).reshape(hertz.shape) * path(hertz) / (1j * np.abs(shifted))
        return np.sum(np.where(shifted < 0, np.conj(gain), gain), axis=1)

    return crossing_figures(response, math.pi / period)



# Noise through the loop

def filter_response(parameters, hertz):
    """Z(j 2 pi f) of the passive filter, ohms."""
    s = 2j * np.pi * np.asarray(hertz, float)
    r, c1, c2 = parameters.resistance, parameters.c1, parameters.c2
    return (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))


def vctrl_to_timing(parameters, hertz):
    """Edge time of the ring per ampere into vctrl, Kvco H(s) exp(-s d) Z(s) / (s f0), in s/A."""
    s = 2j * np.pi * np.asarray(hertz, float)
    omega = 2 * np.pi * parameters.vco_natural
    bias = omega ** 2 / (s ** 2 + 2 * parameters.vco_damping * omega * s + omega ** 2)
    centre = parameters.ratio / parameters.ref_period
    return parameters.kvco * bias * np.exp(-s * parameters.vco_delay) * filter_response(parameters, hertz) / (s * centre)


def open_loop_response(parameters, hertz):
    """Continuous open loop Icp Kvco Z H exp(-s d) / (N s) at the given frequencies."""
    return parameters.icp / parameters.ref_period * vctrl_to_timing(parameters, hertz)


def output_timing_noise(parameters, hertz, ring, pump, resistor):
    """One-sided density of the output edge time (s^2/Hz) from each source, and their sum.

    ring is the free ring's edge-time density, which the loop passes through 1 / (1 + L). pump and
    resistor are current densities into vctrl (A^2/Hz), which reach the ring through the filter and
    the bias path and are then corrected by the same loop.
    """
    hertz = measure._rising(hertz, "frequency", 2)
    error = 1 / (1 + open_loop_response(parameters, hertz))
    path = np.abs(vctrl_to_timing(parameters, hertz) * error) ** 2
    output = {"ring": np.asarray(ring, float) * np.abs(error) ** 2,
              "pump": np.asarray(pump, float) * path,
              "resistor": np.asarray(resistor, float) * path}
    for name, density in output.items():
        if density.shape != hertz.shape or not np.all(np.isfinite(density)) or np.any(density < 0):
            raise ModelError(f"{name} noise must be {hertz.size} finite densities of zero or more")
    output["total"] = output["ring"] + output["pump"] + output["resistor"]
    return output


def integrated_jitter(hertz, density, start, stop, points=4000):
    """RMS of the edge time between start and stop Hz, from a one-sided density in s^2/Hz.

    The density is taken as straight between its points on log-log axes, so steep slopes near the
    band's ends integrate correctly on a coarse grid.
    """
    hertz = measure._rising(hertz, "frequency", 2)
    density = measure._vector(density, "density", 2)
    if density.shape != hertz.shape:
        raise ModelError(f"{hertz.size} frequencies against {density.size} densities")
    if np.any(density <= 0):
        raise ModelError("the density must be positive to integrate on log axes")
    if not hertz[0] <= start < stop <= hertz[-1]:
        raise ModelError(f"band {start:.4g} to {stop:.4g} Hz is not inside the data, {hertz[0]:.4g} to {hertz[-1]:.4g} Hz")
    fine = np.logspace(math.log10(start), math.log10(stop), points)
    values = np.exp(np.interp(np.log(fine), np.log(hertz), np.log(density)))
    return float(math.sqrt(np.sum((values[1:] + values[:-1]) * np.diff(fine)) / 2))


def phase_noise_dbc(timing, centre):
    """Single-sideband phase noise L(f) in dBc/Hz from a one-sided edge-time density at a carrier of centre Hz."""
    return 10 * np.log10((2 * np.pi * centre) ** 2 * np.asarray(timing, float) / 2)


# Reference spur

def _lock_period(time, current, edge, period):
    """Pump current on a fine grid over one period from a quarter period before the REF edge."""
    time, current = measure._waveform(time, current)
    edge = measure._number(edge, "edge")
    period = measure._number(period, "period", positive=True)
    start, stop = edge - period / 4, edge + 3 * period / 4
    if time[0] > start or time[-1] < stop:
        raise ModelError(f"the pump current covers {time[0]:.4g} to {time[-1]:.4g} s, not the period "
                         f"{start:.4g} to {stop:.4g} s around the edge")
    inside = time[(time > start) & (time < stop)]
    grid = np.union1d(np.concatenate([[start, stop], inside]), np.linspace(start, stop, 20001))
    return grid, np.interp(grid, time, current)


def _integral(grid, values):
    return np.sum((values[1:] + values[:-1]) / 2 * np.diff(grid))


def lock_charge(time, current, edge, period):
    """Net charge of one period of pump current around the REF edge, in coulombs."""
    grid, values = _lock_period(time, current, edge, period)
    return float(_integral(grid, values))


def lock_harmonics(time, current, edge, period, harmonics=SPUR_HARMONICS):
    """Peak pump current at each harmonic of the reference in lock, as complex phasors from the edge.

    One period of pump output current, leakage included, is taken from a run with REF and fb aligned.
    In lock the loop moves fb until the charge of a period is zero, which adds a pulse of -Q at the
    edge, so

        I_n = (2 / T) * integral of i(t) * (exp(-j n w (t - edge)) - 1) dt,   w = 2 pi / T

    over that period, and the mean current is zero.
    """
    grid, values = _lock_period(time, current, edge, period)
    harmonics = measure._count(harmonics, "harmonics")
    omega = 2 * np.pi / period
    return np.array([2 / period * _integral(grid, values * (np.exp(-1j * n * omega * (grid - edge)) - 1))
                     for n in range(1, harmonics + 1)])


def vctrl_ripple(parameters, harmonics):
    """Peak ripple on vctrl at each reference harmonic, V_n = I_n Z(j n w), as complex phasors."""
    harmonics = np.asarray(harmonics, complex)
    hertz = np.arange(1, harmonics.size + 1) / parameters.ref_period
    return harmonics * filter_response(parameters, hertz)


def ring_ripple(parameters, ripple):
    """The vctrl ripple as the ring sees it, through the bias path H(s) and its delay."""
    ripple = np.asarray(ripple, complex)
    s = 2j * np.pi * np.arange(1, ripple.size + 1) / parameters.ref_period
    omega = 2 * np.pi * parameters.vco_natural
    bias = omega ** 2 / (s ** 2 + 2 * parameters.vco_damping * omega * s + omega ** 2)
    return ripple * bias * np.exp(-s * parameters.vco_delay)


def spur_dbc(kvco, ripple_peak, offset_hz):
    """Sideband of a ring frequency-modulated by a sine of ripple_peak volts at offset_hz, in dBc.

    The peak deviation Kvco V gives a modulation index Kvco V / fm, and each first sideband is half of
    it: spur = 20 log10(Kvco V / (2 fm)), which holds while the index is well below 1.
    """
    kvco = measure._number(kvco, "kvco", positive=True)
    ripple_peak = measure._number(abs(ripple_peak), "ripple", positive=True)
    offset_hz = measure._number(offset_hz, "offset", positive=True)
    index = kvco * ripple_peak / offset_hz
    if index > 0.2:
        raise ModelError(f"modulation index {index:.3g} is too large for the narrow-band sideband")
    return 20 * math.log10(index / 2)


# Analog core, cycle by cycle

class Plant:
    """The analog core as the controller sees it, advanced half a REF period at a time."""

    STEPS = 100

    def __init__(self, parameters, first_edge_delay=None, vctrl=0.0, c1=None):
        self.parameters = p = parameters
        self.first_edge_delay = p.first_edge_delay if first_edge_delay is None else float(first_edge_delay)
        self.half = p.ref_period / 2
        self.step = self.half / self.STEPS
        self.vctrl = float(vctrl)
        self.c1 = float(vctrl if c1 is None else c1)
        self.hertz = 0.0
        self.history = [self.vctrl] * (int(round(p.vco_delay / self.step)) + 1)
        self.bias = self._bias_path()
        self.sensed = self.bias[2] * self.vctrl
        self.filters = {hold: self._discrete(hold) for hold in (False, True)}
        self.preset_keep = math.exp(-self.step / p.preset_tau)

        # Divider and detector
        self.held = True
        self.first_edge = None
        self.phase = 0.0
        self.fbc = 0
        self.up_since = self.dn_since = self.reset_at = None
        self.up_pulses, self.dn_pulses = [], []
        self.ref_edges, self.fb_edges = [], []
        self.win = 0
        self.phase_error = None
        self.controls = None
        self.last_edge = None

    def _bias_path(self):
        """Step update of the bias path's state, held input, and the state it settles at for 1 V."""
        path = control.ss(self.parameters.bias_path())
        a, b = np.asarray(path.A), np.asarray(path.B)
        whole = scipy.linalg.expm(np.block([[a, b], [np.zeros((1, a.shape[0] + 1))]]) * self.step)
        settled = -np.linalg.solve(a, b).ravel()
        return whole[:-1, :-1], whole[:-1, -1], settled, np.asarray(path.C).ravel()

    def _discrete(self, hold):
        """State update of (vctrl, C1) over one step with the pump current held, exact for a linear filter."""
        p = self.parameters
        a = np.array([[-1 / (p.resistance * p.c2), 1 / (p.resistance * p.c2)],
                      [0.0 if hold else 1 / (p.resistance * p.c1), 0.0 if hold else -1 / (p.resistance * p.c1)]])
        b = np.array([[1 / p.c2], [0.0]])
        whole = scipy.linalg.expm(np.block([[a, b], [np.zeros((1, 3))]]) * self.step)
        return whole[:2, :2], whole[:2, 2]

    def _read(self, controls):
        try:
            values = {name: int(controls[name]) for name in CONTROLS}
        except (KeyError, TypeError, ValueError) as error:
            raise ModelError(f"controls must hold integers {CONTROLS}: {error}") from None
        if not 0 <= values["band"] < CODES:
            raise ModelError(f"band {values['band']} is not a band code")
        return values

    def ratio(self, controls):
        if controls["bypass34"]:
            return 2
        return 6 if controls["div3"] else 8

    def target_hz(self, controls, vctrl):
        mode = "fourteen" if controls["sel14"] else "four"
        return self.parameters.frequency(mode, controls["band"], vctrl)

    def edge(self, time, rising, controls):
        p = self.parameters
        controls = self._read(controls)

        # Refuse a skipped or repeated edge, which would misplace every later fb edge
        if self.last_edge is not None:
            late, was_rising = self.last_edge
            if abs(time - late - self.half) > 1e-12 or bool(rising) == was_rising:
                raise ModelError(f"REF edge at {time:.6g} s ({'rising' if rising else 'falling'}) does not follow "
                                 f"the {'rising' if was_rising else 'falling'} edge at {late:.6g} s by half a period")
        self.last_edge = (time, bool(rising))
        before = self.controls or controls
        toggles = []

        # Hold or release the dividers and detector
        if controls["div_rst"]:
            if not self.held and self.fbc:
                toggles.append(time)
            self.held = True
            self.fbc = 0
            self.first_edge = None
            self.up_since = self.dn_since = self.reset_at = None
        elif self.held:
            self.held = False
            self.first_edge = time + self.first_edge_delay
        released_now = not controls["div_rst"] and before["div_rst"] and self.controls is not None

        # Start or stop the ring
        if not controls["ring_en"]:
            self.hertz = 0.0
        elif self.hertz == 0.0:
            self.hertz = self.target_hz(controls, float(self.bias[3] @ self.sensed))

        # Register win and take the REF edge
        if rising:
            previous = [edge for edge in self.ref_edges if edge < time - p.ref_period / 2]
            if previous:
                last = previous[-1]
                near = any(abs(edge - last) <= WINDOW for edge in self.fb_edges)
                self.win = 0 if near else 1
            self.ref_edges = (self.ref_edges + [time])[-3:]

            # The detector misses the REF edge at which it leaves reset
            if not self.held and not released_now and self.up_since is None:
                self.up_since = time
                self._pair()

        self.controls = controls
        for index in range(self.STEPS):
            start = time + index * self.step
            toggles += self._advance(start, start + self.step, controls)
        self.fb_edges = [edge for edge in self.fb_edges if edge > time - 2 * p.ref_period]
        return {"fbc": toggles, "win": self.win, "phase_error": self.phase_error,
                "vctrl": self.vctrl, "frequency": self.hertz}

    def _pair(self):
        """Schedule the detector's reset once both flip-flops are set."""
        if self.up_since is not None and self.dn_since is not None and self.reset_at is None:
            self.reset_at = max(self.up_since, self.dn_since) + self.parameters.reset_delay

    def _advance(self, start, stop, controls):
        p = self.parameters
        toggles = []

        # Oscillator: vctrl reaches the ring through the bias path, after its delay
        self.history.append(self.vctrl)
        phi, gamma, _, output = self.bias
        self.sensed = phi @ self.sensed + gamma * self.history.pop(0)
        if controls["ring_en"]:
            self.hertz = self.target_hz(controls, float(output @ self.sensed))

        # Divided clock and its rising edges
        if not self.held and controls["ring_en"]:
            rate = self.hertz / self.ratio(controls)
            if self.first_edge is not None:
                if self.first_edge <= stop:
                    edge = max(self.first_edge, start)
                    self.first_edge = None
                    self.phase = (stop - edge) * rate
                    toggles.append(self._fb_edge(edge))
            else:
                before = self.phase
                self.phase += rate * self.step
                for crossing in range(int(math.floor(before)) + 1, int(math.floor(self.phase)) + 1):
                    toggles.append(self._fb_edge(start + (crossing - before) / rate))
                self.phase -= math.floor(self.phase)

        # Pump charge over this step, then the detector's reset
        charge = 0.0
        if not self.held:
            end = self.reset_at if self.reset_at is not None and self.reset_at <= stop else stop
            up, down = p.pump(self.vctrl)
            if self.up_since is not None:
                charge += up * max(0.0, end - max(start, self.up_since))
            if self.dn_since is not None:
                charge -= down * max(0.0, end - max(start, self.dn_since))
            if end < stop:
                self.phase_error = self.dn_since - self.up_since
                self.up_since = self.dn_since = self.reset_at = None
        if not controls["cp_en"]:
            charge = 0.0

        # Loop filter, or the preset pulling vctrl and C1 to vmid
        if controls["vc_preset"]:
            self.vctrl = p.vmid + (self.vctrl - p.vmid) * self.preset_keep + charge / p.c2
            self.c1 = p.vmid + (self.c1 - p.vmid) * self.preset_keep
        else:
            phi, gamma = self.filters[bool(controls["int_hold"])]
            state = phi @ np.array([self.vctrl, self.c1]) + gamma * (charge / self.step)
            self.vctrl, self.c1 = float(state[0]), float(state[1])
        return toggles

    def _fb_edge(self, edge):
        self.fb_edges.append(edge)
        self.fbc ^= 1
        if self.dn_since is None:
            self.dn_since = edge
            self._pair()
        return edge


# Phase step from a stored band

def step_response(parameters, initial_error, cycles, hold_cycles, vctrl_offset=0.0, edges=False):
    """Phase error of each REF cycle after a restart like the transistor loop bench's.

    The band is the parameters' lock band, vctrl and C1 start at the lock voltage (plus vctrl_offset),
    the dividers are released on a falling REF edge so that the first fb edge arrives initial_error
    after the first REF rising edge, and the pump is on from the release with int_hold for hold_cycles
    compared REF edges. Errors are fb minus REF in seconds, positive when fb is late.
    """
    measure._count(cycles, "cycles")
    if isinstance(hold_cycles, bool) or not isinstance(hold_cycles, (int, np.integer)) or hold_cycles < 0:
        raise ModelError(f"hold_cycles must be a whole number, not {hold_cycles!r}")
    period = parameters.ref_period
    if not abs(initial_error) < period / 2:
        raise ModelError(f"initial error {initial_error} s is not within half a REF period")
    start = parameters.lock_vctrl + vctrl_offset
    plant = Plant(parameters, first_edge_delay=period / 2 + initial_error, vctrl=start, c1=start)

    # Run in the 800 MHz mode from a falling REF edge
    controls = {"band": parameters.lock_code, "sel14": 0, "div3": 0, "bypass34": 0, "ring_en": 1,
                "cp_en": 0, "vc_preset": 0, "int_hold": 0, "div_rst": 1}
    plant.hertz = parameters.frequency("four", parameters.lock_code, start)
    plant.edge(-period, True, controls)
    controls.update(div_rst=0, cp_en=1, int_hold=1)
    fb_edges, ref_edges = [], []
    for cycle in range(cycles + 1):
        time = cycle * period
        if cycle == hold_cycles:
            controls["int_hold"] = 0
        fb_edges += plant.edge(time - period / 2, False, controls)["fbc"]
        ref_edges.append(time)
        fb_edges += plant.edge(time, True, controls)["fbc"]
    ref_edges = np.array(ref_edges[:cycles])
    errors = measure.phase_errors(ref_edges, np.array(fb_edges))
    return (errors, ref_edges, np.array(fb_edges)) if edges else errors


def agreement_pct(model_errors, transistor_errors, step):
    """Largest difference of two phase-error responses, cycle by cycle, as a percentage of the step."""
    model_errors = measure._vector(model_errors, "model errors")
    transistor_errors = measure._vector(transistor_errors, "transistor errors")
    step = measure._number(step, "step")
    if step == 0:
        raise ModelError("the step must not be zero")
    if model_errors.size != transistor_errors.size:
        raise ModelError(f"{model_errors.size} model cycles against {transistor_errors.size} transistor cycles")
    return float(np.max(np.abs(model_errors - transistor_errors)) / abs(step) * 100)
