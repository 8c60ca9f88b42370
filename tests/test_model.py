"""Statistical eye model and slice pulses"""
import math
import re

import numpy as np
import pytest
from scipy.optimize import brentq
from scipy.special import ndtr

from nuthatch import channel, corners, ffe, measure, model, pulses, replay, rundeck


def flat_pulse(levels, flat=0.3, ramp=0.4):
    """Pulse with a flat top of +-flat UI at each cursor and cosine ramps of `ramp` UI."""
    pulse = np.zeros(model.FFT_POINTS)
    centre = 100 * model.PHASES
    offsets = (np.arange(-2 * model.PHASES, 2 * model.PHASES + 1)) / model.PHASES
    shape = np.clip((flat + ramp - np.abs(offsets)) / ramp, 0, 1)
    shape = 0.5 - 0.5 * np.cos(np.pi * shape)
    for cursor, level in levels.items():
        start = centre + cursor * model.PHASES - 2 * model.PHASES
        pulse[start:start + len(shape)] += level * shape
    return pulse


def two_tap_height(main, other, sigma, target=model.TARGET_BER):
    """Height of the target contour with one ISI term and Gaussian noise."""
    def rate(u):
        inner = ndtr((u - main + abs(other)) / sigma)
        return 0.5 * inner + 0.5 * ndtr((u - main - abs(other)) / sigma)
    return 2 * brentq(lambda u: rate(u) - target, -1, 1)


@pytest.mark.parametrize("levels", [{0: 0.10, 1: 0.03}, {0: 0.10, -1: 0.03},
                                    {0: 0.10, 1: -0.03}, {0: 0.08, 1: 0.045},
                                    {0: 0.021, 1: 0.004}])
def test_two_tap_eye_known_answer(levels):
    print(f"two-tap eye of {levels}")
    main = levels[0]
    other = [level for cursor, level in levels.items() if cursor][0]
    eye = model.statistical_eye(flat_pulse(levels))
    expected = two_tap_height(main, other, model.NOISE_RMS)
    assert eye["height"] == pytest.approx(expected, rel=0.003, abs=0.2e-3)

    # Error rate at the centre, inside the flat top
    rate = 0.5 * ndtr(-(main - abs(other)) / model.NOISE_RMS)
    rate += 0.5 * ndtr(-(main + abs(other)) / model.NOISE_RMS)
    assert eye["log10_ber"] == pytest.approx(math.log10(rate), rel=0.002, abs=0.02)
    assert 0.3 < eye["width"] < 1.0


def test_height_near_the_peak_matches_the_whole_eye():
    print("the height found near the pulse peak alone equals the whole eye's, with every rail above zero there")
    pulse = flat_pulse({0: 0.10, 1: 0.02})
    whole = model.statistical_eye(pulse)
    near = model.statistical_eye(pulse, height_only=True)
    assert set(near) == {"height"}
    assert near["height"] == pytest.approx(whole["height"], abs=1e-5)


def test_two_tap_eye_sees_noise():
    print("doubled noise closes the two-tap eye as its closed form does")
    pulse = flat_pulse({0: 0.10, 1: 0.03})
    base = model.statistical_eye(pulse)
    noisy = model.statistical_eye(pulse, noise=2 * model.NOISE_RMS)
    assert noisy["height"] == pytest.approx(two_tap_height(0.10, 0.03, 2 * model.NOISE_RMS),
                                            rel=0.003)
    assert noisy["height"] < base["height"] - 0.02


# Linear edges
LEVEL = 0.1
RAMP = 100e-12
CENTRE = 100 * model.PHASES


def edge_pulse(leading=0.0, trailing=0.0, length=model.FFT_POINTS, delay=0):
    """One symbol with linear edges RAMP long, its edges moved late by leading and trailing.

    The edges' corners fall on the sampling grid when the edges are not moved.
    """
    time = (np.arange(length) - CENTRE - delay * model.PHASES) * model.STEP
    rise = np.clip((time + model.UI / 2 - leading) / RAMP + 0.5, 0, 1)
    fall = np.clip((time - model.UI / 2 - trailing) / RAMP + 0.5, 0, 1)
    return LEVEL * (rise - fall)


