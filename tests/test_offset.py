"""Lock offset with mismatch"""

from pathlib import Path

import numpy as np
import pytest

from pigram import measure, ngspice, offset
from pigram.measure import MeasurementError
from pigram.ngspice import SimulationError

VDD = 1.8
ICP = 28e-6

HEADER = """.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param mismatch_factor=1
.include /kit/continuous/models_fet.spice
.option seed=1 reltol=1e-4
.temp 25
.param vdd=1.8
"""


def pulse(time, rise, width, edge=50e-12, high=VDD):
    """A trapezoid from 0 to high whose half-height crossings lie at rise and rise + width."""
    points = [0.0, rise - edge / 2, rise + edge / 2, rise + width - edge / 2, rise + width + edge / 2, 1.0]
    return np.interp(time, points, [0, 0, high, high, 0, 0])


def cycle(charge=0.5e-15, icp=ICP, up=500e-12, down=520e-12, skew=3e-12, stop=offset.REF_START + 10e-9, replica=-2e-3,
          ref_rise=80e-12, fb_rise=120e-12):
    """A lock cycle with a known net charge, as a triangle of current 100 ps wide 0.3 ns after REF."""
    time = np.linspace(0.0, stop, int(round(stop / 2e-12)) + 1)
    peak = 2 * charge / 100e-12
    ref_edge = offset.REF_START + 50e-12
    middle = ref_edge + 0.3e-9
    current = np.interp(time, [0, middle - 50e-12, middle, middle + 50e-12, 1], [0, 0, peak, 0, 0])
    return {"time": time, "v(ref)": pulse(time, ref_edge, 4.9e-9, ref_rise / 0.8),
            "v(fb)": pulse(time, ref_edge + skew, 4.9e-9, fb_rise / 0.8),
            "v(up)": pulse(time, ref_edge + 0.2e-9, up), "v(dn)": pulse(time, ref_edge + 0.2e-9, down),
            "i(vsense_vctrl)": current,
            "v(icp_bias)": np.full_like(time, 0.98), "v(icp_pin)": np.full_like(time, 0.98 - icp * offset.SENSE_OHMS),
            "v(xcp.rep)": np.full_like(time, 0.85 + replica), "v(vctrl)": np.full_like(time, 0.85)}


# Model header

def test_mismatch_header_switches_the_kit_mismatch_on_with_the_seed():
    print("header of the loop bench, turned into sample 7")
    text = offset.mismatch_header(HEADER, 7)
    assert ".param MC_MM_SWITCH=1\n" in text
    assert ".option seed=7 reltol=1e-4\n" in text
    assert ".param MC_PR_SWITCH=0\n" in text


