"""Band bench planning and judging"""

import re
from pathlib import Path

import numpy as np
import pytest

from pigram import bands
from pigram.measure import MeasurementError
from pigram.ngspice import SimulationError

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.8


def clock(time, phase):
    """Clock from 0 to VDD that rises through VDD / 2 each time phase passes a whole turn."""
    return VDD / 2 * (1 + np.tanh(6 * np.sin(2 * np.pi * phase)))


def ring(time, hertz, swing=0.3):
    return swing / 2 * np.sin(2 * np.pi * hertz * time)


# Judge a run

def test_judge_takes_the_first_four_periods():
    # 1 GHz for the first 4.3 ns, then 1.25 GHz; the first four whole periods all lie in the slow part
    time = np.arange(0, 8e-9, 2e-12)
    switch = 4.3e-9
    phase = np.where(time < switch, 1e9 * time, 1e9 * switch + 1.25e9 * (time - switch)) - 0.25
    hertz, estimate, margin = bands.judge(time, clock(time, phase), ring(time, 1e9), VDD, 2e-12)
    assert hertz == pytest.approx(1e9, rel=1e-3)
    assert estimate is None and margin is None


def test_judge_asks_again_for_a_step_coarser_than_50_a_cycle():
    time = np.arange(0, 8e-9, 2e-12)
    wave = clock(time, 1e9 * time - 0.25)
    # 20 ps at 1 GHz is exactly 50 a cycle, and 21 ps is too coarse
    assert bands.judge(time, wave, ring(time, 1e9), VDD, 20e-12)[0] == pytest.approx(1e9, rel=1e-3)
    hertz, estimate, margin = bands.judge(time, wave, ring(time, 1e9), VDD, 21e-12)
    assert hertz is None
    assert estimate == pytest.approx(1e9, rel=1e-3)
    assert margin == bands.MEASURED_MARGIN


def test_judge_estimates_from_a_run_too_short_for_four_periods():
    time = np.arange(0, 3.2e-9, 2e-12)
    hertz, estimate, margin = bands.judge(time, clock(time, 1e9 * time - 0.25), ring(time, 1e9), VDD, 2e-12)
    assert hertz is None
    assert estimate == pytest.approx(1e9, rel=1e-3)
    assert margin == bands.RERUN_MARGIN


def test_judge_gives_zero_for_a_ring_that_stands_still():
    time = np.arange(0, 6e-9, 2e-12)
    # The kick decays within the first half, then the outputs stay balanced
    still = 0.6 * np.exp(-time / 0.3e-9)
    hertz, estimate, margin = bands.judge(time, np.full_like(time, VDD), still, VDD, 2e-12)
    assert hertz == 0.0
    assert estimate is None


def test_judge_runs_a_slow_ring_again_for_longer():
    time = np.arange(0, 6e-9, 2e-12)
    # The ring swings, but the clock has not risen twice: a ring far slower than planned
    hertz, estimate, margin = bands.judge(time, np.full_like(time, VDD), ring(time, 0.1e9), VDD, 2e-12)
    assert hertz is None
    assert estimate == pytest.approx(1 / 6e-9, rel=1e-3)
    assert margin == bands.SLOW_MARGIN


def test_lead_counts_periods_to_the_first_rising_edge():
    time = np.arange(0, 8e-9, 2e-12)
    def shifted(delay):
        return 0.15 * np.sin(2 * np.pi * (1e9 * time - delay))

    assert bands.lead_periods(time, shifted(0.25), 1e9) == pytest.approx(0.25, abs=0.01)
    assert bands.lead_periods(time, shifted(0.75), 1e9) == pytest.approx(0.75, abs=0.01)
    assert bands.lead_periods(time, shifted(0.75), 0.5e9) == pytest.approx(0.375, abs=0.01)
    with pytest.raises(MeasurementError):
        bands.lead_periods(time, np.zeros_like(time), 1e9)


# Read a waveform file

def test_judge_file_reads_a_good_run():
    _, (hertz, _, _) = bands.judge_file(CASES / "bands_point.txt", VDD, 20e-12)
    assert hertz == pytest.approx(1e9, rel=1e-3)


@pytest.mark.parametrize("name", ["bands_truncated.txt", "bands_garbled.txt", "bands_no_ring.txt", "bands_missing.txt"])
def test_judge_file_refuses_a_bad_file(name):
    with pytest.raises(SimulationError):
        bands.judge_file(CASES / name, VDD, 20e-12)