def edge_eye_width(jitter, dcd, noise=2e-3, target=1e-12):
    """Width of the eye of edge_pulse symbols, even slots dcd short and odd ones dcd long.

    Past the flat top only the next symbol reaches the sample. On a change of
    bit the rail falls at 2 LEVEL / RAMP through zero at the slot's end, so
    jitter and noise act together as one Gaussian there, and the bit is wrong on
    half the changes.
    """
    slope = 2 * LEVEL / RAMP
    sigma = math.hypot(noise, slope * jitter)

    def rate(instant):
        ends = (model.UI / 2 - dcd / 2, model.UI / 2 + dcd / 2)
        return sum(0.25 * ndtr(-slope * (end - instant) / sigma) for end in ends)

    return 2 * brentq(lambda instant: rate(instant) - target, 0, model.UI, xtol=1e-16) / model.UI


@pytest.mark.parametrize("jitter", [2e-12, 4e-12])
def test_jitter_closes_the_linear_edge_eye_as_its_closed_form(jitter):
    print(f"{jitter * 1e12:g} ps rms jitter on symbols with linear edges")
    eye = model.statistical_eye(edge_pulse(), jitter=jitter)
    expected = edge_eye_width(jitter, 0.0)
    print(f"width {eye['width']:.4f} UI, closed form {expected:.4f} UI")
    assert eye["width"] == pytest.approx(expected, abs=0.002)
    assert eye["height"] == pytest.approx(2 * LEVEL - 2 * 7.03 * 2e-3, abs=0.5e-3)


def test_model_jitter_is_two_ps():
    print("the model's own jitter and noise give the 2 ps and 2 mV closed form")
    eye = model.statistical_eye(edge_pulse())
    assert eye["width"] == pytest.approx(edge_eye_width(2e-12, 0.0), abs=0.002)
    assert edge_eye_width(4e-12, 0.0) < edge_eye_width(2e-12, 0.0) - 0.05


@pytest.mark.parametrize("dcd", [0.0, 5e-12, 20e-12, -20e-12])
def test_slot_pulses_move_each_edge_by_half_the_error(dcd):
    print(f"even and odd slots of a linear-edge symbol at {dcd * 1e12:g} ps")
    pulse = edge_pulse()
    even = model.slot_pulse(pulse, dcd, 0)[:len(pulse)]
    odd = model.slot_pulse(pulse, dcd, 1)[:len(pulse)]
    assert np.max(np.abs(even - edge_pulse(dcd / 2, -dcd / 2))) < 1e-9
    assert np.max(np.abs(odd - edge_pulse(-dcd / 2, dcd / 2))) < 1e-9

    # A doubled move or a swapped edge is far outside the tolerance
    if dcd:
        least = LEVEL * abs(dcd) / RAMP / 4
        for leading, trailing in ((dcd, -dcd), (-dcd / 2, dcd / 2), (dcd / 2, dcd / 2)):
            assert np.max(np.abs(even - edge_pulse(leading, trailing))) > least


def test_slot_pulse_of_a_rippled_pulse_settles():
    print("a pulse that is not a difference of steps gives a slot pulse that ends with it")
    pulse = edge_pulse(length=8 * model.PHASES, delay=-96)
    pulse[6 * model.PHASES:7 * model.PHASES] += 1e-3 * np.sin(np.linspace(0, 2 * np.pi, 64))
    even = model.slot_pulse(pulse, 10e-12, 0)
    assert len(even) == len(pulse) + model.PHASES
    assert np.max(np.abs(even[-model.PHASES:])) < 1e-12
    assert np.sum(even) == pytest.approx(np.sum(pulse) * (1 - 10e-12 / model.UI), rel=1e-3)


@pytest.mark.parametrize("dcd", [10e-12, 20e-12, 40e-12])
def test_duty_cycle_error_closes_the_linear_edge_eye_as_its_closed_form(dcd):
    print(f"{dcd * 1e12:g} ps duty-cycle error on symbols with linear edges")
    pulse = edge_pulse()
    eye = model.statistical_eye(model.slot_pulse(pulse, dcd, 0), model.slot_pulse(pulse, dcd, 1))
    expected = edge_eye_width(2e-12, dcd)
    print(f"width {eye['width']:.4f} UI, closed form {expected:.4f} UI")
    assert eye["width"] == pytest.approx(expected, abs=0.002)
    assert abs(edge_eye_width(2e-12, 2 * dcd) - expected) > 0.02


