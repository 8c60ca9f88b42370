"""Lane bench pieces"""
import pathlib
import re
import subprocess
import sys

import numpy as np
import pytest

from nuthatch import corners, lane, replay, rundeck, sim


def assert_bench_fails(capsys, message):
    """Run the lane bench, which must exit 1 with no figure and say why."""
    capsys.readouterr()
    with pytest.raises(SystemExit) as ended:
        lane.main()
    assert ended.value.code == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert message in captured.err


def env_with_pad(tmp_path, body):
    """A bench environment whose only cell is a stand-in pad."""
    tmp_path.mkdir(parents=True, exist_ok=True)
    cells = tmp_path / "cells.spice"
    cells.write_text(f".subckt nh_pad PAD CORE VDD VSS\n{body}\n.ends nh_pad\n")
    return {"header": corners.named("tt"), "cells": [cells], "dir": tmp_path, "corner": "tt",
            "vdd": 1.8}


def test_pad_capacitance_known_answer(tmp_path):
    print("pad capacitance of 200 fF and 400 fF stand-ins")
    small = sim.pad_capacitance(env_with_pad(tmp_path / "a", "cpad PAD VSS 200f\nrpad PAD CORE 1"))
    large = sim.pad_capacitance(env_with_pad(tmp_path / "b", "cpad PAD VSS 400f\nrpad PAD CORE 1"))
    assert small == pytest.approx(200, rel=0.01)
    assert large == pytest.approx(400, rel=0.01)


def test_pad_capacitance_fails_without_pad(tmp_path):
    print("pad capacitance fails with no nh_pad")
    env = env_with_pad(tmp_path, "cpad PAD VSS 200f")
    env["cells"][0].write_text("* nothing\n")
    with pytest.raises(sim.SimulationError):
        sim.pad_capacitance(env)


def test_range_levels():
    print("range bits of codes 1 and 30")
    levels = sim.range_levels({"p": 1, "n": 30, "s": 16})
    assert [levels[f"RNGP_B{bit}"] for bit in range(5)] == [0, 1, 1, 1, 1]
    assert [levels[f"RNGN{bit}"] for bit in range(5)] == [0, 1, 1, 1, 1]
    assert [levels[f"RNGS{bit}"] for bit in range(5)] == [0, 0, 0, 0, 1]
    assert [levels[f"RNGS_B{bit}"] for bit in range(5)] == [1, 1, 1, 1, 0]
    assert list(levels)[:6] == ["RNGP_B0", "RNGP_B1", "RNGP_B2", "RNGP_B3", "RNGP_B4", "RNGN0"]


def sequencer_log(targets, both=None, skip=None):
    """The log that the search deck prints for loops that sit in their windows at the targets."""
    codes = {loop: 16 for loop in "pns"}
    lines = ["Note: Simulation executed from .control section"]
    for number in range(sim.SEARCH_PASSES):
        high = {loop: int(codes[loop] < targets[loop]) for loop in "pns"}
        low = {loop: int(codes[loop] > targets[loop]) for loop in "pns"}
        if both:
            low[both] = high[both] = 1
        lines.append(f"calibration pass {number} codes {codes['p']} {codes['n']} {codes['s']} "
                     f"low {low['p']} {low['n']} {low['s']} high {high['p']} {high['n']} "
                     f"{high['s']} settled 0.4 1.3 0.5")
        following = {loop: codes[loop] + high[loop] - low[loop] for loop in "pns"}
        if both:
            return "\n".join(lines + ["calibration_result = 1"])
        if any(not 0 <= code <= 31 for code in following.values()):
            return "\n".join(lines + ["calibration_result = 2"])
        if following == codes:
            return "\n".join(lines + ["calibration_result = 0"])
        codes = following
        if skip == number:
            codes["p"] += 1
    return "\n".join(lines + ["calibration_result = 3"])


def fake_calibration(tmp_path, monkeypatch, log):
    """Calibration whose ngspice run prints the given log."""
    def simulate(env, name, body, timeout):
        folder = env["dir"] / name / "run"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "run.log").write_text(log)
        return {name: float(value) for name, _, value in
                (line.partition(" = ") for line in log.splitlines() if " = " in line)}

    monkeypatch.setattr(sim, "simulate", simulate)
    return {"dir": tmp_path}


