"""Replay helper checks"""
import re
import subprocess

import pytest

from nuthatch import corners, replay, rundeck

PATTERN = [0x001, 0x3FE, 0x3FF, 0x000, 0x155]
T_FIRST = 2e-9
T_D = 300e-12
EDGE = 50e-12
VDDD = 1.8


def parse_pwl(text):
    """Points of each PWL source as {node: [(seconds, volts), ...]}."""
    sources = {}
    for match in re.finditer(r"^V\S+ (\S+) \S+ PWL\((.*?)\)", text, re.M | re.S):
        values = match.group(2).replace("+", " ").split()
        points = []
        for time, volts in zip(values[::2], values[1::2]):
            seconds = float(time[:-1]) * 1e-12 if time.endswith("p") else float(time)
            points.append((seconds, float(volts)))
        sources[match.group(1)] = points
    return sources


def level_at(points, when):
    """Linear interpolation of a PWL point list."""
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= when <= t1:
            return v0 + (v1 - v0) * (when - t0) / (t1 - t0)
    return points[-1][1]


def pwl_errors(text, d_words, t_first, period, t_d, edge, vddd):
    """Every place where the PWL text departs from the D values."""
    sources = parse_pwl(text)
    errors = []
    if sorted(sources) != sorted(f"D{bit}_SRC" for bit in range(replay.WIDTH)):
        return [f"sources are {sorted(sources)}"]
    for bit in range(replay.WIDTH):
        points = sources[f"D{bit}_SRC"]
        previous = 0
        for cycle, word in enumerate(d_words):
            value = (word >> bit) & 1
            middle = t_first + cycle * period + t_d

            # Levels just before and after the edge window, and at its middle
            checks = [(middle - edge / 2 - 1e-12, previous * vddd),
                      (middle + edge / 2 + 1e-12, value * vddd),
                      (middle, (previous + value) * vddd / 2)]
            for when, want in checks:
                got = level_at(points, when)
                if abs(got - want) > 1e-3:
                    errors.append(f"D{bit} at {when * 1e12:.1f} ps is {got:.3f} V, not {want:.3f}")
            previous = value
    return errors


def test_serial_bits_two_cycles():
    print("\nserial bits of 0x001 then 0x200")
    assert replay.serial_bits([0x001, 0x200]) == [1] + [0] * 18 + [1]
    assert replay.serial_bits([0x0F0]) == [0, 0, 0, 0, 1, 1, 1, 1, 0, 0]


def test_dump_missing(tmp_path):
    print("\nreading a dump that is not there")
    with pytest.raises(replay.ReplayError, match="no dump"):
        replay.read_dump(tmp_path / "d_words.txt", 4)


def test_dump_truncated(tmp_path):
    dump = tmp_path / "d_words.txt"
    print("\nreading a dump short by one line, then one cut mid-line")
    dump.write_text("0 000\n1 07f\n2 208\n")
    with pytest.raises(replay.ReplayError, match="3 cycles, 4 expected"):
        replay.read_dump(dump, 4)
    dump.write_text("0 000\n1 07f\n2 208\n3 0")
    with pytest.raises(replay.ReplayError, match="garbled"):
        replay.read_dump(dump, 4)


@pytest.mark.parametrize("line", ["3 0x1", "3 0a1 extra", "4 0a1", "3 0xa", "3 zzz", "3 4a1", ""])
def test_dump_garbled(tmp_path, line):
    dump = tmp_path / "d_words.txt"
    print(f"\nreading a dump whose last line is {line!r}")
    dump.write_text(f"0 000\n1 07f\n2 208\n{line}\n")
    with pytest.raises(replay.ReplayError):
        replay.read_dump(dump, 4)


def test_dump_good(tmp_path):
    dump = tmp_path / "d_words.txt"
    dump.write_text("0 000\n1 07f\n2 3ff\n")
    assert replay.read_dump(dump, 3) == [0x000, 0x07F, 0x3FF]


def test_iverilog_failure(tmp_path, monkeypatch):
    print("\nbuilding from a source that is not there")
    monkeypatch.setattr(replay, "TESTBENCH", tmp_path / "missing_tb.sv")
    with pytest.raises(replay.ReplayError, match="iverilog failed"):
        replay.run_rtl(tmp_path, 4)


def test_check_prbs_catches_a_flipped_bit():
    bits = [0] * 30 + replay.prbs7(200)
    assert replay.check_prbs(bits) == 30
    bits[100] ^= 1
    print("\nchecking PRBS7 bits with bit 100 flipped")
    with pytest.raises(replay.ReplayError, match="bit 100"):
        replay.check_prbs(bits)


