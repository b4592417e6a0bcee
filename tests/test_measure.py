"""Waveform measurements"""

import numpy as np
import pytest

from pigram import measure
from pigram.measure import MeasurementError

PERIOD = 10e-9


def sine(periods=5, points=1000, phase=0.0):
    time = np.arange(periods * points + 1) * PERIOD / points
    return time, 0.9 + 0.9 * np.sin(2 * np.pi * time / PERIOD + phase)


def pulse(high, periods=4, rise=0.1e-9, step=10e-12):
    """Trapezoid from 0 to 1.8 V with a flat top of high seconds and edges of rise seconds."""
    corners = []
    for start in np.arange(periods) * PERIOD:
        corners += [(start, 0.0), (start + rise, 1.8), (start + rise + high, 1.8), (start + 2 * rise + high, 0.0)]
    corners.append((periods * PERIOD, 0.0))
    time = np.arange(round(periods * PERIOD / step) + 1) * step
    return time, np.interp(time, *zip(*corners))


def decay(cycles=45, step=2.5e-9, cycles_constant=4.0, final=30e-12):
    return step * np.exp(-np.arange(cycles) / cycles_constant) + final


# Find edges

def test_crossings_rising_and_falling():
    # Cross at sin = 0.5, that is 30 and 150 degrees into each period
    time, value = sine()
    rises = measure.crossings(time, value, 1.35)
    falls = measure.crossings(time, value, 1.35, rising=False)
    assert rises.size == falls.size == 5
    assert np.allclose(rises, PERIOD / 12 + np.arange(5) * PERIOD, rtol=0, atol=1e-12)
    assert np.allclose(falls, 5 * PERIOD / 12 + np.arange(5) * PERIOD, rtol=0, atol=1e-12)


def test_crossings_none():
    time, value = sine()
    assert measure.crossings(time, value, 2.0).size == 0


def test_frequency_of_sine():
    time, value = sine()
    assert measure.frequency(time, value, 0.6) == pytest.approx(100e6, rel=1e-6)
    assert measure.frequency(time, value, 0.6, periods=3) == pytest.approx(100e6, rel=1e-6)


def test_frequency_of_last_periods():
    # Double the rate halfway so that the last periods alone give 200 MHz
    time = np.linspace(0, 60e-9, 6001)
    value = np.where(time < 30e-9, np.sin(2 * np.pi * time / PERIOD), np.sin(4 * np.pi * time / PERIOD))
    assert measure.frequency(time, value, 0.5, periods=4) == pytest.approx(200e6, rel=1e-6)


def test_frequency_too_few_periods():
    time, value = sine()
    with pytest.raises(MeasurementError, match="too few rising edges"):
        measure.frequency(time, value, 0.6, periods=5)
    with pytest.raises(MeasurementError, match="whole number"):
        measure.frequency(time, value, 0.6, periods=0)


def test_duty_cycle():
    # Give 3.1 ns high between edge mid-points in a 10 ns period
    time, value = pulse(3.0e-9)
    assert measure.duty_cycle(time, value, 0.9) == pytest.approx(0.31, abs=1e-6)
    assert measure.duty_cycle(time, 1.8 - value, 0.9) == pytest.approx(0.69, abs=1e-6)


def test_duty_cycle_needs_a_period():
    time, value = pulse(3.0e-9, periods=1)
    with pytest.raises(MeasurementError, match="too few rising edges"):
        measure.duty_cycle(time, value, 0.9)


# Pair phase errors

def test_phase_errors_sign_and_value():
    reference = np.arange(45) * PERIOD + 1e-9
    errors = decay()
    assert np.allclose(measure.phase_errors(reference, reference + errors), errors, rtol=0, atol=1e-18)
    assert np.allclose(measure.phase_errors(reference, reference - errors), -errors, rtol=0, atol=1e-18)


def test_phase_errors_near_half_period():
    reference = np.arange(10) * PERIOD
    assert np.allclose(measure.phase_errors(reference, reference + 4.9e-9), 4.9e-9, rtol=0, atol=1e-18)
    assert np.allclose(measure.phase_errors(reference, reference - 4.9e-9), -4.9e-9, rtol=0, atol=1e-18)


def test_phase_errors_missing_edge():
    reference = np.arange(10) * PERIOD
    feedback = np.delete(reference + 1e-9, 4)
    with pytest.raises(MeasurementError, match="no feedback edge within half a period"):
        measure.phase_errors(reference, feedback)