@pytest.mark.parametrize("targets", [{"p": 19, "n": 13, "s": 16}, {"p": 13, "n": 19, "s": 17}])
def test_calibrate_steps_both_ways(tmp_path, monkeypatch, targets):
    print(f"calibration steps one code a pass to {targets}")
    env = fake_calibration(tmp_path, monkeypatch, sequencer_log(targets))
    codes, settled = sim.calibrate(env)
    assert codes == targets
    assert settled == {"vcp": 0.4, "vcn": 1.3, "vcs": 0.5}


def test_calibrate_fails_out_of_range_or_inconsistent(tmp_path, monkeypatch):
    print("calibration fails past the code range, on both bits, and on a step the bits did not ask")
    for log, message in ((sequencer_log({"p": 16, "n": 16, "s": 40}), "ran out"),
                         (sequencer_log({"p": 16, "n": 16, "s": -3}), "ran out"),
                         (sequencer_log({"p": 18, "n": 16, "s": 16}, both="n"), "both"),
                         (sequencer_log({"p": 20, "n": 16, "s": 16}, skip=1), "window bits give")):
        env = fake_calibration(tmp_path, monkeypatch, log)
        with pytest.raises(sim.SimulationError, match=message):
            sim.calibrate(env)


def test_calibrate_fails_on_garbled_log(tmp_path, monkeypatch):
    print("calibration fails on a missing result, no pass, or a garbled pass line")
    good = sequencer_log({"p": 17, "n": 15, "s": 16})
    for log, message in ((good.replace("calibration_result = 0", ""), "no result"),
                         ("calibration_result = 0", "no search pass"),
                         (good.replace("low 0 0 0", "low 0 x 0"), "garbled"),
                         (good.replace("low 0 0 0", "low 0 0"), "garbled"),
                         (good.replace("settled 0.4", "settled nan"), "garbled"),
                         (good.replace("high 1 0 0", "high 0.5 0 0"), "read")):
        env = fake_calibration(tmp_path, monkeypatch, log)
        with pytest.raises(sim.SimulationError, match=message):
            sim.calibrate(env)


def test_calibration_deck_needs_its_parameters(tmp_path, monkeypatch):
    print("calibration deck refuses a bench without its range parameters, range-bit sources, "
          "window selects or single control block")
    (tmp_path / "benches").mkdir()
    deck = tmp_path / "benches" / "zcal.sp"
    monkeypatch.setattr(sim, "ROOT", pathlib.Path(tmp_path))
    control = ".control\nrun\n.endc\n"
    sources = "".join(f"{prefix}{bit} r{prefix}{bit} 0 0\n" for prefix, _, _ in sim.RANGE_SOURCES
                      for bit in range(5))
    selects = "vws0 WSEL0 0 pwl(0 0 7.5u 0 7.52u 1.8)\nvws1 WSEL1 0 pwl(0 0 8.5u 0 8.52u 1.8)\n"
    for body, message in ((f".param rngp=16 rngn=16 rcal=1.8k\n{sources}{selects}{control}", "rngs"),
                          (f".param rngp=16 rngn=17 rngs=16\n{sources}{selects}{control}",
                           "mid-scale"),
                          (f".param rngp=16 rngn=16 rngs=16\n{selects}{control}",
                           "range-bit source vrp0"),
                          (f".param rngp=16 rngn=16 rngs=16\n{sources}{selects}{control}{control}",
                           "2 control blocks"),
                          (f".param rngp=16 rngn=16 rngs=16\n{sources}{control}", "vws0")):
        deck.write_text(f"zcal\n{body}.end\n")
        with pytest.raises(sim.SimulationError, match=message):
            sim.calibration_deck()

    # Select sources become periodic and the search steps the range-bit sources
    deck.write_text(f"zcal\n.param rngp=16 rngn=16 rngs=16\n{sources}{selects}{control}.end\n")
    text = sim.calibration_deck()
    assert "alter vrsb4 dc = $&level" in text and "resume" in text
    assert "vws0 WSEL0 0 pulse(0 {vdd} 7.5u 20n 20n 0.98u 8.5u)" in text
    assert "vws1 WSEL1 0 pulse(0 {vdd} 8.5u 20n 20n 7.48u 17u)" in text
    assert text.count(".control") == 1 and text.endswith(".endc\n.end\n")


