"""Bench logic"""

import numpy as np
import pytest

from pigram import bands, restart
from pigram.measure import MeasurementError

TARGET = restart.TARGET_HZ


def ladder(step=0.045, start=0.8):
    """Band frequencies at vmid that rise by a fixed share each code."""
    return {code: TARGET * start * (1 + step) ** code for code in range(16)}


# Band search

def test_count_is_floor_of_feedback_cycles():
    assert restart.count(TARGET) == 32
    assert restart.count(TARGET * 1.02) == 32
    assert restart.count(TARGET * 1.04) == 33
    assert restart.count(TARGET * 0.99) == 31
    assert restart.count(TARGET / 2) == 16


def test_search_keeps_code_at_or_below_target_then_nearer():
    frequencies = ladder()
    code = restart.search(frequencies)
    assert frequencies[code] <= TARGET * 33 / 32
    counts = {c: restart.count(f) for c, f in frequencies.items()}
    neighbours = [c for c in (code - 1, code, code + 1) if c in counts]
    assert abs(counts[code] - 32) == min(abs(counts[c] - 32) for c in neighbours)


@pytest.mark.parametrize("wanted", [0, 3, 7, 12, 15])
def test_search_finds_the_band_that_counts_the_target(wanted):
    frequencies = {code: TARGET * (1 + 0.06 * (code - wanted)) for code in range(16)}
    assert restart.search(frequencies) == wanted


def test_search_prefers_the_upper_code_when_it_counts_nearer():
    # Code 5 counts 30, code 6 counts exactly 32
    frequencies = {code: TARGET * (1 + 0.06 * (code - 6)) for code in range(16)}
    frequencies[5] = TARGET * 30.5 / 32
    assert restart.search(frequencies) == 6


def test_count_of_the_200_mhz_mode_divides_by_two():
    assert restart.count(200e6, ratio=2) == 32
    assert restart.count(193.7e6, ratio=2) == 30
    assert restart.count(TARGET, ratio=2) == 128


def test_search_of_the_200_mhz_mode_counts_at_its_ratio():
    # Counts 26 to 31 for codes 10 to 15 at vmid, as at ss and 125 C, keep code 15
    frequencies = {code: 150e6 + 3.1e6 * code for code in range(16)}
    print({code: restart.count(hertz, ratio=2) for code, hertz in frequencies.items()})
    assert restart.search(frequencies, ratio=2) == 15
    assert restart.search({code: 180e6 + 3e6 * code for code in range(16)}, ratio=2) == 8


def test_search_stays_at_the_ends():
    assert restart.search({code: TARGET * 1.5 for code in range(16)}) == 0
    assert restart.search({code: TARGET * 0.5 + code for code in range(16)}) == 15


# Lock voltage

def test_lock_voltage_interpolates_a_rising_curve():
    curve = {0.5: 700e6, 0.85: 780e6, 1.2: 900e6}
    expected = 0.85 + (800e6 - 780e6) / (900e6 - 780e6) * 0.35
    assert restart.lock_voltage(curve) == pytest.approx(expected, abs=1e-9)
    assert restart.lock_voltage(dict(reversed(list(curve.items())))) == pytest.approx(expected, abs=1e-9)


def test_lock_voltage_refuses_a_band_that_misses_the_target():
    with pytest.raises(MeasurementError, match="not 800 MHz"):
        restart.lock_voltage({0.5: 810e6, 1.2: 900e6})
    with pytest.raises(MeasurementError, match="not 800 MHz"):
        restart.lock_voltage({0.5: 600e6, 1.2: 790e6})


def test_lock_voltage_refuses_a_falling_curve():
    with pytest.raises(MeasurementError, match="not monotonic"):
        restart.lock_voltage({0.5: 900e6, 1.2: 700e6})


# Band overlap

def test_overlap_is_the_least_of_adjacent_bands_in_either_order():
    low, high = min(bands.VCTRLS), max(bands.VCTRLS)
    found = {}
    for code, (bottom, top) in enumerate([(100.0, 130.0), (120.0, 150.0), (140.0, 160.0)]):
        found[(code, low)], found[(code, high)] = bottom, top
    # Codes 0 and 1 overlap by 10/120, codes 1 and 2 by 10/140
    assert bands.overlap_pct(found, [0, 1, 2]) == pytest.approx(10 / 140 * 100)
    found[(1, high)] = 170.0
    assert bands.overlap_pct(found, [0, 1, 2]) == pytest.approx(10 / 120 * 100)


def test_overlap_is_negative_for_a_gap():
    low, high = min(bands.VCTRLS), max(bands.VCTRLS)
    found = {(0, low): 100.0, (0, high): 110.0, (1, low): 120.0, (1, high): 150.0}
    assert bands.overlap_pct(found, [0, 1]) == pytest.approx(-10 / 120 * 100)


# Stage delays

def test_following_pairs_each_edge_with_the_next_later_one():
    edges = np.array([1.0, 3.0, 5.0])
    later = np.array([1.5, 3.25, 5.75])
    assert np.allclose(bands.following(edges, later), [0.5, 0.25, 0.75])
    # An edge with nothing after it is dropped, never paired backwards
    assert np.allclose(bands.following(np.array([1.0, 6.0]), later), [0.5])


def test_following_fails_with_no_later_edge():
    with pytest.raises(MeasurementError):
        bands.following(np.array([9.0]), np.array([1.0, 2.0]))


def test_stage_delays_from_a_synthetic_fourteen_stage_run(tmp_path):
    # Stage 1 crosses at t, stage 4 three core delays later, the sub-ring output ten sub-ring delays after that
    period, core, sub = 5e-9, 180e-12, 190e-12
    time = np.arange(0, 12 * period, 2e-12)
    columns = {"time": time}
    for stage, delay in (("out1", 0.0), ("out4", 3 * core), ("sub", 3 * core + 10 * sub)):
        wave = 0.3 * np.sin(2 * np.pi * (time - delay) / period)
        columns[f"v(xvco.{stage}p)"] = 1.5 + wave
        columns[f"v(xvco.{stage}n)"] = 1.5 - wave
    path = tmp_path / "fourteen.txt"
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.9e}" for v in row) for row in rows) + "\n")
    found_core, found_sub = bands.stage_delays(path)
    assert found_core == pytest.approx(core, rel=0.01)
    assert found_sub == pytest.approx(sub, rel=0.01)
