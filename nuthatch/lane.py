"""Transistor lane bench"""
import os
import pathlib
import re
import resource
import subprocess
import sys

# Hold BLAS to one thread before numpy loads, as every bench runs on one core
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

from nuthatch import channel, ffe, measure, model, pulses, replay, rundeck, waveform

ROOT = rundeck.ROOT
UI = 400e-12
CK_PERIOD = 2 * UI
WORD_PERIOD = 10 * UI
PHASE_PERIOD = 5 * CK_PERIOD
CHANNEL_LOSS_DB = 14.0
RCAL_OHM = 1800.0
IREF_AMP = 20e-6

# Bench timing
CLOCK_EDGE = 50e-12
CLOCK_START = 1e-9
PHASE_OFFSET = -0.3e-9
D_DELAY = 0.6e-9
RTL_SKIP = 3
COMPARE = 136
SKIP_BITS = 28
MAX_LAG = 24
COARSE_STEP = 4
RANGE_RUNS = 16


class LaneError(RuntimeError):
    pass


def say(text):
    print(f"lane: {text}", file=sys.stderr, flush=True)


def environment():
    """Corner, header and netlist that sign-off hands the bench."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise LaneError(f"not run by sign-off: {', '.join(missing)} unset")
    env = {
        "header": pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text(),
        "cells": [pathlib.Path(os.environ["SIGNOFF_NETLIST"])],
        "dir": pathlib.Path(os.environ["SIGNOFF_DIR"]),
        "corner": os.environ["SIGNOFF_CORNER"],
        "vdd": float(os.environ["SIGNOFF_VDD"]),
    }
    return env


def simulate(env, name, body, timeout=3600):
    """Run one deck in its own folder and return its figures."""
    folder = env["dir"] / name
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(body)
    try:
        return rundeck.run(deck, folder / "run", env["header"], env["cells"], timeout)
    except Exception as error:
        raise LaneError(f"{name}: {error}") from error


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
        raise LaneError("padcap printed no capacitance")
    return figures["pad_cap_ff"]


def calibration_deck(codes):
    """The calibration bench with the range codes set."""
    text = (ROOT / "benches" / "zcal.sp").read_text()
    for loop, code in codes.items():
        pattern = re.compile(rf"^(\.param\b.*?\brng{loop}\s*=\s*)\S+", re.M)
        if len(pattern.findall(text)) != 1:
            raise LaneError(f"benches/zcal.sp sets rng{loop} other than once in a .param line")
        text = pattern.sub(lambda match: f"{match.group(1)}{code}", text)
    return text


def calibrate(env):
    """Settle the loops and step the range codes from the window bits.

    Each loop steps by four codes until its window bit changes direction, then
    by one, so that a corner far from mid-scale is reached in a few runs.
    """
    codes = {"p": 16, "n": 16, "s": 16}
    steps = {loop: COARSE_STEP for loop in codes}
    last = {loop: 0 for loop in codes}
    for run in range(RANGE_RUNS):
        figures = simulate(env, f"zcal{run}", calibration_deck(codes))
        needed = ["vcp", "vcn", "vcs"]
        needed += [f"{bit}_vc{loop}" for loop in "pns" for bit in ("wlo", "whi")]
        missing = [key for key in needed if key not in figures]
        if missing:
            raise LaneError(f"zcal printed no {', '.join(missing)}")
        moved = False
        for loop in "pns":
            low, high = figures[f"wlo_vc{loop}"] > 0.5, figures[f"whi_vc{loop}"] > 0.5
            if low and high:
                raise LaneError(f"window bits of loop {loop} both asserted")
            if not (low or high):
                continue
            direction = 1 if high else -1
            if codes[loop] == (31 if high else 0):
                raise LaneError(f"range code of loop {loop} ran out at {codes[loop]}")
            if last[loop] and direction != last[loop]:
                steps[loop] = 1
            last[loop] = direction
            codes[loop] = min(31, max(0, codes[loop] + direction * steps[loop]))
            moved = True
        say(f"calibration run {run}: codes {codes}")
        if not moved:
            return codes, {key: figures[key] for key in ("vcp", "vcn", "vcs")}
    raise LaneError(f"calibration found no code in window in {RANGE_RUNS} runs, last {codes}")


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


def clock_sources(vdd):
    """Half-rate and five-phase clocks, each through 50 ohm with real edges."""
    high = CK_PERIOD / 2 - CLOCK_EDGE
    lines = [
        f"vckp ckp_src 0 pulse(0 {vdd} {CLOCK_START} {CLOCK_EDGE} {CLOCK_EDGE} {high} {CK_PERIOD})",
        f"vckn ckn_src 0 pulse({vdd} 0 {CLOCK_START} {CLOCK_EDGE} {CLOCK_EDGE} {high} {CK_PERIOD})",
        "rckp ckp_src ckp 50",
        "rckn ckn_src ckn 50",
    ]
    high = PHASE_PERIOD / 2 - CLOCK_EDGE
    for phase in range(5):
        delay = CLOCK_START + PHASE_OFFSET + phase * CK_PERIOD
        lines.append(f"vs{phase} s{phase}_src 0 pulse(0 {vdd} {delay} {CLOCK_EDGE} {CLOCK_EDGE} "
                     f"{high} {PHASE_PERIOD})")
        lines.append(f"rs{phase} s{phase}_src s{phase} 50")
    return lines


def lane_deck(env, words, modes, codes, settled, stop):
    """Whole lane: sources, lane, channel, far end."""
    vdd = env["vdd"]
    folder = env["dir"] / "lane"
    folder.mkdir(parents=True, exist_ok=True)
    channel.write_spice(folder / "channel.spice", CHANNEL_LOSS_DB)
    first_edge = CLOCK_START + PHASE_OFFSET + PHASE_PERIOD

    # Static control levels
    levels = range_levels(codes)
    for slice_index, (m1, m0) in enumerate(ffe.mode_codes(modes["main"], modes["post"],
                                                          modes["pre"])):
        levels[f"M1_{slice_index}"] = m1
        levels[f"M0_{slice_index}"] = m0
    levels.update({"CAL_EN": 1, "WSEL0": 0, "WSEL1": 0})
    sources = {f"{net}_SRC": level for net, level in levels.items()}

    ports = ["ckp", "ckn"] + [f"s{k}" for k in range(5)] + [f"D{k}" for k in range(10)]
    ports += [f"M{bit}_{s}" for s in range(12) for bit in (1, 0)]
    ports += [net for net in range_levels(codes)]
    ports += ["CAL_EN", "WSEL0", "WSEL1", "iref", "rcal", "txp", "txn", "clk250", "wlo", "whi",
              "vdd", "0"]
    wrapped = [" ".join(ports[i:i + 12]) for i in range(0, len(ports), 12)]

    lines = [
        "nuthatch lane",
        f".include $ROOT/spice/nh_slice.spice",
        f".include $ROOT/spice/nh_zcal.spice",
        f".include $ROOT/spice/nh_lane.spice",
        f".include {folder / 'channel.spice'}",
        "",
        "* supplies",
        "vdd vdd 0 {vdd}",
        "vddd VDDD 0 {vdd}",
        "",
        "* clocks",
        *clock_sources(vdd),
        "",
        "* data from the RTL through kit buffers",
        replay.pwl_sources(words, first_edge, WORD_PERIOD, D_DELAY, vddd="{vdd}", ground="0"),
        replay.kit_buffers([f"D{k}_SRC" for k in range(10)], [f"D{k}" for k in range(10)],
                           folder, ground="0"),
        "",
        "* static controls through kit buffers",
        replay.static_sources(sources, vddd="{vdd}", ground="0"),
        replay.kit_buffers(list(sources), list(levels), folder, ground="0", include=False),
        "",
        "* reference current and off-chip resistor",
        f"iref 0 iref dc {IREF_AMP}",
        "riref iref 0 1meg",
        f"rcal rcal 0 {RCAL_OHM}",
        "",
        "* lane, channel and far end",
        "xlane " + "\n+ ".join(wrapped) + " nh_lane",
        "xchannel txp txn farp farn nh_channel",
        "xfar farp farn nh_farend",
        "",
        "* settled control voltages",
        f".nodeset v(xlane.vcp)={settled['vcp']:.5f} v(xlane.vcn)={settled['vcn']:.5f} "
        f"v(xlane.vcs)={settled['vcs']:.5f}",
        "",
        ".save v(farp) v(farn) i(vdd) v(txp) v(txn)",
        ".options klu",
        "",
        ".control",
        "set wr_vecnames",
        "set wr_singlescale",
        "set numdgt=9",
        f"tran 2p {stop:.4e} 0 20p",
        "wrdata lane.txt v(farp) v(farn) i(vdd) v(txp) v(txn)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_lane(env, words, modes, codes, settled):
    """Simulate the lane and read its far end and supply current."""
    stop = CLOCK_START + PHASE_OFFSET + PHASE_PERIOD + (SKIP_BITS + COMPARE + MAX_LAG + 2) * UI
    say(f"lane transient to {stop * 1e9:.1f} ns")
    simulate(env, "lane", lane_deck(env, words, modes, codes, settled, stop), timeout=6 * 3600)
    data = waveform.read_wrdata(env["dir"] / "lane" / "run" / "lane.txt",
                                ["v(farp)", "v(farn)", "i(vdd)", "v(txp)", "v(txn)"],
                                min_rows=1000, single_scale=True)
    if data["time"][-1] < 0.99 * stop:
        raise LaneError(f"lane waveform ends at {data['time'][-1] * 1e9:.2f} ns")
    return data, stop


def cpu_seconds():
    """CPU time of the bench and every simulation it ran."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


