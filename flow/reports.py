"""Figures from the flow's own reports"""

import json
import math
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
SLACK_HEADER = "corner check slack_ns"
SLACK_END = "end"

# A corner with no constrained path reports a slack near 1e30, so anything this large is refused
SLACK_LIMIT_NS = 1000.0


class ReportError(ValueError):
    pass


def folders(work, design="controller", platform="sky130hd", variant="base"):
    """Reports and logs folders of one flow run."""
    work = Path(work)
    return (work / "reports" / platform / design / variant, work / "logs" / platform / design / variant)


def _text(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"missing report {path}")
    return path.read_text()


def _json(path):
    try:
        data = json.loads(_text(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path} is not valid JSON: {error}") from None
    if not isinstance(data, dict):
        raise ReportError(f"{path} does not hold a table of metrics")
    return data


def _count(data, key, path):
    value = data.get(key)
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise ReportError(f"{path}: {key} must be a count, not {value!r}")
    return value


def _number(data, key, path):
    value = data.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
        raise ReportError(f"{path}: {key} must be a non-negative number, not {value!r}")
    return float(value)


def corner_slack(path):
    """Worst setup and hold slack at each corner, as {(corner, check): ns}."""
    lines = [line.strip() for line in _text(path).splitlines() if line.strip()]
    if not lines or lines[0] != SLACK_HEADER:
        raise ReportError(f"{path}: first line must be '{SLACK_HEADER}'")
    if lines[-1] != SLACK_END:
        raise ReportError(f"{path}: no '{SLACK_END}' line, so the report is cut short")
    slack = {}
    for line in lines[1:-1]:
        words = line.split()
        if len(words) != 3 or words[0] not in CORNERS or words[1] not in CHECKS:
            raise ReportError(f"{path}: cannot read '{line}'")
        key = (words[0], words[1])
        if key in slack:
            raise ReportError(f"{path}: {words[0]} {words[1]} is given twice")
        try:
            value = float(words[2])
        except ValueError:
            raise ReportError(f"{path}: '{words[2]}' is not a slack in ns") from None
        if not math.isfinite(value) or abs(value) > SLACK_LIMIT_NS:
            raise ReportError(f"{path}: {words[0]} {words[1]} slack {words[2]} means no path was timed")
        slack[key] = value
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in slack]
    if missing:
        raise ReportError(f"{path}: no slack for {', '.join(missing)}")
    return slack


def worst_by_corner(slack):
    """The lesser of setup and hold slack at each corner."""
    return {corner: min(slack[(corner, check)] for check in CHECKS) for corner in CORNERS}


def route_violations(metrics_path, drc_path):
    """Routing DRC errors and antenna nets after detailed routing.

    The DRC count in the route step's metrics must agree with the violations listed in its DRC report.
    """
    metrics = _json(metrics_path)
    errors = _count(metrics, "detailedroute__route__drc_errors", metrics_path)
    antenna = _count(metrics, "detailedroute__antenna__violating__nets", metrics_path)
    listed = sum(line.startswith("violation type:") for line in _text(drc_path).splitlines())
    if listed != errors:
        raise ReportError(f"{drc_path} lists {listed} violations where {metrics_path} counts {errors}")
    return errors, antenna


def design_size(metrics_path):
    """Standard cells (tap cells included, fill left out) and their area in um2."""
    metrics = _json(metrics_path)
    cells = _count(metrics, "finish__design__instance__count__stdcell", metrics_path)
    area = _number(metrics, "finish__design__instance__area__stdcell", metrics_path)
    core = _number(metrics, "finish__design__core__area", metrics_path)
    if cells == 0 or area == 0 or core < area:
        raise ReportError(f"{metrics_path}: {cells} cells of {area} um2 in a core of {core} um2 is no design")
    return cells, area, core