TOY_CALIBRATION = """toy calibration
.param rngp=16 rngn=16 rngs=16 vdd=1.8
.func bit(code, k) {floor(code/pow(2, k)) - 2*floor(code/pow(2, k+1))}
vvdd VDD 0 {vdd}
vrp0 RNGP_B0 0 {vdd*(1-bit(rngp, 0))}
vrp1 RNGP_B1 0 {vdd*(1-bit(rngp, 1))}
vrp2 RNGP_B2 0 {vdd*(1-bit(rngp, 2))}
vrp3 RNGP_B3 0 {vdd*(1-bit(rngp, 3))}
vrp4 RNGP_B4 0 {vdd*(1-bit(rngp, 4))}
vrn0 RNGN0 0 {vdd*bit(rngn, 0)}
vrn1 RNGN1 0 {vdd*bit(rngn, 1)}
vrn2 RNGN2 0 {vdd*bit(rngn, 2)}
vrn3 RNGN3 0 {vdd*bit(rngn, 3)}
vrn4 RNGN4 0 {vdd*bit(rngn, 4)}
vrs0 RNGS0 0 {vdd*bit(rngs, 0)}
vrs1 RNGS1 0 {vdd*bit(rngs, 1)}
vrs2 RNGS2 0 {vdd*bit(rngs, 2)}
vrs3 RNGS3 0 {vdd*bit(rngs, 3)}
vrs4 RNGS4 0 {vdd*bit(rngs, 4)}
vrsb0 RNGS_B0 0 {vdd*(1-bit(rngs, 0))}
vrsb1 RNGS_B1 0 {vdd*(1-bit(rngs, 1))}
vrsb2 RNGS_B2 0 {vdd*(1-bit(rngs, 2))}
vrsb3 RNGS_B3 0 {vdd*(1-bit(rngs, 3))}
vrsb4 RNGS_B4 0 {vdd*(1-bit(rngs, 4))}
vws0 WSEL0 0 pwl(0 0 7.5u 0 7.52u {vdd} 8.5u {vdd} 8.52u 0)
vws1 WSEL1 0 pwl(0 0 8.5u 0 8.52u {vdd})
bcodep codep 0 v = 1*(1 - v(RNGP_B0)/{vdd}) + 2*(1 - v(RNGP_B1)/{vdd}) + 4*(1 - v(RNGP_B2)/{vdd}) + 8*(1 - v(RNGP_B3)/{vdd}) + 16*(1 - v(RNGP_B4)/{vdd})
bcoden coden 0 v = 1*v(RNGN0)/{vdd} + 2*v(RNGN1)/{vdd} + 4*v(RNGN2)/{vdd} + 8*v(RNGN3)/{vdd} + 16*v(RNGN4)/{vdd}
bcodes codes 0 v = 1*v(RNGS0)/{vdd} + 2*v(RNGS1)/{vdd} + 4*v(RNGS2)/{vdd} + 8*v(RNGS3)/{vdd} + 16*v(RNGS4)/{vdd}
bvcp vcp 0 v = 0.4 + 0.01*v(codep)
bvcn vcn 0 v = 1.3
bvcs vcs 0 v = 0.5
bwhi WHI 0 v = {vdd}*(v(WSEL1) > 0.9 ? v(codes) < 15.5 : (v(WSEL0) > 0.9 ? v(coden) < 13.5 : v(codep) < 18.5))
bwlo WLO 0 v = {vdd}*(v(WSEL1) > 0.9 ? v(codes) > 16.5 : (v(WSEL0) > 0.9 ? v(coden) > 14.5 : v(codep) > 19.5))
.tran 0.5u 9.5u
.control
run
.endc
.end
"""


def test_search_deck_in_ngspice(tmp_path, monkeypatch):
    print("the search deck steps a toy calibration to codes 19 14 16 in ngspice")
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "zcal.sp").write_text(TOY_CALIBRATION)
    monkeypatch.setattr(sim, "ROOT", pathlib.Path(tmp_path))
    env = {"header": "", "cells": [], "dir": tmp_path / "run", "corner": "tt", "vdd": 1.8}
    codes, settled = sim.calibrate(env)
    assert codes == {"p": 19, "n": 14, "s": 16}
    assert settled["vcp"] == pytest.approx(0.59, rel=1e-3)
    assert settled["vcn"] == pytest.approx(1.3, rel=1e-3)


DELAY_RISE = 1.0e-9
DELAY_FALL = 1.1e-9


def uniform_delays(rise, fall=None):
    """The same rise and fall delay on every D line."""
    fall = rise if fall is None else fall
    return {(bit, transition): rise if transition == "rise" else fall
            for bit in range(10) for transition in ("rise", "fall")}


def write_delay_file(path, corners=("tt",), skip=(), extra=()):
    """A D delay file, bit k rising at DELAY_RISE and falling at DELAY_FALL, each plus k * 10 ps."""
    lines = ["# made up for the test", "# corner bit transition delay_ns"]
    for corner in corners:
        for bit in range(10):
            for transition, delay in (("rise", DELAY_RISE), ("fall", DELAY_FALL)):
                if (corner, bit, transition) not in skip:
                    lines.append(f"{corner} {bit} {transition} {(delay + bit * 10e-12) * 1e9:.4f}")
    path.write_text("\n".join(lines + list(extra)) + "\n")
    return path