def test_phase_errors_other_rate():
    reference = np.arange(10) * PERIOD
    with pytest.raises(MeasurementError, match="19 feedback edges against 10 reference"):
        measure.phase_errors(reference, np.arange(20) * PERIOD / 2 + 1e-9)


def test_phase_errors_uneven_reference():
    reference = np.arange(10) * PERIOD
    reference[5:] += 3e-9
    with pytest.raises(MeasurementError, match="not evenly spaced"):
        measure.phase_errors(reference, reference)


# Judge settling

def test_settle_cycles_known_decay():
    # Reach 2.5 ns * exp(-k / 4) <= 50 ps at k = 4 ln 50 = 15.6, and 12.9 for 100 ps
    assert measure.settle_cycles(decay()) == 16
    assert measure.settle_cycles(-decay()) == 16
    assert measure.settle_cycles(decay(cycles=90, cycles_constant=8.0)) == 32
    assert measure.settle_cycles(decay(cycles_constant=2.0)) == 8


def test_settle_cycles_settled_from_start():
    assert measure.settle_cycles(np.full(12, 40e-12)) == 0


def test_settle_cycles_tolerance():
    assert measure.settle_cycles(decay(), tolerance=100e-12) == 13


def test_settle_cycles_not_settled():
    with pytest.raises(MeasurementError, match="not settled"):
        measure.settle_cycles(100e-12 * (-1.0) ** np.arange(45))


def test_settle_cycles_short_run():
    with pytest.raises(MeasurementError, match="9 points, fewer than the 10"):
        measure.settle_cycles(decay(cycles=9))


def test_static_phase_error():
    assert measure.static_phase_error(decay()) == pytest.approx(30e-12, abs=0.2e-12)
    assert measure.static_phase_error(-decay()) == pytest.approx(-30e-12, abs=0.2e-12)
    assert measure.static_phase_error([0, 0, 0, 0, 0, 1, 2, 3, 4, 5], final_cycles=5) == 3.0
    with pytest.raises(MeasurementError, match="fewer than"):
        measure.static_phase_error(decay(cycles=6))


# Measure quadrature

def test_spacing_quarter_period():
    edges = np.arange(8) * PERIOD
    assert measure.spacing_degrees(edges, edges + PERIOD / 4, PERIOD) == pytest.approx(90.0, abs=1e-9)
    assert measure.spacing_degrees(edges + PERIOD / 4, edges, PERIOD) == pytest.approx(270.0, abs=1e-9)
    assert measure.spacing_degrees(edges, edges + 3 * PERIOD / 8, PERIOD) == pytest.approx(135.0, abs=1e-9)


def test_spacing_either_side_of_zero():
    # Alternate the second clock 0.2 degrees either side of 359.9 degrees
    edges = np.arange(8) * PERIOD
    shift = (-0.1 + 0.2 * (-1) ** np.arange(8)) / 360 * PERIOD
    assert measure.spacing_degrees(edges, edges + shift, PERIOD) == pytest.approx(359.9, abs=1e-6)


def test_spacing_wrong_period():
    edges = np.arange(8) * PERIOD
    with pytest.raises(MeasurementError, match="edges b repeat every"):
        measure.spacing_degrees(edges, np.arange(16) * PERIOD / 2, PERIOD)


# Pick the worst

@pytest.mark.parametrize("values, worst", [
    ([88.0, 93.0], 3.0),
    ([93.0, 88.0], 3.0),
    ([92.0, 86.0], -4.0),
    ([86.0, 92.0], -4.0),
])
def test_worst_deviation(values, worst):
    assert measure.worst_deviation(values, 90.0) == worst


# Average supply power

def supply_current(stop=100e-9, points=1001):
    # Step the load from 1 mA to 3 mA over 0.1 ns at 50 ns
    time = np.linspace(0, stop, points)
    return time, -np.interp(time, [0, 50e-9, 50.1e-9, stop], [1e-3, 1e-3, 3e-3, 3e-3])


def test_average_power():
    time, current = supply_current()
    assert measure.average_power(time, current, 1.8, 25e-9, 75e-9) == pytest.approx(1.8 * 1.998e-3, rel=1e-9)

    # Place the window ends between samples
    assert measure.average_power(time, current, 1.8, 20.05e-9, 40.05e-9) == pytest.approx(1.8e-3, rel=1e-9)


