"""Loop bench steps"""

import numpy as np
import pytest

from pigram import loop
from pigram.measure import MeasurementError


# REF phase step at the exit's pump-on

@pytest.mark.parametrize("lead, error", [("fb", -2.5e-9), ("ref", 2.5e-9)])
def test_reference_shift_puts_the_step_on_the_chosen_side(lead, error):
    # fb first 4.9 ns after the releasing edge, the reference buffer adds 0.1 ns
    shift = loop.reference_shift(4.9e-9, 0.1e-9, lead)
    compared_ref = loop.REF_PERIOD / 2 + shift + 0.1e-9
    assert 4.9e-9 - compared_ref == pytest.approx(error, abs=1e-15)


def test_reference_shift_refuses_an_edge_inside_the_reset():
    with pytest.raises(MeasurementError, match="inside the detector's reset"):
        loop.reference_shift(3.0e-9, 0.1e-9, "ref")


def test_reference_shift_refuses_a_step_over_half_a_period():
    with pytest.raises(MeasurementError, match="half a period"):
        loop.reference_shift(8.5e-9, 0.1e-9, "fb")


def test_reference_shift_refuses_another_word():
    with pytest.raises(MeasurementError, match="fb or ref"):
        loop.reference_shift(4.9e-9, 0.1e-9, "REF")


def evaluate(expression, time):
    return eval(expression, {"__builtins__": {}}, {"tanh": np.tanh, "sin": np.sin, "time": time})


@pytest.mark.parametrize("shift", [1.366e-9, -3.63e-9])
def test_reference_expression_crosses_at_every_edge_middle(shift):
    from pigram import measure

    time = np.arange(0, 80e-9, 0.5e-12)
    wave = evaluate(loop.reference_expression(1.8, shift, 4), time)
    rises = measure.crossings(time, wave, 0.9)
    falls = measure.crossings(time, wave, 0.9, rising=False)
    expected = np.array(loop.reference_rises(8, shift, 4))
    assert rises == pytest.approx(expected[expected < 80e-9], abs=0.5e-12)
    assert falls == pytest.approx(expected[expected + 5e-9 < 80e-9] + 5e-9, abs=0.5e-12)
    assert np.all(wave[time < 7e-9] < 1e-6) and wave.max() < 1.8 + 1e-9


def test_reference_expression_rises_like_a_linear_edge():
    time = np.linspace(9.8e-9, 10.2e-9, 40001)
    wave = evaluate(loop.reference_expression(1.8, 0.0, 0), time)
    rise = time[np.argmax(wave > 1.62)] - time[np.argmax(wave > 0.18)]
    assert rise == pytest.approx(0.8 * loop.REF_EDGE, abs=1e-13)


def test_reference_clock_switches_at_the_middle_of_every_edge():
    rows = [line.split() for line in loop.reference_clock(4, 2e-9, 2).splitlines() if not line.startswith("*")]
    times, states = [float(row[0]) for row in rows], [row[1] for row in rows]
    assert states == ["0s"] + ["1s", "0s"] * 4
    assert times[1:] == pytest.approx([10e-9, 15e-9, 20e-9, 25e-9, 32e-9, 37e-9, 42e-9, 47e-9], abs=1e-15)


# First cycle that the pump corrects, pump on 0.45 ns after the compared REF edge

REF_EDGES = 10e-9 * np.arange(6) + 30.1e-9
PUMP_ON = 30.55e-9


@pytest.mark.parametrize("first_error, first", [(-2.5e-9, 1), (2.5e-9, 0), (0.3e-9, 1), (0.5e-9, 0)])
def test_first_pumped_cycle_skips_a_cycle_whose_pulse_has_ended(first_error, first):
    errors = np.array([first_error, -2.4e-9, -1.9e-9, -1.2e-9, -0.5e-9, 0.0])
    assert loop.first_pumped_cycle(REF_EDGES, errors, PUMP_ON) == first