def d_line_data(time, words, rise, fall, buffer):
    """CLK250 and D lines as wrdata gives them, each D edge a buffer delay after its routed one."""
    first = lane.CLOCK_START + lane.PHASE_OFFSET + lane.PHASE_PERIOD + lane.CLOCK_EDGE / 2
    clock = lane.pulse_points(0, 1.8, first - lane.CLOCK_EDGE / 2, lane.WORD_PERIOD, time[-1])
    data = {"time": time, "v(clk250)": np.interp(time, *zip(*clock))}
    for bit in range(10):
        level, points = 0, [(0.0, 0.0)]
        for cycle, word in enumerate(words):
            value = (word >> bit) & 1
            if value != level:
                middle = first + cycle * lane.WORD_PERIOD + buffer
                middle += (rise if value else fall) + bit * 10e-12
                points += [(middle - 10e-12, 1.8 * level), (middle + 10e-12, 1.8 * value)]
                level = value
        points.append((time[-1] + 1e-9, 1.8 * level))
        data[f"v(d{bit})"] = np.interp(time, *zip(*points))
    return data


def write_lane_file(env, stop, rows):
    """A lane waveform and its D lines of the given rows, ending at stop."""
    folder = env["dir"] / "lane" / "run"
    folder.mkdir(parents=True, exist_ok=True)
    lines = [" time v(farp) v(farn) i(vdd) v(txp) v(txn)"]
    d_lines = [" time " + " ".join(lane.D_LINES)]
    for index in range(rows):
        time = stop * index / (rows - 1)
        lines.append(f" {time:.9e} 0.1 -0.1 -0.01 0.9 0.8")
        d_lines.append(f" {time:.9e}" + " 0.0" * len(lane.D_LINES))
    (folder / "lane.txt").write_text("\n".join(lines) + "\n")
    (folder / "d_lines.txt").write_text("\n".join(d_lines) + "\n")


def test_run_lane_refuses_short_waveform(tmp_path, monkeypatch):
    print("lane waveform that ends at half its stop time")
    env = {"dir": tmp_path, "vdd": 1.8}
    monkeypatch.setattr(lane, "lane_deck", lambda *args: "")
    full = lane.CLOCK_START + lane.PHASE_OFFSET + lane.PHASE_PERIOD
    full += (lane.SKIP_BITS + lane.COMPARE + lane.MAX_LAG + 2) * lane.UI
    monkeypatch.setattr(lane.sim, "simulate", lambda env, name, body, timeout: write_lane_file(
        env, full / 2, 2000))
    with pytest.raises(lane.LaneError, match="ends at"):
        lane.run_lane(env, [], {}, {}, {}, {})

    print("the same waveform to its stop time is read")
    monkeypatch.setattr(lane.sim, "simulate", lambda env, name, body, timeout: write_lane_file(
        env, full, 2000))
    data, lines, stop = lane.run_lane(env, [], {}, {}, {}, {})
    assert stop == pytest.approx(full)
    assert data["time"][-1] == pytest.approx(full)
    assert lines["time"][-1] == pytest.approx(full)


def test_main_prints_no_figure_on_failure(tmp_path, monkeypatch, capsys):
    print("a failed lane run exits 1 with nothing on stdout")
    env = {"dir": tmp_path, "vdd": 1.8, "corner": "tt", "header": "", "cells": []}
    monkeypatch.setattr(lane.sim, "environment", lambda: env)
    monkeypatch.setattr(lane, "D_DELAYS", write_delay_file(tmp_path / "d_delays.txt"))
    monkeypatch.setattr(lane.sim, "pad_capacitance", lambda env: 250.0)
    monkeypatch.setattr(lane.channel, "write_spice", lambda path, loss: path)
    monkeypatch.setattr(lane.channel, "channel_loss_db", lambda path: 14.0)

    def stalled(*args, **kwargs):
        raise lane.subprocess.TimeoutExpired("ngspice", 600)

    monkeypatch.setattr(lane.sim, "calibrate", stalled)
    assert_bench_fails(capsys, "lane: failed")


