"""Reference rules of the band search and the bench's result files"""

import json
import re
from pathlib import Path

TARGET = 32
FAST_LIMIT = 35
SLOW_LIMIT = 30
CODES = 16


class BenchError(ValueError):
    pass


def _whole(value, low, high, what):
    if isinstance(value, bool) or not isinstance(value, int) or not low <= value <= high:
        raise BenchError(f"{what} must be a whole number from {low} to {high}, not {value!r}")
    return value


def search(trace):
    """Band and cal_fail that the search rules give for the counts it took.

    trace holds (code, count) pairs in the order counted. The trials must follow the binary
    search (8, then each kept bit with the next one), with code 0 counted last when every bit
    was dropped.
    """
    if not isinstance(trace, (list, tuple)):
        raise BenchError(f"a search trace must be a list, not {type(trace).__name__}")
    pairs = []
    for entry in trace:
        if not isinstance(entry, (list, tuple)) or len(entry) != 2:
            raise BenchError(f"trace entry {entry!r} is not a (code, count) pair")
        pairs.append((_whole(entry[0], 0, CODES - 1, "code"), _whole(entry[1], 0, 255, "count")))

    taken = iter(pairs)

    def count_at(code):
        entry = next(taken, None)
        if entry is None:
            raise BenchError(f"the search ended before counting code {code}")
        if entry[0] != code:
            raise BenchError(f"the search counted code {entry[0]} where code {code} was due")
        return entry[1]

    # Keep each bit whose count is at most the target
    code, below, above = 0, None, None
    for bit in (8, 4, 2, 1):
        count = count_at(code | bit)
        if count <= TARGET:
            code |= bit
            below = count
        else:
            above = count
    if code == 0:
        below = count_at(0)
    extra = next(taken, None)
    if extra is not None:
        raise BenchError(f"the search counted code {extra[0]} after its last step")

    # Nearer of codes c and c+1, then the end checks
    if code != CODES - 1 and abs(above - TARGET) < abs(below - TARGET):
        code, final = code + 1, above
    else:
        final = below
    fail = (code == 0 and final > FAST_LIMIT) or (code == CODES - 1 and final < SLOW_LIMIT)
    return code, fail


def read_results(path):
    """Cases of a finished bench run from its results file, as (name, passed, detail) tuples."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing, so the bench did not finish")
    try:
        results = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise BenchError(f"{path} is not a results file: {error}") from None
    if not isinstance(results, dict) or not isinstance(results.get("cases"), list):
        raise BenchError(f"{path} holds no list of cases")
    if results.get("complete") is not True:
        raise BenchError(f"{path} was left unfinished after {len(results['cases'])} cases")
    cases = []
    for case in results["cases"]:
        if (not isinstance(case, dict) or not isinstance(case.get("name"), str)
                or not isinstance(case.get("passed"), bool) or not isinstance(case.get("detail"), str)):
            raise BenchError(f"{path} holds a garbled case: {case!r}")
        cases.append((case["name"], case["passed"], case["detail"]))
    if not cases:
        raise BenchError(f"{path} holds no cases")
    names = [name for name, _, _ in cases]
    if len(set(names)) != len(names):
        raise BenchError(f"{path} names a case twice")
    return cases


def read_figure(text, name):
    """The one value printed as 'name = N' in a log, as a whole number."""
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, flags=re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"expected one line '{name} = N', found {len(found)}")
    if not re.fullmatch(r"\d+", found[0]):
        raise BenchError(f"{name} is not a whole number: {found[0]!r}")
    return int(found[0])
