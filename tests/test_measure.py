"""Lane measurement tests"""
import pathlib

import numpy as np
import pytest

from nuthatch import measure
from nuthatch.measure import MeasureError
from nuthatch.waveform import read_wrdata

UI = 400e-12
CASES = pathlib.Path(__file__).resolve().parent / "cases"


def prbs7(count, seed=0x7F):
    """PRBS7 bits from x^7 + x^6 + 1."""
    state = seed
    bits = []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return np.array(bits)


def nrz(levels, rise, shifts=None, t0=0.0):
    """Piecewise-linear NRZ whose edges cross at the bit boundaries plus shifts."""
    levels = np.asarray(levels, dtype=float)
    if shifts is None:
        shifts = np.zeros(len(levels))
    times, values = [t0], [levels[0]]
    for k in range(1, len(levels)):
        crossing = t0 + k * UI + shifts[k]
        times += [crossing - rise / 2, crossing + rise / 2]
        values += [levels[k - 1], levels[k]]
    times.append(t0 + len(levels) * UI)
    values.append(levels[-1])
    return np.array(times), np.array(values)


def padded(bits, pad=4):
    """Bits with a few random bits either side, so that the eye can look past its ends."""
    rng = np.random.default_rng(7)
    return np.concatenate((rng.integers(0, 2, pad), bits, rng.integers(0, 2, pad)))


# Sampling

def test_sample_bits_on_a_ramp():
    print("sampling a 1 V/ns ramp at a quarter UI")
    t = np.array([0.0, 10e-9])
    v = t * 1e9
    samples = measure.sample_bits(t, v, UI, 1e-9, 5, 0.25)
    expected = (1e-9 + (np.arange(5) + 0.25) * UI) * 1e9
    np.testing.assert_allclose(samples, expected, rtol=1e-12)


def test_sample_bits_outside():
    print("instants outside the waveform must raise")
    t = np.array([0.0, 1.7e-9])
    v = np.array([0.0, 1.0])
    assert len(measure.sample_bits(t, v, UI, 0.0, 5, 0.0)) == 5
    with pytest.raises(MeasureError, match="outside"):
        measure.sample_bits(t, v, UI, 0.0, 5, 0.5)
    with pytest.raises(MeasureError, match="outside"):
        measure.sample_bits(t, v, UI, -0.1e-9, 3, 0.0)
    with pytest.raises(MeasureError, match="phase"):
        measure.sample_bits(t, v, UI, 0.0, 2, 1.0)


def test_center_phase():
    print("the sampling phase sits half a UI from the crossings")
    bits = prbs7(127)
    t, v = nrz(np.where(bits, 0.2, -0.2), 100e-12, t0=100e-12)
    assert measure.center_phase(t, v, UI, 0.0, 120) == pytest.approx(0.75, abs=1e-9)

    # Spread crossings over the UI boundary, where a plain mean would land mid-UI
    shifts = np.where(np.arange(127) % 2, 0.04, -0.04) * UI - 0.02 * UI
    t, v = nrz(np.where(bits, 0.2, -0.2), 100e-12, shifts=shifts)
    boundaries = np.flatnonzero(np.diff(bits)) + 1
    crossings = boundaries + shifts[boundaries] / UI
    offsets = crossings[crossings <= 120] - np.round(crossings[crossings <= 120])
    assert offsets.min() < 0 < offsets.max()
    expected = offsets.mean() + 0.5
    assert measure.center_phase(t, v, UI, 0.0, 120) == pytest.approx(expected, abs=1e-3)


