"""Loop model"""

import copy
import math
from pathlib import Path

import numpy as np
import pytest
import scipy.optimize

from pigram import model
from pigram.model import ModelError, Parameters, Plant

CASES = Path(__file__).resolve().parent / "cases"
PERIOD = 10e-9


def with_pump(parameters, current):
    other = copy.deepcopy(parameters)
    other.pump_up = np.full_like(other.pump_vctrl, current)
    other.pump_dn = np.full_like(other.pump_vctrl, current)
    return other


def textbook(icp_scale=1.0):
    """A loop with zero and pole 16 apart, crossing at their geometric mean, sampled far above it."""
    parameters = Parameters.typical()
    parameters.resistance, parameters.c1, parameters.c2 = 40e3, 3.75e-12, 0.25e-12
    parameters.vco_delay, parameters.vco_natural, parameters.vco_damping = 0.0, 1e11, 0.7
    parameters.ref_period = 0.1e-9
    zero = 1 / (parameters.resistance * parameters.c1)
    crossing = 4 * zero
    gain = crossing ** 2 / 4
    icp = gain * parameters.ratio * (parameters.c1 + parameters.c2) / parameters.kvco
    return with_pump(parameters, icp * icp_scale), crossing


def analytic_crossing(parameters):
    """Unity-gain frequency of Icp Kvco (1 + s/wz) / (N (C1 + C2) s^2 (1 + s/wp)), in Hz."""
    zero = 1 / (parameters.resistance * parameters.c1)
    pole = (parameters.c1 + parameters.c2) / (parameters.resistance * parameters.c1 * parameters.c2)
    gain = parameters.icp * parameters.kvco / (parameters.ratio * (parameters.c1 + parameters.c2))
    magnitude = lambda w: gain * math.hypot(1, w / zero) / (w ** 2 * math.hypot(1, w / pole)) - 1
    return scipy.optimize.brentq(magnitude, 1e5, 1e10) / (2 * math.pi)


# Open loop

def test_continuous_limit_known_bandwidth_and_margin():
    print("sampled loop far above its crossing against the textbook figures")
    parameters, crossing = textbook()
    bandwidth, margin = model.loop_figures(parameters)
    assert bandwidth == pytest.approx(crossing / (2 * math.pi), rel=0.01)
    assert margin == pytest.approx(math.degrees(math.atan(4) - math.atan(0.25)), abs=0.5)


def test_double_pump_current_moves_bandwidth():
    print("twice the pump current against the analytic crossing")
    single, _ = textbook()
    double, _ = textbook(icp_scale=2.0)
    low, high = model.loop_figures(single)[0], model.loop_figures(double)[0]
    assert high == pytest.approx(analytic_crossing(double), rel=0.01)
    assert high / low > 1.5


def test_typical_sampled_figures_follow_pump_current():
    print("sampled loop at the typical figures, then with twice and half the pump current")
    typical = Parameters.typical()
    bandwidth, margin = model.loop_figures(typical)
    assert 3e6 < bandwidth < 5e6
    assert 45 < margin < 62
    double = model.loop_figures(with_pump(typical, 2 * typical.icp))[0]
    half = model.loop_figures(with_pump(typical, typical.icp / 2))[0]
    assert double / bandwidth > 1.4
    assert bandwidth / half > 1.4


def test_delay_costs_margin():
    print("10 ns more bias-path delay costs 360 degrees times the crossing frequency times 10 ns")
    typical = Parameters.typical()
    late = copy.deepcopy(typical)
    late.vco_delay += 10e-9
    bandwidth, margin = model.loop_figures(typical)
    assert model.loop_figures(late)[0] == pytest.approx(bandwidth, rel=0.05)
    assert margin - model.loop_figures(late)[1] == pytest.approx(360 * bandwidth * 10e-9, rel=0.1)


# Plant

