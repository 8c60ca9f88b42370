"""Replay of the data-path RTL into the lane"""
import os
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = [ROOT / "rtl" / name for name in ("nh_prbs7.sv", "nh_ser20to10.sv", "nh_tx_data.sv")]
TESTBENCH = ROOT / "rtl" / "tb" / "nh_tx_data_tb.sv"
KIT_CELLS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
    "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

WIDTH = 10
DUMP_LINE = re.compile(r"^(\d+) ([0-9a-f]{3})$")


class ReplayError(RuntimeError):
    """The RTL run or its dump cannot be used."""


def run_rtl(workdir, cycles, words=None):
    """Build and run the Icarus testbench, return D[9:0] of every CLK250 cycle after reset.

    With words (20-bit values, repeated in turn) PRBS_EN is low and the words are sent.
    """
    workdir = pathlib.Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    dump = workdir / "d_words.txt"
    if dump.exists():
        dump.unlink()

    # Compile
    print(f"replay: compiling the RTL in {workdir}", flush=True)
    build = subprocess.run(
        ["iverilog", "-g2012", "-o", "tb.vvp", "-s", "nh_tx_data_tb",
         *map(str, RTL), str(TESTBENCH)],
        cwd=workdir, capture_output=True, text=True)
    if build.returncode != 0:
        raise ReplayError(f"iverilog failed:\n{build.stdout}{build.stderr}")

    # Run
    plusargs = [f"+cycles={cycles}", f"+dump={dump.name}"]
    if words is not None:
        words = list(words)
        if not words or any(not 0 <= word < 1 << 20 for word in words):
            raise ValueError("words must be a non-empty list of 20-bit values")
        (workdir / "words.hex").write_text("".join(f"{word:05x}\n" for word in words))
        plusargs += ["+words=words.hex", f"+word_count={len(words)}"]
    print(f"replay: running {cycles} cycles", flush=True)
    sim = subprocess.run(["vvp", "-n", "tb.vvp", *plusargs], cwd=workdir,
                         capture_output=True, text=True)
    (workdir / "vvp.log").write_text(sim.stdout + sim.stderr)
    if sim.returncode != 0:
        raise ReplayError(f"vvp failed, see {workdir / 'vvp.log'}")

    return read_dump(dump, cycles)


def read_dump(path, cycles):
    """D values from a testbench dump, checked line by line."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ReplayError(f"no dump at {path}")
    lines = path.read_text().splitlines()
    if len(lines) < cycles:
        raise ReplayError(f"{path} holds {len(lines)} cycles, {cycles} expected")

    values = []
    for number, line in enumerate(lines[:cycles]):
        match = DUMP_LINE.match(line.strip())
        if not match or int(match.group(1)) != number:
            raise ReplayError(f"{path} line {number + 1} is garbled: {line!r}")
        value = int(match.group(2), 16)
        if value >= 1 << WIDTH:
            raise ReplayError(f"{path} line {number + 1} is wider than D: {line!r}")
        values.append(value)
    return values


def serial_bits(d_words):
    """Bits in line order, D[0] of each cycle first."""
    return [(word >> i) & 1 for word in d_words for i in range(WIDTH)]


def prbs7(count, seed=(1,) * 7):
    """PRBS7 by its recurrence b[n] = b[n-6] xor b[n-7], seed bits first."""
    bits = list(seed)
    while len(bits) < count:
        bits.append(bits[-6] ^ bits[-7])
    return bits[:count]


def check_prbs(bits):
    """Index of the first PRBS7 bit after the reset zeros; raise if any bit is off."""
    if 1 not in bits:
        raise ReplayError("no PRBS7 in the bits, all zero")
    start = bits.index(1)
    sent = bits[start:]
    expected = prbs7(len(sent))
    for index, (got, want) in enumerate(zip(sent, expected)):
        if got != want:
            raise ReplayError(f"bit {start + index} is {got}, PRBS7 gives {want}")
    return start


def _time(seconds):
    return f"{seconds * 1e12:.3f}p"


def behavioural_pwl(name, plus, minus, points):
    """A B source that follows (seconds, volts) points, volts a number or an expression.

    Unlike a V source, a B source sets no breakpoint at its corners, so ngspice
    does not cut its time step tenfold at every edge of every source.
    """
    pairs = [f"{seconds:.6e}, {volts}" for seconds, volts in points]
    if len(pairs) < 2:
        raise ValueError(f"{name} needs at least two points")
    body = ",\n".join("+ " + ", ".join(pairs[i:i + 6]) for i in range(0, len(pairs), 6))
    return f"B{name} {plus} {minus} v=pwl(time,\n{body})"


def pwl_sources(d_words, t_first_edge, period=4e-9, t_d=None, edge=50e-12, vddd=None,
                ground="VSS", initial=0, breakpoints=True):
    """Ten PWL sources D0_SRC..D9_SRC that replay d_words.

    Cycle n starts at the CLK250 rising edge t_first_edge + n * period, and its value
    crosses 50 % at t_d after that edge with a linear edge of the given length (0 to
    100 %). t_d is one delay for every line, or a mapping from (bit, "rise" or "fall")
    to the delay of that line and direction. Before the first edge every line sits at
    the bits of initial. vddd is a number in volts or a parameter expression such as
    "{vddd}". Without breakpoints the same corners come from B sources.
    """
    if t_d is None or vddd is None:
        raise TypeError("pwl_sources needs t_d and vddd")
    delays = edge_delays(t_d)
    if t_first_edge + min(delays.values()) - edge / 2 <= 0:
        raise ValueError("the first edge must start after time zero")
    if not 0 < edge < period:
        raise ValueError("edge must be shorter than the period")
    if max(delays.values()) - min(delays.values()) >= period - edge:
        raise ValueError("the rise and fall delays differ by more than a period less an edge")
    high = vddd if isinstance(vddd, str) else f"{vddd:g}"
    end = t_first_edge + len(d_words) * period + max(delays.values()) + edge

    lines = []
    for bit in range(WIDTH):
        level = (initial >> bit) & 1
        points = [(0.0, level)]
        for cycle, word in enumerate(d_words):
            value = (word >> bit) & 1
            if value == level:
                continue
            middle = t_first_edge + cycle * period + delays[(bit, "rise" if value else "fall")]
            points.append((middle - edge / 2, level))
            points.append((middle + edge / 2, value))
            level = value
        if not breakpoints:
            # Hold the last level past the last word, because a B source's pwl runs on along
            # its last segment, which after an edge ramps the line to hundreds of volts.
            points.append((end, level))
            lines.append(behavioural_pwl(f"D{bit}_SRC", f"D{bit}_SRC", ground,
                                         [(time, high if value else 0) for time, value in points]))
            continue

        # Wrap the point list to keep the lines short
        text = [f"{_time(time) if time else '0'} {high if value else 0}" for time, value in points]
        body = "\n".join("+ " + " ".join(text[i:i + 6]) for i in range(0, len(text), 6))
        lines.append(f"VD{bit}_SRC D{bit}_SRC {ground} PWL(\n{body} )")
    return "\n".join(lines) + "\n"


def edge_delays(t_d):
    """Delay of every line and direction, from one number or a mapping of them."""
    keys = [(bit, transition) for bit in range(WIDTH) for transition in ("rise", "fall")]
    if isinstance(t_d, (int, float)):
        return {key: float(t_d) for key in keys}
    missing = [key for key in keys if key not in t_d]
    if missing:
        bit, transition = missing[0]
        raise ValueError(f"no {transition} delay for D{bit}")
    return {key: float(t_d[key]) for key in keys}


def static_sources(levels, *, vddd, ground="VSS"):
    """DC sources for static control lines, given as {net: 0 or 1}."""
    high = vddd if isinstance(vddd, str) else f"{vddd:g}"
    lines = []
    for net, level in levels.items():
        if level not in (0, 1):
            raise ValueError(f"{net} must be 0 or 1, not {level!r}")
        lines.append(f"V{net} {net} {ground} DC {high if level else 0}")
    return "\n".join(lines) + "\n"


def extract_cell(cell, workdir):
    """Write one kit standard cell's subcircuit to workdir and return its path."""
    text = KIT_CELLS.read_text()
    match = re.search(rf"^\.subckt {re.escape(cell)} .*?^\.ends\b.*?$", text,
                      re.M | re.S | re.I)
    if not match:
        raise ReplayError(f"{cell} is not in {KIT_CELLS}")
    workdir = pathlib.Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    path = workdir / f"{cell}.spice"
    path.write_text(f"* {cell} from {KIT_CELLS}\n{match.group(0)}\n")
    return path


