"""Mismatch statistics of the run records"""
import argparse
import math

import pytest

from nuthatch import record


def test_statistics_known_values():
    print("mean and sigma of two known samples")
    stats = record.statistics([{"leg_pu_ohm": 50.0, "vcp": 0.9}, {"leg_pu_ohm": 52.0, "vcp": 0.7}])
    mean, sigma = stats["leg_pu_ohm"]
    assert mean == pytest.approx(51.0)
    assert sigma == pytest.approx(math.sqrt(2.0))
    assert stats["vcp"][0] == pytest.approx(0.8)


def test_group_sigma_takes_the_largest_in_either_order():
    print("largest relative sigma of a group, figures in both orders")
    wide = {"drive_up_pu_p_ohm": 50.0, "drive_down_pu_n_ohm": 50.0}
    samples = [dict(wide), {"drive_up_pu_p_ohm": 51.0, "drive_down_pu_n_ohm": 54.0}]
    first = record.group_sigma(record.statistics(samples), {"pu": "_pu_"})
    samples = [dict(reversed(list(s.items()))) for s in samples]
    second = record.group_sigma(record.statistics(samples), {"pu": "_pu_"})
    assert first["pu"] == pytest.approx(100 * math.sqrt(8.0) / 52.0)
    assert second["pu"] == pytest.approx(first["pu"])


def test_missing_or_garbled_samples_fail():
    print("one sample, no shared figure, a NaN and an unmatched group must fail")
    with pytest.raises(ValueError):
        record.statistics([{"a": 1.0}])
    with pytest.raises(ValueError):
        record.statistics([{"a": 1.0}, {"b": 2.0}])
    with pytest.raises(ValueError):
        record.statistics([{"a": 1.0}, {"a": math.nan}])
    with pytest.raises(ValueError):
        record.group_sigma(record.statistics([{"a": 1.0}, {"a": 2.0}]), {"pd": "_pd_"})


def test_group_argument():
    print("groups are NAME=REGEX")
    assert record.parse_group("pu=_pu_") == ("pu", "_pu_")
    with pytest.raises(Exception):
        record.parse_group("pu")


def test_repeated_figures_become_spans(tmp_path):
    print("a figure printed three times becomes its least and largest value")
    (tmp_path / "run.log").write_text("leg_ohm = 50.5\nother = 1\nleg_ohm = 48.25\nleg_ohm = 51\n")
    figures = record.with_spans({"leg_ohm": 51.0, "other": 1.0}, tmp_path)
    assert figures == {"other": 1.0, "leg_ohm_min": 48.25, "leg_ohm_max": 51.0}


def test_repeated_needs_a_log(tmp_path):
    print("a run folder without its log fails")
    with pytest.raises(FileNotFoundError):
        record.repeated(tmp_path)


def test_extracted_netlist_replaces_the_stage(tmp_path):
    print("the stage's extraction stands in for its schematic, the other cells stay")
    netlist = tmp_path / "nh_outstage.spice"
    netlist.write_text("* extracted\n")
    files = record.cell_files("nh_pad,nh_outstage,nh_predrv", netlist)
    assert files[1] == netlist
    assert [path.name for path in files] == ["nh_pad.spice", "nh_outstage.spice", "nh_predrv.spice"]
    assert files[0].parent.name == "spice"


def test_extracted_netlist_must_exist_and_have_a_stage(tmp_path):
    print("a missing extraction, or one with no stage among the cells, stops the record")
    with pytest.raises(SystemExit):
        record.cell_files("nh_outstage", tmp_path / "missing.spice")
    netlist = tmp_path / "nh_outstage.spice"
    netlist.write_text("* extracted\n")
    with pytest.raises(SystemExit):
        record.cell_files("nh_pad,nh_predrv", netlist)


def test_title_names_the_netlist(tmp_path):
    print("a record's title says whether the stage was the schematic or an extraction")
    args = argparse.Namespace(name="stage", target="stage-deemph", extracted=None)
    assert "from the schematic" in record.title(args)
    args.extracted = record.rundeck.ROOT / "build" / "extracted" / "nh_outstage.spice"
    title = record.title(args)
    assert "extracted layout of nh_outstage (build/extracted/nh_outstage.spice" in title
    assert "`make stage-deemph`" in title


def test_dropped_capacitors(tmp_path):
    print("capacitors on a net, or between two nets in either order, are left out")
    source = tmp_path / "in.spice"
    source.write_text(".subckt s a b\nC0 x1_ina VSS 1f\nC1 x1_mid x1_ina 2f\nC2 TXP VSS 3f\n"
                      "X0 a b VSS res\n.ends\n")
    target = tmp_path / "out" / "nh_outstage.spice"
    assert record.drop_capacitors(source, [r"x\d+_ina x\d+_mid"], target) == 1
    assert "C1" not in target.read_text() and "C0" in target.read_text()
    assert record.drop_capacitors(source, [r"x\d+_ina", "TXP"], target) == 3
    assert target.read_text().split() == [".subckt", "s", "a", "b", "X0", "a", "b", "VSS", "res", ".ends"]


def test_a_pattern_that_drops_nothing_fails(tmp_path):
    print("a pattern that names no capacitor is a mistake, not an empty run")
    source = tmp_path / "in.spice"
    source.write_text("C0 a VSS 1f\n")
    with pytest.raises(ValueError):
        record.drop_capacitors(source, ["a", "nothing"], tmp_path / "out.spice")
