"""Random jitter estimate"""

import math

import numpy as np
import pytest

from pigram import jitter, model
from pigram.measure import MeasurementError
from pigram.model import ModelError, Parameters

PERIOD = 1.25e-9
CHARGE = 0.5e-15


def sensitivity(phase):
    """A known, lopsided impulse sensitivity in s/C."""
    return 6e3 * np.sin(2 * np.pi * phase) + 2e3 * np.cos(4 * np.pi * phase) - 1e3


def edge_trains(shift=sensitivity, kicks=None, stop_cycles=None, settle=0.4):
    """Eight edge trains of a ring whose edges move by shift(phase) * CHARGE after each kick.

    Each shift comes in over settle cycles, as a real ring's does, inside the bench's settle time.
    """
    kicks = jitter.kick_times(1 / PERIOD) if kicks is None else kicks
    cycles = stop_cycles or int((kicks[-1] - jitter.SETTLE_TIME) / PERIOD) + jitter.KICK_CYCLES + 12
    start = jitter.SETTLE_TIME - 2 * PERIOD + 0.03e-9

    # Place each kick in the cycle of the edges as already moved by the kicks before it
    moves, total = [], 0.0
    for kick in kicks:
        moves.append(shift(((kick - start - total) / PERIOD) % 1.0) * CHARGE)
        total += moves[-1]
    trains = []
    for index in range(8):
        times = start + index * PERIOD / 8 + np.arange(cycles) * PERIOD
        moved = times.copy()
        for kick, move in zip(kicks, moves):
            moved += np.clip((times - kick) / (settle * PERIOD), 0.0, 1.0) * move
        trains.append(moved)
    return trains, kicks, np.array(moves)


# Impulse sensitivity from edge trains

def test_phase_shifts_recover_known_sensitivity():
    print("24 kicks on a ring of 1.25 ns with a known sensitivity")
    trains, kicks, moves = edge_trains()
    phases, shifts, period, residual = jitter.phase_shifts(trains, kicks, jitter.SETTLE_TIME)
    assert period == pytest.approx(PERIOD, rel=1e-9)
    assert residual < 1e-16
    assert np.allclose(shifts, moves, rtol=0, atol=1e-17)
    assert np.allclose(shifts / CHARGE, sensitivity(phases), rtol=0, atol=1.0)
    assert np.ptp(phases) > 0.9


def test_phase_shifts_catch_sign_and_double():
    print("a doubled and a negated sensitivity read doubled and negated")
    trains, kicks, _ = edge_trains(lambda phase: 2 * sensitivity(phase))
    phases, shifts, _, _ = jitter.phase_shifts(trains, kicks, jitter.SETTLE_TIME)
    assert np.allclose(shifts / CHARGE, 2 * sensitivity(phases), atol=2.0)
    trains, kicks, _ = edge_trains(lambda phase: -sensitivity(phase))
    phases, negated, _, _ = jitter.phase_shifts(trains, kicks, jitter.SETTLE_TIME)
    assert np.allclose(negated / CHARGE, -sensitivity(phases), atol=1.0)
    assert not np.allclose(negated / CHARGE, sensitivity(phases), atol=100.0)


def test_phase_shifts_refuse_truncated_run():
    print("a run that stops before the last kick settles is refused")
    trains, kicks, _ = edge_trains()
    cut = [train[train < kicks[-1] + 0.5 * PERIOD] for train in trains]
    with pytest.raises(MeasurementError):
        jitter.phase_shifts(cut, kicks, jitter.SETTLE_TIME)
    with pytest.raises(MeasurementError):
        jitter.phase_shifts([train[train > kicks[0]] for train in trains], kicks, jitter.SETTLE_TIME)


def test_isf_grid_mean_and_rms():
    print("a sine of 4 ps/fC and a mean of 1 ps/fC sampled at 24 phases")
    phases = (np.arange(24) + 0.3) / 24
    grid, values = jitter.isf_grid(phases, 4e3 * np.sin(2 * np.pi * phases) + 1e3)
    assert grid.size == jitter.ISF_POINTS
    assert np.mean(values) == pytest.approx(1e3, rel=1e-3)
    assert np.sqrt(np.mean((values - 1e3) ** 2)) == pytest.approx(4e3 / math.sqrt(2), rel=0.01)
    with pytest.raises(MeasurementError):
        jitter.isf_grid(phases + 1, phases)


def test_node_lags_known_shifts():
    print("eight sines, each 1/8 of a cycle behind the last")
    time = np.linspace(0, 10 * PERIOD, 20001)
    waves = {node: np.sin(2 * np.pi * (time / PERIOD - index / 8)) for index, node in enumerate(jitter.NODES)}
    lags = jitter.node_lags(time, waves, 0.0, 10 * PERIOD, PERIOD)
    for index, node in enumerate(jitter.NODES):
        assert (lags[node] - index / 8 + 0.5) % 1.0 - 0.5 == pytest.approx(0.0, abs=1e-4)