def fake_bench(tmp_path, monkeypatch, sent_ui, delay_ui, swing_cm):
    """A bench whose lane sends PRBS7 with 10 mA drawn only while the pads send the compared bits."""
    env = {"dir": tmp_path, "vdd": 1.8, "corner": "tt", "header": "", "cells": []}
    monkeypatch.setattr(lane.sim, "environment", lambda: env)
    monkeypatch.setattr(lane, "D_DELAYS", write_delay_file(tmp_path / "d_delays.txt"))
    monkeypatch.setattr(lane.sim, "pad_capacitance", lambda env: 250.0)
    monkeypatch.setattr(lane.channel, "write_spice", lambda path, loss: path)
    monkeypatch.setattr(lane.channel, "channel_loss_db", lambda path: 14.0)
    monkeypatch.setattr(lane.sim, "calibrate", lambda env: ({"p": 16, "n": 13, "s": 13},
                                                        {"vcp": 0.4, "vcn": 1.3, "vcs": 0.5}))
    monkeypatch.setattr(lane.sim, "choose_modes", lambda: {"main": 4, "post": 7, "pre": 1})

    def pulse_run(env, codes, settled, modes):
        env.setdefault("cpu", {})["pulses"] = 100.0

    monkeypatch.setattr(lane.pulses, "run", pulse_run)
    monkeypatch.setattr(lane.model, "train_line", lambda found, loss: {
        "main": 4, "post": 7, "pre": 1, "cpu_seconds": 30.0})
    monkeypatch.setattr(lane.model, "lane_agreement", lambda found, modes, sent, figures: 5.0)

    # Words of PRBS7 after the skipped reset words
    cycles = lane.RTL_SKIP + (lane.SKIP_BITS + lane.COMPARE + lane.MAX_LAG) // 10 + 2
    bits = lane.replay.prbs7((cycles - lane.RTL_SKIP) * 10)
    words = [0] * lane.RTL_SKIP + [sum(bit << k for k, bit in enumerate(bits[i:i + 10]))
                                   for i in range(0, len(bits), 10)]
    monkeypatch.setattr(lane.replay, "run_rtl", lambda folder, count: words[:count])

    # Near end sends bit 0 sent_ui after the far end's first slot, the far end gets it later
    t_first = lane.CLOCK_START + lane.PHASE_OFFSET + lane.PHASE_PERIOD + lane.SKIP_BITS * lane.UI
    sent_at = t_first + sent_ui * lane.UI
    stop = t_first + (lane.COMPARE + lane.MAX_LAG + 2) * lane.UI
    time = np.arange(0, stop, 2e-12)
    symbols = np.where(np.array(bits), 0.3, -0.3)

    def line(start):
        slot = np.floor((time - start) / lane.UI).astype(int)
        level = np.where(slot < 0, -0.3, symbols[np.clip(slot, 0, len(symbols) - 1)])
        return np.convolve(level, np.ones(20) / 20, mode="same")

    near, far = line(sent_at), line(sent_at + delay_ui * lane.UI)
    common = 0.9 + swing_cm / 2 * np.sin(2 * np.pi * time / (3.3 * lane.UI))
    sending = (time >= sent_at) & (time < sent_at + lane.COMPARE * lane.UI)
    data = {"time": time, "v(farp)": far / 2, "v(farn)": -far / 2,
            "i(vdd)": np.where(sending, -10e-3, -1e-6),
            "v(txp)": common + near / 2, "v(txn)": common - near / 2}

    def lane_run(env, *args):
        env.setdefault("cpu", {})["lane"] = 800.0
        return data, d_line_data(time, words[lane.RTL_SKIP:], DELAY_RISE, DELAY_FALL, 0.1e-9), stop

    monkeypatch.setattr(lane, "run_lane", lane_run)


@pytest.mark.parametrize("sent_ui, delay_ui", [(2, 3.3), (-20, 23.3)])
def test_main_takes_energy_where_the_pads_send(tmp_path, monkeypatch, capsys, sent_ui, delay_ui):
    print(f"energy and common mode of a lane whose far end trails by {delay_ui} UI")
    fake_bench(tmp_path, monkeypatch, sent_ui, delay_ui, 0.05)
    lane.main()
    output = capsys.readouterr().out
    printed = dict(line.split(" = ") for line in output.splitlines() if " = " in line)
    assert int(printed["bit_errors"]) == 0
    assert int(printed["bits_compared"]) == lane.COMPARE
    assert float(printed["energy_pj_per_bit"]) == pytest.approx(1.8 * 10e-3 * lane.UI * 1e12,
                                                                 rel=2e-3)
    assert float(printed["cm_pp_mv"]) == pytest.approx(50, rel=1e-3)
    assert float(printed["cm_rms_mv"]) == pytest.approx(25 / np.sqrt(2), rel=0.02)
    for name in ("calibration_cpu_seconds", "cpu_seconds"):
        assert float(printed[name]) >= 0
    assert float(printed["pulse_cpu_seconds"]) == 100
    assert float(printed["transient_cpu_seconds"]) == 800
    assert float(printed["training_cpu_seconds"]) == 30
    assert [printed[f"slices_{cursor}"] for cursor in ("main", "post", "pre")] == ["4", "7", "1"]


