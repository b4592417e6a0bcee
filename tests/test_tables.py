"""Sizing table post-processing"""

import math

import numpy as np
import pytest

from pigram import tables
from pigram.ngspice import SimulationError, read_table

VDD = 1.8
SLOPE = 1.4 * 0.02585
THRESHOLD = 0.45
SPECIFIC = 2e-6
NAMES = {"id": "i(vs1)", "gm": "gm", "gds": "gds", "cgg": "cgg", "vth": "vth"}


def ekv(vgs):
    """Drain current and exact gm of an EKV-style device, smooth from weak to strong inversion."""
    x = (vgs - THRESHOLD) / (2 * SLOPE)
    soft = np.logaddexp(0, x)
    current = SPECIFIC * soft ** 2
    gm = SPECIFIC * 2 * soft / (1 + np.exp(-x)) / (2 * SLOPE)
    return current, gm


def sweep(vdd=VDD):
    voltages = -tables.MARGIN + tables.FINE_STEP * np.arange(tables.sweep_points(vdd))
    current, gm = ekv(voltages)
    return {"v-sweep": voltages, "i(vs1)": -current, "gm": gm, "gds": gm / 40,
            "cgg": np.full(voltages.size, 2e-15), "vth": np.full(voltages.size, THRESHOLD)}


def test_log_slope_of_an_exponential_is_exact():
    print("exponential current")
    vgs = np.arange(0, 0.5, 0.005)
    current = 1e-12 * np.exp(vgs / SLOPE)
    assert np.allclose(tables.log_slope(vgs, current)[1:-1], 1 / SLOPE, rtol=1e-9)


def test_log_slope_of_a_square_law():
    print("square-law current")
    vgs = np.arange(0.7, 1.8, 0.005)
    current = 1e-4 * (vgs - 0.5) ** 2
    assert np.allclose(tables.log_slope(vgs, current)[1:-1], 2 / (vgs[1:-1] - 0.5), rtol=1e-3)


def test_log_slope_refuses_zero_current():
    print("zero current")
    with pytest.raises(tables.TableError):
        tables.log_slope([0, 0.005, 0.01], [1e-12, 0, 2e-12])


def test_rows_of_a_synthetic_device():
    print("synthetic device rows")
    rows = tables.device_rows(sweep(), NAMES, 0.9, VDD, width=2.0)
    columns = dict(zip(tables.SWEEP_COLUMNS, rows.T))

    assert rows.shape == (73, len(tables.SWEEP_COLUMNS))
    assert np.allclose(columns["vgs"], 0.025 * np.arange(73), atol=1e-12)
    assert np.all(columns["vds"] == 0.9)

    current, gm = ekv(columns["vgs"])
    assert np.allclose(columns["id"], current, rtol=1e-12)
    assert np.allclose(columns["id_per_w"], current / 2.0 * 1e6, rtol=1e-12)
    assert np.allclose(columns["gm_id"], gm / current, rtol=2e-3)
    assert columns["gm_id"][0] == pytest.approx(1 / SLOPE, rel=2e-3)
    assert np.allclose(columns["gm_gds"], 40, rtol=1e-12)
    assert np.allclose(columns["ft"], gm / (2 * math.pi * 2e-15) * 1e-9, rtol=1e-12)


def test_gm_off_by_two_is_caught():
    print("model gm twice the swept slope")
    data = sweep()
    data["gm"] = 2 * data["gm"]
    with pytest.raises(tables.TableError, match="times the model's gm"):
        tables.device_rows(data, NAMES, 0.9, VDD)


def test_current_off_by_two_is_caught():
    print("swept current halved against the model gm")
    data = sweep()
    data["i(vs1)"] = data["i(vs1)"] / 2
    with pytest.raises(tables.TableError, match="times the model's gm"):
        tables.device_rows(data, NAMES, 0.9, VDD)


