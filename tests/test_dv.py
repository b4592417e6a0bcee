"""Controller bench: search rules, result files and band counts"""

import json
from pathlib import Path

import pytest

from dv import bench, reference
from dv.bench import vmid_counts
from dv.reference import BenchError
from pigram.model import Parameters

CASES = Path(__file__).resolve().parent / "cases"


# Search rules

@pytest.mark.parametrize("trace, expected", [
    ([(8, 40), (4, 30), (6, 34), (5, 31)], (5, False)),
    ([(8, 40), (4, 28), (6, 33), (5, 30)], (6, False)),
    ([(8, 40), (4, 30), (6, 33), (5, 31)], (5, False)),
    ([(8, 32), (12, 40), (10, 36), (9, 34)], (8, False)),
    ([(8, 50), (4, 44), (2, 38), (1, 33), (0, 29)], (1, False)),
    ([(8, 52), (4, 43), (2, 39), (1, 37), (0, 35)], (0, False)),
    ([(8, 55), (4, 46), (2, 42), (1, 39), (0, 36)], (0, True)),
    ([(8, 14), (12, 20), (14, 26), (15, 30)], (15, False)),
    ([(8, 14), (12, 20), (14, 26), (15, 29)], (15, True)),
    ([(8, 14), (12, 20), (14, 26), (15, 28)], (15, True)),
    ([(8, 0), (12, 0), (14, 0), (15, 0)], (15, True)),
])
def test_search_known_answers(trace, expected):
    print("trace", trace)
    assert reference.search(trace) == expected


def test_search_keeps_a_count_of_exactly_the_target():
    kept = reference.search([(8, 32), (12, 40), (10, 36), (9, 34)])
    dropped = reference.search([(8, 33), (4, 20), (6, 26), (7, 29)])
    assert kept == (8, False)
    assert dropped == (8, False)


@pytest.mark.parametrize("trace", [
    [(4, 30), (8, 40), (6, 34), (5, 31)],
    [(8, 50), (4, 44), (2, 38), (1, 33)],
    [(8, 40), (4, 30), (6, 34), (5, 31), (6, 34)],
    [(8, 40), (4, 30), (6, 34)],
    [(8, 40.0), (4, 30), (6, 34), (5, 31)],
    [(16, 40), (4, 30), (6, 34), (5, 31)],
    [(8, 40, 1), (4, 30), (6, 34), (5, 31)],
    "8 40 4 30",
])
def test_search_refuses_a_garbled_trace(trace):
    with pytest.raises(BenchError):
        reference.search(trace)


# Result files

def test_results_known_answer():
    cases = reference.read_results(CASES / "logic_results.json")
    assert [name for name, _, _ in cases] == ["cold_800", "cal_fail_slow", "loss_by_win"]
    assert [passed for _, passed, _ in cases] == [True, False, True]


@pytest.mark.parametrize("name", ["logic_unfinished.json", "logic_garbled_case.json", "logic_truncated.json",
                                  "logic_missing.json"])
def test_results_refuse_a_bad_file(name):
    with pytest.raises(BenchError):
        reference.read_results(CASES / name)


def test_results_refuse_a_case_named_twice(tmp_path):
    case = {"name": "cold_800", "passed": True, "detail": ""}
    path = tmp_path / "results.json"
    path.write_text(json.dumps({"cases": [case, case], "complete": True}))
    with pytest.raises(BenchError):
        reference.read_results(path)


def test_reset_figure_known_answer():
    assert reference.read_figure((CASES / "logic_reset.log").read_text(), "reset_unknowns") == 1


@pytest.mark.parametrize("name", ["logic_reset_twice.log", "logic_reset_garbled.log", "logic_results.json"])
def test_reset_figure_refuses_a_bad_log(name):
    with pytest.raises(BenchError):
        reference.read_figure((CASES / name).read_text(), "reset_unknowns")


# Band counts at vmid

def test_vmid_counts_known_answer():
    parameters = Parameters.typical()
    for rate, mode, ratio in ((800, "four", 8), (600, "four", 6), (200, "fourteen", 2)):
        counts = vmid_counts(parameters, rate)
        expected = [32 * parameters.frequency(mode, code, parameters.vmid) * 10e-9 / ratio for code in range(16)]
        print(rate, [round(count, 2) for count in counts])
        assert counts == pytest.approx(expected, rel=1e-3)


def test_vmid_counts_follow_the_scale():
    parameters = Parameters.typical()
    assert vmid_counts(parameters.scaled(2.0), 800) == pytest.approx(
        [2 * count for count in vmid_counts(parameters, 800)], rel=1e-3)


def test_vmid_counts_refuse_an_unknown_rate():
    with pytest.raises(KeyError):
        vmid_counts(Parameters.typical(), 400)


# Tuning at the ends of the temperature range

def test_drift_parameters_take_the_stored_table():
    table = json.loads(bench.DRIFT_TABLES.read_text())["corners"]["ss_cold"]
    parameters = bench.drift_parameters("ss_cold")
    assert parameters.grid.tolist() == table["grid"]
    assert parameters.frequency("four", 7, table["grid"][2]) == pytest.approx(table["four"][7][2])
    assert parameters.frequency("four", 7, 0.85) != pytest.approx(Parameters.typical().frequency("four", 7, 0.85))


@pytest.mark.parametrize("text", ["", "{", '{"corners": {}}', '{"corners": {"ss_cold": {"grid": [0, 1]}}}'])
def test_drift_parameters_refuse_a_bad_file(tmp_path, monkeypatch, text):
    path = tmp_path / "drift.json"
    path.write_text(text)
    monkeypatch.setattr(bench, "DRIFT_TABLES", path)
    with pytest.raises(BenchError, match="holds no loop at ss_cold"):
        bench.drift_parameters("ss_cold")


def test_drift_parameters_refuse_a_missing_file(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "DRIFT_TABLES", tmp_path / "absent.json")
    with pytest.raises(BenchError):
        bench.drift_parameters("ss_cold")
