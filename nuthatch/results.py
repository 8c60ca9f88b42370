"""README results table"""
import argparse
import csv
import json
import pathlib
import re
import subprocess
import sys
import tomllib

from nuthatch import rundeck

RUN = "build/signoff/nuthatch"
LIMITS = "signoff/nuthatch.limits.toml"
BEGIN = "<!-- results table: written by python3 -m nuthatch.results, do not edit -->"
END = "<!-- end of results table -->"
COLUMNS = ("tt", "ss", "ff")
NO_NETLIST = {"logic": "RTL", "flow": "routed logic"}
EXTRACTED = re.compile(r"^\*\s*(\S+), extracted by ", re.MULTILINE)


class ResultsError(RuntimeError):
    pass


def read_values(path):
    """Rows of a signoff values table, as {row: {where: [(value, unit, netlist), ...]}}."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ResultsError(f"no values table at {path}")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        expected = {"row", "where", "value", "unit", "netlist"}
        if not reader.fieldnames or not expected <= set(reader.fieldnames):
            raise ResultsError(f"{path} has columns {reader.fieldnames}, not {sorted(expected)}")
        rows = {}
        for line, record in enumerate(reader, start=2):
            value = None
            if record["value"]:
                try:
                    value = float(record["value"])
                except ValueError:
                    raise ResultsError(f"{path}:{line}: value {record['value']!r} is not a number")
            if not record["row"] or not record["where"]:
                raise ResultsError(f"{path}:{line}: row or corner missing")
            cells = rows.setdefault(record["row"], {})
            cells.setdefault(record["where"], []).append((value, record["unit"], record["netlist"]))
    if not rows:
        raise ResultsError(f"{path} holds no row")
    return rows


def read_limits(path):
    """Each row's words and bounds from the limits file."""
    with open(path, "rb") as handle:
        specs = tomllib.load(handle).get("spec", [])
    return {spec["name"]: spec for spec in specs}


def number(value):
    """A figure as the table prints it."""
    if value is None:
        return "no figure"
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    if abs(value) >= 100:
        return f"{value:.0f}"
    return f"{value:.3g}"


def bound(spec):
    """The row's limit in words."""
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    parts = []
    if "min" in spec:
        parts.append(f"at least {number(spec['min'])}{unit}")
    if "max" in spec:
        parts.append(f"at most {number(spec['max'])}{unit}")
    text = " and ".join(parts)
    if spec.get("corners"):
        text += f" at {', '.join(spec['corners'])}"
    return text


def column(where):
    """Corner column of a place, which may add a temperature or a sample to the corner."""
    corner = where.replace(",", " ").split()[0]
    return corner if corner in COLUMNS else None


def span(figures):
    """One figure, or the lowest and highest of several."""
    if any(value is None for value in figures):
        return "no figure"
    low, high = min(figures), max(figures)
    return number(low) if low == high else f"{number(low)} to {number(high)}"


def extracted_cells(path):
    """Cells that a bench's netlist takes from an extracted layout."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ResultsError(f"no netlist at {path}")
    return frozenset(EXTRACTED.findall(path.read_text()))


def bench_source(run, bench):
    """What a bench simulated in a run: RTL, routed logic, the schematic or an extracted cell.

    The netlist column of the values table reads schematic even where a bench's
    own netlist holds an extracted cell, so each run folder's cells are read.
    """
    folders = sorted(path for path in (pathlib.Path(run) / "spec" / bench).glob("*")
                     if path.is_dir())
    if not folders:
        raise ResultsError(f"no run of bench {bench} in {run}")
    if bench in NO_NETLIST:
        return NO_NETLIST[bench]
    found = {extracted_cells(folder / "cells.spice") for folder in folders}
    if len(found) > 1:
        raise ResultsError(f"the runs of bench {bench} in {run} simulate different netlists")
    cells = found.pop()
    return "extracted " + ", ".join(sorted(cells)) if cells else "schematic"


def source(spec, run):
    """Where the row's figures come from."""
    bench = spec["figure"].split(".")[0]
    simulated = bench_source(run, bench)
    return f"model, {simulated} pulses" if bench == "model" else simulated


def table(values, limits, sources):
    """Markdown table of every row with a figure, one column a corner."""
    lines = ["| Row | Figure | " + " | ".join(COLUMNS) + " | Source | Specification |",
             "|---|---|" + "---|" * len(COLUMNS) + "---|---|"]
    for name, cells in values.items():
        if name not in limits:
            raise ResultsError(f"row {name} is not in the limits file")
        spec = limits[name]
        extra = [where for where in cells if column(where) is None]
        if extra:
            raise ResultsError(f"row {name} has figures at {', '.join(extra)}, outside the table")
        entries = [entry for found in cells.values() for entry in found]
        unit = entries[0][1]
        by_column = {}
        for where, found in cells.items():
            by_column.setdefault(column(where), []).extend(value for value, _, _ in found)
        shown = [span(by_column[corner]) if corner in by_column else "" for corner in COLUMNS]
        if name not in sources:
            raise ResultsError(f"row {name} has no source")
        figure = f"{spec['about']}" + (f", {unit}" if unit else "")
        lines.append(f"| {name} | {figure} | " + " | ".join(shown) +
                     f" | {sources[name]} | {bound(spec)} |")
    return "\n".join(lines)


def minutes(report_path):
    """Minutes that the checks of the run took, from its report."""
    path = pathlib.Path(report_path)
    if not path.is_file():
        raise ResultsError(f"no report at {path}")
    report = json.loads(path.read_text())
    checks = report.get("checks")
    if not checks:
        raise ResultsError(f"{path} lists no check")
    return sum(check["seconds"] for check in checks.values()) / 60, report["verdict"]


def commit_of(run):
    """Commit of the checkout that made the run, marked dirty where its sources differed."""
    result = subprocess.run(["git", "-C", str(run), "describe", "--always", "--dirty",
                             "--abbrev=7"], capture_output=True, text=True)
    if result.returncode != 0 or not result.stdout.strip():
        raise ResultsError(f"no git commit for the run at {run}: {result.stderr.strip()}")
    return result.stdout.strip()


def rewrite(readme_text, block):
    """README with the text between the markers replaced."""
    if readme_text.count(BEGIN) != 1 or readme_text.count(END) != 1:
        raise ResultsError("README needs exactly one pair of results markers")
    head, rest = readme_text.split(BEGIN)
    _, tail = rest.split(END)
    return f"{head}{BEGIN}\n{block}\n{END}{tail}"


def main():
    parser = argparse.ArgumentParser(description="copy a signoff run's values into the README")
    parser.add_argument("--run", default=str(rundeck.ROOT / RUN), help="the run's output folder")
    parser.add_argument("--readme", default=str(rundeck.ROOT / "README.md"))
    args = parser.parse_args()
    run = pathlib.Path(args.run)
    try:
        values = read_values(run / "spec" / "values.csv")
        limits = read_limits(rundeck.ROOT / LIMITS)
        took, verdict = minutes(run / "report.json")
        commit = commit_of(run)
        sources = {name: source(limits[name], run) for name in values if name in limits}
        block = table(values, limits, sources)
        block += (f"\n\nThe signoff run behind this table was made on commit {commit} and ended "
                  f"{verdict}. Its checks took {took:.0f} minutes in all, as its report gives them.")
        readme = pathlib.Path(args.readme)
        readme.write_text(rewrite(readme.read_text(), block))
    except (ResultsError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"results: failed: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"results: {len(values)} rows from {run} written to {args.readme}", file=sys.stderr)


if __name__ == "__main__":
    main()