def test_neighbours_take_the_other_parity():
    print("a main and a post cursor: the post term sits in the next slot, of the other parity")
    dcd = 20e-12
    pulse = edge_pulse()
    near = {"main": pulse, "post": pulse, "pre": pulse}
    slots = [{name: model.slot_pulse(shape, dcd, parity) for name, shape in near.items()}
             for parity in (0, 1)]
    modes = {"main": 8, "post": 4, "pre": 0}
    even = model.combined_pulse(slots[0], modes, slots[1])
    length = len(pulse) + model.PHASES
    expected = (8 * edge_pulse(dcd / 2, -dcd / 2, length)
                + 2 * (edge_pulse(dcd / 2, -dcd / 2, length)
                       - edge_pulse(-dcd / 2, dcd / 2, length, delay=1)))
    assert np.max(np.abs(even - expected)) < 1e-9

    # The bench's pulses take the error in ps and put the channel behind the slots
    short = {name: edge_pulse(length=4 * model.PHASES, delay=-98) for name in near}
    far = [{name: model.far_pulse(model.slot_pulse(shape, dcd, parity), 14.0)
            for name, shape in short.items()} for parity in (0, 1)]
    both = model.symbol_pulses(short, dcd * 1e12, 14.0, modes)
    assert np.max(np.abs(both[0] - model.combined_pulse(far[0], modes, far[1]))) < 1e-12
    assert np.max(np.abs(both[1] - model.combined_pulse(far[1], modes, far[0]))) < 1e-12


def test_centre_error_rate_is_a_bound():
    print("small cursors lumped into the noise give a centre error rate above the exact one")
    levels = {0: 0.012, 1: 0.0004, 2: -0.0004, 3: 0.0004, 4: 0.0004, 5: -0.0004, 6: 0.0004}
    eye = model.statistical_eye(flat_pulse(levels))
    others = np.array([level for cursor, level in levels.items() if cursor])
    exact = 0.0
    for pattern in range(2 ** len(others)):
        signs = np.array([1 if pattern >> k & 1 else -1 for k in range(len(others))])
        exact += ndtr(-(levels[0] + signs @ others) / 2e-3) / 2 ** len(others)
    print(f"model {eye['log10_ber']:.3f}, exact {math.log10(exact):.3f}")
    assert math.log10(exact) < eye["log10_ber"] < math.log10(exact) + 0.3


def test_channel_transfer_is_sdd21_into_a_matched_far_end():
    print("channel cascade against scikit-rf SDD21 with no far-end capacitance")
    frequency = np.fft.rfftfreq(model.FFT_POINTS, model.STEP)
    transfer = model.channel_transfer(14.0, far_capacitance=0.0)
    expected = channel.sdd21(channel.length_for_loss(14.0), frequency)
    assert np.max(np.abs(transfer - expected)) < 1e-9
    loaded = model.channel_transfer(14.0)
    index = int(np.argmin(np.abs(frequency - 1.25e9)))
    assert abs(loaded[index]) < abs(expected[index])


@pytest.mark.parametrize("loss", model.LOSSES_DB)
def test_cascade_from_a_matched_load_is_exact_enough(loss):
    print(f"{loss:g} dB line: near end into 50 ohm then cascaded, against the driver on the line")
    frequency = np.fft.rfftfreq(model.FFT_POINTS, model.STEP)
    s = 2j * np.pi * np.maximum(frequency, 1e3)
    series, shunt = channel.per_unit_length(np.maximum(frequency, 1e3), "odd")
    impedance, gamma = np.sqrt(series / shunt), np.sqrt(series * shunt)
    length = channel.length_for_loss(loss)
    far_load = 1 / (1 / 50 + s * channel.FAR_PIN_CAPACITANCE)
    ratio = far_load * np.tanh(gamma * length)
    entry = impedance * (far_load + impedance * np.tanh(gamma * length)) / (impedance + ratio)
    onward = 1 / (np.cosh(gamma * length) + impedance / far_load * np.sinh(gamma * length))

    # Driver of 50 ohm a side with 2.4 pF a pin, as the output stage and pad load it
    source = 1 / (1 / 50 + s * 2.4e-12)
    spectrum = channel.source_spectrum(frequency)
    exact = np.fft.irfft(spectrum * entry / (source + entry) * onward, model.FFT_POINTS)
    cascaded = np.fft.irfft(spectrum * 50 / (source + 50) * model.channel_transfer(loss),
                            model.FFT_POINTS)
    error = np.max(np.abs(exact - cascaded)) / np.max(exact)
    print(f"largest difference {100 * error:.3f} % of the far-end peak")
    assert error < 0.003