def test_center_phase_ignores_touches_of_zero():
    print("dips that touch zero mid-bit and return are no crossings")
    bits = prbs7(127)
    t, v = nrz(np.where(bits, 0.2, -0.2), 100e-12, t0=100e-12)
    touches = [100e-12 + (k + 0.25) * UI for k in np.flatnonzero(bits[:120])[1:]]
    t, v = np.concatenate((t, touches)), np.concatenate((v, np.zeros(len(touches))))
    order = np.argsort(t, kind="stable")
    t, v = t[order], v[order]
    assert len(measure.crossings(t, v)) == np.count_nonzero(np.diff(bits))
    assert measure.center_phase(t, v, UI, 0.0, 120) == pytest.approx(0.75, abs=1e-9)


def test_center_phase_flat():
    print("a waveform with no crossing must raise")
    t = np.linspace(0, 10e-9, 11)
    with pytest.raises(MeasureError, match="never crosses"):
        measure.center_phase(t, np.full(11, 0.3), UI, 0.0, 10)


# Alignment

def received(sent, lag, flips=(), invert=False):
    """Levels of the sent bits after lag bits, with chosen bits flipped."""
    rng = np.random.default_rng(3)
    levels = np.where(sent, 0.1, -0.1) * (-1 if invert else 1)
    for index in flips:
        levels[index] = -levels[index]
    return np.concatenate((rng.normal(0, 0.1, lag), levels, rng.normal(0, 0.1, 12)))


@pytest.mark.parametrize("lag", [2, 9])
def test_align_finds_lag_and_one_error(lag):
    print(f"aligning 127 bits delayed by {lag} with one bit flipped")
    sent = prbs7(127)
    assert measure.align(sent, received(sent, lag, flips=[60]), 10) == (lag, 127, 1)


def test_align_clean():
    print("aligning an error-free copy")
    sent = prbs7(127)
    assert measure.align(sent, received(sent, 5), 10) == (5, 127, 0)


def test_align_inverted():
    print("an inverted lane must not align as correct")
    sent = prbs7(127)
    with pytest.raises(MeasureError, match="inverted"):
        measure.align(sent, received(sent, 5, invert=True), 10)


def test_align_ambiguous():
    print("two equally good lags must raise")
    sent = np.tile([0, 1, 1], 20)
    levels = np.where(np.tile([0, 1, 1], 22), 0.1, -0.1)
    with pytest.raises(MeasureError, match="equally"):
        measure.align(sent, levels, 4)


def test_align_too_few_bits():
    print("fewer bits than requested must raise")
    sent = prbs7(127)
    levels = received(sent, 5)
    assert measure.align(sent, levels, 10, bits=120)[1] == 120
    with pytest.raises(MeasureError, match="requested"):
        measure.align(sent, levels, 10, bits=128)
    with pytest.raises(MeasureError, match="compared"):
        measure.align(sent, levels[:8], 10)


@pytest.mark.parametrize("front, back, lag, errors", [([10, 50], [5, 60, 100], 4, 2),
                                                      ([10, 50, 90], [5, 60], 131, 2)])
def test_align_fewest_errors_of_two_close_lags(front, back, lag, errors):
    print(f"lags 127 apart with {len(front)} and {len(back)} errors, the fewer must win")

    # Flip bits that only one of the two lags compares, since PRBS7 repeats every 127 bits
    sent = prbs7(300)
    levels = np.where(sent, 0.1, -0.1)
    levels[front] *= -1
    levels[150 + np.array(back)] *= -1
    levels = np.concatenate((np.random.default_rng(3).normal(0, 0.1, 4), levels))
    assert measure.align(sent, levels, 135, bits=150) == (lag, 150, errors)


def test_align_bad_levels():
    print("NaN or 2-D levels, or a NaN lag, must raise")
    sent = prbs7(127)
    levels = received(sent, 5)
    assert measure.align(sent, levels, 10) == (5, 127, 0)
    garbled = levels.copy()
    garbled[60] = np.nan
    with pytest.raises(MeasureError, match="finite"):
        measure.align(sent, garbled, 10)
    with pytest.raises(MeasureError, match="finite"):
        measure.align(sent, levels.reshape(2, -1), 10)
    with pytest.raises(MeasureError, match="max_lag"):
        measure.align(sent, levels, np.nan)
    with pytest.raises(MeasureError, match="bits"):
        measure.align(sent, levels, 10, bits=np.nan)