# Plan the points

def test_plan_point_sizes_step_and_stop_from_the_margin():
    code, vctrl, step, stop = bands.plan_point(3, 0.5, 1e9, (0.8, 0.9), 1.5)
    assert (code, vctrl) == (3, 0.5)
    assert step == pytest.approx(0.8 / 50e9)
    assert stop == pytest.approx((1.5 + bands.MEASURE_PERIODS + bands.END_PERIODS) / 0.9e9)


def test_spread_keeps_the_ends_and_the_middle():
    assert bands.spread(range(16)) == [0, 8, 15]
    assert bands.spread([1.2, 0.5]) == [0.5, 1.2]
    assert bands.spread([0.85]) == [0.85]


def test_estimate_is_exact_for_a_correction_quadratic_in_log_code_and_linear_in_vctrl():
    def true_hz(code, vctrl):
        x = np.log(8 + code)
        return bands.guess_hz("four", code, vctrl) * np.exp(0.3 - 0.2 * x + 0.05 * x ** 2 + 0.4 * vctrl)

    anchors = {(code, vctrl): true_hz(code, vctrl) for code in (0, 8, 15) for vctrl in (0.5, 1.2)}
    for code, vctrl in ((3, 0.5), (11, 1.2), (5, 0.85)):
        assert bands.estimate_hz(anchors, "four", code, vctrl) == pytest.approx(true_hz(code, vctrl), rel=1e-9)


def test_estimate_falls_back_when_an_anchor_stands_still():
    anchors = {(code, vctrl): 1.1 * bands.guess_hz("fourteen", code, vctrl) for code in (0, 8, 15) for vctrl in (0.5, 1.2)}
    anchors[(8, 0.5)] = 0.0
    assert bands.estimate_hz(anchors, "fourteen", 4, 0.5) == pytest.approx(1.1 * bands.guess_hz("fourteen", 4, 0.5))
    still = {point: 0.0 for point in anchors}
    assert bands.estimate_hz(still, "fourteen", 4, 0.5) == pytest.approx(bands.guess_hz("fourteen", 4, 0.5))


# Pick and summarize

def test_worst_mismatch_in_either_order_and_sign():
    delays = {(1, 0.5): (200e-12, 204e-12), (2, 0.5): (200e-12, 190e-12), (3, 0.5): (200e-12, 206e-12)}
    assert bands.worst_mismatch(delays)[0] == (2, 0.5)
    assert bands.worst_mismatch(dict(reversed(list(delays.items()))))[0] == (2, 0.5)
    delays[(2, 0.5)] = (200e-12, 198e-12)
    assert bands.worst_mismatch(delays) == ((3, 0.5), 200e-12, 206e-12)
    with pytest.raises(MeasurementError):
        bands.worst_mismatch({})


def test_overlap_counts_a_still_band_as_no_overlap():
    low, high = min(bands.VCTRLS), max(bands.VCTRLS)
    found = {(0, low): 100.0, (0, high): 130.0, (1, low): 0.0, (1, high): 0.0, (2, low): 140.0, (2, high): 160.0}
    assert bands.overlap_pct(found, [0, 1, 2]) == -100.0


def sweep(bottom, top):
    low, high = min(bands.VCTRLS), max(bands.VCTRLS)
    return {point: hertz for code in bands.CODES
            for point, hertz in (((code, low), bottom(code)), ((code, high), top(code)))}


def test_quadrature_point_picks_the_band_nearest_800_mhz():
    four = sweep(lambda code: 500e6 + 40e6 * code, lambda code: 650e6 + 40e6 * code)
    # Code 4 spans 660 to 810 MHz with its middle at 735, code 5 700 to 850 with 775, code 6 740 to 890 with 815
    code, vctrl, hertz = bands.quadrature_point(four)
    assert code == 6
    assert vctrl == pytest.approx(0.5 + 0.7 * 60 / 150)
    assert hertz == pytest.approx(800e6)
    four[(6, 0.5)] = 0.0
    assert bands.quadrature_point(four)[0] == 5
    assert bands.quadrature_point(sweep(lambda code: 0.0, lambda code: 0.0)) is None