def test_main_fails_when_the_pulse_run_fails(tmp_path, monkeypatch, capsys):
    print("a pulse run that fails ahead of a good lane run fails the bench")
    fake_bench(tmp_path, monkeypatch, 2, 3.3, 0.05)

    def broken(env, codes, settled, modes):
        raise lane.pulses.PulseError("pulse waveform ends at 3.00 ns")

    monkeypatch.setattr(lane.pulses, "run", broken)
    assert_bench_fails(capsys, "ends at 3.00 ns")


def test_wait_counts_the_cpu_of_its_own_process():
    print("wait gives a busy process's own CPU seconds and times out a slow one")
    busy = subprocess.Popen([sys.executable, "-c", "import time\nend = time.process_time() + 0.5\n"
                             "while time.process_time() < end: pass"])
    code, seconds = rundeck.wait(busy, 60)
    assert code == 0 and 0.4 < seconds < 2
    with pytest.raises(subprocess.TimeoutExpired):
        rundeck.wait(subprocess.Popen(["sleep", "60"]), 0.5)


def b_source_points(text):
    """Points of each B source as {name: [(seconds, text of volts), ...]}."""
    sources = {}
    for match in re.finditer(r"^B(\S+) \S+ \S+ v=pwl\(time,\n(.*?)\)", text, re.M | re.S):
        body = re.sub(r"^\+", "", match.group(2), flags=re.M)
        values = [value.strip() for value in body.split(",")]
        sources[match.group(1)] = [(float(time), volts) for time, volts in
                                   zip(values[::2], values[1::2])]
    return sources


def test_clock_points():
    print("corners of a 800 ps clock with 50 ps edges from 1 ns to 3 ns")
    points = lane.pulse_points(0, "1.8", 1e-9, 800e-12, 3e-9)
    times = [1.0, 1.05, 1.4, 1.45, 1.8, 1.85, 2.2, 2.25, 2.6, 2.65, 3.0, 3.05, 3.85]
    assert [time for time, _ in points[1:]] == pytest.approx([t * 1e-9 for t in times])
    assert [volts for _, volts in points] == [0] + [0, "1.8", "1.8", 0] * 3 + [0]


def test_clock_sources_without_breakpoints():
    print("seven clock sources as B sources with their 50 ohm")
    lines = lane.clock_sources(1.71, 10e-9)
    sources = b_source_points("\n".join(lines))
    assert sorted(sources) == ["ckn", "ckp", "s0", "s1", "s2", "s3", "s4"]
    assert sources["ckn"][0] == (0.0, "1.71") and sources["ckp"][0] == (0.0, "0")
    assert sources["s3"][1] == (pytest.approx(lane.CLOCK_START + lane.PHASE_OFFSET
                                              + 3 * lane.CK_PERIOD), "0")
    assert "rs4 s4_src s4 50" in lines and "rckn ckn_src ckn 50" in lines


@pytest.mark.parametrize("initial", [0, 0x3FF])
def test_data_b_sources_match_v_sources(initial):
    print(f"B and V data sources carry the same corners, lines starting at {initial:#x}")
    words = [0x155, 0x2AA, 0x3FF, 0x000, 0x0F0, 0x0F0]
    plain = replay.pwl_sources(words, 2e-9, t_d=0.6e-9, vddd="{vdd}", initial=initial)
    behavioural = b_source_points(replay.pwl_sources(words, 2e-9, t_d=0.6e-9, vddd="{vdd}",
                                                     initial=initial, breakpoints=False))
    for match in re.finditer(r"^V(\S+) \S+ \S+ PWL\((.*?)\)", plain, re.M | re.S):
        values = match.group(2).replace("+", " ").split()
        points = [(float(t[:-1]) * 1e-12 if t.endswith("p") else float(t), v)
                  for t, v in zip(values[::2], values[1::2])]
        got = behavioural[match.group(1)]
        assert [v for _, v in got[:len(points)]] == [v for _, v in points]
        assert [t for t, _ in got[:len(points)]] == pytest.approx([t for t, _ in points], abs=1e-15)
    with pytest.raises(ValueError):
        replay.behavioural_pwl("x", "a", "0", [(0.0, 0)])