def run_plant(parameters, controls, vctrl, cycles, release=True):
    """Count fbc toggles over cycles REF periods after the dividers are released on a falling edge."""
    plant = Plant(parameters, vctrl=vctrl)
    held = dict(controls, div_rst=1)
    plant.edge(0.0, True, held)
    controls = controls if release else held
    toggles = plant.edge(PERIOD / 2, False, controls)["fbc"]
    for cycle in range(1, cycles + 1):
        toggles += plant.edge(cycle * PERIOD, True, controls)["fbc"]
        toggles += plant.edge((cycle + 0.5) * PERIOD, False, controls)["fbc"]
    return plant, np.array(toggles)


def mode_controls(sel14, div3, bypass34, band):
    return {"band": band, "sel14": sel14, "div3": div3, "bypass34": bypass34, "ring_en": 1,
            "cp_en": 0, "vc_preset": 0, "int_hold": 0, "div_rst": 0}


def vctrl_for(parameters, mode, code, target):
    return scipy.optimize.brentq(lambda v: parameters.frequency(mode, code, v) - target, 0.0, 2.0)


@pytest.mark.parametrize("name, sel14, div3, bypass34, vco_hz, ratio", [
    ("800", 0, 0, 0, 800e6, 8), ("600", 0, 1, 0, 600e6, 6), ("200", 1, 0, 1, 200e6, 2),
])
def test_plant_divider_ratio_and_fbc_rate(name, sel14, div3, bypass34, vco_hz, ratio):
    print(f"{name} MHz mode: fbc toggles once a fb period, 32 over 32 REF cycles")
    parameters = Parameters.typical()
    mode = "fourteen" if sel14 else "four"
    code = 11 if sel14 else 7
    vctrl = vctrl_for(parameters, mode, code, vco_hz)
    plant, toggles = run_plant(parameters, mode_controls(sel14, div3, bypass34, code), vctrl, 34)
    spacing = np.diff(toggles)
    assert np.allclose(spacing, ratio / vco_hz, rtol=1e-3)
    window = (toggles > PERIOD) & (toggles <= 33 * PERIOD)
    assert np.count_nonzero(window) == 32


def test_plant_wrong_ratio_counts_off_target():
    print("600 MHz ratio with the ring at 800 MHz counts 42 or 43, not 32")
    parameters = Parameters.typical()
    vctrl = vctrl_for(parameters, "four", 7, 800e6)
    _, toggles = run_plant(parameters, mode_controls(0, 1, 0, 7), vctrl, 34)
    window = (toggles > PERIOD) & (toggles <= 33 * PERIOD)
    assert np.count_nonzero(window) in (42, 43)


def test_plant_stopped_ring_and_held_dividers_give_no_fbc():
    print("ring_en low, then div_rst high: no fbc edges")
    parameters = Parameters.typical()
    vctrl = vctrl_for(parameters, "four", 7, 800e6)
    stopped = dict(mode_controls(0, 0, 0, 7), ring_en=0)
    _, toggles = run_plant(parameters, stopped, vctrl, 5)
    assert toggles.size == 0
    _, toggles = run_plant(parameters, mode_controls(0, 0, 0, 7), vctrl, 5, release=False)
    assert toggles.size == 0


def test_plant_first_edge_and_window_flag():
    print("first fb edge 2 ns after a falling-edge release, so fb leads by 3 ns and win is high")
    parameters = Parameters.typical()
    vctrl = vctrl_for(parameters, "four", 7, 800e6)
    plant = Plant(parameters, first_edge_delay=2e-9, vctrl=vctrl)
    controls = mode_controls(0, 0, 0, 7)
    plant.edge(0.0, True, dict(controls, div_rst=1))
    toggles = plant.edge(PERIOD / 2, False, controls)["fbc"]
    assert toggles[0] == pytest.approx(PERIOD / 2 + 2e-9, abs=1e-15)
    result = plant.edge(PERIOD, True, controls)
    plant.edge(1.5 * PERIOD, False, controls)
    result = plant.edge(2 * PERIOD, True, controls)
    assert result["phase_error"] == pytest.approx(-3e-9, abs=1e-12)
    assert result["win"] == 1