def test_first_pumped_cycle_counts_from_a_pump_before_the_run():
    assert loop.first_pumped_cycle(REF_EDGES, np.full(6, -2.5e-9), 20e-9) == 0


@pytest.mark.parametrize("edges, errors, pump_on, message", [
    (REF_EDGES[:5], np.zeros(6), PUMP_ON, "5 reference edges against 6"),
    (REF_EDGES, np.zeros(6), 90e-9, "after every compared cycle"),
    (REF_EDGES, np.full(6, np.nan), PUMP_ON, "NaN"),
])
def test_first_pumped_cycle_refuses_bad_input(edges, errors, pump_on, message):
    with pytest.raises(MeasurementError, match=message):
        loop.first_pumped_cycle(edges, errors, pump_on)


# Register script

def test_register_script_writes_band_enable_lock_settings_and_self_refresh():
    rows = [line.split() for line in loop.register_script(11).splitlines() if not line.startswith("*")]
    assert all(len(row) == 14 for row in rows)

    def value(row):
        bits = [int(word[0]) for word in row[1:]]
        return bits[0], bits[1], int("".join(map(str, bits[2:5])), 2), int("".join(map(str, bits[5:])), 2)

    writes = [(float(row[0]), value(row)[2:]) for row in rows if value(row)[1] == 1]
    sampled = [(round((time - loop.FIRST_EDGE) / loop.REF_PERIOD + 0.5), write) for time, write in writes]
    assert sampled == [(loop.WRITE_BAND, (2, 0x8B)), (loop.WRITE_ENABLE, (0, 0x01)), (loop.WRITE_ENABLE + 1, (5, 0x62)),
                       (loop.REFRESH_ENTRY - 1, (5, 0x68)), (loop.REFRESH_ENTRY, (0, 0x09)),
                       (loop.REFRESH_EXIT, (0, 0x01))]
    assert value(rows[0])[0] == 0 and all(value(row)[0] == 1 for row in rows[1:])
    assert [float(row[0]) for row in rows] == sorted({float(row[0]) for row in rows})


# Lock flag

EDGES = 10e-9 * np.arange(50) + 0.1e-9


def test_flag_cycles_counts_reference_edges_from_pump_on_to_lock():
    assert loop.flag_cycles(EDGES, 0.45e-9, [170.35e-9], 45) == 17


def test_flag_cycles_takes_the_first_lock_after_pump_on():
    assert loop.flag_cycles(EDGES, 100.45e-9, [40.35e-9, 190.35e-9, 300.35e-9], 45) == 9


def test_flag_cycles_reports_the_whole_run_when_lock_never_rises():
    assert loop.flag_cycles(EDGES, 0.45e-9, [], 45) == 45
    assert loop.flag_cycles(EDGES, 100.45e-9, [40.35e-9], 45) == 45


@pytest.mark.parametrize("edges, pump_on", [(EDGES[::-1], 0.45e-9), (EDGES[:1], 0.45e-9), (EDGES, 600e-9)])
def test_flag_cycles_refuses_bad_input(edges, pump_on):
    with pytest.raises(MeasurementError):
        loop.flag_cycles(edges, pump_on, [170.35e-9], 45)


def test_exit_edges_counts_rising_edges():
    time = np.linspace(0, 100e-9, 1001)
    wave = np.where((time > 20e-9) & (time < 40e-9) | (time > 60e-9), 1.8, 0.0)
    assert loop.exit_edges(time, wave, 1.8, "cp_en", 2) == pytest.approx([20.05e-9, 60.05e-9], abs=1e-12)
    with pytest.raises(MeasurementError, match="rose 2 times"):
        loop.exit_edges(time, wave, 1.8, "cp_en", 3)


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


# One row per instant