def test_align_rejects_levels_as_bits():
    print("sent bits must be zeros and ones")
    sent = prbs7(127)
    with pytest.raises(MeasureError, match="0 or 1"):
        measure.align(np.where(sent, 1, -1), received(sent, 5), 10)


# Eye

def test_eye_height_of_clean_nrz():
    print("eye of +-200 mV NRZ with 100 ps edges")
    bits = prbs7(127)
    t, v = nrz(np.where(padded(bits), 0.2, -0.2), 100e-12)
    height, width, phase = measure.eye(t, v, UI, 4 * UI, bits)
    assert height == pytest.approx(0.4, rel=0.01)
    assert width == pytest.approx(1.0, abs=1e-9)
    assert phase == pytest.approx(0.5, abs=1 / 64)


def test_eye_scales_with_amplitude():
    print("twice the swing reads twice the height and the same width")
    bits = prbs7(127)
    (t, v), _ = jittered(padded(bits), 0.1 * UI, 160e-12)
    one = measure.eye(t, v, UI, 4 * UI, bits)
    two = measure.eye(t, 2 * v, UI, 4 * UI, bits)
    assert two[0] == pytest.approx(2 * one[0], rel=1e-9)
    assert two[1] == pytest.approx(one[1], rel=1e-9)


@pytest.mark.parametrize("post", [-0.1, 0.1])
def test_eye_with_two_tap_isi(post):
    print(f"eye behind a 2-tap FIR, main 0.3 V and post {post} V")
    bits = padded(prbs7(127))
    symbols = np.where(bits, 1.0, -1.0)
    levels = 0.3 * symbols + post * np.concatenate(([symbols[0]], symbols[:-1]))
    t, v = nrz(levels, 100e-12)
    height, width, _ = measure.eye(t, v, UI, 4 * UI, bits[4:-4])
    assert height == pytest.approx(2 * (0.3 - abs(post)), rel=0.01)
    assert 0 < width < 1


def test_eye_worst_one_and_zero_in_either_order():
    print("the lowest one and the highest zero set the height wherever they fall")

    # Weaken isolated bits so that the worst opening stays at mid-UI
    bits = prbs7(127)
    middle = np.arange(1, len(bits) - 1)
    isolated = middle[(bits[middle - 1] != bits[middle]) & (bits[middle + 1] != bits[middle])]
    ones, zeros = isolated[bits[isolated] == 1], isolated[bits[isolated] == 0]
    for weak_one, weak_zero in ((ones[1], zeros[-2]), (ones[-2], zeros[1])):
        levels = np.where(padded(bits), 0.2, -0.2)
        levels[4 + weak_one] = 0.15
        levels[4 + weak_zero] = -0.17
        t, v = nrz(levels, 100e-12)
        height, _, _ = measure.eye(t, v, UI, 4 * UI, bits)
        assert height == pytest.approx(0.32, rel=1e-6)


def jittered(bits, jitter, rise):
    """NRZ whose edges cross early or late by a fixed amount, at random."""
    rng = np.random.default_rng(11)
    shifts = rng.choice([-jitter, jitter], len(bits))
    return nrz(np.where(bits, 0.2, -0.2), rise, shifts=shifts), shifts


def test_eye_width_of_triangular_edges():
    print("eye width of linear edges crossing 40 ps early or late")
    bits = prbs7(127)
    full = padded(bits)
    (t, v), shifts = jittered(full, 0.1 * UI, 160e-12)

    # Check that early and late edges of both directions are present
    edges = np.arange(5, 4 + len(bits))
    rising = edges[(full[edges - 1] == 0) & (full[edges] == 1)]
    falling = edges[(full[edges - 1] == 1) & (full[edges] == 0)]
    for group in (rising, falling):
        assert set(shifts[group]) == {-0.1 * UI, 0.1 * UI}

    height, width, phase = measure.eye(t, v, UI, 4 * UI, bits)
    assert width == pytest.approx(0.8, abs=1e-6)
    assert height == pytest.approx(0.4, rel=1e-6)
    assert phase == pytest.approx(0.5, abs=1e-9)


