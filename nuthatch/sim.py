"""Bench simulation steps"""
import math
import os
import pathlib
import re
import resource
import sys

from nuthatch import channel, ffe, rundeck

ROOT = rundeck.ROOT
UI = 400e-12
CK_PERIOD = 2 * UI
WORD_PERIOD = 10 * UI
PHASE_PERIOD = 5 * CK_PERIOD
CHANNEL_LOSS_DB = 14.0
RCAL_OHM = 1800.0
IREF_AMP = 20e-6

# Lane timing
CLOCK_EDGE = 50e-12
CLOCK_START = 1e-9
PHASE_OFFSET = -0.3e-9
D_DELAYS = ROOT / "tests" / "cases" / "d_delays.txt"
RTL_SKIP = 3
COMPARE = 136
SKIP_BITS = 28

# The far end lands 10 bits after SKIP_BITS at tt and 11 at ss. Every bit of lag
# allowed is simulated, so the search stops at 16.
MAX_LAG = 16

# Calibration search
MID_SCALE = 16
CODE_TOP = 31
SEARCH_PASSES = 20
SETTLED_AT = 7e-6
WINDOW_AT = (7.45e-6, 8.45e-6, 9.45e-6)
SELECT_AT = (7.5e-6, 8.5e-6)
FIRST_STEP_AT = 9.5e-6
STEP_SETTLE = 6.5e-6
PASS_TIME = STEP_SETTLE + 2e-6
SEARCH_TMAX = 500e-9

# Range-bit sources of benches/zcal.sp, with their loop and whether they carry the inverted bit
RANGE_SOURCES = (("vrp", "p", True), ("vrn", "n", False), ("vrs", "s", False), ("vrsb", "s", True))


class SimulationError(RuntimeError):
    pass


def say(text):
    sys.stderr.write(f"lane: {text}\n")
    sys.stderr.flush()


