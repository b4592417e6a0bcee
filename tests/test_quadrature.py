"""Quadrature bench"""

from pathlib import Path

import numpy as np
import pytest

from pigram import ngspice, quadrature
from pigram.measure import MeasurementError

CASES = Path(__file__).resolve().parent / "cases"
PERIOD = 1.25e-9
VDD = 1.8
PERIODS = 7
STEPS = 200


def clock(time, phase, duty=0.5, vdd=VDD, rise=40e-12):
    """Trapezoid clock whose rising edge crosses vdd/2 at phase degrees into each period."""
    shifted = (time / PERIOD - phase / 360.0) % 1.0 * PERIOD
    high = duty * PERIOD
    ramp = rise / 2
    level = np.where(shifted < ramp, 0.5 + shifted / rise,
                     np.where(shifted < high - ramp, 1.0,
                              np.where(shifted < high + ramp, 0.5 - (shifted - high) / rise,
                                       np.where(shifted > PERIOD - ramp, 0.5 - (PERIOD - shifted) / rise, 0.0))))
    return vdd * np.clip(level, 0.0, 1.0)


def table(phases=(0, 90, 180, 270), ring=(0, 90), tap=None, duty=0.5, periods=10, current=-2e-3):
    """A run as the bench writes it: four clocks, the divider tap, two ring stages and the supply current."""
    time = np.arange(periods * STEPS + 1) * PERIOD / STEPS
    found = {"time": time, "i(vdd)": np.full_like(time, current)}
    for name, phase in zip(quadrature.CLOCKS, phases):
        found[f"v({name})"] = clock(time, phase, duty)
    found["v(clkdiv)"] = clock(time, 45) if tap is None else tap(time)
    for stage, phase in zip(quadrature.RING_STAGES, ring):
        swing = 0.11 * np.sin(2 * np.pi * (time / PERIOD - phase / 360.0))
        found[f"v(xvco.{stage}p)"] = 1.68 + swing
        found[f"v(xvco.{stage}n)"] = 1.68 - swing
    return found


# Band and vctrl

def test_next_code_from_a_fast_band():
    # 900 MHz at code 7: 15 * (8 / 9) ** (1 / 0.7) - 8 = 4.68
    print("code for 900 MHz at code 7")
    assert quadrature.next_code(900e6, 7) == 5
    assert quadrature.next_code(800e6, 7) == 7
    assert quadrature.next_code(450e6, 7) == 15
    assert quadrature.next_code(1800e6, 7) == 0


def test_next_code_moves_up_for_a_slow_band():
    # 700 MHz at code 7: 15 * (8 / 7) ** (1 / 0.7) - 8 = 10.2
    assert quadrature.next_code(700e6, 7) == 10
    assert quadrature.next_code(700e6, 7) > quadrature.next_code(900e6, 7)


def test_next_vctrl_sign_and_size():
    print("vctrl for 780 and 820 MHz at 0.85 V")
    assert quadrature.next_vctrl(780e6, 0.85) == pytest.approx(0.85 + (800 / 780 - 1) / 0.38, abs=1e-9)
    assert quadrature.next_vctrl(820e6, 0.85) < 0.85 < quadrature.next_vctrl(780e6, 0.85)
    assert quadrature.next_vctrl(800e6, 0.7) == pytest.approx(0.7, abs=1e-12)


def test_next_vctrl_stays_in_the_window():
    assert quadrature.next_vctrl(400e6, 0.85) == quadrature.VCTRL_HIGH
    assert quadrature.next_vctrl(1600e6, 0.85) == quadrature.VCTRL_LOW


def test_scaled_follows_the_band_law():
    assert quadrature.scaled(800e6, 7, 7) == pytest.approx(800e6)
    assert quadrature.scaled(800e6, 0, 8) == pytest.approx(800e6 * 2 ** 0.7)


@pytest.mark.parametrize("bad", [0.0, -1e6, float("nan"), float("inf"), "fast"])
def test_band_estimates_refuse_a_bad_frequency(bad):
    with pytest.raises((MeasurementError, ValueError)):
        quadrature.next_code(bad, 7)
    with pytest.raises((MeasurementError, ValueError)):
        quadrature.next_vctrl(bad, 0.85)


# Spacings

def test_spacings_of_exact_quadrature():
    print("spacings of four clocks in quadrature")
    run = table()
    found = quadrature.spacings(run, VDD, PERIOD, PERIODS)
    assert list(found) == ["spacing_0_90_deg", "spacing_90_180_deg", "spacing_180_270_deg", "spacing_270_0_deg"]
    assert np.allclose(list(found.values()), 90.0, atol=1e-6)
    assert quadrature.spacing_error(found.values()) == pytest.approx(0.0, abs=1e-6)


