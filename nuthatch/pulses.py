"""Slice pulse responses"""
import sys

import numpy as np

from nuthatch import ffe, measure, sim, waveform
from nuthatch.sim import CK_PERIOD, CLOCK_EDGE, CLOCK_START, UI

CURSORS = ("main", "post", "pre")
GATE_LINES = ("pu_p_b", "pd_p", "pu_n_b", "pd_n")
MODE_PINS = {"main": ("vdd", "0"), "post": ("vdd", "vdd"), "pre": ("0", "vdd")}
DRIVER_LINES = ("PU_P_B", "PD_P", "PU_N_B", "PD_N", "SH", "SH_B")
HELD_LINES = {
    "down": {"PU_P_B": 1, "PD_P": 1, "PU_N_B": 0, "PD_N": 0, "SH": 0, "SH_B": 1},
    "shunt": {"PU_P_B": 1, "PD_P": 0, "PU_N_B": 1, "PD_N": 0, "SH": 1, "SH_B": 0},
}

# Bench timing
DATA_DELAY = 250e-12
DATA_EDGE = 50e-12
WARMUP_BITS = 2
BITS = 27
SEED = 12

# Identification
PHASES = 64
SPAN_BITS = 4
LATENCY_BITS = (3, 4)


class PulseError(RuntimeError):
    pass


def say(text):
    sys.stderr.write(f"pulses: {text}\n")
    sys.stderr.flush()


def probe_bits(seed=SEED, count=BITS):
    """Independent random bits for the main, post and pre slices under test."""
    generator = np.random.default_rng(seed)
    return {cursor: generator.integers(0, 2, count) for cursor in CURSORS}


def states(cursor, bits):
    """Slice state in each UI (+1 up, -1 down, 0 shunt) for its own data bits."""
    symbols = 2 * np.asarray(bits, dtype=float) - 1
    if cursor == "main":
        return symbols
    previous = np.concatenate([[symbols[0]], symbols[:-1]])
    following = np.concatenate([symbols[1:], [symbols[-1]]])
    if cursor == "post":
        return (symbols - previous) / 2
    if cursor == "pre":
        return (symbols - following) / 2
    raise PulseError(f"no cursor {cursor!r}")


def data_start():
    """Middle of the first data edge of the even stream, serial bit 0."""
    return CLOCK_START + CLOCK_EDGE / 2 + DATA_DELAY


def stream_source(name, node, bits, first, vdd):
    """PWL source of one half-rate stream, a bit every CK_PERIOD from first."""
    points = [f"0 {vdd if bits[0] else 0}"]
    level = bits[0]
    for index, bit in enumerate(bits):
        if bit == level:
            continue
        middle = first + index * CK_PERIOD
        points.append(f"{(middle - DATA_EDGE / 2) * 1e12:.1f}p {vdd if level else 0}")
        points.append(f"{(middle + DATA_EDGE / 2) * 1e12:.1f}p {vdd if bit else 0}")
        level = bit
    body = "\n".join("+ " + " ".join(points[i:i + 8]) for i in range(0, len(points), 8))
    return f"v{name} {node} 0 pwl(\n{body} )"


def static_states(modes):
    """State held by slices 3 to 11 in a run of zeros: main down, the others shunting."""
    order = ["main"] * modes["main"] + ["post"] * modes["post"] + ["pre"] * modes["pre"]
    order += ["off"] * (ffe.SLICES - len(order))
    for cursor in CURSORS:
        if cursor not in order:
            raise PulseError(f"the lane's split has no {cursor} slice to test")
        order.remove(cursor)
    return ["down" if name == "main" else "shunt" for name in order]


