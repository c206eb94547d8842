#!/usr/bin/env python3
"""Tables of the crossing corners, from the values.csv and console log of each `signoff sim` run."""
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from datasheet import drawn_cells, limit_text, read_config, spec_rows  # noqa: E402

HEADER = ["row", "where", "value", "unit", "netlist"]
MARKER = "<!-- Generated below by python/acarect/crossings.py from the runs of `make crossings`; do not edit below. -->"
ERROR_LINE = re.compile(r"\berror\b|, not measured:", re.IGNORECASE)
EXIT_LINE = re.compile(r"^signoff exit status (\d+)$", re.MULTILINE)


class CrossingsError(Exception):
    pass


# CONFIGURATION

def crossing_corners(chain):
    return chain[0][1].get("corner", [])


def run_command(config_path, bench, corner, runs):
    return (f"signoff sim {config_path} {bench} --corner {corner} --samples 0 "
            f"--out {Path(runs) / f'{bench}_{corner}'}")


# VALUES

def read_values(path):
    """Records of one values.csv as (row, value, unit); a missing or garbled file raises."""
    path = Path(path)
    if not path.is_file():
        raise CrossingsError(f"{path}: no such file")
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != HEADER:
            raise CrossingsError(f"{path}: header {header} is not {HEADER}")
        records = []
        for number, fields in enumerate(reader, start=2):
            if len(fields) != len(HEADER):
                raise CrossingsError(f"{path}:{number}: {len(fields)} fields, not {len(HEADER)}")
            row, _, value, unit, _ = fields
            try:
                figure = float(value)
            except ValueError:
                raise CrossingsError(f"{path}:{number}: value '{value}' is not a number") from None
            if not row:
                raise CrossingsError(f"{path}:{number}: no row name")
            records.append((row, figure, unit))
    return records


def run_failure(log_path):
    """Why a run failed, or None; values.csv is read separately."""
    if not log_path.is_file():
        return "no console log"
    log = log_path.read_text(errors="replace")
    status = EXIT_LINE.findall(log)
    if not status:
        return "no exit status in the console log"
    if int(status[-1]) > 1:
        return f"signoff exited with status {status[-1]}"
    for line in log.splitlines():
        if ERROR_LINE.search(line):
            return f"error in the console log: {shorten(line)}"
    return None


def view_text(netlists, drawn):
    """Which view of each block a run simulated, from the netlists that signoff wrote for it."""
    parts = []
    for path in sorted(netlists.glob("*.spice")):
        cell, _, kind = path.name.removesuffix(".spice").partition(".")
        if kind == "schematic":
            parts.append(f"{cell} schematic")
        elif cell in drawn:
            parts.append(f"{cell} extracted")
        else:
            parts.append(f"{cell} {kind or 'netlist'}")
    return ", ".join(parts) or "not reported"


def shorten(text, length=160):
    text = " ".join(text.split()).replace("|", "/")
    return text if len(text) <= length else text[:length - 1] + "…"


# JUDGEMENT

def within(value, row):
    if not math.isfinite(value):
        return False
    if "min" in row and value < row["min"]:
        return False
    if "max" in row and value > row["max"]:
        return False
    return True


def figure_text(values):
    if len(values) == 1:
        return f"{values[0]:.4g}"
    return f"{min(values):.4g} … {max(values):.4g} ({len(values)} values)"


def verdict(row, values, corner):
    """Verdict text and its count: met, missed, unmeasured, or None where the row binds elsewhere."""
    if not values:
        return "no figure", "unmeasured"
    met = all(within(value, row) for value in values)
    text = "met" if met else "missed"
    if "corners" in row and corner not in row["corners"]:
        return f"{text}; bound at {', '.join(row['corners'])} only", None
    if row.get("stretch"):
        return f"{text} (stretch)", None
    return text, text


# TABLES

def corner_text(corner):
    parts = [corner.get("process", "tt"), f"{corner['vdd']:g} V", f"{corner['temp']:g} °C"]
    if "res" in corner or "cap" in corner:
        parts.append(f"res {corner.get('res', 'typical')}, cap {corner.get('cap', 'typical')}")
    else:
        parts.append("res and cap typical")
    parts += [f"{name} {value:g} V" for name, value in corner.get("params", {}).items()]
    return ", ".join(parts)


