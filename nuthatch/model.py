"""Statistical eye model"""
import argparse
import functools
import math
import pathlib
import re
import sys
import time

import numpy as np
from scipy.signal import fftconvolve
from scipy.special import log_ndtr, logsumexp, ndtr

from nuthatch import channel, ffe, measure, pulses, replay, sim, training, waveform
from nuthatch.sim import UI

PHASES = 64
STEP = UI / PHASES
FFT_POINTS = 1 << 15
LOSSES_DB = (6.0, 14.0, 17.0)
SWING = 1.8

# Noise, jitter and the error rate of the eye contour
NOISE_RMS = 2e-3
JITTER_RMS = 2e-12
TARGET_BER = 1e-12

# Eye grids
VOLTAGE_STEP = 0.1e-3
TIME_STEP = 1e-12
NOISE_SPAN = 9.0
JITTER_SPAN = 7.0
PRECURSOR_BITS = 8
POSTCURSOR_BITS = 200

# Agreement run
HISTORY_BITS = 40
LEAD_BITS = 2
MAX_LAG = 4


class ModelError(RuntimeError):
    pass


def say(text):
    sys.stderr.write(f"model: {text}\n")
    sys.stderr.flush()


def checked_pulse(pulse, name="pulse"):
    """A pulse as a finite 1-D float array with something in it."""
    pulse = np.asarray(pulse, dtype=float)
    if pulse.ndim != 1 or len(pulse) < PHASES:
        raise ModelError(f"{name} must be 1-D and at least a UI long, got shape {pulse.shape}")
    if not np.all(np.isfinite(pulse)):
        raise ModelError(f"{name} holds a value that is not finite")
    if not np.any(pulse):
        raise ModelError(f"{name} is all zero")
    return pulse


# channel cascade
@functools.cache
def channel_transfer(loss, points=FFT_POINTS, far_capacitance=channel.FAR_PIN_CAPACITANCE):
    """Far-end differential voltage over the near-end voltage into a matched 100 ohm load.

    The odd-mode line from scikit-rf is driven from a matched source and ended in
    the far-end pin, 50 ohm in parallel with its capacitance. A source matched to
    the line gives S21 (1 + Gamma) / (1 - S22 Gamma) exactly. The driver is not
    exactly matched (its pad and legs add about 2.4 pF a pin), and that error is
    second order in the two mismatches: below 0.3 % of the far-end peak on the
    6, 14 and 17 dB lines with 2.4 pF a pin.
    """
    frequency = np.fft.rfftfreq(points, STEP)
    line = channel.mode_line(channel.length_for_loss(loss), frequency, "odd")
    s = 2j * math.pi * np.maximum(frequency, 1e3)
    load = 1 / (1 / channel.FAR_RESISTANCE + s * far_capacitance)
    reflection = (load - channel.ODD_IMPEDANCE) / (load + channel.ODD_IMPEDANCE)
    s21, s22 = line.s[:, 1, 0], line.s[:, 1, 1]
    return s21 * (1 + reflection) / (1 - s22 * reflection)


def far_pulse(near, loss):
    """Far-end pulse of a near-end pulse taken into a matched load."""
    near = checked_pulse(near, "near-end pulse")
    if len(near) > FFT_POINTS // 4:
        raise ModelError(f"near-end pulse of {len(near)} points is too long")
    spectrum = np.fft.rfft(near, FFT_POINTS) * channel_transfer(float(loss))
    return np.fft.irfft(spectrum, FFT_POINTS)


# equalised pulse
def slot_pulse(pulse, dcd, parity):
    """Near-end pulse of one slot of the given parity, each edge moved by half the duty-cycle error.

    An even slot starts dcd/2 late and ends dcd/2 early and an odd one the
    reverse, so even slots are dcd shorter than a UI and odd ones dcd longer.
    With s the step response, pulse(t) = s(t) - s(t - UI) and an even slot gives
    s(t - dcd/2) - s(t - UI + dcd/2). The result is a UI longer than the pulse.
    """
    pulse = checked_pulse(pulse)
    rows, extra = divmod(len(pulse), PHASES)
    if extra:
        raise ModelError(f"a pulse of {len(pulse)} points is not a whole number of UIs")
    if dcd == 0:
        return pulse

    # Spread each phase's ripple over the rows so that the step response settles
    # A fitted pulse is not exactly a difference of two steps, and its step
    # response would keep a ripple at the bit rate that a delay turns into an
    # offset lasting as long as the step.
    table = pulse.reshape(rows, PHASES)
    table = table - (table.sum(axis=0) - table.sum() / PHASES) / rows
    step = np.cumsum(table, axis=0).reshape(-1)
    step = np.concatenate([step, np.full(PHASES, step[-1])])

    # Move the leading and trailing edges
    time = np.arange(len(step)) * STEP
    move = dcd / 2 if parity % 2 == 0 else -dcd / 2
    leading = np.interp(time - move, time, step, left=0.0) - step
    trailing = np.interp(time + move, time, step, left=0.0) - step
    return (np.concatenate([pulse, np.zeros(PHASES)]) + leading
            - np.concatenate([np.zeros(PHASES), trailing[:-PHASES]]))