def test_plant_rising_release_loses_ref_edge():
    print("release on a rising REF edge: the detector pairs fb with the next REF edge")
    parameters = Parameters.typical()
    vctrl = vctrl_for(parameters, "four", 7, 800e6)
    plant = Plant(parameters, first_edge_delay=4e-9, vctrl=vctrl)
    controls = mode_controls(0, 0, 0, 7)
    plant.edge(-PERIOD / 2, False, dict(controls, div_rst=1))
    plant.edge(0.0, True, controls)
    plant.edge(PERIOD / 2, False, controls)
    result = plant.edge(PERIOD, True, controls)
    assert result["phase_error"] == pytest.approx(4e-9 - PERIOD, abs=1e-12)


def test_plant_pump_and_hold_move_vctrl():
    print("UP for 2 ns with int_hold: vctrl rises, C1 stays; without hold C1 takes charge")
    parameters = Parameters.typical()
    vctrl = vctrl_for(parameters, "four", 7, 800e6)
    moved = {}
    for hold in (1, 0):
        plant = Plant(parameters, first_edge_delay=PERIOD / 2 + 2e-9, vctrl=vctrl)
        controls = dict(mode_controls(0, 0, 0, 7), cp_en=1, int_hold=hold)
        plant.edge(0.0, True, dict(controls, div_rst=1))
        plant.edge(PERIOD / 2, False, controls)
        result = plant.edge(PERIOD, True, controls)
        moved[hold] = (result["vctrl"] - vctrl, plant.c1 - vctrl)
    assert moved[1][0] > 0.05
    assert moved[1][1] == 0.0
    charge = parameters.icp * 2e-9
    assert moved[0][1] > 0.2 * charge / parameters.c1


def test_plant_refuses_missing_control():
    plant = Plant(Parameters.typical())
    controls = mode_controls(0, 0, 0, 7)
    del controls["int_hold"]
    with pytest.raises(ModelError):
        plant.edge(0.0, True, controls)


# Step response

@pytest.mark.parametrize("step", [-2.5e-9, 2.5e-9])
def test_step_response_starts_at_step_and_settles_either_sign(step):
    print(f"phase step of {step * 1e9:+.1f} ns at the typical figures")
    errors = model.step_response(Parameters.typical(), step, 45, 6)
    assert errors.size == 45
    assert errors[0] == pytest.approx(step, abs=2e-12)
    assert np.sign(errors[3]) == np.sign(step) and abs(errors[3]) < 0.7 * abs(step)
    assert np.all(np.abs(errors[-5:]) < 20e-12)


def test_step_response_hold_removes_integral_overshoot():
    print("the same step without int_hold overshoots far more")
    typical = Parameters.typical()
    held = model.step_response(typical, -2.5e-9, 45, 6)
    plain = model.step_response(typical, -2.5e-9, 45, 0)
    assert np.max(plain) > 3 * np.max(held)


def test_step_response_double_pump_differs():
    print("twice the pump current changes the response by more than 20% of the step")
    typical = Parameters.typical()
    single = model.step_response(typical, -2.5e-9, 45, 6)
    double = model.step_response(with_pump(typical, 2 * typical.icp), -2.5e-9, 45, 6)
    assert model.agreement_pct(double, single, -2.5e-9) > 20


# Agreement

def test_agreement_known_sequences_both_orders():
    print("agreement of two short responses, either one first")
    first = np.array([-100.0, -40.0, 10.0, 0.0])
    second = np.array([-100.0, -55.0, -20.0, 5.0])
    assert model.agreement_pct(first, second, -100.0) == pytest.approx(30.0)
    assert model.agreement_pct(second, first, -100.0) == pytest.approx(30.0)
    assert model.agreement_pct(second, first, 200.0) == pytest.approx(15.0)