def bench_rows(rows, bench):
    return [row for row in rows if row["figure"].split(".")[0] == bench and not row.get("samples")]


def run_table(config_path, runs, benches, corner, rows, drawn):
    """Lines of one corner's tables, the counts of its verdicts and its failed runs."""
    name = corner["name"]
    row_lines = ["| row | run | figure | unit | limit | verdict |", "|---|---|---|---|---|---|"]
    run_lines = ["| run | command | status | view |", "|---|---|---|---|"]
    counts, failures = {"missed": 0, "unmeasured": 0}, []

    for bench in benches:
        folder = Path(runs) / f"{bench}_{name}"
        log = Path(runs) / f"{bench}_{name}.log"
        failure = run_failure(log)
        try:
            records = read_values(folder / "spec" / "values.csv")
        except CrossingsError as error:
            records = []
            failure = failure or f"values.csv unreadable: {error}"

        expected = bench_rows(rows, bench)
        known = {row["name"] for row in expected}
        strangers = sorted({record[0] for record in records} - known)
        if strangers and not failure:
            failure = f"values.csv holds rows not run by this bench: {', '.join(strangers)}"

        unmeasured = [row["name"] for row in expected if row["name"] not in {record[0] for record in records}]
        if unmeasured and not failure:
            failure = f"no figure for {', '.join(unmeasured)}"

        for row in expected:
            values = [value for row_name, value, _ in records if row_name == row["name"]]
            text, count = verdict(row, values, name)
            if count in counts:
                counts[count] += 1
            figure = figure_text(values) if values else "—"
            row_lines.append(f"| {row['name']} | {bench} | {figure} | {row.get('unit', '')} | "
                             f"{limit_text(row)} | {text} |")

        view = view_text(folder / "netlists", drawn)
        status = f"failed: {failure}" if failure else "ran"
        if failure:
            failures.append(f"{bench} at {name}: {failure}")
        run_lines.append(f"| {bench} | `{run_command(config_path, bench, name, runs)}` | {status} | {view} |")

    lines = [f"### {name}", "", corner_text(corner) + ".", ""] + row_lines + [""] + run_lines + [""]
    return lines, counts, failures


def summary_table(results):
    lines = ["| corner | conditions | rows missed | rows without figure | runs failed |", "|---|---|---|---|---|"]
    for corner, counts, failures in results:
        lines.append(f"| {corner['name']} | {corner_text(corner)} | {counts['missed']} | {counts['unmeasured']} | "
                     f"{len(failures)} |")
    return lines


def kept_introduction(target):
    if target.is_file():
        text = target.read_text()
        if MARKER in text:
            return text.split(MARKER)[0].rstrip("\n")
    return "# Crossing corners"


def write_document(config_path, runs, target, benches):
    chain = read_config(config_path)
    corners = crossing_corners(chain)
    if not corners:
        raise CrossingsError(f"{config_path}: no [[corner]] of its own")
    rows = spec_rows(chain)
    drawn = drawn_cells(chain)

    results, sections = [], []
    for corner in corners:
        lines, counts, failures = run_table(config_path, runs, benches, corner, rows, drawn)
        results.append((corner, counts, failures))
        sections += lines

    target = Path(target)
    lines = [kept_introduction(target), "", MARKER, "", "## Summary", ""]
    lines += summary_table(results) + ["", "## Corners", ""] + sections
    target.write_text("\n".join(lines).rstrip("\n") + "\n")
    return [failure for _, _, failures in results for failure in failures]


# COMMAND LINE

def main(arguments):
    if len(arguments) >= 2 and arguments[0] == "runs":
        for corner in crossing_corners(read_config(arguments[1])):
            for bench in arguments[2:]:
                print(bench, corner["name"])
        return 0
    if len(arguments) >= 5 and arguments[0] == "table":
        config_path, runs, target, *benches = arguments[1:]
        failures = write_document(config_path, runs, target, benches)
        for failure in failures:
            print(f"crossings.py: run failed: {failure}", file=sys.stderr)
        return 1 if failures else 0
    print("usage: crossings.py runs CONFIG BENCH...\n"
          "       crossings.py table CONFIG RUNS_FOLDER OUTPUT_MD BENCH...", file=sys.stderr)
    return 2


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (CrossingsError, OSError, tomllib.TOMLDecodeError, KeyError) as error:
        sys.exit(f"crossings.py: {error}")
