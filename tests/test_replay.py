"""Controller replay of a detector flag"""

import shutil

import numpy as np
import pytest

from pigram import replay
from pigram.measure import MeasurementError



def flag_table(flags, vdd=1.8, release=20e-9, first=24e-9, period=10e-9):
    """A run whose REF edges start at first and whose win holds each flag through the cycle before its edge."""
    time = np.arange(0.0, first + period * len(flags), 50e-12)
    ref = np.where(((time - first) % period < period / 2) & (time >= first - 1e-12), vdd, 0.0)
    win = np.zeros_like(time)
    for index, flag in enumerate(flags):
        edge = first + index * period
        win[(time > edge - period + 0.3e-9) & (time <= edge + 0.3e-9)] = flag * vdd
    return {"time": time, "v(xpll.refi)": ref, "v(win)": win}


# Flags read before each compared edge

def test_win_flags_read_each_cycle_before_its_edge():
    flags = [1, 1, 0, 1, 0, 0, 0, 1]
    found = replay.win_flags(flag_table(flags), 1.8, 20e-9)
    print(found)
    assert found.tolist() == flags


def test_win_flags_refuse_a_flag_between_levels():
    table = flag_table([1, 0, 0, 0])
    table["v(win)"] = np.where(table["time"] > 30e-9, 0.9, table["v(win)"])
    with pytest.raises(MeasurementError, match="between levels"):
        replay.win_flags(table, 1.8, 20e-9)


# The controller on a flag sequence

@pytest.fixture(scope="module")
def image(tmp_path_factory):
    if not shutil.which("iverilog") or not shutil.which("vvp"):
        pytest.fail("Icarus (iverilog and vvp) is needed for the controller replay")
    return replay.build(tmp_path_factory.mktemp("replay"))


def settling(high, ringing, clean):
    """win high for high cycles, then alternating for ringing cycles, then low for clean cycles."""
    return [1] * high + [0, 1] * (ringing // 2) + [0] * clean


def test_replay_locks_after_the_clean_cycles(image, tmp_path):
    # Low from flag 50, seen at edge 51, so eight clean cycles end at edge 58
    figures = replay.run(image, settling(40, 10, 60), 0, 8, 0x68, tmp_path, "eight")
    print(figures)
    assert figures["lock_edge"] == 58 and figures["detector_lock_edge"] == 58
    assert figures["band_dropped_edge"] == -1 and figures["final_lock"] == 1


def test_replay_drops_an_800_mhz_band_after_64_cycles_without_lock(image, tmp_path):
    figures = replay.run(image, settling(40, 10, 60), 0, 8, 0x6F, tmp_path, "fifteen_800")
    print(figures)
    assert figures["band_dropped_edge"] == 65 and figures["lock_edge"] == -1
    assert figures["detector_lock_edge"] == 65


def test_replay_keeps_a_200_mhz_band_that_locks_before_128_cycles(image, tmp_path):
    figures = replay.run(image, settling(90, 10, 30), 2, 15, 0x6F, tmp_path, "fifteen_200")
    print(figures)
    assert figures["band_dropped_edge"] == -1 and figures["lock_edge"] == 115


def test_replay_drops_a_200_mhz_band_after_128_cycles_without_lock(image, tmp_path):
    figures = replay.run(image, [1] * 140, 2, 15, 0x68, tmp_path, "never")
    print(figures)
    assert figures["band_dropped_edge"] == 129 and figures["lock_edge"] == -1 and figures["detector_lock_edge"] == -1


def test_replay_refuses_a_sequence_it_cannot_read(image, tmp_path, monkeypatch):
    real = replay.subprocess.run

    def short(arguments, **keywords):
        arguments = [f"+cycles={int(argument[8:]) + 5}" if argument.startswith("+cycles=") else argument
                     for argument in arguments]
        return real(arguments, **keywords)

    monkeypatch.setattr(replay.subprocess, "run", short)
    with pytest.raises(MeasurementError, match="replay short failed"):
        replay.run(image, [0] * 20, 0, 8, 0x68, tmp_path, "short")


# Phase errors of the 200 MHz run

def test_wrapped_errors_follow_the_nearest_feedback_edge_through_a_slip():
    from pigram import training

    ref = 160e-9 + 10e-9 * np.arange(8)
    late = np.array([2.5, 3.7, 4.9, 6.1, 7.3, 8.5, 9.7, 10.2]) * 1e-9
    errors = training.wrapped_errors(ref, ref + late)
    print(np.round(errors * 1e9, 2))
    assert errors[:3] == pytest.approx(late[:3], abs=1e-15)
    assert np.all(np.abs(errors) <= 5.1e-9 + 1e-15)
    assert errors[7] == pytest.approx(-0.3e-9, abs=1e-15)


def test_wrapped_errors_refuse_too_few_edges():
    from pigram import training

    with pytest.raises(MeasurementError, match="feedback edges"):
        training.wrapped_errors([1e-8, 2e-8], [1.1e-8])
