"""Lane bench pieces"""
import pathlib

import pytest

from nuthatch import corners, lane


def env_with_pad(tmp_path, body):
    """A bench environment whose only cell is a stand-in pad."""
    tmp_path.mkdir(parents=True, exist_ok=True)
    cells = tmp_path / "cells.spice"
    cells.write_text(f".subckt nh_pad PAD CORE VDD VSS\n{body}\n.ends nh_pad\n")
    return {"header": corners.named("tt"), "cells": [cells], "dir": tmp_path, "corner": "tt",
            "vdd": 1.8}


def test_pad_capacitance_known_answer(tmp_path):
    print("pad capacitance of 200 fF and 400 fF stand-ins")
    small = lane.pad_capacitance(env_with_pad(tmp_path / "a", "cpad PAD VSS 200f\nrpad PAD CORE 1"))
    large = lane.pad_capacitance(env_with_pad(tmp_path / "b", "cpad PAD VSS 400f\nrpad PAD CORE 1"))
    assert small == pytest.approx(200, rel=0.01)
    assert large == pytest.approx(400, rel=0.01)


def test_pad_capacitance_fails_without_pad(tmp_path):
    print("pad capacitance fails with no nh_pad")
    env = env_with_pad(tmp_path, "cpad PAD VSS 200f")
    env["cells"][0].write_text("* nothing\n")
    with pytest.raises(lane.LaneError):
        lane.pad_capacitance(env)


def test_range_levels():
    print("range bits of codes 1 and 30")
    levels = lane.range_levels({"p": 1, "n": 30, "s": 16})
    assert [levels[f"RNGP_B{bit}"] for bit in range(5)] == [0, 1, 1, 1, 1]
    assert [levels[f"RNGN{bit}"] for bit in range(5)] == [0, 1, 1, 1, 1]
    assert [levels[f"RNGS{bit}"] for bit in range(5)] == [0, 0, 0, 0, 1]
    assert [levels[f"RNGS_B{bit}"] for bit in range(5)] == [1, 1, 1, 1, 0]
    assert list(levels)[:6] == ["RNGP_B0", "RNGP_B1", "RNGP_B2", "RNGP_B3", "RNGP_B4", "RNGN0"]


def fake_calibration(targets, monkeypatch, missing=None):
    """Window bits of loops that sit in their windows only at the target codes."""
    monkeypatch.setattr(lane, "calibration_deck", lambda codes: dict(codes))

    def simulate(env, name, codes):
        figures = {"vcp": 0.4, "vcn": 1.3, "vcs": 0.5}
        for loop in "pns":
            figures[f"whi_vc{loop}"] = float(codes[loop] < targets[loop])
            figures[f"wlo_vc{loop}"] = float(codes[loop] > targets[loop])
        if missing:
            figures.pop(missing)
        return figures

    monkeypatch.setattr(lane, "simulate", simulate)


def test_calibrate_steps_both_ways(monkeypatch):
    print("calibration steps up one loop and down another")
    fake_calibration({"p": 19, "n": 13, "s": 16}, monkeypatch)
    codes, settled = lane.calibrate({})
    assert codes == {"p": 19, "n": 13, "s": 16}
    assert settled == {"vcp": 0.4, "vcn": 1.3, "vcs": 0.5}


def test_calibrate_fails_out_of_range_or_unread(monkeypatch):
    print("calibration fails past the code range and on a missing bit")
    fake_calibration({"p": 16, "n": 16, "s": 40}, monkeypatch)
    with pytest.raises(lane.LaneError):
        lane.calibrate({})
    fake_calibration({"p": 16, "n": 16, "s": 16}, monkeypatch, missing="wlo_vcn")
    with pytest.raises(lane.LaneError):
        lane.calibrate({})


def test_calibration_deck_needs_its_parameters(tmp_path, monkeypatch):
    print("calibration deck refuses a bench with no range parameters")
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "zcal.sp").write_text("zcal\n.param rngp=16 rngn=16 rcal=1.8k\n.end\n")
    monkeypatch.setattr(lane, "ROOT", pathlib.Path(tmp_path))
    with pytest.raises(lane.LaneError):
        lane.calibration_deck({"p": 3, "n": 4, "s": 5})
    text = lane.calibration_deck({"p": 3, "n": 4})
    assert ".param rngp=3 rngn=4 rcal=1.8k" in text


def write_lane_file(env, stop, rows):
    """A lane waveform of the given rows, ending at stop."""
    folder = env["dir"] / "lane" / "run"
    folder.mkdir(parents=True, exist_ok=True)
    lines = [" time v(farp) v(farn) i(vdd) v(txp) v(txn)"]
    for index in range(rows):
        time = stop * index / (rows - 1)
        lines.append(f" {time:.9e} 0.1 -0.1 -0.01 0.9 0.8")
    (folder / "lane.txt").write_text("\n".join(lines) + "\n")


def test_run_lane_refuses_short_waveform(tmp_path, monkeypatch):
    print("lane waveform that ends at half its stop time")
    env = {"dir": tmp_path, "vdd": 1.8}
    monkeypatch.setattr(lane, "lane_deck", lambda *args: "")
    full = lane.CLOCK_START + lane.PHASE_OFFSET + lane.PHASE_PERIOD
    full += (lane.SKIP_BITS + lane.COMPARE + lane.MAX_LAG + 2) * lane.UI
    monkeypatch.setattr(lane, "simulate", lambda env, name, body, timeout: write_lane_file(
        env, full / 2, 2000))
    with pytest.raises(lane.LaneError, match="ends at"):
        lane.run_lane(env, [], {}, {}, {})

    print("the same waveform to its stop time is read")
    monkeypatch.setattr(lane, "simulate", lambda env, name, body, timeout: write_lane_file(
        env, full, 2000))
    data, stop = lane.run_lane(env, [], {}, {}, {})
    assert stop == pytest.approx(full)
    assert data["time"][-1] == pytest.approx(full)


def test_main_prints_no_figure_on_failure(tmp_path, monkeypatch, capsys):
    print("a failed lane run exits 1 with nothing on stdout")
    env = {"dir": tmp_path, "vdd": 1.8, "corner": "tt", "header": "", "cells": []}
    monkeypatch.setattr(lane, "environment", lambda: env)
    monkeypatch.setattr(lane, "pad_capacitance", lambda env: 250.0)
    monkeypatch.setattr(lane.channel, "write_spice", lambda path, loss: path)
    monkeypatch.setattr(lane.channel, "channel_loss_db", lambda path: 14.0)

    def stalled(*args, **kwargs):
        raise lane.subprocess.TimeoutExpired("ngspice", 600)

    monkeypatch.setattr(lane, "calibrate", stalled)
    capsys.readouterr()
    with pytest.raises(SystemExit) as ended:
        lane.main()
    assert ended.value.code == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "lane: failed" in captured.err