def combined_pulse(far, modes, other=None):
    """Pulse of one symbol through the slice split.

    A main slice drives a(n); a post slice drives (a(n) - a(n-1)) / 2, which is
    a(n) when the bit changes and shunt otherwise; a pre slice drives
    (a(n) - a(n+1)) / 2. Each term uses its own cursor's measured pulse. far
    holds the cursor pulses of the symbol's own slot and other those of the
    slots on either side, which have the other parity (far itself if None).
    """
    ffe.taps(modes["main"], modes["post"], modes["pre"])
    other = far if other is None else other
    pulse = modes["main"] * checked_pulse(far["main"], "main pulse")
    if modes["post"]:
        post = checked_pulse(far["post"], "post pulse")
        later = checked_pulse(other["post"], "post pulse")
        pulse = pulse + modes["post"] / 2 * (post - np.roll(later, PHASES))
    if modes["pre"]:
        pre = checked_pulse(far["pre"], "pre pulse")
        earlier = checked_pulse(other["pre"], "pre pulse")
        pulse = pulse + modes["pre"] / 2 * (pre - np.roll(earlier, -PHASES))
    return pulse


def cursor_span(pulse):
    """First and last index of the cursors, PRECURSOR_BITS before the peak to POSTCURSOR_BITS after.

    The peak is the middle of the samples within 5 % of the largest, so that a
    flat-topped pulse is centred on its top.
    """
    pulse = checked_pulse(pulse)
    top = np.flatnonzero(pulse >= 0.95 * pulse.max())
    near = top[np.abs(top - top[0]) <= PHASES]
    peak = int(round((near[0] + near[-1]) / 2))
    start = peak - PRECURSOR_BITS * PHASES
    stop = peak + POSTCURSOR_BITS * PHASES
    if start < 0 or stop > len(pulse):
        raise ModelError("the pulse does not hold its cursors around the peak")
    return start, stop


def cursor_window(pulse):
    """Pulse from PRECURSOR_BITS before its peak to POSTCURSOR_BITS after, and the peak's index."""
    start, stop = cursor_span(pulse)
    return checked_pulse(pulse)[start:stop], PRECURSOR_BITS * PHASES


# statistical eye
def two_point(pdf, cursor, step):
    """Distribution of v + a c, a = +-1 equally likely, by convolution on the grid."""
    shifted = np.zeros_like(pdf)
    for sign in (1, -1):
        bins = sign * cursor / step
        whole = math.floor(bins)
        fraction = bins - whole
        for offset, weight in ((whole, 1 - fraction), (whole + 1, fraction)):
            if weight == 0:
                continue
            if offset >= 0:
                shifted[offset:] += 0.5 * weight * pdf[:len(pdf) - offset]
            else:
                shifted[:offset] += 0.5 * weight * pdf[-offset:]
    return shifted


def rail_distribution(main, isi, grid, threshold):
    """Distribution of the upper rail without noise: main cursor plus every ISI term.

    Cursors smaller than a quarter of the noise are left out of the convolution
    and returned as a variance to add to the noise. Their sum is bounded where a
    Gaussian is not, so this errs on the closed side.
    """
    step = grid[1] - grid[0]
    pdf = np.zeros(len(grid))
    position = (main - grid[0]) / step
    whole = int(math.floor(position))
    pdf[whole] += 1 - (position - whole)
    pdf[whole + 1] += position - whole
    small = np.abs(isi) < threshold
    for cursor in isi[~small]:
        pdf = two_point(pdf, cursor, step)
    return pdf, float(np.sum(isi[small] ** 2))


def gaussian_masses(sigma, step):
    """Probability of each voltage bin under a zero-mean Gaussian, tails exact."""
    reach = int(math.ceil(NOISE_SPAN * sigma / step))
    edges = (np.arange(-reach, reach + 2) - 0.5) * step / sigma
    upper = ndtr(-edges[:-1]) - ndtr(-edges[1:])
    lower = ndtr(edges[1:]) - ndtr(edges[:-1])
    return np.where(edges[:-1] >= 0, upper, lower)


def jitter_weights(sigma=JITTER_RMS, step=TIME_STEP):
    """Weights of Gaussian sampling offsets on the time grid, and their reach in steps."""
    reach = int(math.ceil(JITTER_SPAN * sigma / step))
    offsets = np.arange(-reach, reach + 1) * step
    weights = np.exp(-0.5 * (offsets / sigma) ** 2)
    return weights / weights.sum(), reach


