"""Crossing corners"""

import json
import shutil
from pathlib import Path

import pytest

from pigram import crossings

CASES = Path(__file__).resolve().parent / "cases"
PFD = {"win_skew_0": 0, "win_fb_late_150": 0, "win_ref_late_150": 0, "win_fb_late_250": 1,
       "win_ref_late_250": 1, "up_width_ps": 470.8, "dn_width_ps": 477.6}
DIVIDERS = {"fb_800_mhz": 100.0, "fbc_800_mhz": 50.0, "fb_600_mhz": 100.0, "fbc_600_mhz": 50.0,
            "fb_200_mhz": 100.0, "fbc_200_mhz": 50.0, "fb_fast4_mhz": 162.5, "fb_fast3_mhz": 216.7,
            "fb_high_600_ns": 3.3}


def works(bench, figures):
    return {item["figure"]: item["works"] for item in crossings.check_function(bench, figures)}


# Configuration

def test_config_holds_every_crossing_once():
    text = crossings.config_text()
    print(text)
    assert text.startswith('include = "signoff/pigram.toml"')
    assert text.count("[[corner]]") == 3
    assert 'name = "ss_cold"' not in text
    assert 'name = "ff_hot_low"\nprocess = "ff"\nvdd = 1.71\ntemp = 125\nres = "low"' in text
    assert 'name = "ss_passives_low"\nprocess = "ss"\nvdd = 1.71\ntemp = 125\nres = "low"\ncap = "low"' in text
    assert 'name = "ff_passives_high"\nprocess = "ff"\nvdd = 1.89\ntemp = -40\nres = "high"\ncap = "high"' in text


# Run logs

def test_figures_from_a_run_log():
    figures = crossings.read_figures((CASES / "crossings_pfd_run.log").read_text())
    assert figures["up_width_ps"] == pytest.approx(470.8)
    assert figures["width_difference_ps"] == pytest.approx(-6.8)
    assert figures["win_fb_late_250"] == 1
    assert "Circuit" not in figures


def test_last_value_of_a_figure_wins():
    assert crossings.read_figures("a = 1\na = 2\n") == {"a": 2.0}
    assert crossings.read_figures("a = 2\na = 1\n") == {"a": 1.0}


def test_cut_off_line_is_not_read():
    figures = crossings.read_figures((CASES / "crossings_pfd_truncated.log").read_text())
    assert figures == {"win_skew_0": 0.0}
    assert not all(works("pfd", figures).values())


def test_garbled_lines_are_not_figures():
    assert crossings.read_figures("a = 1.2.3\nb = fast\nc = 4e-3\n") == {"c": 0.004}


def test_rows_from_signoff_output():
    rows = crossings.read_rows((CASES / "crossings_filter.log").read_text())
    assert rows["filter_preset"]["status"] == "met on the schematic"
    assert rows["filter_preset"]["value"] == pytest.approx(95.71)
    assert rows["filter_preset"]["unit"] == "ns"
    assert rows["follower_offset"]["value"] == pytest.approx(6.2)
    assert rows["follower_offset"]["status"] == "missed on the schematic"
    assert "(at most 5)" in rows["follower_offset"]["text"]


# Values table

def test_worst_sample_from_a_row_line():
    line = ("row follower_offset, missed on the schematic: 15.84203 mV (at most 5) at ss_cold sample 5; "
            "10 values from 8.6815 to 15.842, 10 outside\n")
    row = crossings.read_rows(line)["follower_offset"]
    assert row["value"] == pytest.approx(15.84203)
    assert row["unit"] == "mV"


def test_row_without_figure_is_kept_unmeasured():
    row = crossings.read_rows("row trim_margin, not measured: 1 of 1 runs gave no value\n")["trim_margin"]
    assert row["value"] is None
    assert crossings.verdict({"rows": {"trim_margin": row}, "function": [], "returncode": 1,
                              "problems": ["row trim_margin has no figure"]}) == "incomplete"


def test_values_with_netlist():
    values = crossings.read_values(CASES / "crossings_values.csv")
    assert values["filter_preset"] == {"value": 95.71, "unit": "ns", "netlist": "schematic"}
    assert values["follower_offset"]["value"] == pytest.approx(6.2)


@pytest.mark.parametrize("name", ["crossings_values_text.csv", "crossings_values_no_netlist.csv"])
def test_bad_values_fail(name):
    with pytest.raises(crossings.CrossingError):
        crossings.read_values(CASES / name)


# Function of benches without rows

def test_detector_works_with_its_window():
    assert all(works("pfd", PFD).values())


def test_detector_window_flag_swapped():
    assert not works("pfd", {**PFD, "win_fb_late_150": 1})["win_fb_late_150"]
    assert not works("pfd", {**PFD, "win_ref_late_250": 0})["win_ref_late_250"]


def test_dividers_catch_a_factor_of_two():
    assert all(works("dividers", DIVIDERS).values())
    assert not works("dividers", {**DIVIDERS, "fb_800_mhz": 200.0})["fb_800_mhz"]
    assert not works("dividers", {**DIVIDERS, "fbc_600_mhz": 100.0})["fbc_600_mhz"]
    assert not works("dividers", {**DIVIDERS, "fb_high_600_ns": 1.65})["fb_high_600_ns"]