@pytest.mark.parametrize("first, second, step", [
    ([1.0, 2.0], [1.0], 1.0), ([1.0, np.nan], [1.0, 2.0], 1.0), ([], [], 1.0), ([1.0], [2.0], 0.0),
])
def test_agreement_refuses_bad_input(first, second, step):
    with pytest.raises(ValueError):
        model.agreement_pct(first, second, step)


# Parameters files

def test_parameters_round_trip(tmp_path):
    typical = Parameters.typical()
    path = tmp_path / "parameters.json"
    typical.to_json(path)
    again = Parameters.from_json(path)
    assert again.to_dict() == typical.to_dict()
    assert model.loop_figures(again) == model.loop_figures(typical)


def test_scaled_multiplies_every_frequency():
    typical = Parameters.typical()
    faster = typical.scaled(1.1)
    assert faster.frequency("fourteen", 3, 0.7) == pytest.approx(1.1 * typical.frequency("fourteen", 3, 0.7))
    assert faster.kvco == pytest.approx(1.1 * typical.kvco)
    assert faster.ref_period == PERIOD


def test_with_tuning_moves_the_lock_point_with_the_table():
    typical = Parameters.typical()
    grid = [0.0, 0.85, 1.8]
    four = [[600e6 + 50e6 * code + 100e6 * volts for volts in grid] for code in range(16)]
    other = typical.with_tuning(grid, four, "straight lines")
    print(other.lock_code, other.lock_vctrl, other.kvco)
    assert other.lock_code == 2
    assert other.lock_vctrl == pytest.approx(1.0)
    assert other.kvco == pytest.approx(100e6)
    assert other.frequency("four", 3, 1.8) == pytest.approx(930e6)
    assert other.fourteen.shape == (16, 3)
    assert other.resistance == typical.resistance
    assert typical.lock_code == Parameters.typical().lock_code


def test_with_tuning_refuses_a_short_table():
    with pytest.raises(ModelError, match="16 rows"):
        Parameters.typical().with_tuning([0.0, 1.8], [[700e6, 900e6]] * 15, "short")


@pytest.mark.parametrize("name, reason", [
    ("model_truncated.json", "not a parameters file"), ("model_missing_field.json", "missing .'resistance'"),
    ("model_text_in_table.json", "not a numeric array"), ("model_short_table.json", "16 rows"),
    ("model_absent.json", "is missing"),
])
def test_garbled_parameters_fail(name, reason):
    print(f"reading {name}")
    with pytest.raises(ModelError, match=reason):
        Parameters.from_json(CASES / name)


def test_margin_is_the_worst_crossing():
    print("integrator at 10 MHz with a 500 MHz resonance that lifts the gain through 1 again")
    import control
    crossing, resonance = 2 * math.pi * 10e6, 2 * math.pi * 500e6
    plain = control.tf([crossing], [1, 0])
    peaked = plain * control.tf([resonance ** 2], [1, 0.01 * resonance, resonance ** 2])
    bandwidth, margin = model.loop_figures(None, system=plain)
    assert bandwidth == pytest.approx(10e6, rel=1e-4)
    assert margin == pytest.approx(90, abs=0.01)
    bandwidth, margin = model.loop_figures(None, system=peaked)
    assert bandwidth == pytest.approx(10e6, rel=0.01)
    assert margin < 0


