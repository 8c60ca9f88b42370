"""Corner names and crossed corners"""
import argparse

import pytest

from nuthatch import corners, record


def test_locked_forms_unchanged():
    print("CORNER and CORNER@TEMP give the locked corners")
    assert corners.spec("tt") == corners.CORNERS["tt"]
    cold = corners.spec("ss@-40")
    assert cold == dict(corners.CORNERS["ss"], temp=-40)
    assert corners.label(cold) == "ss 1.71 V -40 C"
    assert corners.label(corners.spec("ff@125")) == "ff 1.89 V 125 C"


def test_crossed_names():
    print("the four crossed corners")
    assert corners.spec("ss_cold") == {"process": "ss", "vdd": 1.71, "temp": -40,
                                       "res": "high", "cap": "high"}
    assert corners.spec("ff_hot_low_supply") == {"process": "ff", "vdd": 1.71, "temp": 125,
                                                 "res": "low", "cap": "low"}
    assert corners.label(corners.spec("ss_low_rescap")) == "ss 1.71 V 125 C res low cap low"
    assert corners.label(corners.spec("ff_high_rescap")) == "ff 1.89 V -40 C res high cap high"


def test_overrides():
    print("supply, temperature, res and cap per run")
    run = corners.spec("ff@27:vdd=1.71:res=high:cap=low")
    assert run == {"process": "ff", "vdd": 1.71, "temp": 27, "res": "high", "cap": "low"}
    assert corners.spec("ss_cold:temp=0")["temp"] == 0


def test_header_of_crossed_corner():
    print("the header loads the crossed res and cap files")
    text = corners.header(**corners.spec("ss_low_rescap"))
    assert "parameters_fet_ss.spice" in text
    assert "parameters_res_low.spice" in text and "parameters_cap_low.spice" in text
    assert "rescap/res_low__cap_low.spice" in text
    assert ".temp 125" in text and ".param vdd=1.71" in text
    text = corners.header(**corners.spec("ff_hot_low_supply"))
    assert ".temp 125" in text and ".param vdd=1.71" in text and "fet_ff" in text


@pytest.mark.parametrize("text", ["xx", "ss_cold@27", "tt:res=nominal", "tt:vdd", "tt:width=2",
                                  "tt:vdd=18", "tt@abc", "tt:temp=-100", ""])
def test_bad_runs_fail(text):
    print(f"refused: {text!r}")
    with pytest.raises(ValueError):
        corners.spec(text)
    with pytest.raises(argparse.ArgumentTypeError):
        record.parse_run(text)


def test_code_distances():
    print("distance of each code from both ends")
    lines, misses = record.code_lines({"code_p": 16, "code_n": 29, "code_s": 1},
                                      ["code_p", "code_n", "code_s"], (0, 31), 2)
    assert "code_p_from_low = 16" in lines and "code_p_from_high = 15" in lines
    assert "code_n_from_low = 29" in lines and "code_n_from_high = 2" in lines
    assert "code_s_from_low = 1" in lines and "code_s_from_high = 30" in lines
    assert misses == 1
    assert any(line.startswith("miss: code_s = 1 is 1 from the low end") for line in lines)


def test_code_at_either_end_misses():
    print("codes one step from each end, in both orders")
    for figures in ({"a": 30, "b": 1}, {"a": 1, "b": 30}):
        lines, misses = record.code_lines(figures, ["a", "b"], (0, 31), 2)
        assert misses == 2
    lines, misses = record.code_lines({"a": 2, "b": 29}, ["a", "b"], (0, 31), 2)
    assert misses == 0


def test_missing_code_misses():
    print("a code the deck did not print")
    lines, misses = record.code_lines({"code_p": 16}, ["code_p", "code_s"], (0, 31), 2)
    assert misses == 1
    assert "miss: code_s was not printed" in lines


@pytest.mark.parametrize("text", ["31", "0:x", "5:5", "a:b"])
def test_bad_span_fails(text):
    print(f"refused span: {text!r}")
    with pytest.raises(argparse.ArgumentTypeError):
        record.parse_span(text)


def run_record(monkeypatch, tmp_path, argv, figures):
    """Run record.main on a fake deck runner and return its exit code."""
    (tmp_path / "doc" / "runs").mkdir(parents=True, exist_ok=True)
    monkeypatch.setattr(record.rundeck, "ROOT", tmp_path)

    # Write the run's log as the deck runner does, since the record reads repeated figures from it
    def fake_run(deck, out, header, cells):
        out.mkdir(parents=True, exist_ok=True)
        (out / "run.log").write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))
        return dict(figures)

    monkeypatch.setattr(record.rundeck, "run", fake_run)
    monkeypatch.setattr("sys.argv", ["record"] + argv)
    with pytest.raises(SystemExit) as stop:
        record.main()
    return stop.value.code


def test_record_layout(monkeypatch, tmp_path):
    print("a record of two runs, then a second block added to it")
    code = run_record(monkeypatch, tmp_path, ["both", "deck.sp", "tt", "ss_low_rescap",
                                              "--cells", "nh_pad", "--target", "both"], {"a": 1.5})
    assert code == 0
    text = (tmp_path / "doc" / "runs" / "both.txt").read_text()
    runs = text.split("\n\n")
    assert runs[0].startswith("both: figures from the schematic")
    assert runs[1].startswith("run: deck.sp at tt 1.8 V 27 C\na = 1.5\ncpu seconds:")
    assert runs[2].startswith("run: deck.sp at ss 1.71 V 125 C res low cap low\na = 1.5")
    assert text.endswith(")\n")
    code = run_record(monkeypatch, tmp_path, ["both", "cal.sp", "ff_high_rescap", "--append",
                                              "--block", "calibration", "--codes", "code_s",
                                              "--cells", "nh_pad", "--target", "both"],
                      {"code_s": 30})
    assert code == 1
    text = (tmp_path / "doc" / "runs" / "both.txt").read_text()
    assert text.count("both: figures") == 1
    block = text.split("\n\nblock: calibration\n\n")[1]
    assert block.startswith("run: cal.sp at ff 1.89 V -40 C res high cap high\ncode_s = 30\n")
    assert "code_s_from_high = 1" in block and "miss: code_s = 30" in block