def test_missing_figure_does_not_work():
    figures = dict(DIVIDERS)
    del figures["fb_200_mhz"]
    assert works("dividers", figures)["fb_200_mhz"] is False


# Verdict

def record(rows=(), function=(), returncode=0, problems=()):
    return {"rows": {name: {"status": status, "text": "", "value": 1.0, "unit": "", "netlist": "schematic"}
                     for name, status in rows},
            "function": [{"figure": name, "value": 1.0, "works": flag} for name, flag in function],
            "returncode": returncode, "problems": list(problems)}


def test_verdict_lists_every_miss_in_either_order():
    first = record(rows=[("a", "missed on the schematic"), ("b", "met on the schematic")])
    second = record(rows=[("b", "met on the schematic"), ("a", "missed on the schematic")])
    assert crossings.verdict(first) == crossings.verdict(second) == "missed a"
    assert crossings.verdict(record(function=[("x", True), ("y", False)])) == "missed y"
    assert crossings.verdict(record(function=[("y", False), ("x", True)])) == "missed y"


def test_verdict_of_a_clean_run():
    assert crossings.verdict(record(rows=[("a", "met on the schematic")])) == "met"


def test_failed_or_incomplete_run_never_passes():
    assert crossings.verdict(record(rows=[("a", "met on the schematic")], returncode=1)) == "failed to run"
    assert crossings.verdict(record(returncode=2)) == "failed to run"
    assert crossings.verdict(record(rows=[("a", "met on the schematic")], problems=["cut"])) == "incomplete"
    assert crossings.verdict(record()) == "no rows"


# Collected run

def test_collect_reads_a_run_folder(tmp_path):
    out = tmp_path / "out"
    (out / "spec" / "pfd" / "ss_cold").mkdir(parents=True)
    shutil.copy(CASES / "crossings_pfd_run.log", out / "spec" / "pfd" / "ss_cold" / "run.log")
    log = tmp_path / "pfd.log"
    log.write_text("pfd ss_cold: win_skew_0=0\n")
    found = crossings.collect("pfd", out, log)
    assert found["problems"] == []
    assert found["samples"] == 1
    assert all(item["works"] for item in found["function"])


def test_failed_measure_stops_a_bench_without_rows(tmp_path):
    out = tmp_path / "out"
    (out / "spec" / "pfd" / "ss_cold").mkdir(parents=True)
    text = (CASES / "crossings_pfd_run.log").read_text()
    text += " meas tran out_rise when v(outa)=8.550000e-01 rise=1 td=8.752370e-09 failed!\n"
    (out / "spec" / "pfd" / "ss_cold" / "run.log").write_text(text)
    found = crossings.collect("pfd", out, tmp_path / "missing.log")
    assert found["failed_measures"] == ["out_rise"]
    assert crossings.verdict({**found, "returncode": 0}).startswith("missed")


def test_collect_flags_missing_logs_and_values(tmp_path):
    log = tmp_path / "filter.log"
    shutil.copy(CASES / "crossings_filter.log", log)
    found = crossings.collect("filter", tmp_path / "out", log)
    assert any("values.csv" in problem for problem in found["problems"])
    assert any("no run log" in problem for problem in found["problems"])
    assert crossings.verdict({**found, "returncode": 0}) == "incomplete"


def test_table_names_netlist_and_status():
    rows = {"filter_preset": {"status": "met on the schematic", "text": "95.71 ns (at most 150) at ss_cold",
                              "value": 95.71, "unit": "ns", "netlist": "schematic"}}
    text = crossings.table([{"bench": "filter", "crossing": "ss_cold", "rows": rows, "function": [],
                             "returncode": 0, "problems": []}])
    assert "- ``filter_preset``\n     - at most 150\n     - schematic\n     - 95.71 ns, met\n" in text


def test_ring_core_netlist_is_named(tmp_path):
    (tmp_path / "netlists").mkdir()
    assert crossings.ring_core_netlist(tmp_path) == ""
    (tmp_path / "netlists" / "ring_core.spice").write_text("* ring_core, extracted by Magic\n.subckt ring_core\n")
    assert crossings.ring_core_netlist(tmp_path) == "extracted"
    (tmp_path / "netlists" / "ring_core.spice").write_text("* Ring core\n.subckt ring_core extracted\n")
    assert crossings.ring_core_netlist(tmp_path) == "schematic"


def test_command_bench_log_is_read(tmp_path):
    folder = tmp_path / "spec" / "bands" / "ss_cold"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("band bench at ss_cold\nf4_lowest_mhz = 400.5\n")
    assert crossings.run_logs(tmp_path, "bands") == [folder / "command.log"]


def test_stretch_rows_gate_nothing():
    stretch = crossings.stretch_rows()
    assert stretch == {"reference_spur", "relock_self_refresh"}
    missed = record(rows=[("relock_self_refresh", "missed on the schematic"), ("cold_lock", "met on the schematic")])
    assert crossings.verdict(missed, stretch) == "met"
    assert crossings.verdict(missed) == "missed relock_self_refresh"
    unmeasured = record(rows=[("cold_lock", "met on the schematic")], problems=["row reference_spur has no figure"])
    assert crossings.verdict(unmeasured, stretch) == "met"
    assert crossings.verdict(unmeasured) == "incomplete"