@pytest.mark.parametrize("shift, phase", [(-0.1, 0.45), (0.1, 0.55)])
def test_eye_width_with_rising_edges_off_time(shift, phase):
    print(f"eye width with rising edges on time or {shift:+} UI off, falling edges on time")

    # Close each side of the eye halfway between its latest rising and falling crossings
    bits = prbs7(127)
    full = padded(bits)
    shifts = np.random.default_rng(11).choice([0.0, shift * UI], len(full))
    shifts[np.flatnonzero(np.diff(full) == -1) + 1] = 0.0
    edges = np.arange(5, 4 + len(bits))
    rising = edges[(full[edges - 1] == 0) & (full[edges] == 1)]
    assert set(shifts[rising]) == {0.0, shift * UI}

    t, v = nrz(np.where(full, 0.2, -0.2), 160e-12, shifts=shifts)
    height, width, best_phase = measure.eye(t, v, UI, 4 * UI, bits)
    assert width == pytest.approx(0.95, abs=1e-6)
    assert height == pytest.approx(0.4, rel=1e-6)
    assert best_phase == pytest.approx(phase, abs=0.5 / 64)


@pytest.mark.parametrize("bits, v, side", [([0, 1], lambda x: np.maximum(0, x - 1.6) ** 2, "after"),
                                            ([1, 0], lambda x: np.maximum(0, 0.4 - x) ** 2, "before")])
def test_eye_that_never_closes(bits, v, side):
    print(f"an eye that keeps opening {side} its centre must raise")
    x = np.linspace(-3, 5, 8001)
    with pytest.raises(MeasureError, match=f"does not close within a UI {side}"):
        measure.eye(x * UI, 0.1 * v(x), UI, 0.0, np.array(bits))


