"""Datasheet figures table"""
import json

import pytest

from nuthatch import datasheet
from nuthatch.results import ResultsError

EXTRACTED = "* The cells of a bench\n* nh_outstage, extracted by Magic\n.subckt nh_outstage A B\n.ends\n"
SCHEMATIC = "* The cells of a bench\n.subckt nh_pad PAD CORE VDD VSS\n.ends\n"
NETLISTS = {"lane": EXTRACTED, "model": EXTRACTED, "zout": EXTRACTED, "deemph": EXTRACTED,
            "outstage": EXTRACTED, "zcal": SCHEMATIC, "logic": "", "flow": ""}
PENDING = "the transition bit is short of the swing on the extracted stage"
SHARED_INPUT = "build/layout/nh_outstage.gds"


def fake_run(root):
    """A sign-off run folder of both configurations, each row with a figure at its corners.

    A row's figures go up by 1 from tt to ff, and its report figure is the tt one.
    """
    for path in datasheet.CONFIGURATIONS:
        setting = datasheet.configuration(datasheet.rundeck.ROOT / path)
        folder = root / setting["name"]
        lines, figures, items, notes = ["row,where,value,unit,netlist"], {}, [], []
        for number, spec in enumerate(setting["specs"].values()):
            corners = spec.get("corners", ["tt", "ss", "ff"])
            for step, corner in enumerate(corners):
                lines.append(f"{spec['name']},{corner},{number + step + 0.5},"
                             f"{spec.get('unit', '')},schematic")
            figures[f"spec.{spec['name']}"] = number + 0.5
            if spec.get("stretch"):
                notes.append(f"stretch row {spec['name']}, met on the schematic: {number + 0.5}")
            elif spec["name"] == "deemphasis_ratio_slow":
                items.append({"name": spec["name"], "status": "fail", "text": "",
                              "pending": PENDING})
            else:
                items.append({"name": spec["name"], "status": "pass", "text": ""})
            bench = spec["figure"].split(".")[0]
            cells = folder / "spec" / bench / "tt" / "cells.spice"
            cells.parent.mkdir(parents=True, exist_ok=True)
            cells.write_text(NETLISTS[bench])
        (folder / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
        report = {"name": setting["name"], "verdict": "OPEN", "figures": figures,
                  "checks": {"spec": {"status": "open", "seconds": 600.0, "items": items,
                                      "notes": notes}},
                  "inputs": {SHARED_INPUT: "0123"}}
        (folder / "report.json").write_text(json.dumps(report))
    return root


@pytest.fixture
def run(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet.results, "commit_of", lambda folder: "abc1234")
    return fake_run(tmp_path / "signoff")


def find(rows, name, configuration="nuthatch"):
    for row in rows:
        if row["name"] == name and row["configuration"] == configuration:
            return row
    raise AssertionError(f"no row {name} of {configuration}")


def edit_report(run, name, change):
    path = run / name / "report.json"
    report = json.loads(path.read_text())
    change(report)
    path.write_text(json.dumps(report))


def test_every_row_of_both_configurations(run):
    print("every specification row of both configurations, in the limits' order")
    rows, runs = datasheet.gather(run)
    names = [(row["configuration"], row["name"]) for row in rows]
    assert len(names) == 28 and len(set(names)) == 28
    assert names[0] == ("nuthatch", "prbs_typical")
    assert names[-1] == ("nh_outstage", "leg_impedance")
    assert [entry["configuration"] for entry in runs] == ["nuthatch", "nh_outstage"]
    assert {entry["commit"] for entry in runs} == {"abc1234"}
    assert runs[0]["minutes"] == 10.0


def test_known_cells_units_and_limits(run):
    print("figures in their corner columns, with the unit and limit of each row")
    rows, _ = datasheet.gather(run)
    pad = find(rows, "pad_capacitance")
    assert pad["cells"] == ["5.5", "6.5", "7.5"]
    assert pad["unit"] == "fF" and pad["limit"] == "at least 200"
    eye = find(rows, "eye_height_slow")
    assert eye["cells"] == ["", "6.5", ""] and eye["limit"] == "at least 60 at ss"
    legs = find(rows, "leg_impedance")
    assert legs["limit"] == "at least 46 and at most 54"


def test_sources_from_the_benches(run):
    print("extracted, schematic, model, RTL and routed-logic rows")
    rows, _ = datasheet.gather(run)
    assert find(rows, "prbs_all")["source"] == "extracted nh_outstage"
    assert find(rows, "cal_settle")["source"] == "schematic"
    assert find(rows, "training_ber")["source"] == "model, extracted nh_outstage pulses"
    assert find(rows, "logic_reset")["source"] == "RTL"
    assert find(rows, "flow_hold")["source"] == "routed logic"
    assert find(rows, "leg_impedance", "nh_outstage")["source"] == "extracted nh_outstage"


def test_pending_and_stretch_rows_say_so(run):
    print("a pending row keeps its figure and reason, a stretch row is marked")
    rows, runs = datasheet.gather(run)
    ratio = find(rows, "deemphasis_ratio_slow")
    assert ratio["status"] == "pending" and ratio["reason"] == PENDING
    assert find(rows, "model_eye_17db")["status"] == "stretch, met"
    assert find(rows, "prbs_all")["status"] == "met"
    text = datasheet.table(rows, runs)
    assert "Pending rows" in text
    pending = text[text.index("Pending rows"):]
    assert "   * - deemphasis_ratio_slow\n" in pending
    assert f"     - {ratio['worst']:g} dB\n" in pending
    assert PENDING in pending


def test_pending_reason_from_the_list(run, tmp_path):
    print("a pending row takes its reason from the pending list where the list holds it")
    rows, runs = datasheet.gather(run)
    listed = tmp_path / "pending"
    listed.write_text("nuthatch:spec:deemphasis_ratio_slow  three attempts, best 1.90 dB\n"
                      "ci_cpu                               149.7 CPU minutes\n")
    reasons = datasheet.pending_reasons(listed)
    assert reasons["ci_cpu"] == "149.7 CPU minutes"
    text = datasheet.table(rows, runs, reasons)
    pending = text[text.index("Pending rows"):]
    assert "three attempts, best 1.90 dB" in pending and PENDING not in pending
    listed.write_text("lonely\n")
    with pytest.raises(datasheet.ResultsError, match="key and a reason"):
        datasheet.pending_reasons(listed)


def test_table_is_a_list_table_with_every_cell(run):
    print("one list-table line per heading and per cell")
    rows, runs = datasheet.gather(run)
    text = datasheet.table(rows, runs)
    first = text.split("\n\n.. list-table:: Sign-off runs")[0]
    starts = [line for line in first.splitlines() if line.startswith("   * -")]
    cells = [line for line in first.splitlines() if line.startswith(("   * -", "     -"))]
    assert len(starts) == len(rows) + 1
    assert len(cells) == (len(rows) + 1) * len(datasheet.HEADINGS)
    assert "   * - nuthatch\n     - OPEN\n     - abc1234\n" in text


def test_missing_report_fails(run):
    print("a configuration without its report")
    (run / "nh_outstage" / "report.json").unlink()
    with pytest.raises(ResultsError, match="no report"):
        datasheet.gather(run)


def test_report_of_another_configuration_fails(run):
    print("a report in the wrong configuration's folder")
    edit_report(run, "nh_outstage", lambda report: report.update(name="nuthatch"))
    with pytest.raises(ResultsError, match="is of nuthatch"):
        datasheet.gather(run)


def test_missing_row_fails(run):
    print("a row missing from the values table, from the figures and from the items")
    values = run / "nuthatch" / "spec" / "values.csv"
    original = values.read_text()
    values.write_text("".join(line + "\n" for line in original.splitlines()
                              if not line.startswith("cal_settle,")))
    with pytest.raises(ResultsError, match="no figure for row cal_settle"):
        datasheet.gather(run)
    values.write_text(original)

    edit_report(run, "nuthatch", lambda report: report["figures"].pop("spec.energy_typical"))
    with pytest.raises(ResultsError, match="no figure for row energy_typical"):
        datasheet.gather(run)


def test_row_without_status_fails(run):
    print("a row that the spec check neither lists nor notes")
    def drop(report):
        items = report["checks"]["spec"]["items"]
        report["checks"]["spec"]["items"] = [item for item in items if item["name"] != "prbs_bits"]
    edit_report(run, "nuthatch", drop)
    with pytest.raises(ResultsError, match="no status for row prbs_bits"):
        datasheet.gather(run)


@pytest.mark.parametrize("garbled", ["3.2 mV", None, float("nan"), True])
def test_unparsed_report_figure_fails(run, garbled):
    print(f"a report figure given as {garbled!r}")
    edit_report(run, "nuthatch",
                lambda report: report["figures"].update({"spec.lane_rate": garbled}))
    with pytest.raises(ResultsError, match="not a number"):
        datasheet.gather(run)


def test_unparsed_or_empty_value_fails(run):
    print("a value that is not a number, and an empty one")
    values = run / "nuthatch" / "spec" / "values.csv"
    original = values.read_text()
    values.write_text(original.replace("prbs_bits,ss,3.5,", "prbs_bits,ss,3.5x,"))
    with pytest.raises(ResultsError, match="not a number"):
        datasheet.gather(run)
    values.write_text(original.replace("prbs_bits,ss,3.5,", "prbs_bits,ss,,"))
    with pytest.raises(ResultsError, match="empty figure"):
        datasheet.gather(run)


def test_report_figure_outside_the_values_fails(run):
    print("a worst figure that the values table does not hold")
    edit_report(run, "nuthatch", lambda report: report["figures"].update({"spec.lane_rate": 99.0}))
    with pytest.raises(ResultsError, match="not in the values table"):
        datasheet.gather(run)


def test_reports_of_two_runs_fail(run, monkeypatch):
    print("reports with different versions of a shared input, and of different commits")
    edit_report(run, "nh_outstage", lambda report: report["inputs"].update({SHARED_INPUT: "4567"}))
    with pytest.raises(ResultsError, match="different versions"):
        datasheet.gather(run)
    edit_report(run, "nh_outstage", lambda report: report["inputs"].update({SHARED_INPUT: "0123"}))
    monkeypatch.setattr(datasheet.results, "commit_of",
                        lambda folder: "abc1234" if folder.name == "nuthatch" else "def5678")
    with pytest.raises(ResultsError, match="from commits"):
        datasheet.gather(run)


def test_rewrite_between_marks_only():
    print("the block between one pair of marks replaced, and refused without exactly one pair")
    begin, end = datasheet.TABLE_MARKS
    text = f"top\n\n{begin}\n\nold\n\n{end}\n\nbottom\n"
    assert datasheet.rewrite(text, datasheet.TABLE_MARKS, "new") == \
        f"top\n\n{begin}\n\nnew\n\n{end}\n\nbottom\n"
    with pytest.raises(ResultsError):
        datasheet.rewrite("top\n", datasheet.TABLE_MARKS, "new")
    with pytest.raises(ResultsError):
        datasheet.rewrite(text + text, datasheet.TABLE_MARKS, "new")


def test_datasheet_holds_both_pairs_of_marks():
    print("the committed datasheet has one pair of marks for the table and one for the bathtub")
    text = (datasheet.rundeck.ROOT / datasheet.DATASHEET).read_text()
    for marks in (datasheet.TABLE_MARKS, datasheet.BATHTUB_MARKS):
        assert datasheet.rewrite(text, marks, "block").count("block") >= 1