def trapezoid(count, edge=50e-12):
    """A 0.5 V trapezoid pulse one UI wide at half height, sampled at the model's step."""
    time = np.arange(count) * model.STEP
    rise = np.clip((time - model.UI) / edge + 0.5, 0, 1)
    fall = np.clip((time - 2 * model.UI) / edge + 0.5, 0, 1)
    return time, 0.5 * (rise - fall)


def test_linear_driver_eye_agrees_with_direct_waveform():
    print("superposed PRBS7 eye of a linear driver against its waveform through the channel")
    bits = replay.prbs7(136)
    _, near = trapezoid(4 * model.PHASES)
    far = model.far_pulse(near, 14.0)
    superposed = model.lane_eye(far, bits, 127)

    # Drive the same bits as one piecewise-linear waveform through the channel
    sequence = [0] * model.HISTORY_BITS + bits + [0] * 40
    levels = [0.0] + [0.5 * (2 * bit - 1) for bit in sequence] + [0.0]
    instants, values = [], []
    for index in range(len(levels) - 1):
        boundary = (index + 1) * model.UI
        instants += [boundary - 25e-12, boundary + 25e-12]
        values += [levels[index], levels[index + 1]]
    time = np.arange(model.FFT_POINTS) * model.STEP
    drive = np.interp(time, instants, values, left=0.0, right=0.0)
    voltage = np.fft.irfft(np.fft.rfft(drive) * model.channel_transfer(14.0), model.FFT_POINTS)
    peak = int(np.argmax(far))
    first = (model.HISTORY_BITS * model.PHASES + peak) * model.STEP - model.UI / 2
    direct = measure.lane_figures(time, voltage, bits, model.UI, first - 2 * model.UI, 4, 127)
    print(f"superposed {superposed['eye_height_mv']:.2f} mV, "
          f"direct {direct['eye_height_mv']:.2f} mV")
    assert superposed["bit_errors"] == 0 and direct["bit_errors"] == 0
    assert superposed["lag_bits"] == direct["lag_bits"] == 2
    assert superposed["eye_height_mv"] == pytest.approx(direct["eye_height_mv"], rel=0.01)
    assert superposed["eye_width_ui"] == pytest.approx(direct["eye_width_ui"], abs=0.02)


def test_slot_pulses_agree_with_a_direct_waveform_of_short_even_uis():
    print("PRBS7 superposed with 20 ps short even UIs against the same bits through the channel")
    dcd = 20e-12
    bits = replay.prbs7(136)
    _, near = trapezoid(4 * model.PHASES)
    even, odd = (model.far_pulse(model.slot_pulse(near, dcd, parity), 14.0) for parity in (0, 1))
    superposed = model.lane_eye(even, bits, 127, odd)
    plain = model.lane_eye(model.far_pulse(near, 14.0), bits, 127)

    # Drive the bits with each even slot starting dcd/2 late and each odd one dcd/2 early
    sequence = [0] * model.HISTORY_BITS + bits + [0] * 40
    levels = [0.0] + [0.5 * (2 * bit - 1) for bit in sequence] + [0.0]
    instants, values = [], []
    for index in range(len(levels) - 1):
        boundary = (index + 1) * model.UI + (dcd / 2 if index % 2 == 0 else -dcd / 2)
        instants += [boundary - 25e-12, boundary + 25e-12]
        values += [levels[index], levels[index + 1]]
    time = np.arange(model.FFT_POINTS) * model.STEP
    drive = np.interp(time, instants, values, left=0.0, right=0.0)
    voltage = np.fft.irfft(np.fft.rfft(drive) * model.channel_transfer(14.0), model.FFT_POINTS)
    peak = int(np.argmax(model.far_pulse(near, 14.0)))
    first = (model.HISTORY_BITS * model.PHASES + peak) * model.STEP - model.UI / 2
    direct = measure.lane_figures(time, voltage, bits, model.UI, first - 2 * model.UI, 4, 127)
    print(f"superposed {superposed['eye_height_mv']:.2f} mV {superposed['eye_width_ui']:.3f} UI, "
          f"direct {direct['eye_height_mv']:.2f} mV {direct['eye_width_ui']:.3f} UI, "
          f"equal UIs {plain['eye_height_mv']:.2f} mV {plain['eye_width_ui']:.3f} UI")
    assert superposed["eye_height_mv"] == pytest.approx(direct["eye_height_mv"], rel=0.003)
    assert superposed["eye_width_ui"] == pytest.approx(direct["eye_width_ui"], abs=0.005)
    assert abs(plain["eye_width_ui"] - direct["eye_width_ui"]) > 0.02