def environment():
    """Corner, header and netlist that sign-off hands the bench."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"not run by sign-off: {', '.join(missing)} unset")
    env = {
        "header": pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text(),
        "cells": [pathlib.Path(os.environ["SIGNOFF_NETLIST"])],
        "dir": pathlib.Path(os.environ["SIGNOFF_DIR"]),
        "corner": os.environ["SIGNOFF_CORNER"],
        "vdd": float(os.environ["SIGNOFF_VDD"]),
    }
    return env


def simulate(env, name, body, timeout=3600):
    """Run one deck in its own folder and return its figures.

    The run's own CPU seconds go to env["cpu"][name].
    """
    folder = env["dir"] / name
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(body)
    usage = {}
    try:
        return rundeck.run(deck, folder / "run", env["header"], env["cells"], timeout, usage)
    except Exception as error:
        raise SimulationError(f"{name}: {error}") from error
    finally:
        if "cpu_seconds" in usage:
            env.setdefault("cpu", {})[name] = usage["cpu_seconds"]


def pad_capacitance(env):
    """Pad and ESD capacitance at mid-rail, from an ac run of nh_pad."""
    figures = simulate(env, "padcap", "\n".join([
        "pad capacitance",
        "vsupply vdd 0 {vdd}",
        "vpad pad 0 dc {vdd/2} ac 1",
        "xpad pad core vdd 0 nh_pad",
        ".control",
        "ac lin 1 1.25g 1.25g",
        "let cap = imag(-i(vpad)) / (2 * pi * 1.25e9) * 1e15",
        'echo "pad_cap_ff = $&cap"',
        ".endc",
        ".end",
    ]) + "\n")
    if "pad_cap_ff" not in figures:
        raise SimulationError("padcap printed no capacitance")
    return figures["pad_cap_ff"]


def calibration_deck():
    """The calibration bench with periodic window selects and the code search as its control block."""
    text = (ROOT / "benches" / "zcal.sp").read_text()
    for loop in "pns":
        found = re.findall(rf"^\.param\b.*?\brng{loop}\s*=\s*(\S+)", text, re.M)
        if len(found) != 1:
            raise SimulationError(f"benches/zcal.sp sets rng{loop} other than once in a .param line")
        if found[0] != str(MID_SCALE):
            raise SimulationError(f"benches/zcal.sp starts rng{loop} at {found[0]}, not at mid-scale")
    for prefix, _, _ in RANGE_SOURCES:
        for bit in range(5):
            if not re.search(rf"^{prefix}{bit}\s", text, re.M):
                raise SimulationError(f"benches/zcal.sp has no range-bit source {prefix}{bit}")
    blocks = re.findall(r"^\.control\b.*?^\.endc\b[^\n]*\n?", text, re.M | re.S)
    if len(blocks) != 1:
        raise SimulationError(f"benches/zcal.sp has {len(blocks)} control blocks, expected one")
    text = text.replace(blocks[0], ".options klu\n" + search_control())

    # Repeat the window selects, VCP to VCS on even passes and back on odd ones
    # The line read last stays selected across the code step, which saves one select change
    # a pass, and each select change costs the transient more than the step itself.
    widths = (1e-6, STEP_SETTLE + 1e-6)
    for number, (at, width) in enumerate(zip(SELECT_AT, widths)):
        pattern = rf"^vws{number}\s+(\S+)\s+(\S+)\s.*$"
        if len(re.findall(pattern, text, re.M)) != 1:
            raise SimulationError(f"benches/zcal.sp has no single window-select source vws{number}")
        period = PASS_TIME * (1 + number)
        text = re.sub(pattern, rf"vws{number} \1 \2 pulse(0 {{vdd}} {spice_time(at)} 20n 20n "
                      rf"{spice_time(width - 20e-9)} {spice_time(period)})", text, flags=re.M)
    return text


def spice_time(seconds):
    """A time in microseconds as ngspice reads it."""
    return f"{seconds * 1e6:.6g}u"


def search_control():
    """Control block that steps the range codes as the sequencer does, in one transient.

    The first pass settles from enable and reads the window bits at the bench's own
    times. Each later pass steps the range-bit sources at a breakpoint, resumes the
    transient, and reads the bits after STEP_SETTLE. A pass prints one line of codes,
    window bits and settled lines.
    """
    lines = [".control"]
    for loop in "pns":
        lines.append(f"set code_{loop} = {MID_SCALE}")
    stop = FIRST_STEP_AT + SEARCH_PASSES * PASS_TIME
    lines += [
        "set pass = 0",
        "set searching = 1",
        "set result = 3",
        f"stop when time = {spice_time(FIRST_STEP_AT)}",
        f"tran 5n {spice_time(stop)} 0 {spice_time(SEARCH_TMAX)}",
        "while $searching gt 0",
        f"  let shift = $pass*{PASS_TIME:.6g}",
        "  let now = time[length(time) - 1]",
        f"  if now lt {FIRST_STEP_AT:.6g} + shift - 1e-12",
        "    set result = 4",
        "    break",
        "  end",
        f"  let at = {SETTLED_AT:.6g} + shift",
        "  meas tran vcp_f find v(vcp) at=$&at",
        "  meas tran vcn_f find v(vcn) at=$&at",
        "  meas tran vcs_f find v(vcs) at=$&at",
        "  meas tran vdd_now find v(VDD) at=$&at",
    ]
    lines.append("  let odd = $pass - 2*floor($pass/2)")
    for loop, at, turn in zip("pns", WINDOW_AT, (1, 0, -1)):
        lines += [
            f"  let at = {at:.6g} + shift + {turn}*{WINDOW_AT[2] - WINDOW_AT[0]:.6g}*odd",
            f"  meas tran wlo_v{loop} find v(WLO) at=$&at",
            f"  meas tran whi_v{loop} find v(WHI) at=$&at",
            f"  let lo_{loop} = wlo_v{loop} gt vdd_now/2",
            f"  let hi_{loop} = whi_v{loop} gt vdd_now/2",
            f"  let next_{loop} = $code_{loop} + hi_{loop} - lo_{loop}",
        ]
    lines += [
        '  echo "calibration pass $pass codes $code_p $code_n $code_s'
        ' low $&lo_p $&lo_n $&lo_s high $&hi_p $&hi_n $&hi_s'
        ' settled $&vcp_f $&vcn_f $&vcs_f"',
        "  let both = lo_p*hi_p + lo_n*hi_n + lo_s*hi_s",
        f"  let outside = (next_p lt 0) + (next_p gt {CODE_TOP}) + (next_n lt 0)"
        f" + (next_n gt {CODE_TOP}) + (next_s lt 0) + (next_s gt {CODE_TOP})",
        "  let moved = abs(hi_p - lo_p) + abs(hi_n - lo_n) + abs(hi_s - lo_s)",
        "  let pass_next = $pass + 1",
        '  set pass = "$&pass_next"',
        '  set code_p = "$&next_p"',
        '  set code_n = "$&next_n"',
        '  set code_s = "$&next_s"',
        "  if both gt 0",
        "    set result = 1",
        "    set searching = 0",
        "  else",
        "    if outside gt 0",
        "      set result = 2",
        "      set searching = 0",
        "    else",
        "      if moved eq 0",
        "        set result = 0",
        "        set searching = 0",
        "      end",
        "    end",
        "  end",
        f"  if $pass ge {SEARCH_PASSES}",
        "    set searching = 0",
        "  end",
        "  if $searching gt 0",
    ]

    # Step the range bits and run on to the end of the next pass
    for prefix, loop, inverted in RANGE_SOURCES:
        for bit in range(5):
            level = "(1 - b)" if inverted else "b"
            lines += [
                f"    let b = floor(next_{loop}/{2 ** bit}) - 2*floor(next_{loop}/{2 ** (bit + 1)})",
                f"    let level = vdd_now*{level}",
                f"    alter {prefix}{bit} dc = $&level",
            ]
    lines += [
        f"    let at = {FIRST_STEP_AT:.6g} + $pass*{PASS_TIME:.6g}",
        "    stop when time = $&at",
        "    resume",
        "  end",
        "end",
        'echo "calibration_result = $result"',
        ".endc",
    ]
    return "\n".join(lines) + "\n"


PASS_LINE = re.compile(r"^calibration pass (\d+) codes (.+) low (.+) high (.+) settled (.+)$")


def read_passes(log):
    """Codes, window bits and settled lines of every search pass in an ngspice log."""
    passes = []
    for line in log.splitlines():
        match = PASS_LINE.match(line.strip())
        if not match:
            continue
        try:
            fields = [[float(value) for value in group.split()] for group in match.groups()[1:]]
        except ValueError:
            raise SimulationError(f"calibration pass line is garbled: {line.strip()!r}") from None
        if any(len(values) != 3 for values in fields) or not all(
                math.isfinite(value) for values in fields for value in values):
            raise SimulationError(f"calibration pass line is garbled: {line.strip()!r}")
        codes, low, high, settled = fields
        passes.append({
            "pass": int(match.group(1)),
            "codes": dict(zip("pns", codes)),
            "low": dict(zip("pns", low)),
            "high": dict(zip("pns", high)),
            "settled": dict(zip(("vcp", "vcn", "vcs"), settled)),
        })
    return passes


def check_search(passes):
    """Final codes and settled lines, after checking each step as the sequencer takes it."""
    if not passes:
        raise SimulationError("the calibration deck printed no search pass")
    codes = {loop: MID_SCALE for loop in "pns"}
    for number, record in enumerate(passes):
        if record["pass"] != number:
            raise SimulationError(f"calibration pass {record['pass']} printed as pass {number}")
        if record["codes"] != codes:
            raise SimulationError(f"calibration pass {number} ran codes {record['codes']}, "
                            f"the window bits give {codes}")
        moved = False
        for loop in "pns":
            low, high = record["low"][loop], record["high"][loop]
            if low not in (0, 1) or high not in (0, 1):
                raise SimulationError(f"calibration pass {number}: window bits of loop {loop} "
                                f"read {low} and {high}")
            if low and high:
                raise SimulationError(f"calibration pass {number}: both window bits of loop {loop} "
                                "asserted")
            code = codes[loop] + int(high) - int(low)
            if not 0 <= code <= CODE_TOP:
                raise SimulationError(f"range code of loop {loop} ran out at {codes[loop]}")
            moved = moved or code != codes[loop]
            codes[loop] = code
        if not moved:
            if number != len(passes) - 1:
                raise SimulationError(f"calibration went on after pass {number} found every line "
                                "in its window")
            return ({loop: int(code) for loop, code in codes.items()},
                    dict(record["settled"]))
    raise SimulationError(f"calibration found no code in window in {len(passes)} passes, last {codes}")


def calibrate(env):
    """Settle the loops and step the range codes from the window bits in one ngspice run.

    Each code starts at mid-scale and steps by one after the settle time while
    its line sits outside the window, as the sequencer steps it.
    """
    figures = simulate(env, "zcal", calibration_deck(), timeout=3600)
    log = (env["dir"] / "zcal" / "run" / "run.log").read_text()
    passes = read_passes(log)
    for record in passes:
        codes = " ".join(f"{int(record['codes'][loop])}" for loop in "pns")
        say(f"calibration pass {record['pass']}: codes {codes}")
    result = figures.get("calibration_result")
    if result is None:
        raise SimulationError("the calibration deck printed no result")
    codes, settled = check_search(passes)
    if result != 0:
        raise SimulationError(f"the calibration deck ended with result {result:g} at codes {codes}")
    return codes, settled


def range_levels(codes):
    """Static levels of the range bits, in the lane's port order."""
    levels = {}
    for name, loop, invert in (("RNGP_B", "p", 1), ("RNGN", "n", 0), ("RNGS", "s", 0),
                               ("RNGS_B", "s", 1)):
        for bit in range(5):
            levels[f"{name}{bit}"] = invert ^ ((codes[loop] >> bit) & 1)
    return levels


def choose_modes():
    """Mode split from a linear calculation on the channel model."""
    time, pulse = channel.pulse_response(CHANNEL_LOSS_DB)
    choice = ffe.choose(time, pulse, UI, swing=1.8)
    say(f"modes by linear calculation: {choice['main']} main, {choice['post']} post, "
        f"{choice['pre']} pre")
    return choice


def cpu_seconds(who=(resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)):
    """CPU time of the bench and every simulation it ran, or of the simulations alone."""
    total = 0.0
    for one in who:
        usage = resource.getrusage(one)
        total += usage.ru_utime + usage.ru_stime
    return total


def simulation_seconds():
    """CPU time of the finished simulations."""
    return cpu_seconds((resource.RUSAGE_CHILDREN,))
