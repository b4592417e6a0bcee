"""Bands held across the temperature range"""

import json

import numpy as np
import pytest

from pigram import drift
from pigram.model import Parameters

GRID = [0.0, 0.5, 0.85, 1.2, 1.8]


def rows(base, step=40e6, slope=200e6):
    return [[base + code * step + slope * (volts - 0.85) for volts in GRID] for code in range(16)]


def straight(base, step=40e6, slope=200e6, vmid=0.85):
    """A loop whose code c runs at base + c step + slope (vctrl - 0.85 V), searched at vmid."""
    loop = Parameters.typical().with_tuning(GRID, rows(base, step, slope), "straight lines")
    loop.vmid = vmid
    return loop


def saved(tmp_path, table):
    path = tmp_path / "tuning.json"
    path.write_text(json.dumps({"grid": GRID, "four": table, "temp": 125, "vdd": 1.71}))
    return path


# Search and reach

def test_searched_code_is_the_nearest_at_vmid():
    table = straight(500e6)
    print([drift.searched_code(table, rate) for rate in (800, 600)])
    assert drift.searched_code(table, 800)[0] == 8
    assert drift.searched_code(table, 600)[0] == 2
    assert drift.searched_code(table, 800)[1] == pytest.approx(32 * 820e6 / 800e6)


def test_searched_code_counts_at_the_loop_vmid():
    assert drift.searched_code(straight(500e6, vmid=0.85), 800)[0] == 8
    assert drift.searched_code(straight(500e6, vmid=0.6), 800)[0] == 9
    assert drift.searched_code(straight(500e6, vmid=0.6), 800)[1] == pytest.approx(32 * 810e6 / 800e6)


def test_searched_code_takes_the_lower_on_a_tie():
    assert drift.searched_code(straight(775e6, step=50e6), 800)[0] == 0
    assert drift.searched_code(straight(774e6, step=50e6), 800)[0] == 1
    assert drift.searched_code(straight(776e6, step=50e6), 800)[0] == 0


def test_searched_code_fails_only_past_the_end_counts():
    assert drift.searched_code(straight(450e6, step=10e6), 800)[:3:2] == (15, True)
    assert drift.searched_code(straight(450e6, step=10e6), 600)[:3:2] == (15, False)
    assert drift.searched_code(straight(900e6), 800)[:3:2] == (0, True)
    assert drift.searched_code(straight(860e6), 800)[:3:2] == (0, False)


def test_reach_known_answer_and_sign():
    table = straight(500e6)
    low, high, margin = drift.reach(table, 8, 800)
    assert (low, high) == pytest.approx((750e6, 890e6))
    assert margin == pytest.approx(50 / 800 * 100)
    assert drift.reach(table, 2, 800)[2] == pytest.approx((650e6 - 800e6) / 800e6 * 100)
    assert drift.reach(table, 15, 800)[2] == pytest.approx((800e6 - 1030e6) / 800e6 * 100)


def test_cases_hold_each_code_at_the_other_end_both_ways():
    cold, hot = straight(560e6), straight(440e6)
    tables = {}
    for process, (first, second) in drift.ENDS.items():
        tables[first], tables[second] = cold, hot
    rows = drift.cases(tables)
    assert len(rows) == 12
    warming = next(row for row in rows if row["process"] == "ss" and row["rate"] == 800
                   and row["searched_at"] == "ss_cold")
    cooling = next(row for row in rows if row["process"] == "ss" and row["rate"] == 800
                   and row["searched_at"] == "ss_hot")
    print(warming, cooling)
    assert (warming["code"], warming["held_at"], warming["code_there"]) == (6, "ss_hot", 9)
    assert (cooling["code"], cooling["held_at"], cooling["code_there"]) == (9, "ss_cold", 6)
    assert warming["margin_pct"] == pytest.approx((680e6 + 70e6 - 800e6) / 800e6 * 100)
    assert cooling["margin_pct"] == pytest.approx((800e6 - 920e6 + 70e6) / 800e6 * 100)


# Stored tables

def test_read_table_known_answer(tmp_path):
    table = drift.read_table(saved(tmp_path, rows(500e6)))
    assert table["four"][3][2] == pytest.approx(620e6)
    assert table["grid"].tolist() == GRID


@pytest.mark.parametrize("change", ["short", "negative", "text", "grid"])
def test_read_table_refuses_a_bad_table(tmp_path, change):
    four = rows(500e6)
    if change == "short":
        four = four[:15]
    elif change == "negative":
        four[4][1] = -1.0
    elif change == "text":
        four[4][1] = "fast"
    path = saved(tmp_path, four)
    if change == "grid":
        path.write_text(json.dumps({"grid": GRID[::-1], "four": four}))
    with pytest.raises(drift.DriftError):
        drift.read_table(path)


def test_read_table_refuses_a_missing_or_cut_file(tmp_path):
    with pytest.raises(drift.DriftError, match="missing"):
        drift.read_table(tmp_path / "absent.json")
    path = saved(tmp_path, rows(500e6))
    path.write_text(path.read_text()[:200])
    with pytest.raises(drift.DriftError, match="not a tuning table"):
        drift.read_table(path)