@pytest.mark.parametrize("delay", [3e-9, 13e-9])
def test_sampled_loop_samples_the_continuous_impulse_response(delay):
    print(f"L(z) impulse response against g(kT) of the continuous path, delay {delay * 1e9:.0f} ns")
    import control
    import scipy.linalg
    import scipy.signal
    parameters = Parameters.typical()
    parameters.vco_delay = delay
    continuous = (parameters.icp * parameters.kvco * PERIOD * model.filter_impedance(parameters)
                  * parameters.bias_path() / (parameters.ratio * control.tf("s")))
    a, b, c, _ = scipy.signal.tf2ss(np.asarray(continuous.num[0][0]), np.asarray(continuous.den[0][0]))
    times = np.arange(1, 30) * PERIOD
    expected = np.array([(c @ scipy.linalg.expm(a * (time - delay)) @ b).item() if time > delay else 0.0
                         for time in times])
    # control scales a discrete impulse to unit area, so its samples are 1/T high
    _, sampled = control.impulse_response(model.sampled_loop(parameters), T=np.arange(30) * PERIOD)
    assert np.allclose(np.ravel(sampled)[1:] * PERIOD, expected, rtol=1e-4, atol=1e-6 * np.max(np.abs(expected)))


def test_plant_refuses_skipped_or_repeated_edge():
    print("a REF edge a whole period late, then two rising edges in a row")
    plant = Plant(Parameters.typical())
    controls = mode_controls(0, 0, 0, 7)
    plant.edge(0.0, True, controls)
    with pytest.raises(ModelError):
        plant.edge(PERIOD, False, controls)
    plant = Plant(Parameters.typical())
    plant.edge(0.0, True, controls)
    with pytest.raises(ModelError):
        plant.edge(PERIOD / 2, True, controls)


# Reference spur

def packets(charges, times, period=PERIOD, width=20e-12):
    """Time and current of narrow triangular charge packets placed inside one period around an edge at 0."""
    time = np.linspace(-period / 2, period, 150001)
    current = np.zeros_like(time)
    for charge, at in zip(charges, times):
        current += charge / width * np.clip(1 - np.abs(time - at) / width, 0, None)
    return time, current


def test_leakage_gives_twice_its_current_at_every_harmonic():
    print("a steady 1 nA leak, returned by a pulse at the edge, reads 2 nA at each harmonic")
    time = np.linspace(-PERIOD / 2, PERIOD, 3001)
    harmonics = model.lock_harmonics(time, np.full_like(time, 1e-9), 0.0, PERIOD, 3)
    assert np.allclose(harmonics, -2e-9, atol=1e-13)
    assert model.lock_charge(time, np.full_like(time, 1e-9), 0.0, PERIOD) == pytest.approx(1e-17, rel=1e-6)


def test_charge_pair_known_phasor_and_order():
    print("+1 fC at 0.2 ns and -1 fC at 0.7 ns, then in the other order")
    charge, first, second = 1e-15, 0.2e-9, 0.7e-9
    omega = 2 * np.pi / PERIOD
    expected = 2 * charge / PERIOD * (np.exp(-1j * omega * first) - np.exp(-1j * omega * second))
    forward = model.lock_harmonics(*packets([charge, -charge], [first, second]), 0.0, PERIOD, 1)[0]
    backward = model.lock_harmonics(*packets([-charge, charge], [first, second]), 0.0, PERIOD, 1)[0]
    assert forward == pytest.approx(expected, rel=1e-3)
    assert backward == pytest.approx(-expected, rel=1e-3)
    assert abs(forward) == pytest.approx(4 * charge / PERIOD * np.sin(omega * 0.5e-9 / 2), rel=1e-3)


def test_net_charge_is_returned_at_the_edge():
    print("two packets of the same sign leave a net charge that the edge pulse returns")
    charge, first, second = 1e-15, 0.2e-9, 0.7e-9
    omega = 2 * np.pi / PERIOD
    expected = 2 * charge / PERIOD * (np.exp(-1j * omega * first) + np.exp(-1j * omega * second) - 2)
    same = model.lock_harmonics(*packets([charge, charge], [first, second]), 0.0, PERIOD, 1)[0]
    assert same == pytest.approx(expected, rel=1e-3)
    assert model.lock_charge(*packets([charge, charge], [first, second]), 0.0, PERIOD) == pytest.approx(2 * charge, rel=1e-4)