def test_pwl_edges():
    text = replay.pwl_sources(PATTERN, T_FIRST, t_d=T_D, edge=EDGE, vddd=VDDD)
    print(f"\nchecking PWL edges of {len(PATTERN)} cycles")
    assert pwl_errors(text, PATTERN, T_FIRST, 4e-9, T_D, EDGE, VDDD) == []

    # D0 rises in cycle 0, falls in cycle 1, rises in 2, falls in 3, rises in 4
    d0 = parse_pwl(text)["D0_SRC"]
    crossings = [t0 + (t1 - t0) / 2 for (t0, v0), (t1, v1) in zip(d0, d0[1:]) if v0 != v1]
    assert crossings == pytest.approx([T_FIRST + n * 4e-9 + T_D for n in range(5)], abs=1e-15)


def test_pwl_check_catches_errors():
    good = replay.pwl_sources(PATTERN, T_FIRST, t_d=T_D, edge=EDGE, vddd=VDDD)
    print("\nchecking that doubled times and swapped levels are caught")

    # Double every time
    doubled = re.sub(r"([0-9.]+)p", lambda m: f"{2 * float(m.group(1)):.3f}p", good)
    assert pwl_errors(doubled, PATTERN, T_FIRST, 4e-9, T_D, EDGE, VDDD)

    # Swap rising and falling levels
    swapped = replay.pwl_sources([~word & 0x3FF for word in PATTERN], T_FIRST, t_d=T_D,
                                 edge=EDGE, vddd=VDDD, initial=0x3FF)
    assert pwl_errors(swapped, PATTERN, T_FIRST, 4e-9, T_D, EDGE, VDDD)

    # Use a half period
    half = replay.pwl_sources(PATTERN, T_FIRST, period=2e-9, t_d=T_D, edge=EDGE, vddd=VDDD)
    assert pwl_errors(half, PATTERN, T_FIRST, 4e-9, T_D, EDGE, VDDD)


def test_pwl_edges_per_bit_and_direction():
    delays = {(bit, transition): T_D + bit * 7e-12 + (30e-12 if transition == "fall" else 0)
              for bit in range(replay.WIDTH) for transition in ("rise", "fall")}
    text = replay.pwl_sources(PATTERN, T_FIRST, t_d=delays, edge=EDGE, vddd=VDDD)
    print("\nchecking that each line and direction takes its own delay")

    # D9 rises in cycle 1 and falls in cycle 3
    d9 = parse_pwl(text)["D9_SRC"]
    crossings = [t0 + (t1 - t0) / 2 for (t0, v0), (t1, v1) in zip(d9, d9[1:]) if v0 != v1]
    rise, fall = delays[(9, "rise")], delays[(9, "fall")]
    assert crossings == pytest.approx([T_FIRST + 4e-9 + rise, T_FIRST + 12e-9 + fall], abs=1e-15)

    print("a missing direction is refused")
    del delays[(4, "fall")]
    with pytest.raises(ValueError, match="no fall delay for D4"):
        replay.pwl_sources(PATTERN, T_FIRST, t_d=delays, edge=EDGE, vddd=VDDD)


def test_pwl_rejects_bad_arguments():
    with pytest.raises(ValueError):
        replay.pwl_sources(PATTERN, 0, t_d=0, vddd=VDDD)
    with pytest.raises(TypeError):
        replay.pwl_sources(PATTERN, T_FIRST, vddd=VDDD)


def test_kit_buffer_text(tmp_path):
    text = replay.kit_buffers(["D0_SRC", "CAL_EN_SRC"], ["d0", "cal_en"], tmp_path)
    print(f"\nbuffer text:\n{text}")
    include, first, second = text.strip().splitlines()
    assert first == "Xbuf_d0 D0_SRC VSS VSS VDDD VDDD d0 sky130_fd_sc_hd__buf_2"
    assert second.startswith("Xbuf_cal_en CAL_EN_SRC ")
    cell = (tmp_path / "sky130_fd_sc_hd__buf_2.spice").read_text()
    assert include == f".include {tmp_path / 'sky130_fd_sc_hd__buf_2.spice'}"
    assert cell.count(".subckt") == 1 and cell.count(".ends") == 1
    assert ".subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X" in cell
    assert ".include" not in replay.kit_buffers(["a"], ["b"], tmp_path, include=False)
    with pytest.raises(ValueError):
        replay.kit_buffers(["a", "b"], ["c"], tmp_path)