def test_summary_leaves_still_bands_out_of_the_lowest():
    four = sweep(lambda code: 500e6 + 40e6 * code, lambda code: 650e6 + 40e6 * code)
    fourteen = sweep(lambda code: 0.0, lambda code: 0.0)
    four[(0, 0.5)] = 0.0
    figures = bands.summary(four, fourteen, {}, None)
    assert figures["f4_lowest_mhz"] == pytest.approx(540)
    assert figures["f4_highest_mhz"] == pytest.approx(1250)
    assert "f14_lowest_mhz" not in figures
    assert figures["f14_highest_mhz"] == 0.0
    assert figures["overlap_min_pct"] == -100.0
    assert "quad_error_deg" not in figures


def test_summary_reports_the_mismatch_with_its_sign():
    four = sweep(lambda code: 500e6 + 40e6 * code, lambda code: 650e6 + 40e6 * code)
    fourteen = sweep(lambda code: 80e6 + 8e6 * code, lambda code: 120e6 + 8e6 * code)
    spacings = {"spacing_0_90_deg": 90.5, "spacing_90_180_deg": 89.0, "spacing_180_270_deg": 90.2,
                "spacing_270_0_deg": 90.3}
    figures = bands.summary(four, fourteen, spacings, ((3, 0.5), 200e-12, 190e-12))
    assert figures["subring_mismatch_pct"] == pytest.approx(-5.0)
    assert figures["quad_error_deg"] == pytest.approx(1.0)
    assert figures["f14_lowest_mhz"] == pytest.approx(80)
    # Codes 14 and 15 overlap least, 232 against 200 MHz
    assert figures["overlap_fourteen_pct"] == pytest.approx((232 - 200) / 200 * 100)


# Count the simulator's work

def rusage_log(pairs):
    lines = []
    for iterations, points in pairs:
        lines += ["No. of Data Rows : 12", f"Transient iterations = {iterations}", f"Transient timepoints = {points}"]
    return "\n".join(lines) + "\n"


def test_newton_work_takes_differences_of_the_running_totals():
    log = rusage_log([(1200, 300), (2000, 500), (5400, 900)])
    assert bands.newton_work(log, 3) == [(1200, 300), (800, 200), (3400, 400)]


def test_newton_work_of_a_later_batch_starts_from_the_totals_before_it():
    log = rusage_log([(6400, 1300), (9000, 1800)])
    assert bands.newton_work(log, 2, before=(5400, 900)) == [(1000, 400), (2600, 500)]
    assert bands.newton_work(log, 2) == [(6400, 1300), (2600, 500)]
    with pytest.raises(SimulationError):
        bands.newton_work(log, 2, before=(7000, 1500))


def test_newton_work_refuses_a_missing_or_garbled_count():
    log = rusage_log([(1200, 300), (2000, 500)])
    with pytest.raises(SimulationError):
        bands.newton_work(log, 3)
    with pytest.raises(SimulationError):
        bands.newton_work(log.replace("= 2000", "= 2O00"), 2)
    with pytest.raises(SimulationError):
        bands.newton_work(rusage_log([(1200, 300), (1250, 500)]), 2)


def test_step_cap_is_the_largest_easy_step_once_a_run_is_hard():
    steps = [30e-12, 20e-12, 15e-12]
    assert bands.step_cap(steps, [(4000, 1000), (4500, 1000), (5000, 1000)]) is None
    assert bands.step_cap(steps, [(14000, 1000), (5000, 1000), (4000, 1000)]) == 20e-12
    assert bands.step_cap(steps[::-1], [(4000, 1000), (5000, 1000), (14000, 1000)]) == 20e-12
    assert bands.step_cap(steps, [(9000, 1000), (9500, 1000), (10000, 1000)]) is None
    assert bands.step_cap(steps, [(14000, 1000), (9000, 1000), (12000, 1000)]) == 15e-12
    assert bands.step_cap(steps[::-1], [(12000, 1000), (9000, 1000), (14000, 1000)]) == 15e-12


def test_clock_ratio_is_one_for_a_buffer_that_follows_the_ring():
    time = np.linspace(0, 10e-9, 20001)
    ratio = bands.clock_ratio(time, clock(time, 1e9 * time), ring(time, 1e9), VDD)
    assert ratio == pytest.approx(1.0, abs=1e-3)


def test_clock_ratio_catches_a_buffer_with_two_edges_a_period():
    time = np.linspace(0, 10e-9, 20001)
    assert bands.clock_ratio(time, clock(time, 2e9 * time), ring(time, 1e9), VDD) == pytest.approx(2.0, rel=1e-2)


