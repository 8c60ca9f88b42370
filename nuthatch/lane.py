"""Transistor lane bench"""
import os
import subprocess
import sys

# Hold BLAS to one thread before numpy loads, as every bench runs on one core
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy as np

from nuthatch import channel, ffe, flow, measure, model, pulses, replay, sim, waveform
from nuthatch.sim import (CHANNEL_LOSS_DB, CK_PERIOD, CLOCK_EDGE, CLOCK_START, COMPARE, D_DELAYS,
                          IREF_AMP, MAX_LAG, PHASE_OFFSET, PHASE_PERIOD, RCAL_OHM, RTL_SKIP,
                          SKIP_BITS, UI, WORD_PERIOD)

D_LINES = ["v(clk250)"] + [f"v(d{bit})" for bit in range(10)]


class LaneError(RuntimeError):
    pass


def say(text):
    sys.stderr.write(f"lane: {text}\n")
    sys.stderr.flush()


def pulse_points(low, high, delay, period, stop):
    """Corners of a clock with CLOCK_EDGE edges, high for half its period, up to stop."""
    width = period / 2 - CLOCK_EDGE
    points = [(0.0, low)]
    start = delay
    while start < stop:
        points += [(start, low), (start + CLOCK_EDGE, high), (start + CLOCK_EDGE + width, high),
                   (start + 2 * CLOCK_EDGE + width, low)]
        start += period

    # hold the last level, because a B source's pwl runs on along its last segment
    points.append((points[-1][0] + period, low))
    return points


def clock_sources(vdd, stop):
    """Half-rate and five-phase clocks, each through 50 ohm with real edges."""
    high = f"{vdd:g}"
    lines = [
        replay.behavioural_pwl("ckp", "ckp_src", "0", pulse_points(0, high, CLOCK_START, CK_PERIOD,
                                                                  stop)),
        replay.behavioural_pwl("ckn", "ckn_src", "0", pulse_points(high, 0, CLOCK_START, CK_PERIOD,
                                                                  stop)),
        "rckp ckp_src ckp 50",
        "rckn ckn_src ckn 50",
    ]
    for phase in range(5):
        delay = CLOCK_START + PHASE_OFFSET + phase * CK_PERIOD
        lines.append(replay.behavioural_pwl(f"s{phase}", f"s{phase}_src", "0",
                                            pulse_points(0, high, delay, PHASE_PERIOD, stop)))
        lines.append(f"rs{phase} s{phase}_src s{phase} 50")
    return lines


def lane_deck(env, words, modes, codes, settled, stop, delays):
    """Whole lane: sources, lane, channel, far end."""
    vdd = env["vdd"]
    folder = env["dir"] / "lane"
    folder.mkdir(parents=True, exist_ok=True)
    channel.write_spice(folder / "channel.spice", CHANNEL_LOSS_DB)
    first_edge = CLOCK_START + PHASE_OFFSET + PHASE_PERIOD

    # Static control levels
    levels = sim.range_levels(codes)
    for slice_index, (m1, m0) in enumerate(ffe.mode_codes(modes["main"], modes["post"],
                                                          modes["pre"])):
        levels[f"M1_{slice_index}"] = m1
        levels[f"M0_{slice_index}"] = m0
    levels.update({"CAL_EN": 1, "WSEL0": 0, "WSEL1": 0})

    ports = ["ckp", "ckn"] + [f"s{k}" for k in range(5)] + [f"D{k}" for k in range(10)]
    ports += [f"M{bit}_{s}" for s in range(12) for bit in (1, 0)]
    ports += [net for net in sim.range_levels(codes)]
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
        *clock_sources(vdd, stop),
        "",
        "* data from the RTL through kit buffers, each edge at its routed delay after S0",
        replay.pwl_sources(words, first_edge + CLOCK_EDGE / 2, WORD_PERIOD, delays, vddd="{vdd}",
                           ground="0", breakpoints=False),
        replay.kit_buffers([f"D{k}_SRC" for k in range(10)], [f"D{k}" for k in range(10)],
                           folder, ground="0"),
        "",
        "* static controls from held kit buffers",
        replay.held_buffers(levels, folder, ground="0"),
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
        ".save v(farp) v(farn) i(vdd) v(txp) v(txn) " + " ".join(D_LINES),
        ".options klu",
        "",
        ".control",
        "set wr_vecnames",
        "set wr_singlescale",
        "set numdgt=9",
        f"tran 2p {stop:.4e} 0 20p",
        "wrdata lane.txt v(farp) v(farn) i(vdd) v(txp) v(txn)",
        "wrdata d_lines.txt " + " ".join(D_LINES),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def crossings(time, values, level):
    """Rising and falling instants at which values pass level, interpolated."""
    above = values > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    step = (time[index + 1] - time[index]) / (values[index + 1] - values[index])
    instants = time[index] + (level - values[index]) * step
    rising = above[index + 1]
    return instants[rising], instants[~rising]


