"""wrdata table reader"""

from pathlib import Path

import numpy as np
import pytest

from pigram import measure, ngspice
from pigram.ngspice import SimulationError, read_table, transient_work

CASES = Path(__file__).parent / "cases"


# Read a good table

def test_columns_by_name():
    table = read_table(CASES / "triangle.txt")
    assert list(table) == ["time", "v(clk)", "i(vdd)"]
    assert all(column.size == 13 for column in table.values())
    assert np.allclose(np.diff(table["time"]), 2.5e-9, rtol=0, atol=1e-18)
    assert list(table["v(clk)"][:5]) == [0.0, 0.9, 1.8, 0.9, 0.0]
    assert np.all(table["i(vdd)"] == -2e-3)


def test_table_feeds_measurements():
    table = read_table(CASES / "triangle.txt")
    assert measure.frequency(table["time"], table["v(clk)"], 1.0) == pytest.approx(100e6, rel=1e-9)
    assert measure.average_power(table["time"], table["i(vdd)"], 1.8, 5e-9, 25e-9) == pytest.approx(3.6e-3)


# Refuse bad files

@pytest.mark.parametrize("name, message", [
    ("missing.txt", "missing"),
    ("header_only.txt", "fewer than two"),
    ("short_row.txt", "line 7: 2 values for 3 names"),
    ("garbled.txt", "line 8: not a number"),
    ("nan.txt", "line 6: NaN"),
    ("truncated.txt", "truncated"),
])
def test_bad_case_files(name, message):
    with pytest.raises(SimulationError, match=message):
        read_table(CASES / name)


def test_empty_file(tmp_path):
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(SimulationError, match="no data"):
        read_table(tmp_path / "empty.txt")


def test_one_row(tmp_path):
    (tmp_path / "one.txt").write_text(" time  v(a) \n 0.0  1.0 \n")
    with pytest.raises(SimulationError, match="1 data rows"):
        read_table(tmp_path / "one.txt")


def test_repeated_names(tmp_path):
    # Check the layout that wrdata gives without wr_singlescale
    (tmp_path / "scales.txt").write_text(" time  v(a)  time  v(b) \n 0 1 0 2 \n 1 1 1 2 \n")
    with pytest.raises(SimulationError, match="repeated column names"):
        read_table(tmp_path / "scales.txt")


def test_binary_file(tmp_path):
    (tmp_path / "raw.txt").write_bytes(b"\xff\xfe\x00binary\n")
    with pytest.raises(SimulationError, match="not a text table"):
        read_table(tmp_path / "raw.txt")


# Read the work of a transient

def test_transient_work_from_a_log():
    work = transient_work((CASES / "rusage.log").read_text())
    assert work == {"points": 8204, "iterations": 36597, "rejected": 0}


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("Transient timepoints = 8204\n", ""), "0 lines of 'Transient timepoints'"),
    (lambda text: text + "Transient iterations = 5\n", "2 lines of 'Transient iterations'"),
    (lambda text: text.replace("Rejected timepoints = 0", "Rejected timepoints = many"), "not a count"),
    (lambda text: text.replace("Transient iterations = 36597", "Transient iterations = 36"), "36 iterations for 8204"),
    (lambda text: "", "0 lines"),
])
def test_transient_work_refuses_a_bad_log(change, message):
    with pytest.raises(SimulationError, match=message):
        transient_work(change((CASES / "rusage.log").read_text()))


# Stepping for repeats of a deck

GMIN_SOLVED = "Note: Starting dynamic gmin stepping\nNote: Compatibility modes selected: hs a\n"
SOURCE_SOLVED = ("Note: Starting dynamic gmin stepping\nNote: Starting true gmin stepping\n"
                 "Note: Starting source stepping\nNote: Source stepping completed\n")
TRANSIENT_SOLVED = ("Note: Starting dynamic gmin stepping\nNote: Starting true gmin stepping\n"
                    "Note: Starting source stepping\nNote: Transient op started\n"
                    "Note: Transient op finished successfully\n")


@pytest.mark.parametrize("log, options", [
    (SOURCE_SOLVED, "gminsteps=0"),
    (GMIN_SOLVED, ""),
    (TRANSIENT_SOLVED, ""),
    ("", ""),
    (SOURCE_SOLVED.replace("Note: Source stepping completed\n", ""), ""),
])
def test_repeat_options_skip_gmin_stepping_only_where_source_stepping_solved(log, options):
    print(f"log notes {log.count('Note:')}: options {options!r}")
    assert ngspice.repeat_options(log) == options


# Read the initial transient solution