def main():
    try:
        env = environment()
        say(f"corner {env['corner']} at {env['vdd']} V in {env['dir']}")
        if "--model" in sys.argv[1:]:
            model.bench(env)
            return

        # Pad and channel
        pad = pad_capacitance(env)
        loss = channel.channel_loss_db(channel.write_spice(env["dir"] / "channel.spice",
                                                           CHANNEL_LOSS_DB))
        say(f"pad {pad:.1f} fF, channel {loss:.2f} dB")

        # Calibration and modes
        codes, settled = calibrate(env)
        modes = choose_modes()
        found = pulses.run(env, codes, settled, modes)

        # Data from the RTL
        cycles = RTL_SKIP + (SKIP_BITS + COMPARE + MAX_LAG) // 10 + 2
        words = replay.run_rtl(env["dir"] / "rtl", cycles)[RTL_SKIP:]
        sent = replay.serial_bits(words)
        replay.check_prbs(sent)

        # Lane
        data, stop = run_lane(env, words, modes, codes, settled)
        t_first = CLOCK_START + PHASE_OFFSET + PHASE_PERIOD + SKIP_BITS * UI
        far = data["v(farp)"] - data["v(farn)"]
        figures = measure.lane_figures(data["time"], far, sent, UI, t_first, MAX_LAG, COMPARE)
        start = t_first + figures["lag_bits"] * UI
        stop_window = start + figures["bits_compared"] * UI
        period = measure.bit_period(data["time"], far, UI, start, stop_window)
        if abs(period / UI - 1) > 0.005:
            raise LaneError(f"far-end bit period {period * 1e12:.2f} ps, clocked at {UI * 1e12:.0f} ps")
        energy = measure.energy_pj_per_bit(data["time"], data["i(vdd)"], env["vdd"], start,
                                           stop_window, figures["bits_compared"])
        agreement = model.lane_agreement(found, modes, sent, figures)
    except (LaneError, measure.MeasureError, waveform.WaveformError, replay.ReplayError,
            RuntimeError, OSError, ValueError, subprocess.SubprocessError) as error:
        print(f"lane: failed: {error}", file=sys.stderr)
        sys.exit(1)

    # Figures
    say(f"lag {figures['lag_bits']} bits, sampling phase {figures['sampling_phase']:.2f} UI")
    print(f"bit_errors = {figures['bit_errors']}")
    print(f"bits_compared = {figures['bits_compared']}")
    print(f"bit_rate_gbps = {1e-9 / UI:.4f}")
    print(f"bit_period_measured_ps = {period * 1e12:.3f}")
    print(f"channel_loss_db = {loss:.3f}")
    print(f"pad_cap_ff = {pad:.1f}")
    print(f"eye_height_mv = {figures['eye_height_mv']:.2f}")
    print(f"eye_width_ui = {figures['eye_width_ui']:.3f}")
    print(f"energy_pj_per_bit = {energy:.3f}")
    print(f"eye_height_error_pct = {agreement:.2f}")
    for loop in "pns":
        print(f"range_code_{loop} = {codes[loop]}")
    print(f"slices_main = {modes['main']}")
    print(f"slices_post = {modes['post']}")
    print(f"slices_pre = {modes['pre']}")
    print(f"cpu_seconds = {cpu_seconds():.0f}")


if __name__ == "__main__":
    main()
