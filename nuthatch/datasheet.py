"""Datasheet figures"""
import argparse
import datetime
import json
import math
import os
import pathlib
import re
import sys
import textwrap
import tomllib

from nuthatch import bathtub, model, pulses, results, rundeck, waveform
from nuthatch.results import ResultsError

RUN = "build/signoff"
DATASHEET = "doc/datasheet.rst"
CONFIGURATIONS = ("signoff/nuthatch.toml", "signoff/nh_outstage.toml")
TABLE_MARKS = (".. figures table: written by python3 -m nuthatch.datasheet table, do not edit",
               ".. end of figures table")
BATHTUB_MARKS = (".. bathtub: written by python3 -m nuthatch.datasheet bathtub, do not edit",
                 ".. end of bathtub")
BATHTUB_PLOT = "doc/plots/bathtub_ss.png"
BATHTUB_CORNER = "ss"
STRETCH = re.compile(r"^stretch row (\S+), (met|missed)\b")
STATUS = {"pass": "met", "fail": "missed"}
HEADINGS = ("Row", "Figure", "Limit", *results.COLUMNS, "Unit", "Source", "Status", "Run")


def say(text):
    sys.stderr.write(f"datasheet: {text}\n")
    sys.stderr.flush()


def configuration(path):
    """Name, corners and specification rows of a sign-off configuration, included files first."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ResultsError(f"no configuration at {path}")
    with path.open("rb") as handle:
        settings = tomllib.load(handle)
    included = settings.get("include", [])
    included = [included] if isinstance(included, str) else included
    corners, specs = [], []
    for name in included:
        with (rundeck.ROOT / name).open("rb") as handle:
            part = tomllib.load(handle)
        corners += part.get("corner", [])
        specs += part.get("spec", [])
    corners += settings.get("corner", [])
    specs += settings.get("spec", [])
    if not specs:
        raise ResultsError(f"{path} holds no specification row")
    return {"name": settings.get("name", path.stem), "corners": {corner["name"]: corner
                                                              for corner in corners},
            "specs": {spec["name"]: spec for spec in specs}}


def read_report(folder):
    """A configuration's report.json, with its verdict and spec check."""
    path = pathlib.Path(folder) / "report.json"
    if not path.is_file():
        raise ResultsError(f"no report at {path}")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ResultsError(f"{path} is not JSON: {error}")
    if "verdict" not in report or "spec" not in report.get("checks", {}):
        raise ResultsError(f"{path} has no verdict or no spec check")
    return report


