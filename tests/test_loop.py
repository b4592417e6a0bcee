"""Loop bench steps"""

import pytest

from pigram import loop
from pigram.measure import MeasurementError


# First reference edge

@pytest.mark.parametrize("lead, error", [("fb", 2.5e-9), ("ref", -2.5e-9)])
def test_reference_start_puts_the_step_on_the_chosen_side(lead, error):
    # fb first at 24.3 ns, the reference buffer adds 0.1 ns, so the detector sees REF at start + 0.1 ns
    start = loop.reference_start(24.3e-9, 0.1e-9, lead, 20e-9)
    assert start + 0.1e-9 - 24.3e-9 == pytest.approx(error, abs=1e-15)


def test_reference_start_refuses_an_edge_inside_the_reset():
    with pytest.raises(MeasurementError, match="inside the detector's reset"):
        loop.reference_start(22.0e-9, 0.1e-9, "ref", 20e-9)


def test_reference_start_refuses_another_word():
    with pytest.raises(MeasurementError, match="fb or ref"):
        loop.reference_start(24.3e-9, 0.1e-9, "REF", 20e-9)


# Starting sign

@pytest.mark.parametrize("text, lead", [(None, "fb"), ("fb", "fb"), ("ref", "ref"), (" REF ", "ref")])
def test_leading_clock(monkeypatch, text, lead):
    if text is None:
        monkeypatch.delenv("PIGRAM_LOOP_LEAD", raising=False)
    else:
        monkeypatch.setenv("PIGRAM_LOOP_LEAD", text)
    assert loop.leading_clock() == lead


@pytest.mark.parametrize("text", ["", "up", "reference"])
def test_leading_clock_refuses_other_words(monkeypatch, text):
    monkeypatch.setenv("PIGRAM_LOOP_LEAD", text)
    with pytest.raises(MeasurementError, match="PIGRAM_LOOP_LEAD"):
        loop.leading_clock()


# Preset held by the operating point

def test_preset_held_passes_a_run_that_starts_at_its_preset():
    table = {"v(vctrl)": [0.9081, 0.9079]}
    assert loop.preset_held(table, 0.908) is table


@pytest.mark.parametrize("start", [0.0723, 0.92])
def test_preset_held_refuses_a_run_that_lost_its_preset(start):
    with pytest.raises(MeasurementError, match="lost the .ic"):
        loop.preset_held({"v(vctrl)": [start, 0.908]}, 0.908)