def test_data_b_sources_hold_their_last_level():
    print("every B data source ends on a flat segment past the last word")
    words = [0x155, 0x2AA, 0x3FF, 0x000, 0x0F0, 0x0F1]
    sources = b_source_points(replay.pwl_sources(words, 2e-9, t_d=0.6e-9, vddd="{vdd}",
                                                 breakpoints=False))
    for name, points in sources.items():
        (before, level), (after, last) = points[-2], points[-1]
        assert level == last, name
        assert after >= 2e-9 + len(words) * 4e-9, name
    assert sources["D0_SRC"][-1][1] == "{vdd}" and sources["D1_SRC"][-1][1] == "0"


def test_b_source_clock_in_ngspice(tmp_path):
    print("a B-source clock through 50 ohm crosses mid-rail at its edge centres in ngspice")
    deck = "\n".join(["b-source clock", *lane.clock_sources(1.8, 4e-9)[:4],
                      "cckp ckp 0 10f", "cckn ckn 0 10f", ".tran 1p 4e-9",
                      ".control", "run",
                      "meas tran rise1 when v(ckp)=0.9 rise=1",
                      "meas tran fall1 when v(ckn)=0.9 fall=2", ".endc", ".end"]) + "\n"
    (tmp_path / "clock.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    result = lane.subprocess.run(["ngspice", "-b", "clock.sp"], cwd=tmp_path, capture_output=True,
                                 text=True, timeout=120)
    figures = dict(re.findall(r"^(rise1|fall1)\s*=\s*(\S+)", result.stdout, re.M))
    assert float(figures["rise1"]) == pytest.approx(lane.CLOCK_START + 25e-12 + 0.5e-12, abs=2e-12)
    assert float(figures["fall1"]) == pytest.approx(lane.CLOCK_START + lane.CK_PERIOD + 25e-12
                                                    + 0.5e-12, abs=2e-12)


def test_lane_deck_holds_static_controls(tmp_path, monkeypatch):
    print("lane deck: data through kit buffers, static controls from held buffers")
    env = {"dir": tmp_path, "vdd": 1.8}
    monkeypatch.setattr(lane.channel, "write_spice", lambda path, loss: path)
    modes = {"main": 4, "post": 7, "pre": 1}
    codes = {"p": 16, "n": 15, "s": 14}
    deck = lane.lane_deck(env, [0x155, 0x2AA] * 3, modes, codes,
                          {"vcp": 0.9, "vcn": 1.2, "vcs": 0.4}, 10e-9, uniform_delays(0.6e-9))
    assert sorted(re.findall(r"^Xbuf_(\S+) ", deck, re.M)) == sorted(f"D{k}" for k in range(10))
    held = dict(re.findall(r"^Xhold_(\S+) .* sky130_fd_sc_hd__buf_2_held_(high|low)$", deck, re.M))
    assert len(held) == 20 + 24 + 3
    for net, level in sim.range_levels(codes).items():
        assert held[net] == ("high" if level else "low")
    assert held["CAL_EN"] == "high" and held["WSEL0"] == held["WSEL1"] == "low"


def routed_delays():
    """Delays as write_delay_file gives them, keyed (bit, transition)."""
    return {(bit, transition): (DELAY_RISE if transition == "rise" else DELAY_FALL) + bit * 10e-12
            for bit in range(10) for transition in ("rise", "fall")}


def test_d_arrivals_against_known_edges():
    print("D edges 120 ps after the routed delay are found 120 ps late on every line")
    time = np.arange(0, 60e-9, 2e-12)
    words = [0x155, 0x2AA, 0x3FF, 0x000, 0x0F0, 0x30F] * 2
    lines = d_line_data(time, words, DELAY_RISE, DELAY_FALL, 120e-12)
    arrivals = lane.d_arrivals(lines, 1.8, routed_delays())
    assert sorted(arrivals) == sorted(routed_delays())
    for offsets in arrivals.values():
        assert offsets == pytest.approx([120e-12] * len(offsets), abs=0.5e-12)

    print("a line that never moves is an error")
    lines["v(d4)"] = np.zeros_like(time)
    with pytest.raises(lane.LaneError, match="D4 never crosses"):
        lane.d_arrivals(lines, 1.8, routed_delays())