# Noise densities

def test_rate_parts_split_bias_and_ring():
    print("white 1e-14, bias noise 1e-12 at 1 MHz falling, ring flicker 1e-11 at 10 kHz")
    hertz = np.logspace(4, 9, 6)
    bias = 1e-12 / (1 + (hertz / 1e6) ** 2)
    own = 1e-11 * 1e4 / hertz
    white, found_bias, found_own = jitter.rate_parts(hertz, 1e-14 + bias + own, 1e-14 + own)
    assert white == pytest.approx(1e-14 + bias[-1] + own[-1])
    assert np.allclose(found_bias[:-1], bias[:-1] - bias[-1], rtol=1e-9)
    assert np.allclose(found_own[:-1], own[:-1] - own[-1], rtol=1e-9)
    with pytest.raises(MeasurementError):
        jitter.rate_parts(hertz, hertz[:-1], hertz)


def test_gated_white_noise_keeps_the_duty():
    print("white pump noise on for 7% of the cycle keeps 7% of its density")
    hertz = np.logspace(4, 9, 6)
    density = jitter.gated_density(hertz, np.full(6, 1e-23), 0.07, 1e8, np.array([1e5, 1e7]))
    assert np.allclose(density, 0.07e-23)
    flicker = jitter.gated_density(hertz, 1e-23 + 1e-19 / hertz, 0.07, 1e8, np.array([1e4]))
    sidebands = 1e-23 + (1e-27 + 1e-28) / 2
    assert flicker[0] == pytest.approx(0.07 ** 2 * 2e-23 + (0.07 - 0.07 ** 2) * sidebands, rel=1e-6)
    with pytest.raises(MeasurementError):
        jitter.gated_density(hertz, np.full(6, 1e-23), 1.5, 1e8, hertz)


def test_timing_density_of_white_rate():
    print("a white rate of 1e-14/Hz gives 1e-14 / (2 pi f)^2")
    assert jitter.timing_density(1e-14, 1e6) == pytest.approx(1e-14 / (2 * math.pi * 1e6) ** 2)


# Integration and the loop

def test_integrated_jitter_flat_and_lorentzian():
    print("flat 1e-30 s^2/Hz over 100 kHz to 50 MHz, and a Lorentzian with a 2 MHz corner")
    hertz = np.logspace(4, 9, 300)
    flat = model.integrated_jitter(hertz, np.full(300, 1e-30), 1e5, 5e7)
    assert flat == pytest.approx(math.sqrt(1e-30 * (5e7 - 1e5)), rel=1e-6)
    corner = 2e6
    lorentz = 1e-28 / (1 + (hertz / corner) ** 2)
    expected = math.sqrt(1e-28 * corner * (math.atan(5e7 / corner) - math.atan(1e5 / corner)))
    assert model.integrated_jitter(hertz, lorentz, 1e5, 5e7) == pytest.approx(expected, rel=1e-3)
    assert model.integrated_jitter(hertz, 4 * lorentz, 1e5, 5e7) == pytest.approx(2 * expected, rel=1e-3)


def test_integrated_jitter_refuses_bad_input():
    hertz = np.logspace(5, 7, 10)
    with pytest.raises(ModelError):
        model.integrated_jitter(hertz, np.full(10, 1e-30), 1e5, 5e7)
    with pytest.raises(ModelError):
        model.integrated_jitter(np.logspace(4, 9, 10), -np.ones(10), 1e5, 5e7)
    with pytest.raises(MeasurementError):
        model.integrated_jitter(hertz[::-1], np.full(10, 1e-30), 1e5, 1e6)


def test_loop_passes_ring_above_and_pump_below_bandwidth():
    print("typical loop: ring noise passes at 200 MHz, pump current reads T / Icp at 10 kHz")
    parameters = Parameters.typical()
    hertz = np.array([1e4, 2e8])
    ones = np.ones(2)
    output = model.output_timing_noise(parameters, hertz, ones, ones, 2 * ones)
    assert output["ring"][1] == pytest.approx(1.0, rel=0.05)
    assert output["ring"][0] < 1e-4
    assert output["pump"][0] == pytest.approx((parameters.ref_period / parameters.icp) ** 2, rel=0.01)
    assert output["resistor"][0] == pytest.approx(2 * output["pump"][0])
    assert output["total"][0] == pytest.approx(output["ring"][0] + 3 * output["pump"][0])
    with pytest.raises(ModelError):
        model.output_timing_noise(parameters, hertz, -ones, ones, ones)


def test_phase_noise_dbc_known_value():
    print("1e-30 s^2/Hz of edge time at 800 MHz")
    expected = 10 * math.log10((2 * math.pi * 800e6) ** 2 * 1e-30 / 2)
    assert model.phase_noise_dbc(1e-30, 800e6) == pytest.approx(expected)
    assert model.phase_noise_dbc(2e-30, 800e6) - model.phase_noise_dbc(1e-30, 800e6) == pytest.approx(3.0103, abs=1e-3)