def test_rows_below_the_current_floor_are_left_out():
    print("current floor")
    data = sweep()
    low = data["v-sweep"] < 0.1975
    data["i(vs1)"][low] = 1e-19
    rows = tables.device_rows(data, NAMES, 0.9, VDD)
    assert rows[0, 1] == pytest.approx(0.225)


def test_truncated_sweep_fails():
    print("truncated sweep")
    data = {name: values[:-7] for name, values in sweep().items()}
    with pytest.raises(tables.TableError, match="truncated"):
        tables.device_rows(data, NAMES, 0.9, VDD)


def test_missing_column_fails():
    print("missing column")
    data = sweep()
    del data["cgg"]
    with pytest.raises(tables.TableError, match="no column"):
        tables.device_rows(data, NAMES, 0.9, VDD)


def test_not_finite_value_fails():
    print("value not finite")
    data = sweep()
    data["gds"][100] = np.nan
    with pytest.raises(tables.TableError, match="not finite"):
        tables.device_rows(data, NAMES, 0.9, VDD)


def write_sweep(path, data, cut=None):
    names = list(data)
    lines = [" ".join(names)]
    lines += [" ".join(f"{data[name][row]:.8e}" for name in names) for row in range(len(data["v-sweep"]))]
    text = "\n".join(lines) + "\n"
    path.write_text(text if cut is None else text[:cut])


def test_sweep_file_round_trip(tmp_path):
    print("sweep file read back")
    path = tmp_path / "sweep.txt"
    write_sweep(path, sweep())
    rows = tables.device_rows(read_table(path), NAMES, 0.9, VDD)
    assert rows.shape[0] == 73


def test_sweep_file_cut_mid_row_fails(tmp_path):
    print("sweep file cut in the middle of a row")
    path = tmp_path / "sweep.txt"
    write_sweep(path, sweep())
    size = len(path.read_text())
    write_sweep(path, sweep(), cut=size - 30)
    with pytest.raises(SimulationError):
        read_table(path)