def test_main_reports_d_edges_against_the_routed_delays(tmp_path, monkeypatch, capsys):
    print("the bench says how far the D edges at the mux inputs lie from the routed delays")
    fake_bench(tmp_path, monkeypatch, 2, 3.3, 0.05)
    lane.main()
    err = capsys.readouterr().err
    assert "D delays at tt from" in err
    assert "rising 1.000 to 1.090 ns, falling 1.100 to 1.190 ns" in err
    assert "D rise edges at the mux inputs lie 100 to 100 ps" in err
    assert "D fall edges at the mux inputs lie 100 to 100 ps" in err


def test_routed_delays_land_on_the_data_edges(tmp_path, monkeypatch):
    print("each D source crosses mid-rail at the S0 crossing plus its bit's routed delay")
    env = {"dir": tmp_path, "vdd": 1.8}
    monkeypatch.setattr(lane.channel, "write_spice", lambda path, loss: path)
    words = [0x155, 0x2AA, 0x3FF, 0x000]
    delays = routed_delays()
    deck = lane.lane_deck(env, words, {"main": 4, "post": 7, "pre": 1}, {"p": 16, "n": 15, "s": 14},
                          {"vcp": 0.9, "vcn": 1.2, "vcs": 0.4}, 10e-9, delays)
    sources = b_source_points(deck)

    # S0 crosses mid-rail half an edge after its ramp starts
    clock = sources["s0"]
    s0_rises = [start + lane.CLOCK_EDGE / 2 for (start, low), (_, high) in zip(clock, clock[1:])
                if low == "0" and high != "0"]
    edge = s0_rises[1]
    for bit in (0, 3, 9):
        points = sources[f"D{bit}_SRC"]
        middles = [(first + second) / 2 for (first, low), (second, high) in zip(points, points[1:])
                   if low != high]
        expected = []
        level = 0
        for cycle, word in enumerate(words):
            value = (word >> bit) & 1
            if value != level:
                expected.append(edge + cycle * lane.WORD_PERIOD
                                + delays[(bit, "rise" if value else "fall")])
                level = value
        print(f"D{bit} crosses at {[round(m * 1e12, 1) for m in middles]} ps")
        assert middles == pytest.approx(expected, abs=1e-15)
    assert sources["D3_SRC"][2][0] - sources["D3_SRC"][1][0] == pytest.approx(50e-12)


@pytest.mark.parametrize("case, message", [
    ("missing file", "the D delay file"),
    ("missing corner", "holds no D delays at tt"),
    ("missing bit", "no rise delay of D[7] at tt"),
    ("missing transition", "no fall delay of D[2] at tt"),
    ("garbled line", "line 23 does not parse"),
    ("short line", "line 23 does not parse"),
    ("bit out of range", "line 23 does not parse"),
    ("repeated line", "repeats the rise delay of D[0]"),
])
def test_lane_fails_on_a_bad_delay_file(tmp_path, monkeypatch, capsys, case, message):
    print(f"lane bench with a delay file that has a {case}")
    path = tmp_path / "d_delays.txt"
    if case == "missing corner":
        write_delay_file(path, corners=("ss", "ff"))
    elif case == "missing bit":
        write_delay_file(path, skip={("tt", 7, "rise"), ("tt", 7, "fall")})
    elif case == "missing transition":
        write_delay_file(path, skip={("tt", 2, "fall")})
    elif case == "garbled line":
        write_delay_file(path, extra=["tt 3 rise 1.0x30"])
    elif case == "short line":
        write_delay_file(path, extra=["tt 3 rise"])
    elif case == "bit out of range":
        write_delay_file(path, extra=["tt 10 rise 1.0000"])
    elif case == "repeated line":
        write_delay_file(path, extra=["tt 0 rise 1.0000"])
    env = {"dir": tmp_path, "vdd": 1.8, "corner": "tt", "header": "", "cells": []}
    monkeypatch.setattr(lane.sim, "environment", lambda: env)
    monkeypatch.setattr(lane, "D_DELAYS", path)

    def unreached(env):
        raise AssertionError("the bench went on past a bad delay file")

    monkeypatch.setattr(lane.sim, "pad_capacitance", unreached)
    assert_bench_fails(capsys, message)


def test_committed_delays_read_whole():
    print(f"{sim.D_DELAYS} holds every bit and transition at tt, ss and ff")
    text = sim.D_DELAYS.read_text().splitlines()
    assert text[0].startswith("# Generated by `make d-delays`")
    for corner in ("tt", "ss", "ff"):
        delays = lane.flow.read_delays(sim.D_DELAYS, corner)
        assert len(delays) == 20
        assert all(0 < delay < 4e-9 for delay in delays.values())