def test_clock_ratio_reads_zero_for_a_buffer_that_never_switches():
    time = np.linspace(0, 10e-9, 20001)
    assert bands.clock_ratio(time, np.full_like(time, VDD), ring(time, 1e9), VDD) == 0.0


def test_clock_ratio_fails_on_a_ring_that_stands_still():
    time = np.linspace(0, 10e-9, 20001)
    with pytest.raises(MeasurementError):
        bands.clock_ratio(time, clock(time, 1e9 * time), np.zeros_like(time), VDD)


def test_clock_error_picks_the_worst_point_in_either_order():
    first = {(0, 0.5): 1.01, (15, 1.2): 0.5}
    second = {(15, 1.2): 0.5, (0, 0.5): 1.01}
    for ratios in (first, second):
        point, error = bands.clock_error(ratios)
        assert point == (15, 1.2)
        assert error == pytest.approx(50.0)
    assert bands.clock_error({(0, 0.5): 2.0, (1, 0.5): 0.99})[1] == pytest.approx(100.0)


def test_clock_error_fails_without_ratios():
    with pytest.raises(MeasurementError):
        bands.clock_error({})


def test_judge_gives_zero_for_a_still_ring_that_wanders_about_zero():
    time = np.arange(0, 8e-9, 2e-12)
    wander = 1e-4 * np.sin(2 * np.pi * 3e9 * time)
    hertz, estimate, margin = bands.judge(time, np.full_like(time, VDD), wander, VDD, 2e-12)
    assert (hertz, estimate, margin) == (0.0, None, None)


# Reach of the end codes

def with_vmid(found, bottom, top):
    found = dict(found)
    found[(0, bands.VMID)] = bottom
    found[(15, bands.VMID)] = top
    return found


def test_end_code_limits_match_the_band_search():
    source = (Path(__file__).resolve().parent.parent / "rtl" / "band_search.sv").read_text()
    limits = {name: int(value) for name, value in re.findall(r"localparam logic \[7:0\] (\w+) = 8'd(\d+);", source)}
    assert limits["TARGET"] == bands.COUNT_TARGET
    assert limits["FAST_LIMIT"] == bands.COUNT_TARGET + bands.FAST_COUNT_MARGIN
    assert limits["SLOW_LIMIT"] == bands.COUNT_TARGET - bands.SLOW_COUNT_MARGIN


def test_end_code_margin_takes_the_farthest_target_one_count_beyond_the_limit():
    four = with_vmid(sweep(lambda code: 500e6 + 40e6 * code, lambda code: 650e6 + 40e6 * code), 600e6, 900e6)
    # Code 0 keeps targets down to 600 * 32 / 36 = 533.3 MHz, 6.25% above its 500 MHz floor
    assert bands.end_code_margin_pct(four, 0) == pytest.approx((600 * 32 / 36 - 500) / (600 * 32 / 36) * 100)
    assert bands.end_code_margin_pct(four, 0) == pytest.approx(6.25)
    # Code 15 keeps targets up to 900 * 32 / 29 = 993.1 MHz, below its 1250 MHz ceiling
    assert bands.end_code_margin_pct(four, 15) == pytest.approx((1250 - 900 * 32 / 29) / (900 * 32 / 29) * 100)


def test_end_code_margin_is_negative_for_a_target_beyond_the_window():
    four = with_vmid(sweep(lambda code: 500e6 + 40e6 * code, lambda code: 650e6 + 40e6 * code), 520e6, 1200e6)
    # 520 * 32 / 36 = 462.2 MHz lies below the 500 MHz floor, and 1324 MHz above the 1250 MHz ceiling
    assert bands.end_code_margin_pct(four, 0) == pytest.approx((520 * 32 / 36 - 500) / (520 * 32 / 36) * 100)
    assert bands.end_code_margin_pct(four, 0) < 0
    assert bands.end_code_margin_pct(four, 15) < 0


def test_end_code_margin_counts_a_still_band_as_no_reach():
    four = with_vmid(sweep(lambda code: 500e6 + 40e6 * code, lambda code: 650e6 + 40e6 * code), 0.0, 900e6)
    assert bands.end_code_margin_pct(four, 0) == -100.0
    four[(15, max(bands.VCTRLS))] = 0.0
    assert bands.end_code_margin_pct(four, 15) == -100.0