def rail_cursors(own, other, times):
    """Main cursor and ISI terms at each instant, ISI from other at odd distances."""
    instants = np.arange(len(own)) * STEP
    bits = np.arange(-PRECURSOR_BITS + 1, POSTCURSOR_BITS)
    bits = bits[bits != 0]
    main = np.interp(times, instants, own)
    isi = np.empty((len(times), len(bits)))
    for pulse, parity in ((own, 0), (other, 1)):
        chosen = bits % 2 == parity
        isi[:, chosen] = np.interp(times[:, None] + bits[chosen][None, :] * UI, instants, pulse)
    return main, isi


def statistical_eye(pulse, odd=None, noise=NOISE_RMS, jitter=JITTER_RMS, target=TARGET_BER,
                    height_only=False):
    """Eye height (V) and width (UI) at the target rate, and log10 error rate at the centre.

    pulse is the far-end response to one symbol a = +1 sent in an even slot,
    sampled at STEP, and odd the response in an odd slot (pulse itself if
    None). The rail at each sampling instant is the main cursor plus the sum of
    a(k) times every other cursor, with independent equally likely symbols, plus
    Gaussian noise. Even and odd bits are decided at the same instants, each
    with its neighbours of the other parity, and their error rates are averaged.
    Jitter moves the sampling instant, the same for every cursor. The lower rail
    is the mirror of the upper one, so the eye height is twice the upper rail's
    target quantile. With height_only, only the height is found, over the instants
    within a quarter UI of the pulse peak.

    Cursors below a quarter of the noise join the noise as a variance. Their sum
    is bounded where a Gaussian is not, so the centre error rate is an upper bound.
    """
    pulse = checked_pulse(pulse)
    odd = pulse if odd is None else checked_pulse(odd, "odd-slot pulse")
    if odd.shape != pulse.shape:
        raise ModelError("the even- and odd-slot pulses differ in length")
    start, stop = cursor_span(pulse)
    peak = PRECURSOR_BITS * PHASES
    eyes = [(pulse[start:stop], odd[start:stop])]
    if not np.array_equal(odd, pulse):
        eyes.append((odd[start:stop], pulse[start:stop]))
    weights, reach = jitter_weights(jitter)
    half = int(round((0.25 if height_only else 0.75) * UI / TIME_STEP))
    times = peak * STEP + np.arange(-half - reach, half + reach + 1) * TIME_STEP

    # Sample the cursors at every instant and size one voltage grid for both eyes
    cursors = [rail_cursors(own, other, times) for own, other in eyes]
    low, high = math.inf, -math.inf
    for main, isi in cursors:
        spread = np.abs(isi).sum(axis=1)
        small = np.where(np.abs(isi) < noise / 4, isi, 0.0)
        sigma = math.sqrt(noise ** 2 + float(np.max(np.sum(small ** 2, axis=1))))
        low = min(low, float(np.min(main - spread)) - (NOISE_SPAN + 2) * sigma)
        high = max(high, float(np.max(main + spread)) + (NOISE_SPAN + 2) * sigma)
    # Near the peak alone every rail can lie above the threshold, so reach below it
    if height_only:
        low = min(low, -2 * VOLTAGE_STEP)
    grid = low + np.arange(int((high - low) / VOLTAGE_STEP) + 2) * VOLTAGE_STEP
    if not (grid[0] < 0 < grid[-1]):
        raise ModelError("the voltage grid does not hold the threshold")

    # Convolve the noise into each rail distribution and average the eyes
    cumulative = np.zeros((len(times), len(grid)))
    atoms = [[] for _ in eyes]
    for (main, isi), found in zip(cursors, atoms):
        for index in range(len(times)):
            pdf, lumped = rail_distribution(main[index], isi[index], grid, noise / 4)
            total = math.sqrt(noise ** 2 + lumped)
            found.append((pdf, total))
            noisy = np.clip(fftconvolve(pdf, gaussian_masses(total, VOLTAGE_STEP), "same"), 0,
                            None)
            cumulative[index] += np.cumsum(noisy) / len(eyes)

    # Mix the instants over the jitter
    inner = len(times) - 2 * reach
    mixed = np.zeros((inner, len(grid)))
    for offset, weight in enumerate(weights):
        mixed += weight * cumulative[offset:offset + inner]

    # Find the target quantile at each instant
    quantile = np.full(inner, -np.inf)
    for index in range(inner):
        row = mixed[index]
        above = np.flatnonzero(row >= target)
        if len(above) and above[0] > 0:
            k = above[0]
            a, b = math.log(max(row[k - 1], 1e-300)), math.log(row[k])
            fraction = (math.log(target) - a) / (b - a) if b > a else 0.0
            quantile[index] = grid[k - 1] + fraction * VOLTAGE_STEP
    heights = 2 * quantile
    best = int(np.argmax(heights))
    height = float(heights[best])
    if height_only:
        return {"height": height}

    # Measure the opening's width at the target and find its centre
    centre, width = best, 0.0
    if height > 0:
        left = right = best
        while left > 0 and quantile[left - 1] > 0:
            left -= 1
        while right < inner - 1 and quantile[right + 1] > 0:
            right += 1
        if left == 0 or right == inner - 1:
            raise ModelError("the eye does not close within 0.75 UI of the pulse peak")
        left_edge = left - quantile[left] / (quantile[left] - quantile[left - 1])
        right_edge = right + quantile[right] / (quantile[right] - quantile[right + 1])
        width = (right_edge - left_edge) * TIME_STEP / UI
        centre = int(round((left_edge + right_edge) / 2))

    # Sum the error rate at the centre in logarithms over both eyes and the jitter
    terms = []
    for found in atoms:
        for offset, weight in enumerate(weights):
            pdf, total = found[centre + offset]
            nonzero = pdf > 0
            terms.append(math.log(weight / len(eyes))
                         + logsumexp(np.log(pdf[nonzero]) + log_ndtr(-grid[nonzero] / total)))
    log10_ber = float(logsumexp(terms) / math.log(10))
    return {
        "height": height,
        "width": width,
        "log10_ber": log10_ber,
        "centre_ps": (times[reach + centre] - peak * STEP) * 1e12,
        "instants_ps": (times[reach:reach + inner] - peak * STEP) * 1e12,
        "grid": grid,
        "cumulative": mixed,
    }