def held_driver():
    """Last stage of nh_predrv with its gates brought out, for a slice that never switches.

    Only the inverters that drive the gate lines are kept, so a held line sees
    the pre-driver's own output devices.
    """
    text = (sim.ROOT / "spice" / "nh_predrv.spice").read_text()
    devices, driven = [], []
    for line in text.splitlines():
        fields = line.split(";")[0].split()
        if not fields or not fields[0].lower().startswith("x"):
            continue
        if not set(fields[2:5]).isdisjoint(DRIVER_LINES):
            raise PulseError(f"nh_predrv: {fields[0]} takes a gate line other than at its drain")
        if fields[1] not in DRIVER_LINES:
            continue
        if fields[3] not in ("VDD", "VSS") or fields[4] != fields[3]:
            raise PulseError(f"nh_predrv: {fields[0]} on {fields[1]} is not an inverter to a rail")
        devices.append(" ".join([fields[0], fields[1], f"G_{fields[1]}", *fields[3:]]))
        driven.append((fields[1], fields[3]))
    if sorted(driven) != sorted((line, rail) for line in DRIVER_LINES for rail in ("VDD", "VSS")):
        raise PulseError("nh_predrv: a gate line is not driven by one inverter")
    ports = " ".join(DRIVER_LINES) + " " + " ".join(f"G_{line}" for line in DRIVER_LINES)
    return "\n".join([f".subckt nh_predrv_held {ports} VDD VSS", *devices,
                      ".ends nh_predrv_held"])