def test_eye_refuses_nan():
    print("a NaN sample or instant must raise")
    bits = prbs7(127)
    t, v = nrz(np.where(padded(bits), 0.2, -0.2), 100e-12)
    assert measure.eye(t, v, UI, 4 * UI, bits)[0] == pytest.approx(0.4, rel=0.01)
    for name in ("v", "t"):
        garbled = {"t": t.copy(), "v": v.copy()}
        garbled[name][len(t) // 2] = np.nan
        with pytest.raises(MeasureError, match="not finite"):
            measure.eye(garbled["t"], garbled["v"], UI, 4 * UI, bits)
    with pytest.raises(MeasureError, match="0 or 1"):
        measure.eye(t, v, UI, 4 * UI, np.where(bits, 1.0, np.nan))


@pytest.mark.parametrize("offset, centre", [(-0.5, 0.0), (0.45, 0.05), (-0.45, 0.95)])
def test_eye_wraps_across_the_ui(offset, centre):
    print(f"eye centred at phase {centre} keeps its width across the UI boundary")
    bits = prbs7(127)
    (t, v), _ = jittered(padded(bits), 0.1 * UI, 160e-12)
    height, width, phase = measure.eye(t, v, UI, (4 + offset) * UI, bits)
    assert width == pytest.approx(0.8, abs=1e-6)
    assert height == pytest.approx(0.4, rel=1e-6)
    assert min(abs(phase - centre), 1 - abs(phase - centre)) < 1.5 / 64


def test_eye_closed():
    print("a closed eye gives zero width and no error")
    bits = prbs7(127)
    symbols = np.where(padded(bits), 1.0, -1.0)
    levels = 0.1 * symbols + 0.15 * np.concatenate(([symbols[0]], symbols[:-1]))
    t, v = nrz(levels, 100e-12)
    height, width, _ = measure.eye(t, v, UI, 4 * UI, bits)
    assert height < 0
    assert width == 0.0
    height, width, _ = measure.eye(t, 0 * v, UI, 4 * UI, bits)
    assert height == 0.0
    assert width == 0.0


def test_eye_bad_input():
    print("an eye without both bit values, or off the waveform, must raise")
    bits = prbs7(127)
    t, v = nrz(np.where(padded(bits), 0.2, -0.2), 100e-12)
    with pytest.raises(MeasureError, match="both"):
        measure.eye(t, v, UI, 4 * UI, np.ones(20, dtype=int))
    with pytest.raises(MeasureError, match="outside"):
        measure.eye(t, v, UI, 10 * UI, bits)
    with pytest.raises(MeasureError):
        measure.eye(t[:-1], v, UI, 4 * UI, bits)


# Energy

def test_energy_constant_current():
    print("10 mA from 1.8 V over 100 bits of 400 ps")
    t = np.arange(0, 50e-9, 7e-12)
    current = np.full(len(t), -10e-3)
    energy = measure.energy_pj_per_bit(t, current, 1.8, 3.3e-9, 3.3e-9 + 100 * UI, 100)
    assert energy == pytest.approx(7.2, rel=1e-9)
    rail = np.full(len(t), 1.8)
    assert measure.energy_pj_per_bit(t, current, rail, 1e-9, 41e-9, 100) == pytest.approx(7.2)


def test_energy_window_edges():
    print("a step of current inside the window counts only its own part")
    t = np.array([0.0, 20e-9, 20e-9, 60e-9])
    current = np.array([-10e-3, -10e-3, -30e-3, -30e-3])
    energy = measure.energy_pj_per_bit(t, current, 1.8, 10e-9, 30e-9, 50)
    assert energy == pytest.approx(1.8 * (10e-3 + 30e-3) * 10e-9 / 50 * 1e12)


@pytest.mark.parametrize("rail, expected", [([1.8, 1.8, 1.6, 1.6], 13.2), ([1.6, 1.6, 1.8, 1.8], 14.0)])
def test_energy_with_a_stepped_rail(rail, expected):
    print(f"10 then 30 mA from a rail stepping {rail[0]} to {rail[-1]} V")
    t = np.array([0.0, 20e-9, 20e-9, 60e-9])
    current = np.array([-10e-3, -10e-3, -30e-3, -30e-3])
    energy = measure.energy_pj_per_bit(t, current, np.array(rail), 10e-9, 30e-9, 50)
    assert energy == pytest.approx(expected, rel=1e-9)


def test_energy_sign_swapped():
    print("a current drawn with the wrong sign must raise")
    t = np.arange(0, 50e-9, 7e-12)
    with pytest.raises(MeasureError, match="into the rail"):
        measure.energy_pj_per_bit(t, np.full(len(t), 10e-3), 1.8, 0.0, 40e-9, 100)


def test_energy_refuses_nan_and_overflow():
    print("a NaN or overflowing current, or a NaN or misshapen vdd, must raise")
    t = np.arange(0, 50e-9, 7e-12)
    current = np.full(len(t), -10e-3)
    assert measure.energy_pj_per_bit(t, current, 1.8, 0.0, 40e-9, 100) == pytest.approx(7.2)
    garbled = current.copy()
    garbled[1000] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        measure.energy_pj_per_bit(t, garbled, 1.8, 0.0, 40e-9, 100)
    for huge in (np.full(len(t), -1e308), np.where(np.arange(len(t)) % 2, 1e308, -1e308)):
        with pytest.raises(MeasureError, match="overflowed"):
            measure.energy_pj_per_bit(t, huge, 1.8, 0.0, 40e-9, 100)
    rail = np.full(len(t), 1.8)
    rail[1000] = np.nan
    for vdd in (np.nan, np.inf, rail):
        with pytest.raises(MeasureError, match="vdd holds"):
            measure.energy_pj_per_bit(t, current, vdd, 0.0, 40e-9, 100)
    with pytest.raises(MeasureError, match="vdd"):
        measure.energy_pj_per_bit(t, current, np.full(len(t) - 1, 1.8), 0.0, 40e-9, 100)


def test_energy_bad_window():
    print("an empty or outside window, or no bits, must raise")
    t = np.arange(0, 50e-9, 7e-12)
    current = np.full(len(t), -10e-3)
    for start, stop, bits in ((0.0, 40e-9, 0), (0.0, 40e-9, -5), (10e-9, 60e-9, 100),
                              (-1e-9, 40e-9, 100), (20e-9, 20e-9, 1)):
        with pytest.raises(MeasureError):
            measure.energy_pj_per_bit(t, current, 1.8, start, stop, bits)


def test_energy_from_ngspice_source():
    print("the kept ngspice case draws 10 mA from 1.8 V, read through i(vsupply)")
    vectors = read_wrdata(CASES / "measure_wrdata_pairs.txt", ["v(a)", "v(b)", "i(vsupply)"])
    energy = measure.energy_pj_per_bit(vectors["time"], vectors["i(vsupply)"], 1.8,
                                       0.0, 2 * UI, 2)
    assert energy == pytest.approx(7.2, rel=1e-6)


# Whole lane

def test_lane_figures():
    print("figures of a delayed 2-tap lane waveform")
    sent = prbs7(127)
    bits = np.concatenate((np.random.default_rng(2).integers(0, 2, 3), sent, prbs7(20, seed=0x15)))
    symbols = np.where(bits, 1.0, -1.0)
    levels = 0.3 * symbols - 0.1 * np.concatenate(([symbols[0]], symbols[:-1]))
    t, v = nrz(levels, 100e-12, t0=130e-12)
    figures = measure.lane_figures(t, v, sent, UI, 0.0, 8)
    assert figures["bit_errors"] == 0
    assert figures["bits_compared"] == 127
    assert figures["lag_bits"] == 3
    assert figures["eye_height_mv"] == pytest.approx(400, rel=0.01)
    assert 0.5 < figures["eye_width_ui"] < 1
    assert figures["sampling_phase"] == pytest.approx((130e-12 / UI + 0.5) % 1, abs=0.05)


# Crossings and bit period

def test_crossings_interpolated():
    print("a rising and a falling crossing interpolated between samples")
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0]) * 1e-9
    v = np.array([-1.0, 3.0, 1.0, -1.0, -3.0])
    np.testing.assert_allclose(measure.crossings(t, v), [0.25e-9, 2.5e-9], rtol=1e-12)
    np.testing.assert_allclose(measure.crossings(t, -v), [0.25e-9, 2.5e-9], rtol=1e-12)