def test_average_power_supply_waveform():
    time, current = supply_current()
    supply = np.where(time < 50e-9, 1.8, 1.71)
    assert measure.average_power(time, current, supply, 60e-9, 80e-9) == pytest.approx(1.71 * 3e-3, rel=1e-9)


def test_average_power_sign():
    time, current = supply_current()
    with pytest.raises(MeasurementError, match="takes in"):
        measure.average_power(time, -current, 1.8, 25e-9, 75e-9)


@pytest.mark.parametrize("start, stop", [(-1e-9, 50e-9), (50e-9, 101e-9), (60e-9, 60e-9), (70e-9, 60e-9)])
def test_average_power_window(start, stop):
    time, current = supply_current()
    with pytest.raises(MeasurementError, match="not inside the data"):
        measure.average_power(time, current, 1.8, start, stop)


# Refuse bad input

GOOD_TIME, GOOD_VALUE = sine(periods=2, points=50)
BAD_WAVEFORMS = {
    "empty": ([], [], "fewer than the 2"),
    "one point": ([0.0], [1.0], "fewer than the 2"),
    "mismatched": (GOOD_TIME, GOOD_VALUE[:-1], "time has 101 points but value has 100"),
    "NaN value": (GOOD_TIME, np.where(np.arange(101) == 7, np.nan, GOOD_VALUE), "NaN"),
    "NaN time": (np.where(np.arange(101) == 7, np.nan, GOOD_TIME), GOOD_VALUE, "NaN"),
    "time backwards": (GOOD_TIME[::-1], GOOD_VALUE, "rise strictly"),
    "time repeated": (np.concatenate(([0.0], GOOD_TIME[:-1])), GOOD_VALUE, "rise strictly"),
    "two-dimensional": (GOOD_TIME, np.stack([GOOD_VALUE, GOOD_VALUE]), "one-dimensional"),
    "text": (GOOD_TIME, ["high"] * 101, "not a numeric array"),
}
WAVEFORM_MEASURES = {
    "crossings": lambda time, value: measure.crossings(time, value, 0.9),
    "frequency": lambda time, value: measure.frequency(time, value, 0.9),
    "duty_cycle": lambda time, value: measure.duty_cycle(time, value, 0.9),
    "average_power": lambda time, value: measure.average_power(time, value, 1.8, 1e-9, 2e-9),
}


@pytest.mark.parametrize("measure_name", WAVEFORM_MEASURES)
@pytest.mark.parametrize("case", BAD_WAVEFORMS)
def test_bad_waveform(measure_name, case):
    time, value, message = BAD_WAVEFORMS[case]
    with pytest.raises(MeasurementError, match=message):
        WAVEFORM_MEASURES[measure_name](time, value)


def test_bad_level():
    with pytest.raises(MeasurementError, match="level"):
        measure.crossings(GOOD_TIME, GOOD_VALUE, np.nan)


BAD_EDGES = {
    "empty": [],
    "backwards": [3e-9, 2e-9, 1e-9],
    "NaN": [0.0, np.nan, 20e-9],
}
GOOD_EDGES = np.arange(5) * PERIOD
EDGE_MEASURES = {
    "phase_errors reference": lambda edges: measure.phase_errors(edges, GOOD_EDGES),
    "phase_errors feedback": lambda edges: measure.phase_errors(GOOD_EDGES, edges),
    "spacing_degrees a": lambda edges: measure.spacing_degrees(edges, GOOD_EDGES, PERIOD),
    "spacing_degrees b": lambda edges: measure.spacing_degrees(GOOD_EDGES, edges, PERIOD),
}


@pytest.mark.parametrize("measure_name", EDGE_MEASURES)
@pytest.mark.parametrize("case", BAD_EDGES)
def test_bad_edges(measure_name, case):
    with pytest.raises(MeasurementError):
        EDGE_MEASURES[measure_name](BAD_EDGES[case])


@pytest.mark.parametrize("function", [measure.settle_cycles, measure.static_phase_error])
@pytest.mark.parametrize("errors", [[], [1e-12] * 9, [np.nan] + [1e-12] * 11])
def test_bad_errors(function, errors):
    with pytest.raises(MeasurementError):
        function(errors)


@pytest.mark.parametrize("values", [[], [np.nan, 90.0]])
def test_bad_worst_deviation(values):
    with pytest.raises(MeasurementError):
        measure.worst_deviation(values, 90.0)