def d_arrivals(data, vdd, delays):
    """Each D edge at the mux inputs after the last CLK250 rise, less its routed delay.

    Returns {(bit, transition): [seconds, ...]}. Edges ahead of the first CLK250 rise
    are left out, and a line with no edge at all is an error.
    """
    clock, _ = crossings(data["time"], data["v(clk250)"], vdd / 2)
    if len(clock) < 2:
        raise LaneError(f"CLK250 rises {len(clock)} times in the lane run")
    offsets = {}
    for bit in range(10):
        rises, falls = crossings(data["time"], data[f"v(d{bit})"], vdd / 2)
        if not len(rises) and not len(falls):
            raise LaneError(f"D{bit} never crosses {vdd / 2:.3f} V in the lane run")
        for transition, instants in (("rise", rises), ("fall", falls)):
            for instant in instants:
                edge = np.searchsorted(clock, instant) - 1
                if edge >= 0:
                    offsets.setdefault((bit, transition), []).append(
                        instant - clock[edge] - delays[(bit, transition)])
    return offsets


def run_lane(env, words, modes, codes, settled, delays):
    """Simulate the lane and read its far end, supply current and D lines."""
    stop = CLOCK_START + PHASE_OFFSET + PHASE_PERIOD + (SKIP_BITS + COMPARE + MAX_LAG + 2) * UI
    say(f"lane transient to {stop * 1e9:.1f} ns")
    sim.simulate(env, "lane", lane_deck(env, words, modes, codes, settled, stop, delays),
                 timeout=6 * 3600)
    folder = env["dir"] / "lane" / "run"
    data = waveform.read_wrdata(folder / "lane.txt",
                                ["v(farp)", "v(farn)", "i(vdd)", "v(txp)", "v(txn)"],
                                min_rows=1000, single_scale=True)
    if data["time"][-1] < 0.99 * stop:
        raise LaneError(f"lane waveform ends at {data['time'][-1] * 1e9:.2f} ns")
    lines = waveform.read_wrdata(folder / "d_lines.txt", D_LINES, min_rows=1000,
                                 single_scale=True)
    return data, lines, stop


