"""Loop model bench measurements"""

import subprocess
from pathlib import Path

import numpy as np
import pytest

from pigram import model, modelbench, restart
from pigram.measure import MeasurementError

CASES = Path(__file__).resolve().parent / "cases"
STEP_AT = modelbench.STEP_AT


def step_edges(start_hz=800e6, gain=300e6, delay=3e-9, natural=50e6, damping=0.3, volts=0.02):
    """Ring edges of a known step response, found by inverting the cycle count on a fine grid."""
    time = np.linspace(STEP_AT - 40e-9, STEP_AT + 50e-9, 400001)
    after = np.maximum(time - STEP_AT - delay, 0.0)
    cycles = start_hz * (time - time[0]) + gain * volts * modelbench.settled_integral(natural, damping, after)
    return np.interp(np.arange(1, np.floor(cycles[-1])), cycles, time)


# Period spread

def test_period_spread_known_answer():
    print("periods of 1250 ps with one 1251.5 ps and one 1249 ps after 100 ns")
    periods = np.full(120, 1250e-12)
    periods[90], periods[100] = 1251.5e-12, 1249e-12
    periods[20] = 1300e-12
    edges = np.concatenate([[0.0], np.cumsum(periods)])
    assert modelbench.period_spread(edges) == pytest.approx(2.5e-12, abs=1e-16)


def test_period_spread_needs_edges_after_start():
    with pytest.raises(MeasurementError):
        modelbench.period_spread(np.arange(70) * 1.25e-9)


# Step response of the ring

def test_step_fit_recovers_known_response():
    print("edges of a 300 MHz/V ring behind a 3 ns delay and a 50 MHz, 0.3 bias path")
    fit = modelbench.step_fit(step_edges(), STEP_AT, 0.02)
    assert fit["kvco"] == pytest.approx(300e6, rel=0.01)
    assert fit["delay"] == pytest.approx(3e-9, abs=0.1e-9)
    assert fit["natural"] == pytest.approx(50e6, rel=0.03)
    assert fit["damping"] == pytest.approx(0.3, abs=0.03)
    assert fit["f0"] == pytest.approx(800e6, rel=1e-5)


def test_step_fit_catches_double_gain_and_sign():
    print("twice the gain reads twice; a downward step reads the same gain")
    double = modelbench.step_fit(step_edges(gain=600e6), STEP_AT, 0.02)
    assert double["kvco"] == pytest.approx(600e6, rel=0.01)
    down = modelbench.step_fit(step_edges(volts=-0.02), STEP_AT, -0.02)
    assert down["kvco"] == pytest.approx(300e6, rel=0.01)