# superposition over known bits
def superpose(pulse, bits, history, odd=None):
    """Noise-free far-end waveform of the bits after the history bits.

    Bits in even places of the whole sequence take pulse and those in odd places
    take odd (pulse itself if None). Returns time, voltage and the start of the
    slot of the first bit, the slot being centred on that bit's pulse peak.
    """
    start, stop = cursor_span(pulse)
    peak = PRECURSOR_BITS * PHASES
    odd = pulse if odd is None else checked_pulse(odd, "odd-slot pulse")
    sequence = np.concatenate([np.asarray(history, dtype=int), np.asarray(bits, dtype=int)])
    if sequence.ndim != 1 or not np.all((sequence == 0) | (sequence == 1)):
        raise ModelError("bits must be zeros and ones")
    symbols = 2.0 * sequence - 1
    voltage = np.zeros((len(symbols) + PRECURSOR_BITS + POSTCURSOR_BITS) * PHASES)
    for parity, shape in enumerate((pulse, odd)):
        impulses = np.zeros(len(voltage))
        places = np.arange(parity, len(symbols), 2)
        impulses[places * PHASES] = symbols[places]
        voltage += fftconvolve(impulses, checked_pulse(shape)[start:stop])[:len(voltage)]
    time = np.arange(len(voltage)) * STEP
    first = (len(history) * PHASES + peak) * STEP - UI / 2
    return time, voltage, first


def lane_eye(pulse, sent, compare, odd=None):
    """Eye of the model over the lane's own bits, measured as the lane measures its own.

    The lane's first compared bit is an even one, so its bits take pulse in
    even places and odd in odd places.
    """
    sent = list(sent)

    # The lane's data lines sit low before its first word, so its history is zeros
    history = [0] * HISTORY_BITS
    tail = [0] * (MAX_LAG + LEAD_BITS + 4)
    time, voltage, first = superpose(pulse, sent + tail, history, odd)
    return measure.lane_figures(time, voltage, sent, UI, first - LEAD_BITS * UI, MAX_LAG,
                                compare)


def agreement_pct(model_mv, lane_mv):
    """Model against transistors on eye height, in percent of the transistors."""
    if not (np.isfinite(model_mv) and np.isfinite(lane_mv)) or lane_mv <= 0:
        raise ModelError(f"no agreement between a model eye of {model_mv} mV and a lane eye "
                         f"of {lane_mv} mV")
    return 100 * abs(model_mv - lane_mv) / lane_mv