def test_mismatch_header_keeps_matched_devices_without_a_seed():
    text = offset.mismatch_header(HEADER.replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1").replace("seed=1", "seed=4"), None)
    assert ".param MC_MM_SWITCH=0\n" in text
    assert ".option seed=1 reltol=1e-4\n" in text


@pytest.mark.parametrize("text", [HEADER.replace(".param MC_MM_SWITCH=0\n", ""), HEADER.replace(".option seed=1", "* seed"),
                                  HEADER + ".param MC_MM_SWITCH=0\n", ""])
def test_mismatch_header_refuses_a_header_without_one_switch_and_one_seed(text):
    with pytest.raises(ngspice.SimulationError, match="not one of each"):
        offset.mismatch_header(text, 3)


@pytest.mark.parametrize("seed", [0, -2, True, 2.5, "3"])
def test_mismatch_header_refuses_a_seed_that_is_not_a_count(seed):
    with pytest.raises(ngspice.SimulationError, match="whole number"):
        offset.mismatch_header(HEADER, seed)


# Deck

def test_deck_holds_every_block_with_hold_and_preset_low():
    text = offset.deck("header.spice", "cells.spice", VDD, 0.819, "run.txt")
    lines = text.split("\n")
    assert lines[0].startswith("* ") and lines[1] == ".include header.spice" and lines[2] == ".include cells.spice"
    assert "xpfd ref fb rst up dn win vdd 0 pfd" in lines
    assert "xcp up dn high icp_pin vctrl vdd 0 cpump" in lines
    assert "xlf vctrl vmid low low vdd 0 loop_filter" in lines
    assert "vlevel level 0 0.8190" in lines
    assert "set num_threads=1" in lines
    assert any(line.startswith("wrdata run.txt ") for line in lines)


# Measurements

def test_integral_of_a_triangle():
    print("triangle of 2 uA peak and 100 ps base, 100 aC")
    time = np.linspace(0, 1e-9, 1001)
    current = np.interp(time, [0, 0.4e-9, 0.45e-9, 0.5e-9, 1e-9], [0, 0, 2e-6, 0, 0])
    assert measure.window_integral(time, current, 0.1e-9, 0.9e-9) == pytest.approx(100e-18, rel=1e-6)
    assert measure.window_integral(time, current, 0.45e-9, 0.9e-9) == pytest.approx(50e-18, rel=1e-6)


def test_lock_cycle_known_answer():
    print("0.5 fC out of vctrl at 28 uA with fb 3 ps late: 17.86 + 3 ps")
    found = offset.lock_cycle(cycle(), VDD)
    assert found["charge_c"] == pytest.approx(0.5e-15, rel=1e-3)
    assert found["icp_a"] == pytest.approx(ICP, rel=1e-9)
    assert found["skew_s"] == pytest.approx(3e-12, abs=1e-15)
    assert found["offset_s"] == pytest.approx(0.5e-15 / ICP + 3e-12, rel=1e-3)
    assert found["up_s"] == pytest.approx(500e-12, abs=1e-15)
    assert found["dn_s"] == pytest.approx(520e-12, abs=1e-15)
    assert found["replica_v"] == pytest.approx(-2e-3, abs=1e-9)


def test_lock_cycle_follows_the_sign_of_the_charge_and_the_skew():
    found = offset.lock_cycle(cycle(charge=-0.5e-15, skew=-3e-12), VDD)
    assert found["offset_s"] == pytest.approx(-0.5e-15 / ICP - 3e-12, rel=1e-3)


def test_lock_cycle_divides_by_icp():
    print("twice Icp halves the offset of the same charge")
    single = offset.lock_cycle(cycle(skew=0.0), VDD)["offset_s"]
    double = offset.lock_cycle(cycle(icp=2 * ICP, skew=0.0), VDD)["offset_s"]
    assert double == pytest.approx(single / 2, rel=1e-6)


def test_lock_cycle_tells_up_from_dn():
    found = offset.lock_cycle(cycle(up=540e-12, down=500e-12), VDD)
    assert found["up_s"] > found["dn_s"]


def test_lock_cycle_refuses_a_truncated_run():
    with pytest.raises(MeasurementError, match="not the cycle"):
        offset.lock_cycle(cycle(stop=offset.REF_START + 6e-9), VDD)


def test_lock_cycle_refuses_a_missing_column():
    table = cycle()
    del table["v(icp_pin)"]
    with pytest.raises(MeasurementError, match="wrote no v\\(icp_pin\\)"):
        offset.lock_cycle(table, VDD)


def test_lock_cycle_refuses_a_pump_without_current():
    with pytest.raises(MeasurementError, match="Icp"):
        offset.lock_cycle(cycle(icp=0.0), VDD)


def test_lock_cycle_refuses_a_detector_that_never_fires():
    table = cycle()
    table["v(dn)"] = np.zeros_like(table["time"])
    with pytest.raises(MeasurementError, match="0 pulses"):
        offset.lock_cycle(table, VDD)


def test_lock_cycle_reads_a_written_table(tmp_path):
    print("the same cycle through a wrdata file and back")
    table = cycle()
    names = ["time", *offset.COLUMNS]
    rows = np.column_stack([table[name] for name in names])
    path = tmp_path / "cycle.txt"
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n")
    found = offset.lock_cycle(ngspice.read_table(path), VDD)
    assert found["offset_s"] == pytest.approx(0.5e-15 / ICP + 3e-12, rel=1e-3)

    # A cut last row must not parse as a shorter run
    path.write_text(path.read_text()[:-30])
    with pytest.raises(ngspice.SimulationError, match="truncated"):
        ngspice.read_table(path)


# Worst sample and the sum

@pytest.mark.parametrize("offsets, index, shift", [([4e-12, -30e-12, 20e-12], 1, -35e-12),
                                                   ([20e-12, -30e-12, 4e-12], 1, -35e-12),
                                                   ([-12e-12, 40e-12, 1e-12], 1, 35e-12),
                                                   ([1e-12, 40e-12, -12e-12], 1, 35e-12)])
def test_worst_shift_takes_the_largest_distance_from_the_matched_offset(offsets, index, shift):
    found = offset.worst_shift(offsets, 5e-12)
    assert found[0] == index
    assert found[1] == pytest.approx(shift, abs=1e-18)


@pytest.mark.parametrize("offsets, nominal", [([], 0.0), ([1e-12, np.nan], 0.0), ([1e-12], np.inf), ([[1e-12]], 0.0)])
def test_worst_shift_refuses_empty_or_garbled_offsets(offsets, nominal):
    with pytest.raises(MeasurementError):
        offset.worst_shift(offsets, nominal)


@pytest.mark.parametrize("static", [23.8e-12, -23.8e-12])
def test_total_adds_the_offset_to_the_magnitude(static):
    assert offset.total_ps(static, 41.5) == pytest.approx(65.3, abs=1e-9)


@pytest.mark.parametrize("static, extra", [(23.8e-12, -1.0), (np.nan, 2.0), (23.8e-12, np.inf)])
def test_total_refuses_a_negative_or_garbled_figure(static, extra):
    with pytest.raises(MeasurementError):
        offset.total_ps(static, extra)


# Mismatch by device

CELLS = Path(__file__).parent / "cases" / "offset_cells.spice"


def held(text):
    """Names of the devices that carry the held mult, each with its cell."""
    found, cell = set(), None
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            cell = words[1]
        elif line.endswith(f" mult={offset.HELD_MULT}"):
            found.add(f"{cell}:{words[0]}")
    return found


def test_keep_mismatch_holds_every_device_outside_the_named_cell():
    print("mismatch kept in the pump only")
    text, kept, held_count = offset.keep_mismatch(CELLS.read_text(), ["cpump"])
    assert (kept, held_count) == (3, 2)
    assert held(text) == {"sky130_fd_sc_hd__inv_1:X0", "sky130_fd_sc_hd__inv_1:X1"}
    assert "Cw_out out vss 5f\n" in text
    assert "Xdrive up vss vss vdd vdd up_b sky130_fd_sc_hd__inv_1\n" in text


def test_keep_mismatch_takes_single_devices_and_kit_cells():
    text, kept, held_count = offset.keep_mismatch(CELLS.read_text(), [" CPUMP:xm2", "sky130_fd_sc_hd__inv_1", ""])
    assert (kept, held_count) == (3, 2)
    assert held(text) == {"cpump:XM1", "cpump:XC1"}


@pytest.mark.parametrize("varied, message", [(["cpump:XM9"], "no kit device under cpump:xm9"), (["pfd"], "under pfd"),
                                             ([], "no subcircuit"), ([" ", ""], "no subcircuit")])
def test_keep_mismatch_refuses_a_name_that_holds_nothing(varied, message):
    with pytest.raises(ngspice.SimulationError, match=message):
        offset.keep_mismatch(CELLS.read_text(), varied)


def test_keep_mismatch_refuses_a_device_that_sets_mult_already():
    text = CELLS.read_text().replace("W=8 L=4 nf=2", "W=8 L=4 nf=2 mult=2")
    with pytest.raises(ngspice.SimulationError, match="already sets mult"):
        offset.keep_mismatch(text, ["cpump"])



# Drives of the detector inputs

def test_deck_drives_both_inputs_as_in_the_loop():
    print("REF through refbuf, fb from div34 through the same buffer")
    lines = offset.deck("header.spice", "cells.spice", VDD, 0.819, "run.txt").split("\n")
    assert "xrefbuf ref_pin ref vdd 0 refbuf" in lines
    assert "xd34 d2 rst low low fb_div vdd 0 div34" in lines
    assert "xfbbuf fb_div fb vdd 0 refbuf" in lines
    assert "xd2c fb_div rst fbc vdd 0 div2c" in lines
    assert "xcp up dn high icp_pin vctrl vdd 0 cpump" in lines


def test_deck_puts_ramps_on_the_detector_inputs():
    lines = offset.deck("header.spice", "cells.spice", VDD, 0.819, "run.txt", ref_drive="ramp", fb_drive="ramp",
                        pump=False).split("\n")
    assert not any(line.startswith(("xrefbuf", "xfbbuf")) for line in lines)
    assert "rref ref_src ref 200" in lines and "rfb fb_src fb 200" in lines
    assert "xd34 d2 rst low low fb_div vdd 0 div34" in lines
    assert "xcp up dn low icp_pin vctrl vdd 0 cpump" in lines


def test_deck_moves_the_reference_edge():
    early = offset.deck("h", "c", VDD, 0.8, "run.txt", ref_start=3.9e-9)
    late = offset.deck("h", "c", VDD, 0.8, "run.txt", ref_start=4.0e-9)
    assert "pulse(0 1.8 3.8250e-09 1.5e-10" in early and "pulse(0 1.8 3.9250e-09 1.5e-10" in late


def test_deck_refuses_an_unknown_drive():
    with pytest.raises(ngspice.SimulationError, match="not 'buffer'"):
        offset.deck("h", "c", VDD, 0.8, "run.txt", fb_drive="buffer")


def test_lock_cycle_reads_both_rise_times():
    print("REF in 80 ps and fb in 120 ps, then swapped")
    found = offset.lock_cycle(cycle(), VDD)
    assert found["ref_rise_s"] == pytest.approx(80e-12, abs=0.5e-12)
    assert found["fb_rise_s"] == pytest.approx(120e-12, abs=0.5e-12)
    found = offset.lock_cycle(cycle(ref_rise=120e-12, fb_rise=80e-12), VDD)
    assert found["ref_rise_s"] == pytest.approx(120e-12, abs=0.5e-12)
    assert found["fb_rise_s"] == pytest.approx(80e-12, abs=0.5e-12)


def test_lock_cycle_refuses_a_reference_that_never_rises():
    table = cycle()
    table["v(ref)"] = np.zeros_like(table["time"])
    with pytest.raises(MeasurementError, match="REF never rises"):
        offset.lock_cycle(table, VDD)


# Parts of the matched offset

def sample(offset_s, charge=0.0, up=500e-12, down=500e-12, icp=ICP):
    return {"offset_s": offset_s, "charge_c": charge, "icp_a": icp, "up_s": up, "dn_s": down}


def test_split_known_answer():
    print("ramps -4 ps with dn 2 ps long and 0.028 fC idle, REF part -6, fb part -10, together +1")
    ramps = sample(-4e-12, up=500e-12, down=502e-12)
    found = offset.split(ramps, sample(-10e-12), sample(-14e-12), sample(-19e-12), sample(0.0, charge=0.028e-15))
    assert found["detector"] == pytest.approx(2e-12, abs=1e-16)
    assert found["filter"] == pytest.approx(1e-12, abs=1e-16)
    assert found["pump"] == pytest.approx(-7e-12, abs=1e-16)
    assert found["reference_edge"] == pytest.approx(-6e-12, abs=1e-16)
    assert found["feedback_edge"] == pytest.approx(-10e-12, abs=1e-16)
    assert found["edges_together"] == pytest.approx(1e-12, abs=1e-16)
    assert found["total"] == pytest.approx(-19e-12, abs=1e-16)
    assert sum(found[name] for name in offset.PARTS) == pytest.approx(found["total"], abs=1e-16)


def test_split_tells_the_reference_edge_from_the_feedback_edge():
    found = offset.split(sample(0.0), sample(-3e-12), sample(+8e-12), sample(5e-12), sample(0.0))
    assert found["reference_edge"] == pytest.approx(-3e-12, abs=1e-16)
    assert found["feedback_edge"] == pytest.approx(8e-12, abs=1e-16)


def test_split_refuses_a_garbled_cycle():
    broken = sample(0.0)
    del broken["up_s"]
    with pytest.raises(MeasurementError, match="lacks"):
        offset.split(sample(0.0), sample(0.0), broken, sample(0.0), sample(0.0))
    with pytest.raises(MeasurementError, match="lacks"):
        offset.split(sample(np.nan), sample(0.0), sample(0.0), sample(0.0), sample(0.0))


# Alignment

def test_aligned_cycle_moves_ref_by_the_skew(monkeypatch, tmp_path):
    print("fb crosses 37 ps after a REF that starts at REF_START")
    starts = []

    def fake(header, netlist, vdd, vctrl, folder, seed, ref_start, name, **drive):
        starts.append(ref_start)
        return {"skew_s": offset.REF_START + 37e-12 - ref_start}

    monkeypatch.setattr(offset, "run_cycle", fake)
    start, found = offset.aligned_cycle("h", "c", VDD, 0.8, tmp_path)
    assert start == pytest.approx(offset.REF_START + 37e-12, abs=1e-18)
    assert starts == [offset.REF_START, start]
    assert abs(found["skew_s"]) < 1e-15


def test_aligned_cycle_fails_when_the_edges_do_not_meet(monkeypatch, tmp_path):
    monkeypatch.setattr(offset, "run_cycle", lambda *args, **drive: {"skew_s": 20e-12})
    with pytest.raises(MeasurementError, match="after 3 runs"):
        offset.aligned_cycle("h", "c", VDD, 0.8, tmp_path)


# Operating-point starts

def test_deck_clamps_c1_or_only_steers_it():
    clamped = offset.deck("h", "c", VDD, 0.7735, "run.txt").split("\n")
    steered = offset.deck("h", "c", VDD, 0.7735, "run.txt", start="steered").split("\n")
    print([line for line in steered if line.startswith((".ic", ".nodeset"))])
    assert ".ic v(xlf.c1)=0.7735" in clamped
    assert not any(line.startswith(".ic") for line in steered)
    for lines in (clamped, steered):
        assert ".nodeset v(xcp.rep)=0.7735 v(xlf.c1)=0.7735" in lines
        assert ".nodeset v(xlf.sense)=0.7735 v(xlf.fout)=0.7735" in lines
    with pytest.raises(SimulationError, match="not 'free'"):
        offset.deck("h", "c", VDD, 0.7735, "run.txt", start="free")


def test_deck_bounds_the_operating_point_by_iterations():
    for start in offset.STARTS:
        options = [line for line in offset.deck("h", "c", VDD, 0.7735, "run.txt", start=start).split("\n")
                   if line.startswith(".options")]
        assert options == [f".options method=trap klu itl1={offset.OP_ITERATIONS}"]
    assert offset.OP_ITERATIONS == 1000


def fake_runs(monkeypatch, tmp_path, failing):
    runs = []

    def run(text, folder, name):
        runs.append((name, ".ic v(xlf.c1)=0.7735" in text))
        if name in failing:
            raise SimulationError(f"{name}.sp: doAnalyses: TRAN:  Timestep too small")

    monkeypatch.setattr(offset.ngspice, "run", run)
    monkeypatch.setattr(offset.ngspice, "read_table", lambda path: {"path": path.name})
    monkeypatch.setattr(offset, "lock_cycle", lambda table, vdd: {"table": table["path"]})
    header = tmp_path / "h.spice"
    header.write_text(".param MC_MM_SWITCH=0\n.option seed=1\n")
    return runs, header


def test_run_cycle_starts_again_steered_when_the_clamped_start_fails(monkeypatch, tmp_path):
    runs, header = fake_runs(monkeypatch, tmp_path, {"offset_seed4"})
    found = offset.run_cycle(header, "c", VDD, 0.7735, tmp_path, 4)
    print(runs, found)
    assert runs == [("offset_seed4", True), ("offset_seed4_steered", False)]
    assert found == {"table": "offset_seed4_steered.txt"}


def test_run_cycle_keeps_the_clamped_start_that_works(monkeypatch, tmp_path):
    runs, header = fake_runs(monkeypatch, tmp_path, {"offset_seed4_steered"})
    assert offset.run_cycle(header, "c", VDD, 0.7735, tmp_path, 4) == {"table": "offset_seed4.txt"}
    assert [name for name, _ in runs] == ["offset_seed4"]


def test_run_cycle_fails_when_every_start_fails(monkeypatch, tmp_path):
    runs, header = fake_runs(monkeypatch, tmp_path, {"offset_seed5", "offset_seed5_steered"})
    with pytest.raises(SimulationError, match="offset_seed5 failed from every start"):
        offset.run_cycle(header, "c", VDD, 0.7735, tmp_path, 5)
    assert len(runs) == 2
