"""Waveform measurements"""

import numpy as np


class MeasurementError(ValueError):
    pass


# Check inputs

def _vector(values, name, minimum=1):
    try:
        values = np.asarray(values, float)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name} is not a numeric array") from None
    if values.ndim != 1:
        raise MeasurementError(f"{name} must be one-dimensional, not of shape {values.shape}")
    if values.size < minimum:
        raise MeasurementError(f"{name} holds {values.size} points, fewer than the {minimum} needed")
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"{name} holds NaN or infinite values")
    return values


def _rising(values, name, minimum=1):
    values = _vector(values, name, minimum)
    if np.any(np.diff(values) <= 0):
        raise MeasurementError(f"{name} must rise strictly")
    return values


def _waveform(time, value):
    time = _rising(time, "time", 2)
    value = _vector(value, "value", 2)
    if time.shape != value.shape:
        raise MeasurementError(f"time has {time.size} points but value has {value.size}")
    return time, value


def _number(value, name, positive=False):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name} is not a number") from None
    if not np.isfinite(value) or positive and value <= 0:
        raise MeasurementError(f"{name} must be a finite{' positive' if positive else ''} number, not {value}")
    return value


def _count(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < 1:
        raise MeasurementError(f"{name} must be a whole number of one or more, not {value!r}")
    return int(value)


def _period(edges):
    return float(np.median(np.diff(edges)))


def _nearest(edges, targets):
    after = np.clip(np.searchsorted(edges, targets), 0, edges.size - 1)
    before = np.clip(after - 1, 0, edges.size - 1)
    return np.where(np.abs(edges[before] - targets) <= np.abs(edges[after] - targets), before, after)


# Find edges and frequency

def crossings(time, value, level, rising=True):
    """Times at which value crosses level in one direction, found by linear interpolation."""
    time, value = _waveform(time, value)
    level = _number(level, "level")
    above = value > level
    index = np.nonzero(~above[:-1] & above[1:] if rising else above[:-1] & ~above[1:])[0]
    share = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + share * (time[index + 1] - time[index])


def frequency(time, value, level, periods=None):
    """Mean frequency over the last periods whole periods between rising crossings (all of them if None)."""
    edges = crossings(time, value, level)
    if periods is not None:
        periods = _count(periods, "periods")
        edges = edges[-(periods + 1):]
    if edges.size < 2 or periods is not None and edges.size < periods + 1:
        raise MeasurementError(f"too few rising edges ({edges.size}) to measure a frequency")
    return (edges.size - 1) / (edges[-1] - edges[0])


def duty_cycle(time, value, level):
    """Share of each whole period, from one rising crossing to the next, that value spends above level."""
    rises = crossings(time, value, level)
    if rises.size < 2:
        raise MeasurementError(f"too few rising edges ({rises.size}) for a whole period")
    falls = crossings(time, value, level, rising=False)
    falls = falls[(falls > rises[0]) & (falls < rises[-1])]
    return float(np.sum(falls - rises[:-1]) / (rises[-1] - rises[0]))


# Measure phase and settling

def phase_errors(ref_edges, fb_edges):
    """Feedback edge time less reference edge time for every reference edge, positive when feedback is late.

    Each reference edge is paired with the nearest feedback edge, which must lie within half a reference
    period. Trim the reference edges to those with half a period of run on either side before calling.
    """
    ref_edges = _rising(ref_edges, "reference edges", 2)
    fb_edges = _rising(fb_edges, "feedback edges")
    period = _period(ref_edges)
    if np.any(np.abs(np.diff(ref_edges) - period) > 0.1 * period):
        raise MeasurementError("reference edges are not evenly spaced")

    # Pair each reference edge with the nearest feedback edge
    errors = fb_edges[_nearest(fb_edges, ref_edges)] - ref_edges
    unpaired = np.nonzero(np.abs(errors) >= period / 2)[0]
    if unpaired.size:
        raise MeasurementError(f"{unpaired.size} reference edges have no feedback edge within half a period, "
                               f"the first at {ref_edges[unpaired[0]]:.4g} s")

    # Refuse a feedback clock at another rate, which would still pair edge for edge
    inside = np.count_nonzero((fb_edges > ref_edges[0] - period / 2) & (fb_edges < ref_edges[-1] + period / 2))
    if inside != ref_edges.size:
        raise MeasurementError(f"{inside} feedback edges against {ref_edges.size} reference edges")
    return errors


def _final(errors, final_cycles):
    final_cycles = _count(final_cycles, "final_cycles")
    errors = _vector(errors, "phase errors", 2 * final_cycles)
    return errors, final_cycles, float(np.mean(errors[-final_cycles:]))


def static_phase_error(errors, final_cycles=5):
    """Signed mean of the last final_cycles phase errors. The run must hold at least twice that many."""
    return _final(errors, final_cycles)[2]


def settle_cycles(errors, tolerance=50e-12, final_cycles=5):
    """Reference cycles from the first error until every later error lies within tolerance of the final value.

    The first error counts as cycle 0, so a run that starts settled returns 0. The final value is the mean of
    the last final_cycles errors, and a run whose last final_cycles errors are not all within tolerance of it
    has not settled and raises.
    """
    errors, final_cycles, final = _final(errors, final_cycles)
    tolerance = _number(tolerance, "tolerance", positive=True)
    outside = np.nonzero(np.abs(errors - final) > tolerance)[0]
    cycle = 0 if outside.size == 0 else int(outside[-1]) + 1
    if cycle > errors.size - final_cycles:
        raise MeasurementError(f"phase error not settled within {tolerance:.3g} s by the end of the run "
                               f"(last outside at cycle {cycle - 1} of {errors.size})")
    return cycle


def spacing_degrees(edges_a, edges_b, period):
    """Mean phase of b after a in degrees, 0 to 360, over every edge of a."""
    period = _number(period, "period", positive=True)
    edges_a = _rising(edges_a, "edges a")
    edges_b = _rising(edges_b, "edges b")
    for name, edges in (("edges a", edges_a), ("edges b", edges_b)):
        if edges.size > 1 and abs(_period(edges) - period) > 0.1 * period:
            raise MeasurementError(f"{name} repeat every {_period(edges):.4g} s, not every {period:.4g} s")

    # Average on the circle so that spacings either side of 0 degrees do not cancel
    angle = 2 * np.pi * (edges_b[_nearest(edges_b, edges_a)] - edges_a) / period
    mean = np.degrees(np.angle(np.mean(np.exp(1j * angle))))
    return float(mean % 360.0)


# Summarize results

def worst_deviation(values, target):
    """Signed deviation from target of the value that lies furthest from it."""
    values = _vector(values, "values")
    target = _number(target, "target")
    deviation = values - target
    return float(deviation[np.argmax(np.abs(deviation))])


def window_integral(time, value, start, stop):
    """Trapezoidal integral of a waveform between start and stop, with the ends interpolated."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, value)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(points)) / 2)


def average_power(time, current, vdd, start, stop):
    """Mean power delivered by a supply source between start and stop.

    Pass the source current as ngspice writes it (i(Vdd)), which is negative while the source delivers power.
    The sign is turned here, and a window in which the supply takes in power on average raises, because it
    almost always means the current was already negated.
    """
    time, current = _waveform(time, current)
    start, stop = _number(start, "start"), _number(stop, "stop")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"window {start:.4g} to {stop:.4g} s is not inside the data, "
                               f"{time[0]:.4g} to {time[-1]:.4g} s")
    if np.ndim(vdd) == 0:
        supply = np.full_like(time, _number(vdd, "vdd", positive=True))
    else:
        supply = _vector(vdd, "vdd")
        if supply.shape != time.shape:
            raise MeasurementError(f"time has {time.size} points but vdd has {supply.size}")

    mean = window_integral(time, -supply * current, start, stop) / (stop - start)
    if mean < 0:
        raise MeasurementError(f"supply takes in {-mean:.4g} W on average (pass its current as ngspice writes it)")
    return mean