# linear fit of a recorded waveform
def fitted_pulse(time, voltage, bits, start, before=4, after=40):
    """Pulse of the best linear fit of a waveform to its bits, and the rms residual.

    Bit k occupies the UI from start + k UI, the bits before the first are taken
    as zeros, and the pulse runs from `before` UIs ahead of its own bit to
    `after` UIs behind it, at PHASES points a UI.
    """
    bits = np.asarray(bits)
    if bits.ndim != 1 or not np.all((bits == 0) | (bits == 1)):
        raise ModelError("bits must be zeros and ones")
    rows = np.arange(before, len(bits) - before)
    if len(rows) < 2 * (before + after + 1):
        raise ModelError(f"{len(bits)} bits are too few to fit {before + after} cursors")
    time, voltage = np.asarray(time, dtype=float), np.asarray(voltage, dtype=float)
    if time.shape != voltage.shape or not np.all(np.isfinite(voltage)):
        raise ModelError("the waveform is garbled")
    instants = start + (rows[:, None] + np.arange(PHASES)[None, :] / PHASES) * UI
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise ModelError("the waveform does not cover the bits")
    samples = np.interp(instants, time, voltage)
    symbols = np.concatenate([-np.ones(after), 2.0 * bits - 1])
    offsets = np.arange(-before, after)
    matrix = np.column_stack([symbols[after + rows - offset] for offset in offsets]
                             + [np.ones(len(rows))])
    solution, _, rank, _ = np.linalg.lstsq(matrix, samples, rcond=None)
    if rank < matrix.shape[1]:
        raise ModelError("the bits do not determine every cursor")
    residual = float(np.sqrt(np.mean((samples - matrix @ solution) ** 2)))
    return solution[:-1].reshape(-1), residual