def test_ripple_is_current_times_filter_impedance():
    parameters = Parameters.typical()
    ripple = model.vctrl_ripple(parameters, [1e-9, 1e-9])
    r, c1, c2 = parameters.resistance, parameters.c1, parameters.c2
    for harmonic, value in enumerate(ripple, start=1):
        s = 2j * np.pi * harmonic / parameters.ref_period
        impedance = (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))
        assert value == pytest.approx(1e-9 * impedance, rel=1e-9)
    sensed = model.ring_ripple(parameters, ripple)
    assert abs(sensed[0]) < abs(ripple[0])


def test_spur_known_answer_and_factor_of_two():
    print("300 MHz/V and 1 mV at 100 MHz: index 3e-3, sideband -56.5 dBc")
    assert model.spur_dbc(300e6, 1e-3, 100e6) == pytest.approx(20 * math.log10(1.5e-3), abs=1e-9)
    assert model.spur_dbc(300e6, 2e-3, 100e6) - model.spur_dbc(300e6, 1e-3, 100e6) == pytest.approx(6.02, abs=0.01)
    with pytest.raises(ModelError):
        model.spur_dbc(300e6, 0.1, 100e6)


@pytest.mark.parametrize("stop", [0.5e-9, 7e-9])
def test_lock_harmonics_refuses_short_period(stop):
    print(f"a run ending {stop * 1e9:.1f} ns after the edge holds no whole period")
    time = np.linspace(-PERIOD / 2, stop, 1001)
    with pytest.raises(ModelError):
        model.lock_harmonics(time, np.zeros_like(time), 0.0, PERIOD)


def test_lock_harmonics_refuses_garbled_current():
    time = np.linspace(-PERIOD / 2, PERIOD, 1001)
    current = np.zeros_like(time)
    current[100] = np.nan
    with pytest.raises(ValueError):
        model.lock_harmonics(time, current, 0.0, PERIOD)
    with pytest.raises(ValueError):
        model.lock_harmonics(time, current[:-1], 0.0, PERIOD)


# Loop from measured responses

def stepped_edges(parameters, volts=0.02, stop=250e-9, extra_delay=0.0, centre=800e6, step=1e-12):
    """Ring edges, one a cycle, of a ring whose frequency follows the model's bias path after a vctrl step at 0."""
    import scipy.signal
    omega = 2 * math.pi * parameters.vco_natural
    grid = np.arange(0.0, stop, step)
    _, shape = scipy.signal.step(([omega ** 2], [1, 2 * parameters.vco_damping * omega, omega ** 2]), T=grid)
    time = np.arange(-20e-9, stop, step)
    delay = parameters.vco_delay + extra_delay
    moved = np.where(time >= delay, np.interp(time - delay, grid, shape), 0.0)
    hertz = centre + parameters.kvco * volts * moved
    phase = np.concatenate([[0.0], np.cumsum((hertz[1:] + hertz[:-1]) / 2 * step)]) + 0.3
    return np.interp(np.arange(np.ceil(phase[0]), phase[-1]), phase, time)


def measured_pair(parameters, volts=0.02, **keywords):
    times, phase = model.step_phase(stepped_edges(parameters, volts, **keywords), 0.0)
    return (lambda hertz: model.path_gain(times, phase, volts, hertz),
            lambda hertz: model.filter_response(parameters, hertz))


def test_measured_loop_matches_the_model_on_its_own_path():
    print("measured-response loop on the model's own bias path and filter against the sampled model")
    parameters = Parameters.typical()
    bandwidth, margin = model.measured_loop_figures(parameters, *measured_pair(parameters))
    expected_bandwidth, expected_margin = model.loop_figures(parameters)
    assert bandwidth == pytest.approx(expected_bandwidth, rel=0.005)
    assert margin == pytest.approx(expected_margin, abs=0.2)