def pulse_deck(codes, settled, modes, bits, stop):
    """One slice in each cursor, the lane's other slices held, pads into a matched load."""
    first = data_start()
    high = CK_PERIOD / 2 - CLOCK_EDGE
    lines = [
        "slice pulse responses",
        ".include $ROOT/spice/nh_slice.spice",
        ".include $ROOT/spice/nh_zcal.spice",
        "",
        "* supply",
        "vdd vdd 0 {vdd}",
        "",
        "* half-rate clock through 50 ohm, root and one leaf",
        f"vckp ckp_src 0 pulse(0 {{vdd}} {CLOCK_START} {CLOCK_EDGE} {CLOCK_EDGE} {high} "
        f"{CK_PERIOD})",
        f"vckn ckn_src 0 pulse({{vdd}} 0 {CLOCK_START} {CLOCK_EDGE} {CLOCK_EDGE} {high} "
        f"{CK_PERIOD})",
        "rckp ckp_src ckp 50",
        "rckn ckn_src ckn 50",
        "* The root carries three FFE delay lines and one leaf here, against one delay line",
        "* and three leaves in the lane, about 50 fF more on each line.",
        "xckroot ckp ckn ck0 ckb0 vdd 0 nh_ckbuf_hr",
        "xckleaf ck0 ckb0 ck1 ckb1 vdd 0 nh_ckbuf_hr",
        "cw_ck0 ck0 0 75f ; 500 um, root to leaves and FFE latches",
        "cw_ckb0 ckb0 0 75f ; 500 um",
        "cw_ck1 ck1 0 45f ; 300 um, leaf to four slices",
        "cw_ckb1 ckb1 0 45f ; 300 um",
        "cl_ck1 ck1 0 24f ; clock gates of the leaf's fourth slice, 15 um",
        "cl_ckb1 ckb1 0 24f ; clock gates of the leaf's fourth slice, 15 um",
        "",
    ]

    # Feed each slice under test from its own bits and FFE delay line
    for index, cursor in enumerate(CURSORS):
        even, odd = bits[cursor][0::2], bits[cursor][1::2]
        tag = cursor
        m1, m0 = MODE_PINS[cursor]
        lines += [
            f"* {cursor} slice under test",
            stream_source(f"even_{tag}", f"even_{tag}_src", even, first, "{vdd}"),
            stream_source(f"odd_{tag}", f"odd_{tag}_src", odd, first + UI, "{vdd}"),
            f"reven_{tag} even_{tag}_src even_{tag} 50",
            f"rodd_{tag} odd_{tag}_src odd_{tag} 50",
            f"cw_even_{tag} even_{tag} 0 15f ; 100 um",
            f"cw_odd_{tag} odd_{tag} 0 15f ; 100 um",
            f"xlea_{tag} even_{tag} ckb0 ck0 lea_{tag} leab_{tag} vdd 0 nh_ffe_latch",
            f"xleb_{tag} lea_{tag} ck0 ckb0 leb_{tag} lebb_{tag} vdd 0 nh_ffe_latch",
            f"xlec_{tag} leb_{tag} ckb0 ck0 lec_{tag} lecb_{tag} vdd 0 nh_ffe_latch",
            f"xloa_{tag} odd_{tag} ck0 ckb0 loa_{tag} loab_{tag} vdd 0 nh_ffe_latch",
            f"xlob_{tag} loa_{tag} ckb0 ck0 lob_{tag} lobb_{tag} vdd 0 nh_ffe_latch",
            f"xloc_{tag} lob_{tag} ck0 ckb0 loc_{tag} locb_{tag} vdd 0 nh_ffe_latch",
        ]
        for tap in ("lea", "leab", "leb", "lebb", "lec", "lecb", "loa", "loab", "lob", "lobb",
                    "loc", "locb"):
            lines.append(f"cw_{tap}_{tag} {tap}_{tag} 0 60f ; 400 um to twelve slices")
        taps = (f"loa_{tag} loab_{tag} leb_{tag} lebb_{tag} loc_{tag} locb_{tag} lea_{tag} "
                f"leab_{tag} lob_{tag} lobb_{tag} lec_{tag} lecb_{tag}")
        lines.append(f"xslice{index} {taps} {m1} {m0} ck1 ckb1 pu_p_b{index} pd_p{index} "
                     f"pu_n_b{index} pd_n{index} sh{index} sh_b{index} vdd 0 nh_slice")
        lines.append("")

    # Hold the lane's other slices at their drivers' last stage
    lines += ["* the lane's other slices, held in a run of zeros", held_driver()]
    for index, state in enumerate(static_states(modes), start=len(CURSORS)):
        held = HELD_LINES[state]
        lines.append(f"xdrv{index} pu_p_b{index} pd_p{index} pu_n_b{index} pd_n{index} "
                     f"sh{index} sh_b{index} "
                     + " ".join("0" if held[line] else "vdd" for line in DRIVER_LINES)
                     + " vdd 0 nh_predrv_held")
    for index in range(ffe.SLICES):
        for line in ("pu_p_b", "pd_p", "pu_n_b", "pd_n", "sh", "sh_b"):
            lines.append(f"cw_{line}{index} {line}{index} 0 22f ; 150 um to the output stage")
    lines.append("")

    # Add the output stage and pads
    gates = " ".join(f"pu_p_b{k} pd_p{k} pu_n_b{k} pd_n{k} sh{k} sh_b{k}"
                     for k in range(ffe.SLICES))
    ranges = sim.range_levels(codes)
    range_nets = " ".join(ranges)
    lines += [
        "* range bits tied to their levels",
        *[f"v{net.lower()} {net} 0 {'{vdd}' if level else 0}" for net, level in ranges.items()],
        "",
        "* output stage and pads",
        f"xout {gates} vcp vcn vcs {range_nets} txp_core txn_core vdd 0 nh_outstage",
        "xpadp txp txp_core vdd 0 nh_pad",
        "xpadn txn txn_core vdd 0 nh_pad",
        "cw_txp_core txp_core 0 15f ; 50 um of wide metal to the pad",
        "cw_txn_core txn_core 0 15f ; 50 um of wide metal to the pad",
        "",
        "* calibration with its loops closed",
        f"xzcal vdd {range_nets} 0 0 iref rcal_core vcp vcn vcs wlo whi vdd 0 nh_zcal",
        "xpadr rcal rcal_core vdd 0 nh_pad",
        f"rcal rcal 0 {sim.RCAL_OHM}",
        f"iref 0 iref dc {sim.IREF_AMP}",
        "riref iref 0 1meg",
        "cw_rcal_core rcal_core 0 15f ; 100 um",
        "cw_vcp vcp 0 15f ; 100 um to the output stage's edge",
        "cw_vcn vcn 0 15f ; 100 um to the output stage's edge",
        "cw_vcs vcs 0 15f ; 100 um to the output stage's edge",
        "cw_wlo wlo 0 15f ; 100 um to the logic",
        "cw_whi whi 0 15f ; 100 um to the logic",
        "",
        "* Terminate the pads in the channel's matched impedance, 50 ohm a side. The channel",
        "* itself is cascaded in the frequency domain from this near-end response.",
        "rloadp txp centre 50",
        "rloadn txn centre 50",
        "cloadc centre 0 1n",
        "",
        f".nodeset v(vcp)={settled['vcp']:.5f} v(vcn)={settled['vcn']:.5f} "
        f"v(vcs)={settled['vcs']:.5f}",
        ".save v(txp) v(txn) " + " ".join(f"v({line}0)" for line in GATE_LINES),
        ".options klu",
        "",
        ".control",
        "set wr_vecnames",
        "set wr_singlescale",
        "set numdgt=9",
        f"tran 2p {stop:.4e} 0 20p",
        "wrdata pulses.txt v(txp) v(txn) " + " ".join(f"v({line}0)" for line in GATE_LINES),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def fitted_rows(count):
    """Output UIs whose every state lies inside the bits at every latency searched."""
    low, high = LATENCY_BITS
    return np.arange(WARMUP_BITS + high + SPAN_BITS - 1, count - 1 + low)


def stop_time(count):
    return data_start() + (fitted_rows(count)[-1] + 1.5) * UI


def run(env, codes, settled, modes, bits=None):
    """Simulate the pulse deck at the bench's corner and identify the cursor pulses."""
    if bits is None:
        bits = probe_bits()
    count = len(next(iter(bits.values())))
    stop = stop_time(count)
    say(f"pulse run to {stop * 1e9:.1f} ns, {count} bits a slice")
    sim.simulate(env, "pulses", pulse_deck(codes, settled, modes, bits, stop), timeout=1800)
    names = ["v(txp)", "v(txn)"] + [f"v({line}0)" for line in GATE_LINES]
    data = waveform.read_wrdata(env["dir"] / "pulses" / "run" / "pulses.txt", names,
                                min_rows=200, single_scale=True)
    if data["time"][-1] < 0.99 * stop:
        raise PulseError(f"pulse waveform ends at {data['time'][-1] * 1e9:.2f} ns")
    result = identify(data["time"], data["v(txp)"] - data["v(txn)"], bits)
    lines = {line: data[f"v({line}0)"] for line in GATE_LINES}
    result["dcd_ps"] = 1e12 * duty_cycle_error(data["time"], lines, env["vdd"], data_start(),
                                               bits["main"])
    return result


def resample(time, voltage, start, count):
    """Voltage at PHASES points a UI from start, count UIs, as rows of one UI."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.ndim != 1 or time.shape != voltage.shape or len(time) < 2:
        raise PulseError("waveform must be two 1-D arrays of equal length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(voltage))):
        raise PulseError("waveform holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise PulseError("waveform time goes back")
    instants = start + np.arange(count * PHASES) * UI / PHASES
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise PulseError(f"waveform from {time[0]:.4g} to {time[-1]:.4g} s does not cover "
                         f"{instants[0]:.4g} to {instants[-1]:.4g} s")
    return np.interp(instants, time, voltage).reshape(count, PHASES)


def regressors(bits, latency, rows):
    """State of each cursor's slice behind each of SPAN_BITS offsets, for each row."""
    columns, names = [], []
    for cursor in CURSORS:
        state = states(cursor, bits[cursor])
        for offset in range(SPAN_BITS):
            columns.append(state[rows - latency - offset])
            names.append((cursor, offset))
    columns.append(np.ones(len(rows)))
    return np.array(columns).T, names


def identify(time, voltage, bits):
    """Per-cursor near-end pulses by least squares over the run, with the fit residual.

    Superposition: the differential output is taken as the sum over slices and UIs
    of the slice state (+1 up, -1 down, 0 shunt) times one pulse per cursor. A
    shunting slice keeps its 1.2 kohm between the pads like a driving one, so the
    other slices see the same load in every state. The fit residual is returned
    as the check of that assumption on this run.
    """
    count = len(next(iter(bits.values())))
    if any(len(value) != count for value in bits.values()):
        raise PulseError("every slice needs the same number of bits")
    rows = fitted_rows(count)
    if len(rows) < 3 * (len(CURSORS) * SPAN_BITS + 1) // 2:
        raise PulseError(f"{count} bits leave {len(rows)} UIs to fit")
    samples = resample(time, voltage, data_start(), int(rows[-1]) + 1)[rows]

    # Pick the latency with the smallest residual
    best = None
    for latency in range(LATENCY_BITS[0], LATENCY_BITS[1] + 1):
        matrix, names = regressors(bits, latency, rows)
        solution, _, rank, _ = np.linalg.lstsq(matrix, samples, rcond=None)
        if rank < matrix.shape[1]:
            continue
        residual = samples - matrix @ solution
        error = float(np.sqrt(np.mean(residual ** 2)))
        if best is None or error < best[0]:
            best = (error, latency, solution, names)
    if best is None:
        raise PulseError("the test bits give no full-rank fit at any latency")
    error, latency, solution, names = best

    # Gather each cursor's pulse, SPAN_BITS UIs long
    pulses = {}
    for row, (name, offset) in zip(solution, names):
        pulses.setdefault(name, np.zeros(SPAN_BITS * PHASES))
        pulses[name][offset * PHASES:(offset + 1) * PHASES] = row
    peak = max(float(np.max(np.abs(pulse))) for pulse in pulses.values())
    if not np.isfinite(peak) or peak <= 0:
        raise PulseError("the identified pulses are all zero")
    return {
        "pulses": pulses,
        "step": UI / PHASES,
        "latency_bits": latency,
        "residual_pct": 100 * error / peak,
    }


def duty_cycle_error(time, lines, vdd, start, bits=None):
    """Displacement between edges on even and odd slot boundaries.

    Each gate line's rising and falling edges are kept apart, because their
    delays differ and random data puts unequal numbers of each on the two
    parities. Without bits the peak-to-peak size is returned. Given the bits of
    the slice that drives the lines, the error is signed by the bits' own
    places: positive when the bits in even places start late and end early,
    which makes their slots short.
    """
    differences = []
    for name, voltage in lines.items():
        instants = measure.crossings(time, np.asarray(voltage) - vdd / 2)
        instants = instants[instants > start]
        if len(instants) < 4:
            raise PulseError(f"{name} has {len(instants)} edges after {start:.4g} s")
        rising = np.interp(instants + 1e-12, time, voltage) > vdd / 2

        # Number the edges by slot around their mean phase
        position = (instants - start) / UI
        phase = np.angle(np.mean(np.exp(2j * np.pi * position))) / (2 * np.pi)
        slots = np.rint(position - phase).astype(int)
        offsets = (position - phase - slots) * UI

        # Renumber them by the bit that each edge starts
        if bits is not None:
            slots = slots - edge_latency(slots, bits, name)
        for direction in (True, False):
            even = offsets[(rising == direction) & (slots % 2 == 0)]
            odd = offsets[(rising == direction) & (slots % 2 == 1)]
            if len(even) == 0 or len(odd) == 0:
                raise PulseError(f"{name} lacks {'rising' if direction else 'falling'} edges "
                                 "on one parity")
            differences.append(even.mean() - odd.mean())
    error = float(np.mean(differences))
    return abs(error) if bits is None else error


def edge_latency(slots, bits, name):
    """Slots from a bit's start to the gate-line edge that it makes, matched on the bit changes.

    Edges before the second bit come from the latches' starting states and are
    not matched.
    """
    bits = np.asarray(bits)
    changes = set((np.flatnonzero(np.diff(bits) != 0) + 1).tolist())
    best = None
    for latency in range(int(slots.max()) + 1):
        places = slots[slots - latency >= 1] - latency
        matched = sum(int(place) in changes for place in places)
        if matched == len(places) and (best is None or matched > best[0]):
            best = (matched, latency)
    if best is None or best[0] < len(changes) / 2:
        raise PulseError(f"{name}: the edges do not follow the bit changes at any one latency")
    return best[1]