def test_last_at_each_time_keeps_the_last_row_of_an_instant():
    table = loop.last_at_each_time({"time": [0.0, 1e-9, 1e-9, 1e-9, 2e-9], "v(x)": [0.0, 0.1, 0.2, 0.3, 0.4]})
    assert list(table["time"]) == [0.0, 1e-9, 2e-9]
    assert list(table["v(x)"]) == [0.0, 0.3, 0.4]


@pytest.mark.parametrize("times, message", [([0.0, 2e-9, 1e-9], "backwards"), ([], "fewer than"), ([0.0, np.nan], "NaN")])
def test_last_at_each_time_refuses_bad_time(times, message):
    with pytest.raises(MeasurementError, match=message):
        loop.last_at_each_time({"time": times, "v(x)": np.zeros(len(times))})


# Controller under d_cosim, with the core replaced by clean digital inputs

def test_controller_cosim_runs_the_register_script(tmp_path):
    from pigram import ngspice

    image = loop.build_controller(tmp_path)
    script = tmp_path / "registers.txt"
    script.write_text(loop.register_script(11))
    clock = tmp_path / "reference.txt"
    clock.write_text(loop.reference_clock(loop.RUN_EDGES, 0.0, loop.EXIT_PUMP_ON))
    outputs = ["lock"] + loop.CONTROLS
    port = ["a2", "a1", "a0"] + [f"d{bit}" for bit in range(7, -1, -1)]
    stop = loop.edge_time(loop.EXIT_PUMP_ON + 12)
    deck = "\n".join([
        "* controller alone",
        "vfbc fbc 0 pulse(0 1.8 1n 50p 50p 9.95n 20n)",
        "vwin win 0 0",
        "asense [fbc win] [fbc_d win_d] sense_bridge",
        ".model sense_bridge adc_bridge in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p",
        "aclock [ref_d] reference_clock",
        f'.model reference_clock d_source input_file="{clock}"',
        f"ascript [rst_n_d reg_we_d {' '.join(port)}] register_script",
        f'.model register_script d_source input_file="{script}"',
        f"acontroller [ref_d rst_n_d fbc_d win_d reg_we_d {' '.join(port)}] [{' '.join(n + '_d' for n in outputs)}] controller",
        f'.model controller d_cosim simulation="ivlng" sim_args=["{image}"] delay=300p',
        f"adrive [{' '.join(n + '_d' for n in outputs)}] [{' '.join(outputs)}] drive_bridge",
        ".model drive_bridge dac_bridge out_low=0 out_high=1.8 t_rise=100p t_fall=100p",
        *(f"r_{name} {name} 0 1meg" for name in outputs),
        f".tran 20p {stop:.4e} 0 20p",
        ".control", "set wr_singlescale", "set wr_vecnames", "run",
        f"wrdata digital.txt {' '.join(f'v({name})' for name in outputs)}", "quit", ".endc", ".end", ""])
    ngspice.run(deck, tmp_path, "digital", minutes=2)
    table = loop.last_at_each_time(ngspice.read_table(tmp_path / "digital.txt"))
    time = table["time"]

    def rises(name):
        return loop.exit_edges(time, table[f"v({name})"], 1.8, name, 2)

    # pump-ons on the planned edges, lock two and then eight clean cycles later, band bits as written
    pump_ons = rises("cp_en")
    assert pump_ons == pytest.approx([loop.edge_time(loop.PRELUDE_PUMP_ON) + 0.35e-9,
                                      loop.edge_time(loop.EXIT_PUMP_ON) + 0.35e-9], abs=0.1e-9)
    assert rises("ring_en")[1] == pytest.approx(loop.edge_time(loop.EXIT_RING_ON) + 0.35e-9, abs=0.1e-9)
    assert rises("lock") - pump_ons == pytest.approx([20e-9, 80e-9], abs=0.1e-9)
    assert [table[f"v(b{bit})"][-1] for bit in range(4)] == pytest.approx([1.8, 1.8, 0, 1.8])