def main():
    try:
        env = sim.environment()
        say(f"corner {env['corner']} at {env['vdd']} V in {env['dir']}")
        if "--model" in sys.argv[1:]:
            model.bench(env)
            return

        # Routed D delays of this corner
        delays = flow.read_delays(D_DELAYS, env["corner"])
        say(f"D delays at {env['corner']} from {D_DELAYS}: rising "
            f"{min(delays[(bit, 'rise')] for bit in range(10)) * 1e9:.3f} to "
            f"{max(delays[(bit, 'rise')] for bit in range(10)) * 1e9:.3f} ns, falling "
            f"{min(delays[(bit, 'fall')] for bit in range(10)) * 1e9:.3f} to "
            f"{max(delays[(bit, 'fall')] for bit in range(10)) * 1e9:.3f} ns")

        # Pad and channel
        pad = sim.pad_capacitance(env)
        loss = channel.channel_loss_db(channel.write_spice(env["dir"] / "channel.spice",
                                                           CHANNEL_LOSS_DB))
        say(f"pad {pad:.1f} fF, channel {loss:.2f} dB")

        # Calibration and modes
        before = sim.simulation_seconds()
        codes, settled = sim.calibrate(env)
        calibration_cpu = sim.simulation_seconds() - before
        say(f"calibration codes {codes['p']} {codes['n']} {codes['s']}, "
            f"{calibration_cpu:.0f} CPU s")

        # Hold the pulse deck's other slices as the linear split has them, because the deck
        # needs a slice of every cursor and the trained split may have no pre slice
        held = sim.choose_modes()

        # Data from the RTL
        cycles = RTL_SKIP + (SKIP_BITS + COMPARE + MAX_LAG) // 10 + 2
        words = replay.run_rtl(env["dir"] / "rtl", cycles)[RTL_SKIP:]
        sent = replay.serial_bits(words)
        replay.check_prbs(sent)

        # Train on the model's 14 dB eyes, then run the lane with the trained codes
        found = pulses.run(env, codes, settled, held)
        trained = model.train_line(found, CHANNEL_LOSS_DB)
        if "failed" in trained:
            raise LaneError(f"the training on the lane's pulses ended in {trained['failed']}, "
                            "with every slice off, so the lane has no codes to run")
        modes = {cursor: trained[cursor] for cursor in ("main", "post", "pre")}
        data, lines, _ = run_lane(env, words, modes, codes, settled, delays)
        pulse_cpu, transient_cpu = env["cpu"]["pulses"], env["cpu"]["lane"]
        say(f"pulse run in {pulse_cpu:.0f} CPU s, training in {trained['cpu_seconds']:.0f} CPU s, "
            f"lane transient in {transient_cpu:.0f} CPU s")
        t_first = CLOCK_START + PHASE_OFFSET + PHASE_PERIOD + SKIP_BITS * UI
        far = data["v(farp)"] - data["v(farn)"]
        figures = measure.lane_figures(data["time"], far, sent, UI, t_first, MAX_LAG, COMPARE)
        start = t_first + figures["lag_bits"] * UI
        stop_window = start + figures["bits_compared"] * UI
        period = measure.bit_period(data["time"], far, UI, start, stop_window)
        if abs(period / UI - 1) > 0.005:
            raise LaneError(f"far-end bit period {period * 1e12:.2f} ps, clocked at {UI * 1e12:.0f} ps")

        # Energy and common mode while the pads send the compared bits
        # The rail supplies each bit as it leaves the pads, so the window follows the
        # near end and not the far-end arrival.
        near = data["v(txp)"] - data["v(txn)"]
        send_start, send_stop = measure.send_window(data["time"], near, sent, UI,
                                                    t_first - SKIP_BITS * UI, SKIP_BITS + MAX_LAG,
                                                    figures["bits_compared"])
        say(f"near end sends the compared bits from {send_start * 1e9:.3f} ns, "
            f"{(start - send_start) * 1e12:.0f} ps ahead of the far end")
        energy = measure.energy_pj_per_bit(data["time"], data["i(vdd)"], env["vdd"], send_start,
                                           send_stop, figures["bits_compared"])
        cm_pp, cm_rms = measure.common_mode(data["time"], data["v(txp)"], data["v(txn)"],
                                            send_start, send_stop)
        agreement = model.lane_agreement(found, modes, sent, figures)

        # D edges at the mux inputs against the routed delays
        arrivals = d_arrivals(lines, env["vdd"], delays)
        for transition in ("rise", "fall"):
            offsets = [offset for (bit, kind), values in arrivals.items() if kind == transition
                       for offset in values]
            if offsets:
                say(f"D {transition} edges at the mux inputs lie {min(offsets) * 1e12:.0f} to "
                    f"{max(offsets) * 1e12:.0f} ps from CLK250 plus the routed delay "
                    f"({len(offsets)} edges)")
    except (LaneError, flow.DelayError, measure.MeasureError, waveform.WaveformError,
            replay.ReplayError, RuntimeError, OSError, ValueError,
            subprocess.SubprocessError) as error:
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
    print(f"cm_pp_mv = {cm_pp * 1e3:.2f}")
    print(f"cm_rms_mv = {cm_rms * 1e3:.2f}")
    for loop in "pns":
        print(f"range_code_{loop} = {codes[loop]}")
    print(f"slices_main = {modes['main']}")
    print(f"slices_post = {modes['post']}")
    print(f"slices_pre = {modes['pre']}")
    print(f"calibration_cpu_seconds = {calibration_cpu:.0f}")
    print(f"pulse_cpu_seconds = {pulse_cpu:.0f}")
    print(f"training_cpu_seconds = {trained['cpu_seconds']:.0f}")
    print(f"transient_cpu_seconds = {transient_cpu:.0f}")
    print(f"cpu_seconds = {sim.cpu_seconds():.0f}")


if __name__ == "__main__":
    main()