def test_crossings_through_exact_zeros():
    print("a sign change through exact zeros counts once, at the middle of the zeros")
    t = np.array([0.0, 1.0, 3.0, 4.0, 7.0]) * 1e-9
    np.testing.assert_allclose(measure.crossings(t, [-1.0, 0.0, 1.0, 0.0, -1.0]), [1e-9, 4e-9])
    np.testing.assert_allclose(measure.crossings(t, [2.0, 0.0, -1.0, 0.0, 3.0]), [1e-9, 4e-9])
    np.testing.assert_allclose(measure.crossings(t, [-1.0, 0.0, 0.0, 0.0, 2.0]), [2.5e-9])
    np.testing.assert_allclose(measure.crossings(t, [0.0, 0.0, 1.0, -1.0, 0.0]), [3.5e-9])


def test_crossings_touching_zero():
    print("a touch of zero that returns to the same sign is no crossing")
    t = np.arange(5) * 1e-9
    for v in ([-1.0, 0.0, -1.0, 0.0, -2.0], [1.0, 0.0, 0.0, 1.0, 2.0], [0.0] * 5):
        assert len(measure.crossings(t, v)) == 0


def test_crossings_bad_input():
    print("a NaN, an empty or a misshapen waveform must raise")
    t = np.arange(5) * 1e-9
    with pytest.raises(MeasureError, match="not finite"):
        measure.crossings(t, [-1.0, np.nan, 1.0, 0.5, -1.0])
    with pytest.raises(MeasureError, match="two points"):
        measure.crossings([], [])
    with pytest.raises(MeasureError, match="equal length"):
        measure.crossings(t, [-1.0, 1.0])