def test_spacings_of_shifted_clocks():
    # CLK90 late by 3 degrees, CLK270 early by 1
    found = quadrature.spacings(table(phases=(0, 93, 180, 269)), VDD, PERIOD, PERIODS)
    assert list(found.values()) == pytest.approx([93.0, 87.0, 89.0, 91.0], abs=1e-6)
    assert quadrature.spacing_error(found.values()) == pytest.approx(3.0, abs=1e-6)


def test_spacings_use_rising_edges_only():
    # A duty cycle of 60% moves every falling edge but no rising edge
    found = quadrature.spacings(table(phases=(0, 92, 180, 270), duty=0.6), VDD, PERIOD, PERIODS)
    assert list(found.values()) == pytest.approx([92.0, 88.0, 90.0, 90.0], abs=1e-6)


def test_swapped_phases_read_far_from_quadrature():
    found = quadrature.spacings(table(phases=(0, 270, 180, 90)), VDD, PERIOD, PERIODS)
    assert found["spacing_0_90_deg"] == pytest.approx(270.0, abs=1e-6)
    assert quadrature.spacing_error(found.values()) == pytest.approx(180.0, abs=1e-6)


@pytest.mark.parametrize("values, worst", [([92.0, 89.0, 88.5, 90.5], 2.0), ([90.5, 88.5, 89.0, 92.0], 2.0),
                                           ([91.0, 86.0, 93.0, 90.0], 4.0), ([90.0, 93.0, 86.0, 91.0], 4.0)])
def test_spacing_error_takes_the_worst_in_either_order(values, worst):
    assert quadrature.spacing_error(values) == pytest.approx(worst)


def test_a_stuck_clock_fails():
    print("a clock buffer that never switches")
    run = table()
    run["v(clk180)"] = np.full_like(run["time"], VDD)
    with pytest.raises(MeasurementError, match="clk180"):
        quadrature.spacings(run, VDD, PERIOD, PERIODS)


def test_a_clock_at_half_rate_fails():
    run = table()
    run["v(clk90)"] = clock(run["time"] / 2, 90)
    with pytest.raises(MeasurementError):
        quadrature.spacings(run, VDD, PERIOD, PERIODS)


# Ring and divider tap

def test_ring_period_and_spacings():
    run = table(ring=(0, 94))
    assert quadrature.ring_period(run, PERIODS) == pytest.approx(PERIOD, rel=1e-6)
    ring = quadrature.ring_spacings(run, PERIOD, PERIODS)
    assert ring == pytest.approx([94.0, 86.0, 94.0, 86.0], abs=1e-3)
    assert quadrature.spacing_error(ring) == pytest.approx(4.0, abs=1e-3)


def test_ring_period_refuses_a_short_run():
    with pytest.raises(MeasurementError, match="rising crossings"):
        quadrature.ring_period(table(periods=5), PERIODS)


def test_tap_that_switches_every_period():
    print("divider tap cases")
    assert quadrature.tap_switches(table(), VDD, PERIOD, PERIODS) == 1


@pytest.mark.parametrize("tap", [lambda time: np.full_like(time, 0.0),
                                 lambda time: np.full_like(time, VDD),
                                 lambda time: 0.5 * clock(time, 45) + 0.45,
                                 lambda time: clock(time / 2, 45)])
def test_tap_that_is_stuck_short_or_slow_does_not_count(tap):
    assert quadrature.tap_switches(table(tap=tap), VDD, PERIOD, PERIODS) == 0


def test_run_figures_with_a_known_supply():
    figures, period = quadrature.run_figures(table(ring=(0, 91), current=-2e-3), VDD, PERIODS)
    assert period == pytest.approx(PERIOD, rel=1e-6)
    assert figures["frequency_mhz"] == pytest.approx(800.0, rel=1e-6)
    assert figures["divider_tap_switches"] == 1
    assert figures["vco_power_mw"] == pytest.approx(3.6, rel=1e-6)
    assert figures["ring_spacing_error_deg"] == pytest.approx(1.0, abs=1e-3)


def test_a_missing_column_fails():
    run = table()
    del run["v(clkdiv)"]
    with pytest.raises(MeasurementError, match="clkdiv"):
        quadrature.run_figures(run, VDD, PERIODS)


# Files as ngspice writes them

def test_case_file_gives_the_known_spacings():
    print("reading tests/cases/quadrature_run.txt")
    run = quadrature.require(ngspice.read_table(CASES / "quadrature_run.txt"))
    figures, period = quadrature.run_figures(run, VDD, PERIODS)
    found = quadrature.spacings(run, VDD, period, PERIODS)
    assert list(found.values()) == pytest.approx([92.0, 88.0, 89.0, 91.0], abs=0.05)
    assert quadrature.spacing_error(found.values()) == pytest.approx(2.0, abs=0.05)
    assert figures["divider_tap_switches"] == 1