def held_buffers(levels, workdir, *, cell="sky130_fd_sc_hd__buf_2", supply="VDDD", ground="VSS"):
    """Kit buffers that never switch, as the output devices that conduct, given {net: 0 or 1}.

    A held buffer's input stage and its off devices only add transistors to
    every matrix load, while the devices that conduct set the line's impedance
    to its rail. Their gates are tied to the other rail.
    """
    text = extract_cell(cell, workdir).read_text()
    header = re.search(rf"^\.subckt {re.escape(cell)} (.*)$", text, re.M | re.I)
    pins = header.group(1).split()
    if pins != ["A", "VGND", "VNB", "VPB", "VPWR", "X"]:
        raise ReplayError(f"{cell} has pins {pins}, expected A VGND VNB VPB VPWR X")
    held = {1: [], 0: []}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) < 6 or not fields[0].upper().startswith("X") or "X" not in (fields[1], fields[3]):
            continue
        if "pfet" in fields[5]:
            held[1].append(" ".join([fields[0], fields[1], "VGND", *fields[3:]]))
        elif "nfet" in fields[5]:
            held[0].append(" ".join([fields[0], fields[1], "VPWR", *fields[3:]]))
    if not held[1] or not held[0]:
        raise ReplayError(f"{cell} has no output device to one of its rails")

    lines = []
    for level, name in ((1, "high"), (0, "low")):
        lines += [f".subckt {cell}_held_{name} VGND VNB VPB VPWR X", *held[level],
                  f".ends {cell}_held_{name}"]
    for net, level in levels.items():
        if level not in (0, 1):
            raise ValueError(f"{net} must be 0 or 1, not {level!r}")
        name = "high" if level else "low"
        lines.append(f"Xhold_{net} {ground} {ground} {supply} {supply} {net} {cell}_held_{name}")
    return "\n".join(lines) + "\n"


def kit_buffers(names_in, names_out, workdir, *, cell="sky130_fd_sc_hd__buf_2",
                supply="VDDD", ground="VSS", include=True):
    """Kit buffer instances from names_in to names_out on supply, with the cell's include.

    Pass include=False on later calls into the same deck, because ngspice takes a
    subcircuit only once.
    """
    names_in, names_out = list(names_in), list(names_out)
    if len(names_in) != len(names_out):
        raise ValueError("names_in and names_out differ in length")
    lines = []
    if include:
        lines.append(f".include {extract_cell(cell, workdir)}")

    # Pins are A VGND VNB VPB VPWR X
    for net_in, net_out in zip(names_in, names_out):
        lines.append(f"Xbuf_{net_out} {net_in} {ground} {ground} {supply} {supply} {net_out} {cell}")
    return "\n".join(lines) + "\n"