def linear_nrz(bits, ui, edge=60e-12, step=5e-12, amplitude=0.3, start=1e-9):
    """Linear-edged NRZ waveform of the given bits."""
    time = np.arange(0, start + (len(bits) + 1) * ui, step)
    levels = amplitude * (2 * np.asarray(bits) - 1)
    centres = start + np.arange(len(bits)) * ui
    value = np.interp(time, centres[:1], levels[:1])
    for index in range(1, len(bits)):
        ramp = np.clip((time - centres[index] + edge / 2) / edge, 0, 1)
        value = value + (levels[index] - levels[index - 1]) * ramp
    return time, value


PRBS7_BITS = [int(b) for b in "1111111000000100000110000101000111100100010110011101010011111010000111000100100110110101101111011000110100111010111011001010101"]


def test_bit_period_of_prbs():
    print("bit period of a PRBS at 400 ps and at 800 ps")
    bits = PRBS7_BITS
    time, value = linear_nrz(bits, 400e-12)
    period = measure.bit_period(time, value, 400e-12, 1e-9, time[-1])
    assert period == pytest.approx(400e-12, rel=1e-3)
    time, value = linear_nrz(bits, 800e-12)
    assert measure.bit_period(time, value, 400e-12, 1e-9, time[-1]) == pytest.approx(800e-12, rel=1e-3)


def test_bit_period_refuses_few_crossings_and_off_grid():
    print("bit period refuses a flat waveform and crossings off the grid")
    time = np.linspace(0, 10e-9, 1000)
    with pytest.raises(measure.MeasureError):
        measure.bit_period(time, np.ones_like(time), 400e-12, 0, 10e-9)
    with pytest.raises(measure.MeasureError):
        measure.bit_period(time, np.sin(2 * np.pi * time / 530e-12 * 0.5), 400e-12, 0, 10e-9)


@pytest.mark.parametrize("first", [True, False])
def test_bit_period_refuses_glitches(first):
    print(f"15 ps glitches after the {'first' if first else 'last'} 12 edges of a 400 ps PRBS must raise")
    time, value = linear_nrz(PRBS7_BITS, 400e-12)
    clean = measure.crossings(time, value)
    assert len(clean) == np.count_nonzero(np.diff(PRBS7_BITS))

    # Pull the waveform back across zero from 20 to 35 ps after each edge
    glitched = value.copy()
    for crossing in clean[:12] if first else clean[-12:]:
        window = (time >= crossing + 20e-12) & (time < crossing + 35e-12)
        glitched[window] *= -0.2
    assert len(measure.crossings(time, glitched)) == len(clean) + 24
    with pytest.raises(MeasureError, match="half a UI"):
        measure.bit_period(time, glitched, 400e-12, 1e-9, time[-1])


# Near-end window and common mode

def near_end(prefix, t0=130e-12):
    """A de-emphasised near-end waveform that carries PRBS7 after prefix random bits."""
    sent = prbs7(127)
    bits = np.concatenate((np.random.default_rng(5).integers(0, 2, prefix), sent,
                           prbs7(20, seed=0x2B)))
    symbols = np.where(bits, 1.0, -1.0)
    levels = 0.4 * symbols - 0.15 * np.concatenate(([symbols[0]], symbols[:-1]))
    return sent, nrz(levels, 80e-12, t0=t0)