@pytest.mark.parametrize("name", ["quadrature_truncated.txt", "quadrature_garbled.txt", "quadrature_missing.txt"])
def test_bad_case_files_fail(name):
    with pytest.raises(ngspice.SimulationError):
        ngspice.read_table(CASES / name)


# Duty cycles

def test_duties_of_clocks_with_known_duty():
    print("duty cycles of four clocks at 50 and 47%")
    found = quadrature.duties(table(), VDD, PERIOD, PERIODS)
    assert list(found) == ["duty_0_pct", "duty_90_pct", "duty_180_pct", "duty_270_pct"]
    assert list(found.values()) == pytest.approx([50.0] * 4, abs=1e-3)
    assert quadrature.duties(table(duty=0.47), VDD, PERIOD, PERIODS)["duty_90_pct"] == pytest.approx(47.0, abs=1e-3)


def test_duty_of_one_clock_apart():
    run = table()
    run["v(clk180)"] = clock(run["time"], 180, duty=0.535)
    found = quadrature.duties(run, VDD, PERIOD, PERIODS)
    assert found["duty_180_pct"] == pytest.approx(53.5, abs=1e-3)
    assert found["duty_0_pct"] == pytest.approx(50.0, abs=1e-3)
    assert quadrature.duty_error(found.values()) == pytest.approx(3.5, abs=1e-3)


def test_an_inverted_clock_reads_the_other_duty():
    # A swapped edge pair turns 40% high into 60% high
    run = table()
    run["v(clk90)"] = VDD - clock(run["time"], 90, duty=0.4)
    assert quadrature.duties(run, VDD, PERIOD, PERIODS)["duty_90_pct"] == pytest.approx(60.0, abs=1e-3)


@pytest.mark.parametrize("values, worst", [([50.5, 48.0, 51.0, 50.0], 2.0), ([50.0, 51.0, 48.0, 50.5], 2.0),
                                           ([47.5, 52.0, 50.0, 50.0], 2.5), ([50.0, 50.0, 52.0, 47.5], 2.5)])
def test_duty_error_takes_the_worst_in_either_order(values, worst):
    assert quadrature.duty_error(values) == pytest.approx(worst)


def test_a_stuck_clock_has_no_duty():
    run = table()
    run["v(clk270)"] = np.full_like(run["time"], 0.0)
    with pytest.raises(MeasurementError, match="clk270"):
        quadrature.duties(run, VDD, PERIOD, PERIODS)


def test_a_run_cut_short_has_no_duty():
    run = table(periods=10)
    inside = run["time"] < 3.5 * PERIOD
    with pytest.raises(MeasurementError):
        quadrature.duties({name: values[inside] for name, values in run.items()}, VDD, PERIOD, PERIODS)


def test_case_file_gives_the_known_duty():
    run = quadrature.require(ngspice.read_table(CASES / "quadrature_run.txt"))
    figures, period = quadrature.run_figures(run, VDD, PERIODS)
    found = quadrature.duties(run, VDD, period, PERIODS)
    assert list(found.values()) == pytest.approx([50.0] * 4, abs=0.05)


# Decks and session commands

def test_session_commands_set_the_point_and_write_every_probe():
    commands = quadrature.point_commands(1.8, 8, 0.87694, 1.25e-11, 1.9375e-8, "quadrature")
    print("\n".join(commands))
    assert commands[:5] == ["alter vctrl dc = 0.8769", "alter vb0 dc = 0.0", "alter vb1 dc = 0.0",
                            "alter vb2 dc = 0.0", "alter vb3 dc = 1.8"]
    assert commands[5] == "tran 1.2500e-11 1.9375e-08"
    assert commands[6] == "wrdata quadrature.txt " + " ".join(quadrature.PROBES)
    assert commands[-1] == "destroy all"
    assert quadrature.point_commands(1.71, 7, 0.85, 1e-11, 1e-8, "probe")[1:5] == [
        "alter vb0 dc = 1.71", "alter vb1 dc = 1.71", "alter vb2 dc = 1.71", "alter vb3 dc = 0.0"]


def test_session_deck_holds_the_circuit_and_runs_nothing():
    session = quadrature.session_deck("header.spice", "cells.spice", 1.71)
    print(session[-600:])
    assert "vctrl vctrl 0 0.8500" in session and "vsel sel14 0 0" in session
    assert session.count(".ic ") == 1 and ".options method=trap klu" in session
    assert ".save " + " ".join(quadrature.PROBES) + "\n.control" in session
    assert "tran" not in session and "set num_threads=1" in session
    assert {"v(clkdiv)", "i(vdd)", "v(xvco.out3n)"} <= set(quadrature.PROBES)
