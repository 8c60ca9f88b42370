"""README results table"""
import json
import pathlib

import pytest

from nuthatch import results

CASES = pathlib.Path(__file__).parent / "cases" / "results"
LIMITS = results.read_limits(results.rundeck.ROOT / results.LIMITS)
SOURCES = {name: "schematic" for name in LIMITS}


def row(text, name):
    """The table line of one row, split into cells."""
    for line in text.splitlines():
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if cells[0] == name:
            return cells
    raise AssertionError(f"no line for {name}")


def test_table_known_values():
    print("table from a small values file")
    text = results.table(results.read_values(CASES / "values.csv"), LIMITS, SOURCES)
    assert row(text, "pad_capacitance")[2:5] == ["246", "286", "204"]
    assert row(text, "eye_height_slow")[2:5] == ["", "261", ""]
    assert row(text, "energy_typical")[2:5] == ["23.1", "", ""]
    assert row(text, "prbs_typical")[2] == "0"
    assert row(text, "model_agreement")[2] == "no figure"


def test_table_bounds_in_words():
    print("limits of both kinds, with their corners")
    text = results.table(results.read_values(CASES / "values.csv"), LIMITS, SOURCES)
    assert row(text, "energy_typical")[-1] == "at most 30 pJ at tt"
    assert row(text, "pad_capacitance")[-1] == "at least 200 fF"
    assert row(text, "eye_height_slow")[-1] == "at least 60 mV at ss"


def test_garbled_value_fails():
    print("a value that is not a number")
    with pytest.raises(results.ResultsError, match="not a number"):
        results.read_values(CASES / "values_garbled.csv")


def test_missing_table_fails(tmp_path):
    print("no values file")
    with pytest.raises(results.ResultsError, match="no values table"):
        results.read_values(tmp_path / "values.csv")


def test_corner_outside_table_fails():
    print("a figure at a corner the table has no column for")
    values = results.read_values(CASES / "values_extra_corner.csv")
    with pytest.raises(results.ResultsError, match="outside the table"):
        results.table(values, LIMITS, SOURCES)


def test_unknown_row_fails():
    print("a row that the limits file does not hold")
    with pytest.raises(results.ResultsError, match="not in the limits"):
        results.table({"nokit_row": {"tt": [(1.0, "", "schematic")]}}, LIMITS, SOURCES)


def test_rewrite_between_markers():
    print("README text replaced between its markers only")
    text = f"top\n{results.BEGIN}\nold table\n{results.END}\nbottom\n"
    new = results.rewrite(text, "new table")
    assert new == f"top\n{results.BEGIN}\nnew table\n{results.END}\nbottom\n"
    with pytest.raises(results.ResultsError):
        results.rewrite("top\nbottom\n", "new table")
    with pytest.raises(results.ResultsError):
        results.rewrite(text + text, "new table")


def test_minutes_from_report(tmp_path):
    print("minutes summed over the report's checks")
    report = tmp_path / "report.json"
    report.write_text(json.dumps({"verdict": "OPEN", "checks": {"lock": {"seconds": 30.0},
                                                                "spec": {"seconds": 1770.0}}}))
    assert results.minutes(report) == (30.0, "OPEN")
    report.write_text(json.dumps({"verdict": "OPEN", "checks": {}}))
    with pytest.raises(results.ResultsError):
        results.minutes(report)


def test_commit_of_run(tmp_path):
    print("the run's commit, and a folder outside any checkout")
    commit = results.commit_of(results.rundeck.ROOT)
    assert len(commit.split("-")[0]) >= 7
    outside = tmp_path / "run"
    outside.mkdir()
    with pytest.raises(results.ResultsError):
        results.commit_of(outside)


def test_several_figures_at_a_corner_give_their_span(tmp_path):
    print("worst-case values at two temperatures and a sample, lowest and highest shown")
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n"
                    "leg_impedance,ss temp=-40,51.2,ohm,schematic\n"
                    "leg_impedance,ss temp=-40,49.5,ohm,schematic\n"
                    "leg_impedance,ss temp=125,50.3,ohm,schematic\n"
                    "leg_impedance,tt temp=125,50.1,ohm,schematic\n"
                    "model_channel_loss,ff,14.0,dB,schematic\n")
    sources = {"leg_impedance": "schematic", "model_channel_loss": "model, schematic pulses"}
    text = results.table(results.read_values(path), LIMITS, sources)
    assert row(text, "leg_impedance")[2:5] == ["50.1", "49.5 to 51.2", ""]
    assert row(text, "model_channel_loss")[5] == "model, schematic pulses"
    assert row(text, "leg_impedance")[5] == "schematic"


def bench_run(tmp_path, bench, netlists):
    """A run folder whose bench left one netlist in each of its corners' folders."""
    for corner, text in netlists.items():
        folder = tmp_path / "spec" / bench / corner
        folder.mkdir(parents=True)
        if text is not None:
            (folder / "cells.spice").write_text(text)
    return tmp_path


EXTRACTED_STAGE = ("* The cells of bench lane\n* nh_outstage, extracted by Magic\n"
                   ".subckt nh_outstage TXP TXN VDD VSS\n.ends\n"
                   ".subckt nh_pad PAD CORE VDD VSS\n.ends\n")
SCHEMATIC_ONLY = "* The cells of bench zcal\n.subckt nh_pad PAD CORE VDD VSS\n.ends\n"


def test_source_from_the_benches_netlists(tmp_path):
    print("extracted, schematic, model and logic rows from what each bench simulated")
    run = bench_run(tmp_path, "lane", {"tt": EXTRACTED_STAGE, "ss": EXTRACTED_STAGE})
    bench_run(tmp_path, "zcal", {"tt": SCHEMATIC_ONLY})
    bench_run(tmp_path, "model", {"ss": EXTRACTED_STAGE})
    bench_run(tmp_path, "logic", {"tt": ""})
    assert results.source(LIMITS["prbs_all"], run) == "extracted nh_outstage"
    assert results.source(LIMITS["cal_settle"], run) == "schematic"
    assert results.source(LIMITS["training_ber"], run) == "model, extracted nh_outstage pulses"
    assert results.source(LIMITS["logic_failures"], run) == "RTL"


def test_source_of_a_bench_that_left_no_netlist_fails(tmp_path):
    print("a bench with no run folder, and a run folder with no netlist")
    with pytest.raises(results.ResultsError, match="no run of bench lane"):
        results.source(LIMITS["prbs_all"], tmp_path)
    run = bench_run(tmp_path, "zcal", {"tt": None})
    with pytest.raises(results.ResultsError, match="no netlist"):
        results.source(LIMITS["cal_settle"], run)


def test_source_of_corners_that_differ_fails(tmp_path):
    print("one corner extracted and another schematic, in both orders")
    for first, second in ((EXTRACTED_STAGE, SCHEMATIC_ONLY), (SCHEMATIC_ONLY, EXTRACTED_STAGE)):
        run = bench_run(tmp_path / str(len(first)), "lane", {"tt": first, "ss": second})
        with pytest.raises(results.ResultsError, match="different netlists"):
            results.source(LIMITS["prbs_all"], run)