def test_static_sources():
    text = replay.static_sources({"CAL_EN_SRC": 1, "WSEL0_SRC": 0}, vddd="{vddd}")
    assert text.splitlines() == ["VCAL_EN_SRC CAL_EN_SRC VSS DC {vddd}",
                                 "VWSEL0_SRC WSEL0_SRC VSS DC 0"]
    with pytest.raises(ValueError):
        replay.static_sources({"x": 2}, vddd=1.8)


def test_buffers_follow_pattern_in_ngspice(tmp_path):
    period = 4e-9
    nets = [f"d{bit}" for bit in range(replay.WIDTH)]
    deck = "\n".join([
        "* replay sources into kit buffers",
        corners.named("tt"),
        ".param vddd={vdd}",
        "VDDD VDDD 0 {vddd}",
        "VSS VSS 0 0",
        replay.pwl_sources(PATTERN, T_FIRST, t_d=T_D, edge=EDGE, vddd="{vddd}"),
        replay.kit_buffers([f"D{bit}_SRC" for bit in range(replay.WIDTH)], nets, tmp_path),
        *[f"cload_{net} {net} VSS 20f" for net in nets],
        f".tran 2p {T_FIRST + len(PATTERN) * period:g}",
        ".control",
        "run",
        "wrdata buffered.txt " + " ".join(f"v({net})" for net in nets),
        "quit",
        ".endc",
        ".end",
    ])
    (tmp_path / "replay.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    print("\nrunning ngspice at tt on ten kit buffers")
    result = subprocess.run(["ngspice", "-b", "replay.sp"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=300)
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr[-3000:]

    # Sample every output at the end of each cycle, where it must have settled
    rows = [list(map(float, line.split())) for line in (tmp_path / "buffered.txt").open()]
    for cycle, word in enumerate(PATTERN):
        when = T_FIRST + (cycle + 1) * period - 100e-12
        row = min(rows, key=lambda row: abs(row[0] - when))
        for bit in range(replay.WIDTH):
            volts = row[2 * bit + 1]
            want = VDDD if (word >> bit) & 1 else 0.0
            assert abs(volts - want) < 0.05, f"d{bit} is {volts:.3f} V in cycle {cycle}"
    print(f"all ten outputs follow {len(PATTERN)} cycles")


def test_held_buffers_keep_the_conducting_devices(tmp_path):
    print("held buffers: the output devices that conduct, gates on the other rail")
    text = replay.held_buffers({"HI": 1, "LO": 0}, tmp_path, ground="0")
    high = text[text.index("_held_high VGND"):text.index(".ends sky130_fd_sc_hd__buf_2_held_high")]
    low = text[text.index("_held_low VGND"):text.index(".ends sky130_fd_sc_hd__buf_2_held_low")]
    assert high.count("pfet") == 2 and "nfet" not in high
    assert low.count("nfet") == 2 and "pfet" not in low
    assert all(line.split()[2] == "VGND" for line in high.splitlines()[1:])
    assert all(line.split()[2] == "VPWR" for line in low.splitlines()[1:])
    assert "Xhold_HI 0 0 VDDD VDDD HI sky130_fd_sc_hd__buf_2_held_high" in text
    assert "Xhold_LO 0 0 VDDD VDDD LO sky130_fd_sc_hd__buf_2_held_low" in text
    with pytest.raises(ValueError):
        replay.held_buffers({"X": 2}, tmp_path)


def test_held_buffer_drives_like_the_buffer_in_ngspice(tmp_path):
    print("a held buffer and a kit buffer sourcing and sinking 10 uA in ngspice")
    deck = "\n".join([
        "held buffer",
        replay.kit_buffers(["A1", "A0"], ["FULL1", "FULL0"], tmp_path, ground="0"),
        replay.held_buffers({"HELD1": 1, "HELD0": 0}, tmp_path, ground="0"),
        "vddd VDDD 0 1.8", "va1 A1 0 1.8", "va0 A0 0 0",
        "ifull1 FULL1 0 10u", "iheld1 HELD1 0 10u", "ifull0 0 FULL0 10u", "iheld0 0 HELD0 10u",
        ".control", "op",
        *[f'echo "{net.lower()} = $&v({net})"' for net in ("FULL1", "HELD1", "FULL0", "HELD0")],
        ".endc", ".end"]) + "\n"
    (tmp_path / "held.sp").write_text(deck)
    found = rundeck.run(tmp_path / "held.sp", tmp_path / "run", corners.named("tt"), [])
    assert 1.7 < found["full1"] < 1.8 and 0 < found["full0"] < 0.1
    assert found["held1"] == pytest.approx(found["full1"], abs=1e-4)
    assert found["held0"] == pytest.approx(found["full0"], abs=1e-4)