def test_combined_pulse_gives_the_fir_weights():
    print("one pulse shape in every cursor gives the FIR of the slice split")
    base = flat_pulse({0: 1.0})
    far = {"main": base, "post": base, "pre": base}
    for split in ({"main": 4, "post": 7, "pre": 1}, {"main": 9, "post": 0, "pre": 3}):
        combined = model.combined_pulse(far, split)
        centre = 100 * model.PHASES
        weights = ffe.taps(split["main"], split["post"], split["pre"]) * ffe.SLICES
        samples = combined[centre - model.PHASES::model.PHASES][:3]
        assert samples == pytest.approx(weights, abs=1e-12)


def test_agreement_known_values_and_refusals():
    print("agreement of 90 against 100 mV and of 110 against 100 mV")
    assert model.agreement_pct(90.0, 100.0) == pytest.approx(10.0)
    assert model.agreement_pct(110.0, 100.0) == pytest.approx(10.0)
    assert model.agreement_pct(100.0, 90.0) == pytest.approx(100 / 9)
    for model_mv, lane_mv in ((100.0, 0.0), (float("nan"), 100.0), (100.0, -5.0)):
        with pytest.raises(model.ModelError):
            model.agreement_pct(model_mv, lane_mv)


@pytest.mark.parametrize("bad", [np.zeros(model.FFT_POINTS), np.full(300, np.nan),
                                 np.ones(10), np.ones((2, 300))])
def test_missing_or_garbled_pulse_fails(bad):
    print(f"pulse of shape {np.shape(bad)} is refused")
    with pytest.raises(model.ModelError):
        model.statistical_eye(bad)
    with pytest.raises(model.ModelError):
        model.far_pulse(bad, 14.0)


def test_missing_cursor_pulse_fails():
    print("a split with a post slice and no post pulse is refused")
    base = flat_pulse({0: 1.0})
    with pytest.raises((KeyError, model.ModelError)):
        model.combined_pulse({"main": base, "pre": base}, {"main": 4, "post": 7, "pre": 1})
    with pytest.raises(model.ModelError):
        model.combined_pulse({"main": base, "post": np.zeros(500), "pre": base},
                             {"main": 4, "post": 7, "pre": 1})


# slice pulses
def test_states_of_each_cursor():
    print("slice states of main, post and pre for 0 1 1 0 1")
    bits = [0, 1, 1, 0, 1]
    assert list(pulses.states("main", bits)) == [-1, 1, 1, -1, 1]
    assert list(pulses.states("post", bits)) == [0, 1, 0, -1, 1]
    assert list(pulses.states("pre", bits)) == [-1, 0, 1, -1, 0]
    with pytest.raises(pulses.PulseError):
        pulses.states("off", bits)


def synthetic_run(known, latency, offset=0.2):
    """Near-end waveform of the test bits through known per-cursor pulses."""
    bits = pulses.probe_bits()
    count = len(bits["main"])
    rows = count + latency + pulses.SPAN_BITS + 2
    samples = np.full(rows * pulses.PHASES, offset)
    for cursor, pulse in known.items():
        state = pulses.states(cursor, bits[cursor])
        for index, value in enumerate(state):
            start = (index + latency) * pulses.PHASES
            samples[start:start + len(pulse)] += value * pulse
    time = pulses.data_start() + np.arange(len(samples)) * pulses.UI / pulses.PHASES
    time = np.concatenate([[0.0], time])
    samples = np.concatenate([[offset], samples])
    return time, samples, bits


def known_pulses():
    span = pulses.SPAN_BITS * pulses.PHASES
    phase = np.arange(span) / pulses.PHASES
    shape = np.clip(np.minimum(phase - 0.8, 2.8 - phase), 0, 1)
    return {"main": 0.070 * shape, "post": 0.080 * shape, "pre": 0.060 * np.roll(shape, 8)}


