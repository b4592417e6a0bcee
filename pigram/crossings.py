"""Crossing corners"""

import argparse
import csv
import json
import re
import resource
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/pigram.toml"
FOLDER = Path("build/crossings")

# Transistors, supply, temperature and passives of each crossing
# ss, 1.71 V, -40 C was a crossing until it became the sign-off corner ss_cold, so it is left out here.
CROSSINGS = [
    {"name": "ff_hot_low", "process": "ff", "vdd": 1.71, "temp": 125, "res": "low", "cap": "low"},
    {"name": "ss_passives_low", "process": "ss", "vdd": 1.71, "temp": 125, "res": "low", "cap": "low"},
    {"name": "ff_passives_high", "process": "ff", "vdd": 1.89, "temp": -40, "res": "high", "cap": "high"},
]

# Each block's shortest bench, short runs first
BENCHES = ["pfd", "dividers", "buffers", "filter", "follower", "bias", "pump", "bands", "model"]

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
ROW = re.compile(r"^row (\w+), ([^:]+): (.*)$")
FAILED_MEASURE = re.compile(r"^\s*meas\s+\w+\s+(\w+)\s.*failed!\s*$", re.M)
LIMIT = re.compile(r"\((at (?:most|least) [^)]*|from [^)]*)\)")
ROW_FIGURE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?) (\S+) \(")

# Figures that show a bench without rows still works
FUNCTION = {
    "pfd": [
        ("win_skew_0", 0, 0), ("win_fb_late_150", 0, 0), ("win_ref_late_150", 0, 0),
        ("win_fb_late_250", 1, 1), ("win_ref_late_250", 1, 1),
        ("up_width_ps", 100, 2000), ("dn_width_ps", 100, 2000),
    ],
    "dividers": [
        ("fb_800_mhz", 99, 101), ("fbc_800_mhz", 49.5, 50.5),
        ("fb_600_mhz", 99, 101), ("fbc_600_mhz", 49.5, 50.5),
        ("fb_200_mhz", 99, 101), ("fbc_200_mhz", 49.5, 50.5),
        ("fb_fast4_mhz", 160.9, 164.1), ("fb_fast3_mhz", 214.5, 218.9),
        ("fb_high_600_ns", 2.5, None),
    ],
    "buffers": [
        ("d2s_ring800_duty_pct", 0.1, 99.9), ("d2s_top1000_duty_pct", 0.1, 99.9),
        ("d2s_low1000_duty_pct", 0.1, 99.9), ("d2s_small800_duty_pct", 0.1, 99.9),
        ("d2s_wide800_duty_pct", 0.1, 99.9), ("d2s_wide200_duty_pct", 0.1, 99.9),
        ("d2s_div800_duty_pct", 0.1, 99.9),
    ],
}


class CrossingError(RuntimeError):
    pass


def stretch_rows(path=ROOT / "signoff" / "pigram.limits.toml"):
    """Names of the rows that are printed and gate nothing."""
    with open(path, "rb") as handle:
        limits = tomllib.load(handle)
    return {row["name"] for row in limits.get("spec", []) if row.get("stretch")}


def config_text(crossings=CROSSINGS):
    lines = [f'include = "{CONFIG}"', ""]
    for crossing in crossings:
        lines += [
            "[[corner]]",
            f'name = "{crossing["name"]}"',
            f'process = "{crossing["process"]}"',
            f'vdd = {crossing["vdd"]}',
            f'temp = {crossing["temp"]}',
        ]

        # Passives stay typical where a crossing names none
        lines += [f'{part} = "{crossing[part]}"' for part in ("res", "cap") if part in crossing]
        lines += [""]
    return "\n".join(lines)


def read_figures(text):
    """Every "name = number" line of a run log; the last value of a name wins."""
    figures = {}

    # Drop a last line that was cut off, so a number cut short is never read
    lines = text.split("\n")[:-1]
    for line in lines:
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def read_rows(text):
    """The verdict lines that signoff sim prints for each row."""
    rows = {}
    for line in text.splitlines():
        match = ROW.match(line.strip())
        if not match:
            continue

        # Take the worst figure as signoff prints it, since values.csv holds one line per sample
        row = {"status": match.group(2), "text": match.group(3), "value": None, "unit": ""}
        figure = ROW_FIGURE.match(match.group(3))
        if figure:
            row["value"], row["unit"] = float(figure.group(1)), figure.group(2)
        rows[match.group(1)] = row
    return rows


def read_values(path):
    """Row figures from signoff's values table, with the netlist that made each."""
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"row", "value", "netlist"} <= set(reader.fieldnames):
            raise CrossingError(f"{path}: no row, value and netlist columns")
        for record in reader:
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise CrossingError(f"{path}: row {record.get('row')} has no number")
            values[record["row"]] = {"value": value, "unit": record.get("unit", ""), "netlist": record["netlist"]}
    return values