def report_figure(report, name):
    """A row's worst figure as the report gives it."""
    figures = report.get("figures", {})
    key = f"spec.{name}"
    if key not in figures:
        raise ResultsError(f"the report of {report.get('name')} has no figure for row {name}")
    value = figures[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ResultsError(f"the report of {report.get('name')} gives row {name} as {value!r}, "
                           "not a number")
    return float(value)


def row_status(report, name):
    """Status of a row in the report's spec check, and the reason of a pending row."""
    check = report["checks"]["spec"]
    for item in check.get("items", []):
        if item.get("name") == name:
            if "pending" in item:
                return "pending", item["pending"]
            if item.get("status") not in STATUS:
                raise ResultsError(f"row {name} has status {item.get('status')!r}")
            return STATUS[item["status"]], None

    # Stretch rows gate nothing and stand only in the check's notes
    for note in check.get("notes", []):
        match = STRETCH.match(note)
        if match and match.group(1) == name:
            return f"stretch, {match.group(2)}", None
    raise ResultsError(f"the report of {report.get('name')} has no status for row {name}")


def limit_text(spec):
    """The row's bound in words, without its unit."""
    if "min" not in spec and "max" not in spec:
        raise ResultsError(f"row {spec['name']} has no bound")
    return results.bound({**spec, "unit": ""})


def corner_cells(name, cells):
    """Figure in each corner column, the span where a corner holds several."""
    by_column = {}
    for where, found in cells.items():
        corner = results.column(where)
        if corner is None:
            raise ResultsError(f"row {name} has figures at {where}, outside the table")
        for value, _, _ in found:
            if value is None:
                raise ResultsError(f"row {name} has an empty figure at {where}")
            by_column.setdefault(corner, []).append(value)
    return [results.span(by_column[corner]) if corner in by_column else ""
            for corner in results.COLUMNS]


def gather(run, paths=CONFIGURATIONS):
    """Rows and runs of every configuration's report in one sign-off run folder."""
    run = pathlib.Path(run)
    rows, runs = [], []
    for path in paths:
        setting = configuration(rundeck.ROOT / path)
        name = setting["name"]
        folder = run / name
        report = read_report(folder)
        if report.get("name") != name:
            raise ResultsError(f"{folder}/report.json is of {report.get('name')}, not {name}")
        values = results.read_values(folder / "spec" / "values.csv")
        say(f"{name}: {len(setting['specs'])} rows, verdict {report['verdict']}")

        # Check each row's figures against the report
        for spec in setting["specs"].values():
            row = spec["name"]
            if row not in values:
                raise ResultsError(f"{folder}/spec/values.csv has no figure for row {row}")
            worst = report_figure(report, row)
            found = [value for entries in values[row].values() for value, _, _ in entries]
            if not any(value is not None and math.isclose(value, worst, rel_tol=1e-6,
                                                          abs_tol=1e-9) for value in found):
                raise ResultsError(f"row {row} of {name}: the report's figure {worst:g} is not "
                                   "in the values table")
            status, reason = row_status(report, row)
            units = {unit for entries in values[row].values() for _, unit, _ in entries}
            if units - {spec.get("unit", "")}:
                raise ResultsError(f"row {row} of {name} is given in {sorted(units)}, "
                                   f"not {spec.get('unit', '')!r}")
            rows.append({"name": row, "configuration": name, "about": spec["about"],
                         "limit": limit_text(spec), "cells": corner_cells(row, values[row]),
                         "unit": spec.get("unit", ""), "source": results.source(spec, folder),
                         "status": status, "reason": reason, "worst": worst})

        # Note the run
        took, verdict = results.minutes(folder / "report.json")
        written = datetime.datetime.fromtimestamp((folder / "report.json").stat().st_mtime,
                                                  datetime.timezone.utc)
        runs.append({"configuration": name, "verdict": verdict, "commit": results.commit_of(folder),
                     "date": written.strftime("%Y-%m-%d %H:%M UTC"), "minutes": took,
                     "inputs": report.get("inputs", {})})
    same_run(runs)
    return rows, runs


def same_run(runs):
    """Refuse reports of different commits or of different versions of a shared input."""
    commits = {entry["commit"] for entry in runs}
    if len(commits) > 1:
        raise ResultsError(f"the reports come from commits {', '.join(sorted(commits))}")
    for first in runs:
        for second in runs:
            for path in first["inputs"].keys() & second["inputs"].keys():
                if first["inputs"][path] != second["inputs"][path]:
                    raise ResultsError(f"{first['configuration']} and {second['configuration']} "
                                       f"were run on different versions of {path}")


def list_table(title, headings, lines, widths=None):
    """An RST list-table."""
    text = [f".. list-table:: {title}", "   :header-rows: 1"]
    if widths:
        text.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    text.append("")
    for line in [headings, *lines]:
        for index, cell in enumerate(line):
            cell = str(cell)
            text.append(f"   {'*' if index == 0 else ' '} -{' ' + cell if cell else ''}")
    return "\n".join(text)


def pending_reasons(path):
    """Reason of each row of a pending list, by its key."""
    reasons = {}
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        if line.strip():
            words = line.split(None, 1)
            if len(words) < 2:
                raise ResultsError(f"{path}:{number}: a pending row needs a key and a reason")
            reasons[words[0]] = words[1].strip()
    return reasons


def table(rows, runs, reasons=None):
    """The datasheet's block: every row's figures, the runs and the pending rows.

    A pending row takes its reason from reasons (the project's pending list) where the list
    holds it, because the run's report gives the reason as it stood when the run began.
    """
    reasons = reasons or {}
    lines = [[row["name"], row["about"], row["limit"], *row["cells"], row["unit"], row["source"],
              row["status"], row["configuration"]] for row in rows]
    text = [list_table("Figures of the specification", HEADINGS, lines,
                       (12, 26, 10, 7, 7, 7, 5, 10, 7, 9))]
    text += ["", list_table("Sign-off runs", ("Run", "Verdict", "Commit", "Report written",
                                              "Check time"),
                            [[entry["configuration"], entry["verdict"], entry["commit"],
                              entry["date"], f"{entry['minutes']:.0f} min"] for entry in runs])]
    pending = [[row["name"], f"{results.number(row['worst'])} {row['unit']}".strip(),
                row["limit"],
                reasons.get(f"{row['configuration']}:spec:{row['name']}", row["reason"])]
               for row in rows if row["status"] == "pending"]
    if pending:
        text += ["", list_table("Pending rows, with their reasons in signoff/pending",
                                ("Row", "Figure", "Limit", "Reason"), pending, (12, 8, 10, 70))]
    return "\n".join(text)


def rewrite(text, marks, block):
    """Text with the block between one pair of marks replaced."""
    begin, end = marks
    if text.count(begin) != 1 or text.count(end) != 1:
        raise ResultsError(f"the datasheet needs exactly one pair of marks {begin!r}")
    head, rest = text.split(begin)
    old, tail = rest.split(end)
    return f"{head}{begin}\n\n{block}\n\n{end}{tail}"


def write_block(path, marks, block):
    path = pathlib.Path(path)
    path.write_text(rewrite(path.read_text(), marks, block))


def bathtub_block(run, out, datasheet, corner=BATHTUB_CORNER):
    """Draw the bathtub of the model bench's eye at one corner and describe it."""
    run = pathlib.Path(run)
    setting = configuration(rundeck.ROOT / CONFIGURATIONS[0])
    name = setting["name"]
    if corner not in setting["corners"]:
        raise ResultsError(f"{name} has no corner {corner}")
    folder = run / name / "spec" / "model" / corner
    if not folder.is_dir():
        raise ResultsError(f"no model bench run at {folder}")
    read_report(run / name)
    commit = results.commit_of(folder)
    simulated = results.bench_source(run / name, "model")

    # Draw the plot and describe it
    found = bathtub.bathtub(folder, setting["corners"][corner]["vdd"])
    title = (f"Bathtub at {corner}, {found['loss']:g} dB line, model on {simulated} pulses\n"
             f"model bench of the sign-off run of {name} on {commit}")
    bathtub.draw(found, out, title)
    modes = found["modes"]
    relative = pathlib.Path(os.path.relpath(out, pathlib.Path(datasheet).parent))
    text = (f"The bathtub below is the model's eye at {corner} on the {found['loss']:g} dB line "
            f"with the split that the training chose there ({modes['main']} main, "
            f"{modes['post']} post, {modes['pre']} pre). It takes the {simulated} pulses of the "
            f"model bench in the sign-off run of {name} on {commit} "
            f"(``{folder.relative_to(run)}`` in the run's folder), with 2 mV rms noise, 2 ps rms "
            f"random jitter and the run's duty-cycle error of {abs(found['dcd_ps']):.2f} ps. The "
            f"eye is open over {found['width']:.2f} UI at an estimated error rate of 1e-12, and "
            f"the estimated error rate at its centre is 1e{found['log10_ber']:.0f}. Both are "
            "estimates of the model, which no transistor run of this length can confirm.")
    return "\n".join([textwrap.fill(text, 100, break_on_hyphens=False, break_long_words=False),
                      "", f".. image:: {relative.as_posix()}",
                      f"   :alt: bathtub of the model eye at {corner}"])


def main():
    parser = argparse.ArgumentParser(description="datasheet figures from one sign-off run")
    parser.add_argument("part", choices=["table", "bathtub"])
    parser.add_argument("--run", default=str(rundeck.ROOT / RUN),
                        help="the sign-off run's folder, holding one folder a configuration")
    parser.add_argument("--datasheet", default=str(rundeck.ROOT / DATASHEET))
    parser.add_argument("--plot", default=str(rundeck.ROOT / BATHTUB_PLOT))
    parser.add_argument("--pending", default=str(rundeck.ROOT / "signoff" / "pending"))
    args = parser.parse_args()
    try:
        if args.part == "table":
            rows, runs = gather(args.run)
            reasons = pending_reasons(args.pending)
            write_block(args.datasheet, TABLE_MARKS, table(rows, runs, reasons))
            say(f"{len(rows)} rows from {args.run} written to {args.datasheet}")
        else:
            write_block(args.datasheet, BATHTUB_MARKS, bathtub_block(args.run, args.plot,
                                                                      args.datasheet))
            say(f"bathtub from {args.run} drawn in {args.plot} and described in {args.datasheet}")
    except (ResultsError, model.ModelError, pulses.PulseError, waveform.WaveformError, OSError,
            KeyError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet: failed: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