@pytest.mark.parametrize("latency", pulses.LATENCY_BITS)
def test_identify_recovers_known_pulses(latency):
    print(f"least-squares fit recovers three distinct cursor pulses at a latency of {latency}")
    known = known_pulses()
    time, voltage, bits = synthetic_run(known, latency=latency)
    result = pulses.identify(time, voltage, bits)
    assert result["residual_pct"] < 1e-6

    # A pulse shorter than the window fits at either latency, one UI apart in it
    shift = (latency - result["latency_bits"]) * pulses.PHASES
    for cursor, pulse in known.items():
        assert np.max(np.abs(result["pulses"][cursor] - np.roll(pulse, shift))) < 1e-9


def test_identify_refuses_garbled_or_short_runs():
    print("identification fails on NaN, on a short waveform and on too few bits")
    known = known_pulses()
    time, voltage, bits = synthetic_run(known, latency=3)
    garbled = voltage.copy()
    garbled[500] = np.nan
    with pytest.raises(pulses.PulseError):
        pulses.identify(time, garbled, bits)
    with pytest.raises(pulses.PulseError):
        pulses.identify(time[:len(time) // 2], voltage[:len(time) // 2], bits)
    short = {cursor: value[:12] for cursor, value in bits.items()}
    with pytest.raises(pulses.PulseError):
        pulses.identify(time, voltage, short)
    with pytest.raises(pulses.PulseError):
        pulses.identify(time, np.zeros_like(voltage), bits)


def gate_line(edges, vdd=1.8, edge=60e-12):
    """A gate line with linear edges at the given instants, starting low."""
    time = [0.0]
    level = [0.0]
    high = False
    for instant in edges:
        time += [instant - edge / 2, instant + edge / 2]
        level += [vdd if high else 0.0, 0.0 if high else vdd]
        high = not high
    time.append(edges[-1] + 1e-9)
    level.append(level[-1])
    return np.array(time), np.array(level)


@pytest.mark.parametrize("shift", [3e-12, -3e-12])
def test_duty_cycle_error_known_answer(shift):
    print(f"gate-line edges shifted {shift * 1e12:+.0f} ps on even slots, falling 20 ps late")
    start = 1e-9
    slots = np.array([2, 3, 5, 8, 9, 12, 13, 16, 18, 19, 22, 25, 26, 27, 30, 33])
    edges = start + slots * pulses.UI + 0.3 * pulses.UI
    edges = edges + np.where(slots % 2 == 0, shift, -shift)
    edges[1::2] += 20e-12
    time, level = gate_line(list(edges))
    fine = np.linspace(time[0], time[-1], 40000)
    line = np.interp(fine, time, level)
    dcd = pulses.duty_cycle_error(fine, {"pd_p": line}, 1.8, start)
    assert dcd == pytest.approx(2 * abs(shift), abs=0.2e-12)


@pytest.mark.parametrize("shift,latency", [(3e-12, 4), (-3e-12, 4), (3e-12, 5)])
def test_duty_cycle_error_signed_by_the_bits(shift, latency):
    print(f"edges that start even bits {shift * 1e12:+.0f} ps late, {latency} slots behind them")
    start = 1e-9
    bits = pulses.probe_bits()["main"]
    changes = np.flatnonzero(np.diff(bits) != 0) + 1
    edges = start + (changes + latency) * pulses.UI + 0.3 * pulses.UI
    edges = edges + np.where(changes % 2 == 0, shift, -shift)
    edges[1::2] += 20e-12
    time, level = gate_line(list(edges))
    fine = np.linspace(time[0], time[-1], 40000)
    line = np.interp(fine, time, level)
    dcd = pulses.duty_cycle_error(fine, {"pd_p": line}, 1.8, start, bits)
    assert dcd == pytest.approx(2 * shift, abs=0.2e-12)
    assert pulses.duty_cycle_error(fine, {"pd_p": line}, 1.8, start) == pytest.approx(abs(dcd))

    # Edges that follow other bits are refused
    with pytest.raises(pulses.PulseError, match="latency"):
        pulses.duty_cycle_error(fine, {"pd_p": line}, 1.8, start,
                                 np.random.default_rng(5).integers(0, 2, len(bits)))


def test_duty_cycle_error_refuses_a_quiet_line():
    print("a gate line with no edges fails")
    time = np.linspace(0, 20e-9, 2000)
    with pytest.raises(pulses.PulseError):
        pulses.duty_cycle_error(time, {"pd_p": np.zeros_like(time)}, 1.8, 1e-9)


def test_pulse_run_fails_on_missing_or_short_waveform(tmp_path, monkeypatch):
    print("a pulse run whose waveform is missing or ends early fails")
    env = {"dir": tmp_path, "vdd": 1.8}
    modes = {"main": 4, "post": 7, "pre": 1}
    settled = {"vcp": 0.9, "vcn": 1.4, "vcs": 0.2}
    codes = {"p": 16, "n": 16, "s": 16}
    monkeypatch.setattr(pulses.sim, "simulate", lambda *args, **kwargs: {})
    with pytest.raises(Exception):
        pulses.run(env, codes, settled, modes)

    def short(env, name, body, timeout):
        folder = env["dir"] / name / "run"
        folder.mkdir(parents=True, exist_ok=True)
        rows = [" time v(txp) v(txn) v(pu_p_b0) v(pd_p0) v(pu_n_b0) v(pd_n0)"]
        rows += [f" {k * 1e-11:.6e} 0.9 0.9 1.8 0 1.8 0" for k in range(400)]
        (folder / "pulses.txt").write_text("\n".join(rows) + "\n")

    monkeypatch.setattr(pulses.sim, "simulate", short)
    with pytest.raises(pulses.PulseError, match="ends at"):
        pulses.run(env, codes, settled, modes)


def test_pulse_deck_holds_the_split():
    print("pulse deck: three slices under test, the rest held, every cursor in the split")
    modes = {"main": 4, "post": 7, "pre": 1}
    states = pulses.static_states(modes)
    assert states == ["down"] * 3 + ["shunt"] * 6
    deck = pulses.pulse_deck({"p": 16, "n": 13, "s": 13}, {"vcp": 0.9, "vcn": 1.4, "vcs": 0.2},
                             modes, pulses.probe_bits(), 20e-9)
    assert deck.count("nh_slice\n") == 3
    assert deck.count(" vdd 0 nh_predrv_held\n") == 9
    assert "nh_outstage" in deck and " nh_zcal\n" in deck
    assert "v(vcp)=0.90000" in deck and "v(vcs)=0.20000" in deck
    with pytest.raises(pulses.PulseError):
        pulses.static_states({"main": 12, "post": 0, "pre": 0})


@pytest.mark.parametrize("state,inputs", [("down", ("0", "1.8")), ("shunt", ("0", "0"))])
def test_held_driver_holds_the_lines_of_the_full_one(tmp_path, state, inputs):
    print(f"held pre-driver against nh_predrv with UP and DN at {inputs}, {state}")
    held = pulses.HELD_LINES[state]
    gates = " ".join("0" if held[line] else "vdd" for line in pulses.DRIVER_LINES)
    lines = " ".join(pulses.DRIVER_LINES)
    deck = "\n".join([
        "held pre-driver", (pulses.sim.ROOT / "spice" / "nh_predrv.spice").read_text(),
        pulses.held_driver(), "vdd vdd 0 1.8", f"vup up 0 {inputs[0]}", f"vdn dn 0 {inputs[1]}",
        f"xfull up dn {' '.join(f'f_{line}' for line in pulses.DRIVER_LINES)} vdd 0 nh_predrv",
        f"xheld {' '.join(f'h_{line}' for line in pulses.DRIVER_LINES)} {gates} vdd 0 "
        "nh_predrv_held",
        ".control", "op",
        *[f'echo "{prefix}_{line} = $&v({prefix}_{line})"' for line in pulses.DRIVER_LINES
          for prefix in "fh"],
        ".endc", ".end"]) + "\n"
    (tmp_path / "held.sp").write_text(deck)
    found = rundeck.run(tmp_path / "held.sp", tmp_path / "run", corners.named("tt"), [])
    for line in pulses.DRIVER_LINES:
        assert found[f"f_{line}"] == pytest.approx(1.8 * held[line], abs=0.01)
        assert found[f"h_{line}"] == pytest.approx(found[f"f_{line}"], abs=0.001)


def test_held_driver_refuses_a_stage_it_cannot_hold(monkeypatch, tmp_path):
    print("a pre-driver whose gate line is not an inverter to the rails is refused")
    folder = tmp_path / "spice"
    folder.mkdir()
    text = (pulses.sim.ROOT / "spice" / "nh_predrv.spice").read_text()
    monkeypatch.setattr(pulses.sim, "ROOT", tmp_path)
    (folder / "nh_predrv.spice").write_text(text.replace("xnsh SH busy_b VSS VSS",
                                                         "xnsh SH busy_b mid VSS"))
    with pytest.raises(pulses.PulseError, match="inverter"):
        pulses.held_driver()
    (folder / "nh_predrv.spice").write_text(re.sub(r"^xnsh .*$", "", text, flags=re.M))
    with pytest.raises(pulses.PulseError, match="one inverter"):
        pulses.held_driver()


def test_bench_figures_names_and_values():
    print("model bench figures from known near-end pulses")
    result = {"pulses": {cursor: pulse for cursor, pulse in known_pulses().items()},
              "dcd_ps": 2.0, "residual_pct": 1.0}
    rows = dict(model.figures(result))
    assert float(rows["channel_loss_db"]) == pytest.approx(14.0, abs=0.01)
    for tag in ("6db", "14db", "17db"):
        assert float(rows[f"eye_height_{tag}_mv"]) > 0
    assert float(rows["eye_height_6db_mv"]) > float(rows["eye_height_14db_mv"])
    assert float(rows["eye_height_14db_mv"]) > float(rows["eye_height_17db_mv"])
    assert "log10_ber_bound_linear_modes" in rows and "log10_ber_bound_17db_linear_modes" in rows
    assert "log10_ber" not in rows and "deemph_drop_db" not in rows


def test_model_bench_prints_nothing_on_failure(tmp_path, monkeypatch, capsys):
    print("a failed model bench exits 1 with nothing on stdout")
    from nuthatch import lane
    env = {"dir": tmp_path, "vdd": 1.8, "corner": "tt", "header": "", "cells": []}
    monkeypatch.setattr(lane.sim, "environment", lambda: env)
    monkeypatch.setattr(lane.sys, "argv", ["lane", "--model"])

    def failed(env):
        raise pulses.PulseError("pulse waveform ends at 3.00 ns")

    monkeypatch.setattr(lane.model, "bench", failed)
    capsys.readouterr()
    with pytest.raises(SystemExit) as ended:
        lane.main()
    assert ended.value.code == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "ends at" in captured.err


def test_fitted_pulse_recovers_a_known_fir():
    print("linear fit of a waveform built from known cursors, then a garbled one")
    bits = np.array(replay.prbs7(127) + replay.prbs7(40))
    cursors = {-1: 0.010, 0: 0.200, 1: 0.030, 2: -0.004, 5: 0.002}
    step = model.UI / model.PHASES
    time = np.arange((len(bits) + 8) * model.PHASES) * step
    voltage = np.full(len(time), 0.003)
    symbols = 2.0 * bits - 1
    for index in range(-40, len(bits)):
        symbol = symbols[index] if index >= 0 else -1.0
        for offset, level in cursors.items():
            slot = index + offset
            if 0 <= slot < len(bits) + 8:
                voltage[slot * model.PHASES:(slot + 1) * model.PHASES] += symbol * level
    fitted, residual = model.fitted_pulse(time, voltage, bits, 0.0, before=4, after=12)
    assert residual < 1e-9
    samples = fitted[model.PHASES // 2::model.PHASES]
    for offset, level in cursors.items():
        assert samples[offset + 4] == pytest.approx(level, abs=1e-9)
    assert model.cursors_at_peak(fitted, 1)[:3] == pytest.approx([0.010, 0.200, 0.030], abs=1e-9)
    with pytest.raises(model.ModelError):
        model.fitted_pulse(time, voltage, bits[:30], 0.0, before=4, after=40)
    voltage[300] = np.nan
    with pytest.raises((model.ModelError, measure.MeasureError)):
        model.fitted_pulse(time, voltage, bits, 0.0, before=4, after=12)


def test_compare_takes_the_recorded_split(tmp_path):
    print("compare reads the split from the lane's log, and refuses a log without one")
    (tmp_path / "command.log").write_text("lane: corner tt\nslices_main = 3\nslices_post = 8\n"
                                          "slices_pre = 1\nslices_main_14db = 4\n")
    assert model.recorded_split(tmp_path) == {"main": 3, "post": 8, "pre": 1}
    (tmp_path / "command.log").write_text("slices_main = 3\nslices_post = 8\n")
    with pytest.raises(model.ModelError, match="slices_pre"):
        model.recorded_split(tmp_path)

    print("a given split that is no split of the twelve slices fails before any file is read")
    for split in ((0, 11, 1), (4, 7, 2), (5, -1, 8)):
        with pytest.raises(model.ModelError, match="no split"):
            model.compare(tmp_path / "none", 1.8, split)