@pytest.mark.parametrize("prefix", [2, 7])
def test_send_window_known_answer(prefix):
    print(f"near-end window of PRBS7 sent {prefix} bits after the first slot")
    sent, (t, v) = near_end(prefix)
    start, stop = measure.send_window(t, v, sent, UI, 0.0, 10, 127)
    assert start == pytest.approx(130e-12 + prefix * UI, abs=0.02 * UI)
    assert stop - start == pytest.approx(127 * UI)


def test_send_window_refuses_wrong_bits():
    print("a near end that carries a wrong bit, or no bits, must raise")
    sent, (t, v) = near_end(3)
    flipped = sent.copy()
    flipped[40] ^= 1
    with pytest.raises(MeasureError, match="wrong"):
        measure.send_window(t, v, flipped, UI, 0.0, 10, 127)
    with pytest.raises(MeasureError, match="never crosses"):
        measure.send_window(t, np.full(len(t), 0.3), sent, UI, 0.0, 10, 127)
    garbled = v.copy()
    garbled[100] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        measure.send_window(t, garbled, sent, UI, 0.0, 10, 127)


def sine_common_mode(amplitude, both=True, step=1e-12):
    """Pads whose common mode is 0.9 V plus a 1 GHz sine of the amplitude."""
    t = np.arange(0, 20e-9 + step / 2, step)
    swing = amplitude * np.sin(2 * np.pi * 1e9 * t)
    differential = 0.3 * np.sign(np.sin(2 * np.pi * 0.37e9 * t))
    if both:
        return t, 0.9 + swing + differential, 0.9 + swing - differential
    return t, 0.9 + 2 * swing + differential, 0.9 - differential


def test_common_mode_known_answer():
    print("a 40 mV sine on the common mode over whole periods, either way it is split")
    for both in (True, False):
        t, v_p, v_n = sine_common_mode(0.04, both)
        peak, rms = measure.common_mode(t, v_p, v_n, 2e-9, 17e-9)
        assert peak == pytest.approx(0.08, rel=1e-4)
        assert rms == pytest.approx(0.04 / np.sqrt(2), rel=1e-4)


def test_common_mode_halves_the_sum():
    print("one pad swinging 200 mV alone moves the common mode by 100 mV")
    t = np.arange(0, 20e-9, 1e-12)
    v_p = 0.9 + 0.1 * np.sin(2 * np.pi * 1e9 * t)
    peak, rms = measure.common_mode(t, v_p, np.full(len(t), 0.9), 2e-9, 17e-9)
    assert peak == pytest.approx(0.1, rel=1e-4)
    assert rms == pytest.approx(0.05 / np.sqrt(2), rel=1e-4)


def test_common_mode_uneven_steps():
    print("uneven time steps weight the rms by time, not by sample")
    t = np.array([0.0, 1e-9, 1e-9, 1.001e-9, 1.002e-9, 4e-9])
    v = np.array([0.9, 0.9, 1.0, 1.0, 1.0, 1.0])
    peak, rms = measure.common_mode(t, v, v, 0.0, 4e-9)
    assert peak == pytest.approx(0.1)
    assert rms == pytest.approx(0.1 * np.sqrt(0.25 * 0.75), rel=1e-9)


def test_common_mode_bad_input():
    print("a NaN, a short pad, or a window off the waveform must raise")
    t, v_p, v_n = sine_common_mode(0.04)
    garbled = v_n.copy()
    garbled[500] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        measure.common_mode(t, v_p, garbled, 2e-9, 17e-9)
    with pytest.raises(MeasureError, match="equal length"):
        measure.common_mode(t, v_p, v_n[:-1], 2e-9, 17e-9)
    for start, stop in ((2e-9, 25e-9), (-1e-9, 5e-9), (5e-9, 5e-9), (6e-9, 5e-9)):
        with pytest.raises(MeasureError, match="window"):
            measure.common_mode(t, v_p, v_n, start, stop)