def test_garbled_sweep_file_fails(tmp_path):
    print("garbled sweep file")
    path = tmp_path / "sweep.txt"
    write_sweep(path, sweep())
    lines = path.read_text().split("\n")
    lines[40] = lines[40].replace("e-", "x-", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(SimulationError):
        read_table(path)


def edges(time, points, level):
    """Piecewise-linear waveform through (time, value) points, sampled on time."""
    times, values = zip(*points)
    return np.interp(time, times, np.asarray(values) * level)


def inverter_waves():
    """Two periods of an inverter: fall delay 60 ps with a 50 ps slew, rise delay 90 ps with an 80 ps slew."""
    time = np.arange(0, 5e-9, 1e-12)
    node_in = edges(time, [(0, 0), (0.96e-9, 0), (1.04e-9, 1), (1.96e-9, 1), (2.04e-9, 0), (2.96e-9, 0),
                           (3.04e-9, 1), (3.96e-9, 1), (4.04e-9, 0), (5e-9, 0)], VDD)
    falls, rises = (1.06e-9, 3.06e-9), (2.09e-9, 4.09e-9)
    points = [(0, 1)]
    for middle in sorted(falls + rises):
        span = 50e-12 / 0.6 if middle in falls else 80e-12 / 0.6
        before = 1 if middle in falls else 0
        points += [(middle - span / 2, before), (middle + span / 2, 1 - before)]
    points.append((5e-9, points[-1][1]))
    return time, node_in, edges(time, points, VDD)


def test_inverter_delays_and_slews():
    print("inverter delays and slews")
    time, node_in, node_out = inverter_waves()
    fall_delay, fall_slew = tables.transition(time, node_in, node_out, VDD, input_rising=True)
    rise_delay, rise_slew = tables.transition(time, node_in, node_out, VDD, input_rising=False)
    assert fall_delay == pytest.approx(60e-12, abs=0.2e-12)
    assert fall_slew == pytest.approx(50e-12, abs=0.2e-12)
    assert rise_delay == pytest.approx(90e-12, abs=0.2e-12)
    assert rise_slew == pytest.approx(80e-12, abs=0.2e-12)


def test_delay_rows_keep_rise_and_fall_apart():
    print("rise and fall columns")
    time, node_in, node_out = inverter_waves()
    columns = {"time": time}
    for index in range(len(tables.INVERTER_WIDTHS)):
        columns[f"v(b{index})"], columns[f"v(c{index})"] = node_in, node_out
    corner = {"name": "tt", "vdd": VDD}
    row = dict(zip(tables.DELAY_COLUMNS, tables.delay_rows(columns, corner)[0]))
    assert row["fall_delay"] == pytest.approx(60, abs=0.2)
    assert row["rise_delay"] == pytest.approx(90, abs=0.2)
    assert row["fall_slew"] == pytest.approx(50, abs=0.2)
    assert row["rise_slew"] == pytest.approx(80, abs=0.2)


def test_run_cut_before_the_output_edge_fails():
    print("run ends before the output answers")
    time, node_in, node_out = inverter_waves()
    keep = time < 3.05e-9
    with pytest.raises(tables.TableError):
        tables.transition(time[keep], node_in[keep], node_out[keep], VDD, input_rising=True)


def test_single_input_edge_fails():
    print("one input edge only")
    time, node_in, node_out = inverter_waves()
    keep = time < 1.9e-9
    with pytest.raises(tables.TableError, match="input edges"):
        tables.transition(time[keep], node_in[keep], node_out[keep], VDD, input_rising=True)


def test_csv_round_trip(tmp_path):
    print("CSV written and read back")
    path = tmp_path / "table.csv"
    tables.write_csv(path, ("corner", "vgs", "id"), [["tt", 0.025, 1.234567e-6], ["ss_hot", 0.05, 2.5e-6]])
    text = path.read_text().split("\n")
    assert text[0] == tables.HEADER
    assert text[2] == "tt,0.025,1.235e-06"
    columns = tables.load(path)
    assert columns["corner"] == ["tt", "ss_hot"]
    assert np.allclose(columns["id"], [1.235e-6, 2.5e-6])


def test_csv_row_of_wrong_length_fails(tmp_path):
    print("CSV row of the wrong length")
    with pytest.raises(tables.TableError):
        tables.write_csv(tmp_path / "table.csv", ("vgs", "id"), [[0.025]])
    path = tmp_path / "cut.csv"
    path.write_text(f"{tables.HEADER}\nvgs,id\n0.025,1e-6\n0.05\n")
    with pytest.raises(tables.TableError):
        tables.load(path)


def test_project_corners():
    print("corners of the limits file")
    found = {corner["name"]: corner for corner in tables.corners()}
    assert found["tt"] == {"name": "tt", "process": "tt", "vdd": 1.8, "temp": 25}
    assert found["ss_hot"]["process"] == "ss" and found["ss_hot"]["vdd"] == 1.71
    assert found["ff_cold"]["temp"] == -40


def test_missing_corner_list_fails(tmp_path):
    print("limits file without corners")
    path = tmp_path / "limits.toml"
    path.write_text('kind = "models"\n')
    with pytest.raises(tables.TableError):
        tables.corners(path)


def test_sweep_deck_lengths_per_device():
    print("sweep deck of the low-threshold PMOS")
    deck, found = tables.sweep_deck({"name": "tt", "process": "tt", "vdd": 1.8, "temp": 25})
    lengths = sorted(table["length"] for table in found if table["device"] == "pfet_01v8_lvt")
    assert lengths == [0.35, 0.35, 0.5, 0.5, 1.0, 1.0, 2.0, 2.0]
    assert "sky130_fd_pr__pfet_01v8_lvt W=2 L=0.15" not in deck
    assert "sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35" in deck
    assert "sky130_fd_pr__nfet_01v8 W=2 L=0.15" in deck
    assert len(found) == 2 * sum(map(len, tables.LENGTHS.values()))