def check_function(bench, figures):
    """Compare the figures of a bench without rows with the levels at which it works."""
    results = []
    for name, low, high in FUNCTION.get(bench, []):
        if name not in figures:
            results.append({"figure": name, "value": None, "works": False})
            continue
        value = figures[name]
        works = (low is None or value >= low) and (high is None or value <= high)
        results.append({"figure": name, "value": value, "works": works})
    return results


def run_logs(out, bench):
    """Run logs of one bench under a signoff sim folder, one per corner and sample."""
    folder = out / "spec" / bench
    return sorted(folder.glob("*/run.log")) or sorted(folder.glob("*/command.log"))


def ring_core_netlist(out):
    """Say whether the run simulated the drawn ring core's extraction."""
    path = out / "netlists" / "ring_core.spice"
    if not path.is_file():
        return ""
    return "extracted" if "extracted" in path.read_text().split("\n", 1)[0] else "schematic"


def run_one(bench, crossing, config, cores):
    out = FOLDER / "runs" / f"{bench}_{crossing}"
    log = FOLDER / "logs" / f"{bench}_{crossing}.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    command = ["signoff", "sim", str(config), bench, "--corner", crossing, "--out", str(out), "-j", str(cores)]
    print(f"crossings: {bench} at {crossing}", flush=True)

    # Time the run by its children's CPU
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    with open(log, "w") as handle:
        finished = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    record = {
        "bench": bench, "crossing": crossing, "out": str(out), "log": str(log),
        "command": " ".join(command), "returncode": finished.returncode,
        "cpu_s": round(cpu, 1), "wall_s": round(time.monotonic() - start, 1),
    }
    record.update(collect(bench, out, log))
    (FOLDER / "results").mkdir(parents=True, exist_ok=True)
    (FOLDER / "results" / f"{bench}_{crossing}.json").write_text(json.dumps(record, indent=1))
    print(f"crossings: {bench} at {crossing} done in {record['cpu_s']} CPU s, {verdict(record)}", flush=True)
    return record


def collect(bench, out, log):
    """Rows, figures and the problems that keep a run from counting."""
    problems = []
    text = log.read_text() if log.is_file() else ""
    rows = read_rows(text)
    values = {}
    values_path = out / "spec" / "values.csv"
    if values_path.is_file():
        try:
            values = read_values(values_path)
        except CrossingError as error:
            problems.append(str(error))
    elif rows:
        problems.append(f"{values_path} is missing")
    for name, row in rows.items():
        row["netlist"] = values.get(name, {}).get("netlist", "")
        if row["value"] is None:
            problems.append(f"row {name} has no figure")
        elif name not in values:
            problems.append(f"row {name} is not in {values_path}")

    logs = run_logs(out, bench)
    if not logs:
        problems.append(f"no run log under {out / 'spec' / bench}")
    texts = [path.read_text() for path in logs]
    samples = [read_figures(text) for text in texts]

    # List measures that found nothing, because their figures keep a stale value
    failed = sorted({name for text in texts for name in FAILED_MEASURE.findall(text)})
    figures = samples[0] if len(samples) == 1 else {}
    function = check_function(bench, figures) if bench in FUNCTION else []
    if bench in FUNCTION and not samples:
        problems.append("no figures to check the function on")
    return {"rows": rows, "figures": figures, "samples": len(samples), "function": function,
            "failed_measures": failed, "ring_core": ring_core_netlist(out), "problems": problems}


def verdict(record, stretch=frozenset()):
    if record["returncode"] != 0 and not record["rows"] and not record["function"]:
        return "failed to run"
    if [problem for problem in record["problems"] if not any(name in problem for name in stretch)]:
        return "incomplete"
    missed = [name for name, row in record["rows"].items()
              if not row["status"].startswith("met") and name not in stretch]
    broken = [item["figure"] for item in record["function"] if not item["works"]]
    if record["function"] and record.get("failed_measures"):
        broken.append("measures that found nothing")
    if missed or broken:
        return "missed " + ", ".join(missed + broken)
    if record["returncode"] != 0:
        return "failed to run"
    if not record["rows"] and not record["function"]:
        return "no rows"
    return "met"