def test_initial_solution_from_a_log():
    solution = ngspice.initial_solution((CASES / "initial_solution.log").read_text())
    assert solution == {"vdd": 1.8, "ref": 0.0, "xpll.xlf.c1": 0.8153, "xpll.xvco.out1p": 1.7931,
                        "xpll.fb": 4.6426e-09}


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("Initial Transient Solution", "Operating point"), "0 initial transient solutions"),
    (lambda text: text + "Initial Transient Solution\n", "2 initial transient solutions"),
    (lambda text: text.replace("0.8153\n", "0.8153 V\n"), "unreadable line"),
    (lambda text: text.replace("1.7931", "1.79x1"), "not a voltage"),
    (lambda text: text.replace("1.7931", "nan"), "NaN"),
    (lambda text: text.split("vip#branch")[0].rstrip("\n") + "\n", "without its closing blank line"),
    (lambda text: text.split("----                                   -------")[0], "no table"),
])
def test_initial_solution_refuses_a_bad_log(change, message):
    with pytest.raises(SimulationError, match=message):
        ngspice.initial_solution(change((CASES / "initial_solution.log").read_text()))


def test_nodeset_lines_keep_the_decks_own_settings():
    solution = {"a": 0.5, "b": 1.25, "xpll.xlf.c1": 0.8, "xpll.xlf.sense": 0.8, "c": 1.8}
    deck = "* loop\n.IC v(XPLL.XLF.C1)=0.9\n.nodeset v(xpll.xlf.sense)=0.9 v(xpll.xlf.fout)=0.9\n.tran 5p 10n\n"
    lines = ngspice.nodeset_lines(solution, deck, per_line=2)
    assert lines == [".nodeset v(a)=0.5 v(b)=1.25", ".nodeset v(c)=1.8"]


# Operating points solved by source stepping

NEWTON = "Doing analysis at TEMP = 25.000000\nInitial Transient Solution\n"
STEPPED = "Note: Starting source stepping\nNote: Source stepping completed\n"
LADDER = ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
          "Note: Starting true gmin stepping\nNote: True gmin stepping completed\n")
STEPPING_FAILED = "Note: Starting source stepping\nWarning: source stepping failed\nNote: Transient op started\n"


@pytest.mark.parametrize("log, solved", [
    (NEWTON, True),
    (STEPPED, True),
    (NEWTON + STEPPED + STEPPED, True),
    (LADDER, False),
    (STEPPING_FAILED, False),
    (STEPPED + STEPPING_FAILED, False),
    (STEPPING_FAILED + STEPPED, False),
    ("Note: Starting source stepping\n", False),
])
def test_source_stepping_counts_only_where_every_point_was_solved_by_it(log, solved):
    print(f"notes {ngspice.op_steps(log)}: solved {solved}")
    assert ngspice.solved_by_source_stepping(log) is solved


# Run commands on one circuit in a session

RC_DECK = """* RC session
v1 a 0 1
r1 a b 1k
c1 b 0 1p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
.endc
.end
"""


def charge(folder, name):
    table = read_table(folder / f"{name}.txt")
    return float(np.interp(1e-9, table["time"], table["v(b)"]))


def test_session_runs_each_command_on_the_circuit_as_it_stands(tmp_path):
    with ngspice.Session(RC_DECK, tmp_path, "rc") as session:
        print("first run: 1 kOhm, 1 pF")
        session.send(["tran 1p 3n uic", "wrdata first.txt v(b)", "destroy all"])
        print("second run: 2 kOhm")
        text = session.send(["alter r1 resistance = 2k", "tran 1p 3n uic", "wrdata second.txt v(b)"])
    assert "No. of Data Rows" in text
    assert charge(tmp_path, "first") == pytest.approx(1 - np.exp(-1), abs=2e-3)
    assert charge(tmp_path, "second") == pytest.approx(1 - np.exp(-0.5), abs=2e-3)
    assert "alter r1 resistance = 2k" in (tmp_path / "rc.log").read_text()


def test_session_refuses_an_unknown_command(tmp_path):
    with pytest.raises(SimulationError, match="no such command"):
        with ngspice.Session(RC_DECK, tmp_path, "rc") as session:
            session.send(["trna 1p 3n"])


def test_session_refuses_a_deck_that_does_not_load(tmp_path):
    with pytest.raises(SimulationError):
        with ngspice.Session(RC_DECK.replace("r1 a b 1k", ".include nowhere.sp"), tmp_path, "rc") as session:
            session.send(["tran 1p 3n uic"])


def test_session_refuses_a_missing_vector(tmp_path):
    with pytest.raises(SimulationError, match="no such vector"):
        with ngspice.Session(RC_DECK, tmp_path, "rc") as session:
            session.send(["tran 1p 3n uic", "wrdata first.txt v(nowhere)"])


def test_session_leaves_an_error_to_the_caller_when_asked(tmp_path):
    with ngspice.Session(RC_DECK, tmp_path, "rc") as session:
        text = session.send(["tran 1p 3n uic", "wrdata first.txt v(nowhere)"], check=False)
        print("error left to the caller, then the run again")
        assert "no such vector" in text and not ngspice.solved_by_source_stepping(text)
        session.send(["wrdata first.txt v(b)"])
        with pytest.raises(SimulationError, match="no such command"):
            session.send(["trna 1p 3n"], check=False)
    assert charge(tmp_path, "first") == pytest.approx(1 - np.exp(-1), abs=2e-3)