def cursors_at_peak(pulse, count):
    """Samples a UI apart through the pulse's peak, starting `count` UIs ahead of it."""
    peak = int(np.argmax(pulse))
    samples = pulse[peak % PHASES::PHASES]
    return samples[peak // PHASES - count:]


def recorded_split(folder):
    """Split that the lane bench printed in its run folder's command.log."""
    path = pathlib.Path(folder) / "command.log"
    text = path.read_text()
    modes = {}
    for cursor in ("main", "post", "pre"):
        found = re.findall(rf"^slices_{cursor} = (\d+)\s*$", text, re.M)
        if len(found) != 1:
            raise ModelError(f"{path} holds {len(found)} slices_{cursor} lines, give the split "
                             "with --split")
        modes[cursor] = int(found[0])
    return modes


def compare(folder, vdd, split=None):
    """Model against a recorded lane run: eye heights and the cursors of each.

    split is the (main, post, pre) that the lane drove, by default the one its log holds.
    """
    folder = pathlib.Path(folder)
    modes = recorded_split(folder) if split is None else dict(zip(("main", "post", "pre"), split))
    if modes["main"] < 1 or min(modes.values()) < 0 or sum(modes.values()) != ffe.SLICES:
        raise ModelError(f"no split of the slices: {modes}")
    names = ["v(txp)", "v(txn)"] + [f"v({line}0)" for line in pulses.GATE_LINES]
    run = waveform.read_wrdata(folder / "pulses" / "run" / "pulses.txt", names,
                               min_rows=200, single_scale=True)
    bits = pulses.probe_bits()
    result = pulses.identify(run["time"], run["v(txp)"] - run["v(txn)"], bits)
    lines = {line: run[f"v({line}0)"] for line in pulses.GATE_LINES}
    result["dcd_ps"] = 1e12 * pulses.duty_cycle_error(run["time"], lines, vdd,
                                                      pulses.data_start(), bits["main"])
    data = waveform.read_wrdata(folder / "lane" / "run" / "lane.txt",
                                ["v(farp)", "v(farn)", "i(vdd)", "v(txp)", "v(txn)"],
                                min_rows=1000, single_scale=True)
    far = data["v(farp)"] - data["v(farn)"]
    cycles = sim.RTL_SKIP + (sim.SKIP_BITS + sim.COMPARE + sim.MAX_LAG) // 10 + 2
    sent = replay.serial_bits(replay.read_dump(folder / "rtl" / "d_words.txt",
                                               cycles)[sim.RTL_SKIP:])
    t_first = sim.CLOCK_START + sim.PHASE_OFFSET + sim.PHASE_PERIOD + sim.SKIP_BITS * UI
    figures = measure.lane_figures(data["time"], far, sent, UI, t_first, sim.MAX_LAG,
                                   sim.COMPARE)

    agreement = lane_agreement(result, modes, sent, figures)

    # Fit the lane's own far end and set its cursors beside the model's
    start = t_first + figures["lag_bits"] * UI
    count = figures["bits_compared"] + sim.MAX_LAG - figures["lag_bits"]
    fitted, residual = fitted_pulse(data["time"], far, sent[:count], start)
    far_pulses = {cursor: far_pulse(pulse, sim.CHANNEL_LOSS_DB)
                  for cursor, pulse in result["pulses"].items()}
    ours = cursors_at_peak(combined_pulse(far_pulses, modes), 4)[:44]
    theirs = cursors_at_peak(fitted, 4)[:44]
    # Fit the lane's near end at the lag that fits it best
    near = data["v(txp)"] - data["v(txn)"]
    origin = sim.CLOCK_START + sim.PHASE_OFFSET + sim.PHASE_PERIOD
    fits = [fitted_pulse(data["time"], near, sent[:count], origin + lag * UI, 2, 30)
            for lag in range(sim.SKIP_BITS)]
    near_fit, near_residual = min(fits, key=lambda fit: fit[1])

    print(f"lane_eye_height_mv = {figures['eye_height_mv']:.2f}")
    print(f"eye_height_error_pct = {agreement:.2f}")
    print(f"lane_fit_residual_mv = {residual * 1e3:.2f}")
    print(f"lane_near_fit_residual_mv = {near_residual * 1e3:.2f}")
    print(f"lane_near_fit_residual_pct = {100 * near_residual / near_fit.max():.2f}")
    print(f"pulse_fit_residual_pct = {result['residual_pct']:.2f}")
    for index, (lane_mv, model_mv) in enumerate(zip(theirs[:8], ours[:8]), start=-4):
        print(f"cursor_{index:+d}_mv: lane {lane_mv * 1e3:.1f}, model {model_mv * 1e3:.1f}")
    for name, values in (("lane", theirs), ("model", ours)):
        isi = np.sum(np.abs(values)) - np.max(values)
        print(f"{name}_isi_sum_mv = {isi * 1e3:.1f}")


def plot(folder, out, vdd, title):
    """Draw the 14 dB statistical eye of a model bench run as contours of the error rate."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder = pathlib.Path(folder)
    names = ["v(txp)", "v(txn)"] + [f"v({line}0)" for line in pulses.GATE_LINES]
    run = waveform.read_wrdata(folder / "pulses" / "run" / "pulses.txt", names,
                               min_rows=200, single_scale=True)
    result = pulses.identify(run["time"], run["v(txp)"] - run["v(txn)"], pulses.probe_bits())
    lines = {line: run[f"v({line}0)"] for line in pulses.GATE_LINES}
    dcd = pulses.duty_cycle_error(run["time"], lines, vdd, pulses.data_start())
    modes = line_modes(sim.CHANNEL_LOSS_DB)
    eye = line_figures(result["pulses"], dcd * 1e12, sim.CHANNEL_LOSS_DB, modes)

    # Error rate of a threshold at each voltage, both rails, the lower one mirrored
    reach = 1.2 * eye["height"] / 2 + 0.02
    levels = np.linspace(-reach, reach, 241)
    rates = np.array([0.5 * (np.interp(levels, eye["grid"], row)
                             + np.interp(-levels, eye["grid"], row))
                      for row in eye["cumulative"]])
    exponent = np.log10(np.clip(rates, 1e-30, None))

    figure, axis = plt.subplots(figsize=(5.5, 3.8), dpi=100)
    contours = axis.contour(eye["instants_ps"], levels * 1e3, exponent.T,
                            levels=[-12, -9, -6, -3], colors=["tab:red", "tab:orange",
                                                               "tab:green", "tab:blue"],
                            linewidths=1)
    axis.clabel(contours, fmt=lambda value: f"1e{value:.0f}", fontsize=7)
    axis.set_xlabel("sampling instant from the pulse peak (ps)")
    axis.set_ylabel("threshold (mV)")
    axis.set_title(f"{title}\n{modes['main']} main, {modes['post']} post, {modes['pre']} pre, "
                   f"2 mV rms noise, 2 ps rms jitter, duty-cycle error {dcd * 1e12:.1f} ps\n"
                   f"estimated eye at 1e-12: {eye['height'] * 1e3:.0f} mV x "
                   f"{eye['width']:.2f} UI", fontsize=8)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)
    print(f"model: wrote {out}", file=sys.stderr)


def main():
    parser = argparse.ArgumentParser(description="statistical eye model")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("compare", help="model against a recorded lane run folder")
    command.add_argument("folder")
    command.add_argument("--vdd", type=float, default=1.8)
    command.add_argument("--split", type=int, nargs=3, metavar=("MAIN", "POST", "PRE"),
                         help="slices of each cursor that the lane drove (default: its log's)")
    command = commands.add_parser("plot", help="statistical eye of a model bench run folder")
    command.add_argument("folder")
    command.add_argument("out")
    command.add_argument("--vdd", type=float, default=1.8)
    command.add_argument("--title", default="statistical eye, 14 dB line (model)")
    args = parser.parse_args()
    try:
        if args.command == "compare":
            compare(args.folder, args.vdd, args.split)
        else:
            plot(args.folder, args.out, args.vdd, args.title)
    except (ModelError, pulses.PulseError, measure.MeasureError, waveform.WaveformError,
            replay.ReplayError, OSError) as error:
        print(f"model: failed: {error}", file=sys.stderr)
        sys.exit(1)


# figures of the model bench
def line_modes(loss):
    """Mode split of the linear calculation on the channel model alone."""
    time, pulse = channel.pulse_response(loss)
    choice = ffe.choose(time, pulse, UI, swing=SWING)
    return {name: choice[name] for name in ("main", "post", "pre")}


def symbol_pulses(near, dcd, loss, modes):
    """Far-end pulses of a symbol in an even and in an odd slot, through the slice split.

    dcd is in ps, positive when even slots are the short ones.
    """
    even, odd = ({cursor: far_pulse(slot_pulse(pulse, dcd * 1e-12, parity), loss)
                  for cursor, pulse in near.items()} for parity in (0, 1))
    return combined_pulse(even, modes, odd), combined_pulse(odd, modes, even)


def line_figures(near, dcd, loss, modes):
    """Statistical eye of the slice pulses through one line with the given split."""
    return statistical_eye(*symbol_pulses(near, dcd, loss, modes))


def lane_agreement(result, modes, sent, figures):
    """Agreement of the model's eye over the lane's bits with the lane's measured eye."""
    even, odd = symbol_pulses(result["pulses"], result["dcd_ps"], sim.CHANNEL_LOSS_DB, modes)
    eye = lane_eye(even, sent, figures["bits_compared"], odd)
    say(f"model eye over the lane's bits {eye['eye_height_mv']:.2f} mV, "
        f"{eye['bit_errors']} errors, lane {figures['eye_height_mv']:.2f} mV")
    return agreement_pct(eye["eye_height_mv"], figures["eye_height_mv"])


# training on the model
class ModelEye:
    """Far-end eye reports of the model for the split that the registers hold.

    Each report is kept in order in trace, and each split's eye is worked out once.
    """

    def __init__(self, registers, near, dcd_ps, loss):
        self.registers = registers
        self.loss = loss
        self.eyes = {}
        self.trace = []

        # Take each cursor through the line once for both slot parities
        self.far = [{cursor: far_pulse(slot_pulse(pulse, dcd_ps * 1e-12, parity), loss)
                     for cursor, pulse in near.items()} for parity in (0, 1)]

    def eye(self, main, post, pre, height_only=False):
        key = (main, post, pre, height_only)
        if key not in self.eyes:
            modes = {"main": main, "post": post, "pre": pre}
            even, odd = self.far
            found = statistical_eye(combined_pulse(even, modes, odd),
                                    combined_pulse(odd, modes, even), height_only=height_only)
            names = ("height",) if height_only else ("height", "width", "log10_ber")
            self.eyes[key] = {name: found[name] for name in names}
        return self.eyes[key]

    def report(self):
        split = training.split_of(self.registers.word)
        if split["main"] < 1:
            return training.EYE_MISSING, 0.0
        # Report the height alone, found near the pulse peak, which costs a third of a whole eye
        found = self.eye(split["main"], split["post"], split["pre"], height_only=True)
        height_mv = 1e3 * found["height"]
        self.trace.append((self.loss, split["main"], split["post"], split["pre"], height_mv))
        return (training.EYE_OPEN if height_mv > 0 else training.EYE_CLOSED), height_mv


# Ends of the training that leave the link down with every slice off
LINK_DOWN = (training.FAILED_CALIBRATION, training.TIMED_OUT, training.BAD_EYE, training.NO_EYE)


def link_down(loss, status, registers, result, far_end, seconds, library):
    """Figures of a line whose training ended in an error code.

    The training turns every slice off, so the far end sees noise alone and each decision
    is a coin toss: the error rate is one half, and no de-emphasis is chosen.
    """
    name = training.status_name(status, library)
    if registers.word != 0:
        raise training.TrainingError(f"training on {loss:g} dB ended in {name} but left "
                                     f"MODE_WORD {registers.word:06x}, not every slice off")
    training.say(f"{loss:g} dB: {name} after {result['settings_tried']} settings, every slice "
                 f"off, {seconds:.0f} CPU s")
    return {"main": 0, "post": 0, "pre": 0, "eye_mv": 0.0, "log10_ber": math.log10(0.5),
            "width_ui": 0.0, "deemph_db": None, "trace": far_end.trace, "cpu_seconds": seconds,
            "failed": name}


def train_line(found, loss, library=None):
    """Training from reset on the model's eyes over one line, from a pulse run's result."""
    if not isinstance(found, dict) or "pulses" not in found or "dcd_ps" not in found:
        raise training.TrainingError("the training needs the pulse run's pulses and "
                                     "duty-cycle error")
    library = library or training.load()
    registers = training.Registers()
    far_end = ModelEye(registers, found["pulses"], found["dcd_ps"], loss)
    begin = time.process_time()
    status, result = training.run(registers, far_end.report, library)
    seconds = time.process_time() - begin
    if status in LINK_DOWN:
        return link_down(loss, status, registers, result, far_end, seconds, library)
    if status != training.OK:
        raise training.TrainingError(f"training on {loss:g} dB ended in "
                                     f"{training.status_name(status, library)}")

    # Check the applied codes against the chosen split
    chosen = (result["main"], result["post"], result["pre"])
    written = (result["mode1"] << 16) | result["mode0"]
    if not registers.word == written == training.mode_word(*chosen):
        raise training.TrainingError(f"training on {loss:g} dB left MODE_WORD "
                                     f"{registers.word:06x} for {chosen[0]} main, {chosen[1]} "
                                     f"post, {chosen[2]} pre")
    eye = far_end.eye(*chosen)
    training.say(f"{loss:g} dB: {chosen[0]} main, {chosen[1]} post, {chosen[2]} pre, eye "
                 f"{result['eye_mv']:.2f} mV after {result['settings_tried']} settings, "
                 f"{seconds:.0f} CPU s")
    return {"main": chosen[0], "post": chosen[1], "pre": chosen[2], "eye_mv": result["eye_mv"],
            "log10_ber": eye["log10_ber"], "width_ui": eye["width"],
            "deemph_db": training.deemphasis_db(*chosen), "trace": far_end.trace,
            "cpu_seconds": seconds}


def training_figures(found, losses=LOSSES_DB, trace=None):
    """Training rows of the model bench, the 14 dB line's error rate and the drop to 6 dB."""
    if 14.0 not in losses or 6.0 not in losses:
        raise training.TrainingError("the training rows need the 6 and 14 dB lines")
    library = training.load()
    trained = {loss: train_line(found, loss, library) for loss in losses}
    rows = []
    for loss, chosen in trained.items():
        tag = f"{loss:g}db"
        rows += [(f"trained_{cursor}_{tag}", str(chosen[cursor]))
                 for cursor in ("main", "post", "pre")]
        rows.append((f"trained_eye_height_{tag}_mv", f"{chosen['eye_mv']:.2f}"))
        if chosen["deemph_db"] is not None:
            rows.append((f"trained_deemph_{tag}_db", f"{chosen['deemph_db']:.2f}"))
    rows.append(("log10_ber", f"{trained[14.0]['log10_ber']:.2f}"))

    # Give no drop where a line chose no de-emphasis
    failed = [f"{loss:g} dB" for loss in (6.0, 14.0) if trained[loss]["deemph_db"] is None]
    if failed:
        say(f"no de-emphasis was chosen on the {' and '.join(failed)} line, so deemph_drop_db "
            "is not printed")
    else:
        rows.append(("deemph_drop_db",
                     f"{trained[14.0]['deemph_db'] - trained[6.0]['deemph_db']:.2f}"))
    rows += [("training_cpu_seconds",
              f"{sum(chosen['cpu_seconds'] for chosen in trained.values()):.0f}")]
    if trace is not None:
        training.write_trace(trace, [line for chosen in trained.values()
                                     for line in chosen["trace"]])
    return rows


def bench(env):
    """Model bench: calibrate, run the slice pulses of this corner, print the eyes and training."""
    codes, settled = sim.calibrate(env)
    modes = sim.choose_modes()
    result = pulses.run(env, codes, settled, modes)
    say(f"latency {result['latency_bits']} bits, fit residual {result['residual_pct']:.2f} % "
        f"of the peak, duty-cycle error {abs(result['dcd_ps']):.2f} ps, even slots "
        f"{'short' if result['dcd_ps'] > 0 else 'long'}")
    rows = figures(result) + training_figures(result,
                                              trace=env["dir"] / "training" / "eyes.txt")
    for name, value in rows:
        print(f"{name} = {value}")
    print(f"cpu_seconds = {sim.cpu_seconds():.0f}")


def figures(result):
    """Figures of the model bench, all computed before any is printed."""
    near, dcd = result["pulses"], result["dcd_ps"]
    loss = channel.loss_db(channel.length_for_loss(sim.CHANNEL_LOSS_DB))
    rows = [("channel_loss_db", f"{loss:.3f}")]
    for line in LOSSES_DB:
        modes = line_modes(line)
        eye = line_figures(near, dcd, line, modes)
        tag = f"{line:g}db"
        say(f"{tag}: {modes['main']} main, {modes['post']} post, {modes['pre']} pre, "
            f"centre {eye['centre_ps']:.1f} ps from the pulse peak")
        name = f"log10_ber_bound_{tag}_linear_modes"
        if line == sim.CHANNEL_LOSS_DB:
            name = "log10_ber_bound_linear_modes"
        rows += [(f"eye_height_{tag}_mv", f"{eye['height'] * 1e3:.2f}"),
                 (f"eye_width_{tag}_ui", f"{eye['width']:.3f}"),
                 (name, f"{eye['log10_ber']:.2f}")]
        rows += [(f"slices_{cursor}_{tag}", str(modes[cursor]))
                 for cursor in ("main", "post", "pre")]
    rows += [("duty_cycle_error_ps", f"{abs(dcd):.2f}"),
             ("superposition_residual_pct", f"{result['residual_pct']:.2f}")]
    return rows


if __name__ == "__main__":
    main()