def test_step_fit_refuses_short_or_wrong_run():
    edges = step_edges()
    with pytest.raises(MeasurementError):
        modelbench.step_fit(edges[edges < STEP_AT + 10e-9], STEP_AT, 0.02)
    jumpy = edges.copy()
    jumpy[len(jumpy) // 2:] += 0.3e-9
    with pytest.raises(MeasurementError):
        modelbench.step_fit(jumpy, STEP_AT, 0.02)


# Detector pulses

def test_pulse_widths_known_answer():
    print("pulses of 0.5 ns each 10 ns, the last one cut off")
    time = np.arange(0, 40e-9, 5e-12)
    value = np.where((time % 10e-9 > 1e-9) & (time % 10e-9 < 1.5e-9), 1.8, 0.0)
    value[time > 31.2e-9] = 1.8
    widths = modelbench.pulse_widths(time, value, 0.9, 5e-9)
    assert widths == pytest.approx([0.5e-9, 0.5e-9], abs=10e-12)


def test_pulse_widths_refuses_no_pulse():
    time = np.arange(0, 40e-9, 5e-12)
    with pytest.raises(MeasurementError):
        modelbench.pulse_widths(time, np.zeros_like(time), 0.9, 5e-9)


# Loop filter devices

def test_filter_devices_sorted_by_node():
    print("R at vctrl, C1 at c1, C2 at vctrl, from the loop_filter subcircuit alone")
    parts = modelbench.filter_devices(CASES / "model_filter.spice")
    assert [words[0] for words in parts["resistance"]] == ["XR1"]
    assert "l=82" in parts["resistance"][0]
    assert [words[0] for words in parts["c1"]] == ["XC1", "XC2", "Cw_c1"]
    assert [words[0] for words in parts["c2"]] == ["XC4", "Cw_vctrl"]
    deck, probes = modelbench.passives_deck("header.spice", "cells.spice", parts)
    assert "xresistance_0 resistance_0 resistance_0_far 0 sky130_fd_pr__res_high_po w=1 l=82" in deck
    assert "xc1_1 c1_1 0 sky130_fd_pr__cap_mim_m3_1 w=26.3 l=26.3" in deck
    assert "Cc2_1 c2_1 0 5f" in deck
    assert len(probes) == 6


@pytest.mark.parametrize("name", ["model_filter_two_resistors.spice", "header_only.txt", "model_absent.spice"])
def test_filter_devices_refuse_other_netlists(name):
    with pytest.raises((MeasurementError, OSError)):
        modelbench.filter_devices(CASES / name)


def test_filter_values_from_currents(monkeypatch, tmp_path):
    print("1 V at 1 MHz: 37 uA real into R, 26.4 uA and 1.76 uA imaginary into C1 and C2")
    parts = modelbench.filter_devices(CASES / "model_filter.spice")
    currents = [(1 / 27e3, 0.0), (0.0, 13.2e-6), (0.0, 13.2e-6), (0.0, 0.0), (0.0, 1.76e-6), (0.0, 0.0)]
    log = "\n".join(f"device {index} = {real:.6e} {imaginary:.6e}" for index, (real, imaginary) in enumerate(currents))
    monkeypatch.setattr(modelbench, "corner_inputs", lambda: ("header.spice", CASES / "model_filter.spice", 1.8))
    monkeypatch.setattr(modelbench.ngspice, "run", lambda *arguments, **keywords: log + "\n")
    values = modelbench.filter_values(tmp_path)
    assert values["resistance"] == pytest.approx(27e3, rel=1e-5)
    assert values["c1"] == pytest.approx(26.4e-6 / (2 * np.pi * 1e6), rel=1e-5)
    assert values["c2"] == pytest.approx(1.76e-6 / (2 * np.pi * 1e6), rel=1e-5)
    monkeypatch.setattr(modelbench.ngspice, "run", lambda *arguments, **keywords: log.rsplit("\n", 1)[0])
    with pytest.raises(MeasurementError):
        modelbench.filter_values(tmp_path)


# Load of pump and bias generator on vctrl

@pytest.mark.parametrize("log, expected", [
    ("load = 1.0e-07 -3.0473e-06\n", 0.097e-12),
    ("load = 1.0e-07 -6.0946e-06\n", 0.194e-12),
    ("load = 1.0e-07\n", None),
    ("load = 1.0e-07 -3.0e-01\n", None),
])
def test_vctrl_load_from_current(monkeypatch, tmp_path, log, expected):
    print(f"load run printing {log.strip()!r}")
    monkeypatch.setattr(modelbench, "corner_inputs", lambda: ("header.spice", "cells.spice", 1.8))
    monkeypatch.setattr(modelbench.ngspice, "run", lambda *arguments, **keywords: log)
    if expected is None:
        with pytest.raises(MeasurementError):
            modelbench.vctrl_load(tmp_path, 6, 0.87)
    else:
        assert modelbench.vctrl_load(tmp_path, 6, 0.87) == pytest.approx(expected, rel=1e-3)


def test_load_deck_holds_pump_and_bias_on_vctrl():
    print("load deck: pump enabled and idle, bias generator at the band, vctrl driven at the lock point")
    deck = modelbench.load_deck("header.spice", "cells.spice", 1.8, 6, 0.8739)
    assert "xcp low low high icp vctrl vdd 0 cpump" in deck
    assert "xbias vctrl b0 b1 b2 b3 high vbn vbp vmid icp vdd 0 bias_gen" in deck
    assert "vload vctrl 0 dc 0.8739 ac 1" in deck
    assert "vb1 b1 0 1.8" in deck and "vb0 b0 0 0.0" in deck


# Band search and lock voltage on a known tuning

def fake_ring(monkeypatch, at_vmid, slope=0.38):
    runs = []

    def band_point(folder, code, vctrl, guess_hz, name, mode="four"):
        runs.append((code, vctrl, mode))
        return at_vmid[code] * (1 + slope * (vctrl - modelbench.VMID))

    monkeypatch.setattr(modelbench, "band_point", band_point)
    return runs


def test_search_keeps_the_controller_code(monkeypatch):
    print("search on a known ladder of bands: the same code as the loop bench's full search")
    at_vmid = {code: 620e6 * 1.03 ** code for code in range(16)}
    runs = fake_ring(monkeypatch, at_vmid)
    code, found = modelbench.search_band("unused")
    assert code == restart.search(at_vmid)
    assert len(runs) <= 5
    assert found[code] == at_vmid[code]


def test_search_of_the_200_mhz_mode_runs_the_fourteen_stage_ring_at_its_ratio(monkeypatch):
    at_vmid = {code: 150e6 + 3.1e6 * code for code in range(16)}
    runs = fake_ring(monkeypatch, at_vmid)
    code, _ = modelbench.search_band("unused", "fourteen", 2)
    print(f"runs {runs}, code {code}")
    assert code == restart.search(at_vmid, 2) == 15
    assert {mode for _, _, mode in runs} == {"fourteen"}


@pytest.mark.parametrize("shift, expected", [(-5e6, 8), (-30e6, 9)])
def test_search_takes_the_nearer_of_c_and_c_plus_one(monkeypatch, shift, expected):
    print("code 8 counts 31 or 30 and code 9 counts 34 or 33: the nearer one is kept")
    at_vmid = {code: 800e6 + (code - 8) * 60e6 + shift for code in range(16)}
    fake_ring(monkeypatch, at_vmid)
    assert modelbench.search_band("unused")[0] == expected


@pytest.mark.parametrize("at_mid, slope", [(780e6, 0.3), (830e6, 0.3), (780e6, 0.5), (830e6, 0.5)])
def test_lock_point_on_a_straight_tuning(monkeypatch, at_mid, slope):
    print(f"band at {at_mid / 1e6:.0f} MHz at vmid and {slope} of that per volt")
    runs = fake_ring(monkeypatch, {6: at_mid}, slope=slope)
    vctrl, curve = modelbench.lock_point("unused", 6, {6: at_mid})
    assert vctrl == pytest.approx(modelbench.VMID + (800e6 / at_mid - 1) / slope, abs=1e-6)
    assert len(runs) == 2
    assert all(abs(volts - vctrl) < 0.05 for _, volts, _ in runs)
    assert min(curve.values()) < 800e6 < max(curve.values())


# Tables and the controller run

def test_fitted_tables_keep_code_law_and_lock_point():
    print("exponent 0.6 from four codes at vmid, lock band through 800 MHz")
    found = {code: 830e6 * ((8 + code) / 14) ** 0.6 for code in (8, 4, 6, 7)}
    lock = modelbench.VMID + (800e6 / 830e6 - 1) / (300e6 / 800e6) + 0.002
    grid = np.array(sorted(set(model.TYPICAL_GRID) | {lock}))
    four, fourteen, exponent = modelbench.fitted_tables(found, 6, lock, 300e6, grid)
    assert exponent == pytest.approx(0.6, abs=1e-9)
    assert np.interp(lock, grid, four[6]) == pytest.approx(800e6)
    assert np.interp(modelbench.VMID, grid, four[8]) == pytest.approx(found[8])
    assert np.all(np.diff(four, axis=0) > 0) and np.all(np.diff(four, axis=1) > 0)
    assert np.all(fourteen < four)


def test_fitted_tables_follow_the_measured_lock_band():
    print("lock band flattening below its lock voltage: the row takes the points and joins the line beyond them")
    found = {code: 830e6 * ((8 + code) / 14) ** 0.6 for code in (8, 4, 6, 7)}
    lock = 0.78
    curve = {0.48: 730e6, 0.63: 765e6, 0.77: 797e6, 0.79: 803e6, 0.93: 845e6}
    grid = np.array(sorted(set(model.TYPICAL_GRID) | {lock} | set(curve)))
    four, _, _ = modelbench.fitted_tables(found, 6, lock, 300e6, grid, 800e6, curve)
    plain, _, _ = modelbench.fitted_tables(found, 6, lock, 300e6, grid, 800e6)
    assert np.interp(lock, grid, four[6]) == pytest.approx(800e6)
    assert np.interp(0.63, grid, four[6]) == pytest.approx(765e6)
    assert np.interp(0.48, grid, four[6]) == pytest.approx(730e6)
    assert np.interp(0.48, grid, plain[6]) == pytest.approx(707.6e6, rel=1e-3)
    assert four[6][0] - plain[6][0] == pytest.approx(730e6 - np.interp(0.48, grid, plain[6]))
    assert four[6][-1] - plain[6][-1] == pytest.approx(845e6 - np.interp(0.93, grid, plain[6]))
    assert np.allclose(np.delete(four, 6, axis=0), np.delete(plain, 6, axis=0))
    doubled = modelbench.fitted_tables(found, 6, lock, 300e6, grid, 800e6, {**curve, 0.93: 2 * 845e6})[0]
    assert np.interp(0.93, grid, doubled[6]) == pytest.approx(2 * 845e6)
    with pytest.raises(MeasurementError):
        modelbench.fitted_tables(found, 6, lock, 300e6, grid, 800e6, {**curve, 0.63: 810e6})


class Done:
    def __init__(self, code, stdout, stderr=""):
        self.returncode, self.stdout, self.stderr = code, stdout, stderr


@pytest.mark.parametrize("code, stdout, good", [
    (0, "cold_lock_us = 2.41\nrelock_cycles = 12\n", True),
    (0, "cold_lock_us = 2.41\n", False),
    (0, "cold_lock_us = fast\nrelock_cycles = 12\n", False),
    (1, "cold_lock_us = 2.41\nrelock_cycles = 12\n", False),
    (modelbench.UNLOCKED, "cold_lock_us = 2.41\nrelock_cycles = 12\n", False),
])
def test_controller_run_reads_or_fails(monkeypatch, tmp_path, code, stdout, good):
    monkeypatch.setattr(subprocess, "run", lambda *arguments, **keywords: Done(code, stdout))
    path = tmp_path / "parameters.json"
    if good:
        assert modelbench.controller_run(path) == {"cold_lock_us": 2.41, "relock_cycles": 12.0}
    else:
        with pytest.raises(MeasurementError):
            modelbench.controller_run(path)


@pytest.mark.parametrize("stdout, figures", [
    ("", {}),
    ("cold_lock_us = 2.41\n", {"cold_lock_us": 2.41}),
])
def test_controller_run_without_lock_leaves_its_figures_out(monkeypatch, tmp_path, capsys, stdout, figures):
    print("a cold-lock run that finished without lock gives no figure for the rows it missed")
    from dv import run
    assert modelbench.UNLOCKED == run.UNLOCKED
    monkeypatch.setattr(subprocess, "run", lambda *arguments, **keywords: Done(run.UNLOCKED, stdout))
    assert modelbench.controller_run(tmp_path / "parameters.json") == figures
    assert "relock_cycles NOT MEASURED" in capsys.readouterr().out


def test_node_deck_drives_the_loaded_node():
    print("AC deck of the vctrl node with the filter, pump and a disabled ring at the lock point")
    text = modelbench.node_deck("h.spice", "n.spice", 1.8, 11, 0.7854, "node.txt")
    assert "xvco vctrl b0 b1 b2 b3 low sel14" in text
    assert "xcp low low high icp vctrl vdd 0 cpump" in text
    assert "xlf vctrl vmid low low vdd 0 loop_filter" in text
    assert "vnode vctrl 0 dc 0.7854 ac 1" in text
    assert f"ac dec {modelbench.NODE_POINTS} 100 3e+09" in text
    assert "vb0 b0 0 1.8" in text and "vb2 b2 0 0.0" in text and "vb3 b3 0 1.8" in text


# Pump ramp

def ramp(vdd=1.8, lag=20e-9, stop=None):
    top = modelbench.RAMP_START + vdd * modelbench.RAMP_TIME
    end = modelbench.RAMP_START + 2 * vdd * modelbench.RAMP_TIME
    time = np.arange(0.0, (end if stop is None else stop) + 1e-12, 5e-9)
    shape = lambda t: np.interp(t, [0, modelbench.RAMP_START, top, end], [0, 0, vdd, 0])
    return time, shape(time), 25e-6 + 2e-6 * shape(time - lag)


def test_ramp_average_cancels_lag():
    print("current lagging the ramp by 20 ns: the two directions average to the static curve")
    time, out, current = ramp()
    grid = np.linspace(0.0, 1.8, 91)
    average = modelbench.ramp_average(time, out, current, 1.8, grid)
    inner = (grid > 0.1) & (grid < 1.7)
    assert np.allclose(average[inner], 25e-6 + 2e-6 * grid[inner], rtol=0, atol=1e-10)
    up = time <= modelbench.RAMP_START + 1.8 * modelbench.RAMP_TIME
    rising_only = np.interp(0.9, out[up][time[up] >= modelbench.RAMP_START], current[up][time[up] >= modelbench.RAMP_START])
    assert abs(rising_only - (25e-6 + 2e-6 * 0.9)) > 30e-12


def test_ramp_average_refuses_cut_ramp():
    time, out, current = ramp(stop=modelbench.RAMP_START + 2.5e-6)
    with pytest.raises(MeasurementError):
        modelbench.ramp_average(time, out, current, 1.8, np.linspace(0.0, 1.8, 91))


# Lock cycle and reference spur

def lock_cycle_table(path, stop, leak=1e-9):
    """A lock-cycle run of REF edges at 1 ns + k 10 ns and a steady pump leak into vctrl."""
    time = np.linspace(0.0, stop, int(round(stop / 5e-12)) + 1)
    ref = np.where(((time - 1e-9) % 10e-9 < 5e-9) & (time >= 1e-9), 1.8, 0.0)
    rows = ["time v(up) v(dn) v(ref) v(fb) pump"]
    rows += [f"{t:.6e} 0 0 {r:.3f} {r:.3f} {leak:.6e}" for t, r in zip(time, ref)]
    path.write_text("\n".join(rows) + "\n")


def test_lock_cycle_deck_biases_the_pump_at_the_lock_point():
    deck = modelbench.detector_deck("header.spice", "cells.spice", 1.8, "lock_cycle.txt", 6, 0.8739)
    assert "xbias vctrl low high high low high vbn vbp vmid icp vdd 0 bias_gen" in deck
    assert "vout vctrl_out 0 0.8739" in deck and "vctrl vctrl 0 0.8739" in deck
    assert "pump" in deck.split("wrdata")[1].split("\n")[0]
    default = modelbench.detector_deck("header.spice", "cells.spice", 1.8, "detector.txt")
    assert "xbias vctrl low low low low high vbn" in default and "vout vctrl_out 0 0.8500" in default


def fake_lock_runs(monkeypatch, tmp_path, stop, leak=1e-9):
    """Both lock-cycle runs of the spur estimate answered by the same synthetic table."""
    decks = {}

    def run(text, folder, name):
        decks[name] = text
        lock_cycle_table(Path(folder) / f"{name}.txt", stop, leak)
        return ""
    monkeypatch.setattr(modelbench, "corner_inputs", lambda: ("header.spice", "cells.spice", 1.8))
    monkeypatch.setattr(modelbench.ngspice, "run", run)
    return decks


def test_spur_figures_from_a_steady_leak(monkeypatch, tmp_path):
    print("a 1 nA leak at tt typical parameters: 2 nA at 100 MHz through Z, fb 0.4 ps early to cancel it")
    decks = fake_lock_runs(monkeypatch, tmp_path, 20e-9)
    parameters = model.Parameters.typical()
    figures = modelbench.spur_figures(tmp_path, parameters)
    skew = -1e-17 / parameters.icp
    assert "vfb fb_src 0 pulse(0 1.8 1.0000e-09" in decks["lock_aligned"]
    assert f"vfb fb_src 0 pulse(0 1.8 {1e-9 + skew:.4e}" in decks["lock_cycle"]
    ripple = 2e-9 * abs(model.filter_response(parameters, 100e6))
    assert figures["ripple_mv"] == pytest.approx(ripple * 1e3, rel=1e-3)
    assert figures["spur_dbc"] == pytest.approx(20 * np.log10(parameters.kvco * ripple / 200e6), abs=0.01)
    assert figures["spur_bias_path_dbc"] < figures["spur_dbc"]
    assert figures["pump_leakage_na"] == pytest.approx(1.0, rel=1e-6)
    assert figures["lock_skew_ps"] == pytest.approx(skew * 1e12, rel=1e-3)
    assert figures["lock_residual_fc"] == pytest.approx(0.01, rel=1e-3)


@pytest.mark.parametrize("stop, leak", [(15e-9, 1e-9), (20e-9, 5e-6)])
def test_spur_figures_refuse_a_short_run_or_a_stray_charge(monkeypatch, tmp_path, stop, leak):
    print(f"a lock-cycle run cut at {stop * 1e9:.0f} ns with {leak * 1e9:.0f} nA into vctrl")
    fake_lock_runs(monkeypatch, tmp_path, stop, leak)
    with pytest.raises(MeasurementError):
        modelbench.spur_figures(tmp_path, model.Parameters.typical())


# Kick points in one run

def test_band_points_share_one_run_and_repeat_only_a_failed_point(monkeypatch, tmp_path):
    decks, again = [], []
    monkeypatch.setattr(modelbench, "corner_inputs", lambda: ("h.spice", "n.spice", 1.8))
    monkeypatch.setattr(modelbench.ngspice, "run", lambda text, folder, name: decks.append((name, text)))
    measured = {"kick_0.txt": 712.4e6, "kick_1.txt": 754.3e6, "kick_2.txt": None}

    def frequency(path):
        if measured[path.name] is None:
            raise modelbench.measure.MeasurementError("no edge")
        return measured[path.name]

    def band_point(folder, code, vctrl, guess, name):
        again.append((code, vctrl, name))
        return 846.1e6

    monkeypatch.setattr(modelbench, "point_frequency", frequency)
    monkeypatch.setattr(modelbench, "band_point", band_point)
    targets = [(0.5334, 700e6), (0.6834, 750e6), (0.9834, 840e6)]
    found = modelbench.band_points(tmp_path, 8, targets, "kick")
    print(f"runs {[name for name, _ in decks]}, repeated {again}, found {found}")
    assert [name for name, _ in decks] == ["kick"]
    assert all(f"wrdata kick_{index}.txt v(clk0) v(xvco.out1p) v(xvco.out1n)" in decks[0][1] for index in range(3))
    assert decks[0][1].count("\ntran ") == 3
    assert again == [(8, 0.9834, "kick_again_2")]
    assert found == [712.4e6, 754.3e6, 846.1e6]


def test_band_points_repeat_a_point_run_too_short(monkeypatch, tmp_path):
    again = []
    monkeypatch.setattr(modelbench, "corner_inputs", lambda: ("h.spice", "n.spice", 1.8))
    monkeypatch.setattr(modelbench.ngspice, "run", lambda text, folder, name: None)
    # twice the guess needs a step twice as fine as planned
    monkeypatch.setattr(modelbench, "point_frequency", lambda path: 1400e6)
    monkeypatch.setattr(modelbench, "band_point", lambda folder, code, vctrl, guess, name: again.append(name) or 1400e6)
    assert modelbench.band_points(tmp_path, 3, [(0.6, 700e6)], "kick") == [1400e6]
    assert again == ["kick_again_0"]
    assert modelbench.band_points(tmp_path, 3, [], "kick") == []


# Starting levels of the bias generator

def test_own_nodes_of_the_bias_generator():
    print("internal nodes of bias_gen in netlist order, ports, ground and the neighbour's nodes left out")
    nodes = modelbench.own_nodes(CASES / "model_bias_gen.spice")
    assert nodes == ("nref", "nref_deg", "amp", "rep", "deg_amp", "amp_zero", "pref")
    assert modelbench.own_nodes(CASES / "model_bias_gen.spice", "other") == ("inner",)


@pytest.mark.parametrize("name", ["model_filter.spice", "no_such_netlist.spice"])
def test_own_nodes_without_the_subcircuit(name):
    assert modelbench.own_nodes(CASES / name) == ()


def write_point(path, columns, rows):
    lines = [" ".join(columns)] + [" ".join(f"{value:.6e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def test_starts_keep_the_first_row_of_each_code(tmp_path):
    print("levels at t = 0 of a band point, by code, the later run of a code replacing the earlier")
    nodes = modelbench.own_nodes(CASES / "model_bias_gen.spice")
    columns = ["time", "v(clk0)"] + [f"v(xvco.xbias.{node})" for node in nodes]
    write_point(tmp_path / "a.txt", columns, [[0, 0] + [0.1 * (index + 1) for index in range(len(nodes))],
                                              [1e-9, 1.8] + [0.9] * len(nodes)])
    write_point(tmp_path / "b.txt", columns, [[0, 0] + [0.5] * len(nodes), [1e-9, 1.8] + [0.7] * len(nodes)])
    starts = modelbench.BiasStarts()
    starts.note(8, tmp_path / "a.txt", CASES / "model_bias_gen.spice")
    assert starts[8]["nref"] == pytest.approx(0.1) and starts[8]["pref"] == pytest.approx(0.7)
    starts.note(8, tmp_path / "b.txt", CASES / "model_bias_gen.spice")
    starts.note(12, tmp_path / "a.txt", CASES / "model_bias_gen.spice")
    assert starts[8]["amp"] == pytest.approx(0.5) and starts[12]["amp"] == pytest.approx(0.3)


def test_starts_refuse_a_table_without_every_node(tmp_path):
    write_point(tmp_path / "a.txt", ["time", "v(xvco.xbias.nref)"], [[0, 0.1], [1e-9, 0.2]])
    with pytest.raises(MeasurementError, match="amp"):
        modelbench.BiasStarts().note(8, tmp_path / "a.txt", CASES / "model_bias_gen.spice")
    (tmp_path / "b.txt").write_text("time v(xvco.xbias.nref)\n0 0.1\n1e-9 0.")
    with pytest.raises(modelbench.ngspice.SimulationError):
        modelbench.BiasStarts().note(8, tmp_path / "b.txt", CASES / "model_bias_gen.spice")


def test_starts_without_a_bias_generator_read_nothing(tmp_path):
    starts = modelbench.BiasStarts()
    starts.note(8, tmp_path / "missing.txt", CASES / "model_filter.spice")
    assert starts == {}


def test_point_deck_writes_the_bias_levels():
    print("every point of a band deck also writes the bias generator's nodes")
    deck = modelbench.point_deck("h.spice", CASES / "model_bias_gen.spice", 1.8, 8,
                                 [(0.82, 2e-11, 3e-8), (0.84, 2e-11, 3e-8)], "near")
    written = [line for line in deck.split("\n") if line.startswith("wrdata")]
    assert len(written) == 2
    assert all(line.endswith("v(xvco.xbias.amp_zero) v(xvco.xbias.pref)") and "v(xvco.out1p)" in line for line in written)
    assert ".nodeset" not in deck


def test_instance_nodesets():
    assert modelbench.ngspice.instance_nodesets(None, "xbias") == []
    assert modelbench.ngspice.instance_nodesets({}, "xbias") == []
    line, = modelbench.ngspice.instance_nodesets({"rep": 1.2521437, "amp": 0.9}, "xvco.xbias")
    assert line == ".nodeset v(xvco.xbias.amp)=0.900000 v(xvco.xbias.rep)=1.252144"


def test_noise_and_pump_decks_take_the_starts():
    levels = {"amp": 0.9, "pref": 0.5}
    pump = modelbench.pump_deck("h.spice", "n.spice", 1.8, 8, 0.83, "pump.txt")
    assert ".nodeset" not in pump
    modelbench.STARTS[8] = levels
    try:
        pump = modelbench.pump_deck("h.spice", "n.spice", 1.8, 8, 0.83, "pump.txt")
        oscillator = modelbench.oscillator_deck("h.spice", "n.spice", 1.8, 8, 0.83, "oscillator.txt")
        lock = modelbench.detector_deck("h.spice", "n.spice", 1.8, "lock.txt", 8, 0.83)
    finally:
        del modelbench.STARTS[8]
    assert "v(xbias_up.amp)=0.900000" in pump and "v(xbias_dn.pref)=0.500000" in pump
    assert ".nodeset" not in oscillator and ".nodeset" not in lock
    assert ".options method=trap klu" in oscillator and ".options method=trap klu" in lock


# Detector reset from the aligned lock cycle

def aligned_table(up_widths, down_widths, period=10e-9, step=5e-12):
    """UP and DN pulses 1 ns after each REF edge, of the given widths in turn, one pair a cycle."""
    time = np.arange(0, len(up_widths) * period, step)
    up, down = np.zeros_like(time), np.zeros_like(time)
    for cycle, (high, low) in enumerate(zip(up_widths, down_widths)):
        start = cycle * period + 1e-9
        up[(time > start) & (time < start + high)] = 1.8
        down[(time > start) & (time < start + low)] = 1.8
    return {"time": time, "v(up)": up, "v(dn)": down}


def test_reset_delay_takes_the_last_pair():
    print("widths settling after the first cycle: the second pair gives delay and UP less DN")
    table = aligned_table([520e-12, 514e-12], [560e-12, 557e-12])
    delay, difference = modelbench.reset_delay(table, 1.8)
    assert delay == pytest.approx((514e-12 + 557e-12) / 2, abs=6e-12)
    assert difference == pytest.approx(-43e-12, abs=6e-12)
    swapped = {**table, "v(up)": table["v(dn)"], "v(dn)": table["v(up)"]}
    assert modelbench.reset_delay(swapped, 1.8)[1] == pytest.approx(43e-12, abs=6e-12)


def test_reset_delay_refuses_a_missing_pulse():
    table = aligned_table([520e-12, 514e-12], [560e-12, 557e-12])
    table["v(dn)"][table["time"] > 10e-9] = 0.0
    with pytest.raises(MeasurementError, match="no whole pulse"):
        modelbench.reset_delay(table, 1.8)


def test_lock_cycles_run_two_periods(monkeypatch, tmp_path):
    decks = []
    monkeypatch.setattr(modelbench, "corner_inputs", lambda: ("h.spice", "n.spice", 1.8))
    monkeypatch.setattr(modelbench.ngspice, "run", lambda text, folder, name: decks.append(text))
    table = aligned_table([520e-12] * 2, [560e-12] * 2)
    table["v(ref)"] = np.where((table["time"] > 1e-9) & ((table["time"] - 1e-9) % 10e-9 < 5e-9), 1.8, 0.0)
    monkeypatch.setattr(modelbench.ngspice, "read_table", lambda path: table)
    _, edge = modelbench.lock_cycle(tmp_path, 8, 0.83, 0.0, "lock_aligned")
    assert ".tran 5p 2.0000e-08" in decks[0] and "pulse(0 1.8 1.0000e-09" in decks[0]
    assert edge == pytest.approx(11e-9, abs=10e-12)
    modelbench.lock_cycle(tmp_path, 8, 0.83, 40e-12, "lock_cycle")
    assert ".tran 5p 2.0000e-08" in decks[1] and "pulse(0 1.8 1.0400e-09" in decks[1]


def test_spur_takes_the_aligned_run_it_is_given(monkeypatch, tmp_path):
    print("the spur runs only the skewed lock cycle when block_work's aligned run is handed over")
    runs = []
    time = np.linspace(0, 20e-9, 4001)
    current = np.where((time > 10e-9) & (time < 10.5e-9), 2e-6, 0.0)
    table = {"time": time, "pump": current}
    monkeypatch.setattr(modelbench, "lock_cycle",
                        lambda folder, code, vctrl, skew, name: runs.append(name) or (table, 10e-9))
    parameters = model.Parameters.typical()
    modelbench.spur_figures(tmp_path, parameters, (table, 10e-9))
    assert runs == ["lock_cycle"]
    modelbench.spur_figures(tmp_path, parameters)
    assert runs == ["lock_cycle", "lock_aligned", "lock_cycle"]


# Runs side by side

def test_side_by_side_keeps_order_and_errors():
    for workers in (1, 2):
        assert modelbench.side_by_side(workers, lambda: 1, lambda: "two") == [1, "two"]

        def broken():
            raise MeasurementError("no edge")

        with pytest.raises(MeasurementError, match="no edge"):
            modelbench.side_by_side(workers, lambda: 1, broken)


def test_noise_runs_start_from_the_reference_alone(monkeypatch, tmp_path):
    print("the held-ring noise runs get the lock band's pref level and nothing else")
    handed = []
    monkeypatch.setattr(modelbench.jitter, "estimate", lambda folder, parameters, starts: handed.append(starts) or {})
    parameters = model.Parameters.typical()
    monkeypatch.setitem(modelbench.STARTS, parameters.lock_code, {"amp": 0.9, "pref": 0.5})
    monkeypatch.setitem(modelbench.STARTS, parameters.lock_code + 1, {"pref": 0.7})
    assert modelbench.estimated_noise(tmp_path, parameters) == ({}, None)
    monkeypatch.delitem(modelbench.STARTS, parameters.lock_code)
    modelbench.estimated_noise(tmp_path, parameters)
    assert handed == [{"pref": 0.5}, {}]