def test_end_code_margin_refuses_an_inner_code():
    four = with_vmid(sweep(lambda code: 500e6, lambda code: 650e6), 600e6, 600e6)
    with pytest.raises(ValueError):
        bands.end_code_margin_pct(four, 7)


def test_end_code_figures_take_the_least_and_flag_a_missed_rate():
    four = with_vmid(sweep(lambda code: 500e6 + 40e6 * code, lambda code: 650e6 + 40e6 * code), 560e6, 1000e6)
    fourteen = with_vmid(sweep(lambda code: 80e6 + 8e6 * code, lambda code: 120e6 + 8e6 * code), 100e6, 190e6)
    figures = bands.end_code_figures(four, fourteen)
    four_least = min(bands.end_code_margin_pct(four, code) for code in bands.END_CODES)
    fourteen_least = min(bands.end_code_margin_pct(fourteen, code) for code in bands.END_CODES)
    assert figures["end_code_margin_four_pct"] == pytest.approx(four_least)
    assert figures["end_code_margin_fourteen_pct"] == pytest.approx(fourteen_least)
    assert figures["end_code_margin_pct"] == pytest.approx(min(four_least, fourteen_least))
    # 200 MHz lies in codes 10 to 15 of the fourteen-stage ring, 600 and 800 MHz in four-stage bands
    assert figures["rates_in_window"] == 1

    # Bands that top out at 195 MHz miss 200 MHz
    fourteen = with_vmid(sweep(lambda code: 80e6 + 5e6 * code, lambda code: 120e6 + 5e6 * code), 100e6, 160e6)
    assert bands.end_code_figures(four, fourteen)["rates_in_window"] == 0

    # 600 MHz lies only in codes 0 to 2, so it is missed when they stand still
    fourteen = with_vmid(sweep(lambda code: 150e6, lambda code: 250e6), 200e6, 200e6)
    still = {point: (0.0 if point[0] <= 2 else hertz) for point, hertz in four.items()}
    assert bands.end_code_figures(still, fourteen)["rates_in_window"] == 0
    assert bands.end_code_figures(four, fourteen)["rates_in_window"] == 1


# Decks and session commands

def test_session_commands_are_the_points_of_a_batch_deck():
    points = [(5, 0.5, 2.4e-11, 7.1e-9), (15, 1.2, 1.3e-11, 3.9e-9)]
    deck = bands.deck("header.spice", "cells.spice", 1.71, "fourteen", points, "batch")
    probes = bands.probe_names("fourteen")
    commands = []
    for index, point in enumerate(points):
        commands += bands.point_commands(1.71, point, f"batch_{index}", probes)
    control = deck.split(".control\n")[1].split("\n")
    print("\n".join(commands))
    assert control[3:-4] == commands and control[-4:] == ["quit", ".endc", ".end", ""]
    assert "alter vb0 dc = 1.71" in commands and "alter vb1 dc = 0.0" in commands
    assert "alter vb3 dc = 1.71" in commands and "tran 1.3000e-11 3.9000e-09" in commands


def test_session_deck_is_the_batch_circuit_that_keeps_only_its_probes():
    batch = bands.deck("header.spice", "cells.spice", 1.8, "four", [(0, 0.5, 3e-11, 1e-8)], "batch")
    session = bands.session_deck("header.spice", "cells.spice", 1.8, "four")
    assert session.split(".control")[0] == batch.split(".control")[0] + ".save v(clk0) v(xvco.out1p) v(xvco.out1n)\n"
    assert "tran" not in session and "quit" not in session
    assert "set num_threads=1" in session
    fourteen = bands.session_deck("header.spice", "cells.spice", 1.8, "fourteen")
    assert "vsel sel14 0 1.8" in fourteen and "v(xvco.subp) v(xvco.subn)" in fourteen


def test_saved_deck_keeps_the_probes_only():
    saved = bands.deck("h.spice", "c.spice", 1.8, "four", [(8, 0.8, 1e-11, 1e-8)], "q", quadrature=True, save=True)
    assert ".save v(clk0) v(clk90) v(clk180) v(clk270) v(xvco.out1p) v(xvco.out1n)\n.control" in saved
    assert ".save" not in bands.deck("h.spice", "c.spice", 1.8, "four", [(8, 0.8, 1e-11, 1e-8)], "q")