def test_measured_loop_follows_twice_the_path_gain():
    print("a path that moves the ring twice as far, as from a step read as half its size")
    parameters = Parameters.typical()
    single = model.measured_loop_figures(parameters, *measured_pair(parameters))[0]
    doubled = copy.deepcopy(parameters)
    doubled.kvco *= 2
    expected = model.loop_figures(doubled)[0]
    times, phase = model.step_phase(stepped_edges(parameters), 0.0)
    path = lambda hertz: model.path_gain(times, phase, 0.01, hertz)
    bandwidth = model.measured_loop_figures(parameters, path, lambda hertz: model.filter_response(parameters, hertz))[0]
    assert bandwidth == pytest.approx(expected, rel=0.005)
    assert bandwidth / single > 1.4


def test_measured_loop_delay_costs_margin():
    print("2 ns more delay in the measured path costs 360 degrees times the crossing frequency times 2 ns")
    parameters = Parameters.typical()
    bandwidth, margin = model.measured_loop_figures(parameters, *measured_pair(parameters))
    _, later = model.measured_loop_figures(parameters, *measured_pair(parameters, extra_delay=2e-9))
    assert margin - later == pytest.approx(360 * bandwidth * 2e-9, abs=0.3)


def test_measured_loop_refuses_a_falling_path():
    print("a ring that slows when vctrl rises, read with the step's sign swapped")
    parameters = Parameters.typical()
    times, phase = model.step_phase(stepped_edges(parameters), 0.0)
    path = lambda hertz: model.path_gain(times, phase, -0.02, hertz)
    with pytest.raises(ModelError, match="not positive"):
        model.measured_loop_figures(parameters, path, lambda hertz: model.filter_response(parameters, hertz))


def test_step_phase_known_frequency_step():
    print("a ring at 800 MHz that steps to 806 MHz at the step gains 6 MHz times the time in cycles")
    period, later = 1 / 800e6, 1 / 806e6
    edges = np.concatenate([np.arange(-30, 0) * period + 0.2e-9, np.arange(0, 200) * later + 0.2e-9])
    times, phase = model.step_phase(edges, 0.0)
    expected = (times - 0.2e-9) * 806e6 - (times - 0.2e-9) * 800e6
    assert phase[0] == 0 and times[0] == 0
    assert np.allclose(phase[1:], expected[1:], atol=1e-6)
    gain = model.path_gain(times, phase, 0.02, np.array([0.0, 1e6]))
    assert gain[0].real == pytest.approx(6e6 / 0.02, rel=1e-6)
    assert abs(gain[1]) == pytest.approx(6e6 / 0.02, rel=1e-3)


@pytest.mark.parametrize("cut", ["reversed", "few_before", "short"])
def test_step_phase_and_gain_refuse_bad_runs(cut):
    print(f"excess phase and path gain from a {cut} edge list")
    edges = np.arange(-30, 200) / 800e6 + 0.2e-9
    if cut == "reversed":
        with pytest.raises(Exception, match="rise"):
            model.step_phase(edges[::-1], 0.0)
    elif cut == "few_before":
        with pytest.raises(ModelError, match="too few"):
            model.step_phase(edges[28:], 0.0)
    else:
        times, phase = model.step_phase(edges[:60], 0.0)
        with pytest.raises(ModelError, match="too short"):
            model.path_gain(times, phase, 0.02, np.array([1e6]))


def test_node_impedance_of_a_known_node():
    print("a node of 200 fF beside 1 MOhm, read back between and refused beyond its AC points")
    hertz = np.logspace(2, 9.5, 151)
    admittance = 1e-6 + 2j * np.pi * hertz * 200e-15
    wanted = np.array([1e3, 3.3e6, 1e9])
    expected = 1 / (1e-6 + 2j * np.pi * wanted * 200e-15)
    assert np.allclose(model.node_impedance(hertz, admittance, wanted), expected, rtol=1e-3)
    with pytest.raises(ModelError, match="short of"):
        model.node_impedance(hertz, admittance, np.array([5e9]))
    with pytest.raises(ModelError, match="nonzero"):
        model.node_impedance(hertz, np.zeros(hertz.size), wanted)