def number(value):
    if value is None:
        return "none"
    return f"{value:.4g}"


def cell(record, name):
    """One crossing's entry for a row, or for the function checks when name is None."""
    if name is None:
        broken = [f"{item['figure']} = {number(item['value'])}" for item in record["function"] if not item["works"]]
        if record.get("failed_measures"):
            broken.append("no value from " + ", ".join(record["failed_measures"]))
        entry = "works" if not broken else "stops working: " + ", ".join(broken)
    else:
        row = record["rows"].get(name)
        if row is None:
            return "no figure"
        status = row["status"].split(" on the ")[0]
        entry = f"{number(row['value'])} {row['unit']}, {status}".strip() if row["value"] is not None else status
    if record["returncode"] != 0 and verdict(record) == "failed to run":
        entry += f" (exit {record['returncode']})"
    return entry


def table(records, stretch=frozenset()):
    """List-table with a line for each row or bench and a column for each crossing."""
    crossings = list(dict.fromkeys(record["crossing"] for record in records))
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Bench", "     - Figure", "     - Limit",
             "     - Netlist"]
    lines += [f"     - {crossing}" for crossing in crossings]
    benches = list(dict.fromkeys(record["bench"] for record in records))
    for bench in benches:
        found = {record["crossing"]: record for record in records if record["bench"] == bench}
        names = list(dict.fromkeys(name for record in found.values() for name in record["rows"]))
        for name in names + ([None] if bench in FUNCTION else []):
            if name is None:
                figure, limit, netlist = "function", f"{len(FUNCTION[bench])} checks", "schematic"
            else:
                texts = [record["rows"][name] for record in found.values() if name in record["rows"]]
                limits = [LIMIT.search(text["text"]) for text in texts]
                limit = next((match.group(1) for match in limits if match), "")
                netlist = next((text["netlist"] for text in texts if text["netlist"]), "")
                cores = {record.get("ring_core", "") for record in found.values()} - {""}
                if cores == {"extracted"}:
                    netlist = "extracted ring core, other blocks schematic"
                elif cores:
                    netlist += ", ring core " + " or ".join(sorted(cores))
                if bench == "model":
                    netlist = f"model, gains from the {netlist}"
                figure = f"``{name}``" + (" (stretch)" if name in stretch else "")
            lines += [f"   * - ``{bench}``", f"     - {figure}", f"     - {limit}", f"     - {netlist}"]
            lines += [f"     - {cell(found[crossing], name) if crossing in found else 'not run'}"
                      for crossing in crossings]
    return "\n".join(lines) + "\n"


def load(benches, crossings):
    records = []
    for bench in benches:
        for crossing in crossings:
            path = FOLDER / "results" / f"{bench}_{crossing}.json"
            if not path.is_file():
                raise CrossingError(f"{path} is missing; run the crossings first")
            record = json.loads(path.read_text())

            # Read the run folder again, so the table follows the present reading code
            record.update(collect(bench, Path(record["out"]), Path(record["log"])))
            records.append(record)
    return records


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run each block's shortest bench at the crossing corners")
    parser.add_argument("--bench", action="append", choices=BENCHES, help="only this bench (repeatable)")
    parser.add_argument("--crossing", action="append", choices=[item["name"] for item in CROSSINGS])
    parser.add_argument("--cores", type=int, default=1,
                        help="cores for each signoff sim call; the runs go one after another")
    parser.add_argument("--table", action="store_true", help="print the table of stored results and run nothing")
    args = parser.parse_args(argv)
    benches = args.bench or BENCHES
    crossings = args.crossing or [item["name"] for item in CROSSINGS]

    # Write the configuration with the crossing corners
    FOLDER.mkdir(parents=True, exist_ok=True)
    config = FOLDER / "crossings.toml"
    config.write_text(config_text())

    # Run every bench at every crossing
    if not args.table:
        total = 0.0
        for bench in benches:
            for crossing in crossings:
                total += run_one(bench, crossing, config, args.cores)["cpu_s"]
        print(f"crossings: {total / 60:.1f} CPU minutes in all", flush=True)

    # Print and store the table
    records = load(benches, crossings)
    stretch = stretch_rows()
    text = table(records, stretch)
    (FOLDER / "table.rst").write_text(text)
    print(text)
    failed = [f"{item['bench']} at {item['crossing']}: {verdict(item, stretch)}" for item in records
              if verdict(item, stretch) != "met"]
    for line in failed:
        print(f"crossings: {line}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
