"""Lane measurements"""
import numpy as np


class MeasureError(ValueError):
    """A figure that can't be measured from the data given."""


def _waveform(t, v):
    """Time and value as checked float arrays."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasureError(f"time {t.shape} and value {v.shape} must be 1-D and of equal length")
    if len(t) < 2:
        raise MeasureError("a waveform needs at least two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("waveform holds a value that is not finite")
    if np.any(np.diff(t) < 0) or t[-1] <= t[0]:
        raise MeasureError("time must increase")
    return t, v


def _positive(name, value):
    """A finite value above zero."""
    if not np.isfinite(value) or value <= 0:
        raise MeasureError(f"{name} must be positive, got {value}")
    return float(value)


def _count(name, value):
    """A whole number of at least one."""
    if not np.isfinite(value) or int(value) != value or value < 1:
        raise MeasureError(f"{name} must be a whole number of at least 1, got {value}")
    return int(value)


def _bits(bits):
    """Bits as an integer array of zeros and ones."""
    bits = np.asarray(bits)
    if bits.ndim != 1 or len(bits) == 0:
        raise MeasureError("bits must be a non-empty 1-D sequence")
    if not np.all((bits == 0) | (bits == 1)):
        raise MeasureError("bits must be 0 or 1")
    return bits.astype(int)


def _interpolate(t, v, instants):
    """Values at the instants, none of which may fall outside the waveform."""
    if instants.min() < t[0] or instants.max() > t[-1]:
        raise MeasureError(f"instants {instants.min():.4g} to {instants.max():.4g} s "
                           f"fall outside the waveform ({t[0]:.4g} to {t[-1]:.4g} s)")
    return np.interp(instants, t, v)


def sample_bits(t, v, ui, t_first, count, phase):
    """Differential voltage at each bit's sampling instant, t_first + (k + phase) * ui."""
    t, v = _waveform(t, v)
    ui = _positive("ui", ui)
    count = _count("count", count)
    if not 0 <= phase < 1:
        raise MeasureError(f"phase is a fraction of the UI in [0, 1), got {phase}")
    instants = t_first + (np.arange(count) + phase) * ui
    return _interpolate(t, v, instants)


def center_phase(t, v, ui, t_first, count):
    """Phase half a UI from the mean zero crossing over count bits, as a clock recovery would sample."""
    t, v = _waveform(t, v)
    ui = _positive("ui", ui)
    count = _count("count", count)

    # Find the zero crossings in the window
    inside = (t >= t_first) & (t <= t_first + count * ui)
    instants = crossings(t[inside], v[inside])
    if len(instants) == 0:
        raise MeasureError("the waveform never crosses zero in the window")

    # Average the crossing phases on the unit circle so that 0.99 and 0.01 meet
    angles = 2 * np.pi * ((instants - t_first) / ui)
    mean = np.angle(np.mean(np.exp(1j * angles))) / (2 * np.pi)
    return float((mean + 0.5) % 1.0)


def align(sent, received_levels, max_lag, bits=None):
    """Lag in bits, bits compared and bit errors of the best match of received[k + lag] to sent[k].

    The same number of bits is compared at every lag. A received pattern that
    matches the complement of the sent one is an inverted lane and is refused,
    never counted as a match.
    """
    sent = _bits(sent)
    levels = np.asarray(received_levels, dtype=float)
    if levels.ndim != 1 or not np.all(np.isfinite(levels)):
        raise MeasureError("received levels must be a finite 1-D sequence")
    if not np.isfinite(max_lag) or int(max_lag) != max_lag or max_lag < 0:
        raise MeasureError(f"max_lag must be a whole number of at least 0, got {max_lag}")
    max_lag = int(max_lag)

    # Settle the number of bits compared
    available = min(len(sent), len(levels) - max_lag)
    if bits is None:
        if available < 1:
            raise MeasureError(f"no bits can be compared at every lag up to {max_lag}")
        bits = available
    bits = _count("bits", bits)
    if bits > available:
        raise MeasureError(f"{bits} bits requested but only {max(available, 0)} can be compared "
                           f"at every lag up to {max_lag}")

    # Count errors at every lag
    decisions = (levels > 0).astype(int)
    errors = np.array([np.count_nonzero(decisions[lag:lag + bits] != sent[:bits])
                       for lag in range(max_lag + 1)])
    best = int(errors.min())

    # Refuse an inverted lane
    inverted = bits - errors
    if inverted.min() < best:
        lag = int(np.argmin(inverted))
        raise MeasureError(f"received bits match the complement of the sent bits at lag {lag} "
                           f"({inverted.min()} against {best} errors), the lane is inverted")

    # Refuse a tie between lags
    lags = np.flatnonzero(errors == best)
    if len(lags) > 1:
        raise MeasureError(f"lags {lags.tolist()} match equally well ({best} errors in {bits} bits)")
    return int(lags[0]), bits, best


def eye(t, v, ui, t_first, bits, phases=64):
    """Eye height (V), eye width (UI) and best phase of a waveform carrying known bits.

    Bit k is sampled at t_first + (k + p) * ui. At each phase p the inner
    opening is the lowest one less the highest zero. The width is the run of
    positive opening around the best phase, with its ends interpolated between
    phases. The run may cross into the neighbouring UI, where the waveform
    must then extend before t_first or after the last bit.
    """
    t, v = _waveform(t, v)
    ui = _positive("ui", ui)
    bits = _bits(bits)
    phases = _count("phases", phases)
    if phases < 2:
        raise MeasureError("at least two phases are needed")
    ones, zeros = bits == 1, bits == 0
    if not ones.any() or not zeros.any():
        raise MeasureError("the bits must contain both ones and zeros")
    slots = np.arange(len(bits))
    cache = {}

    def opening(step):
        if step not in cache:
            values = _interpolate(t, v, t_first + (slots + step / phases) * ui)
            cache[step] = values[ones].min() - values[zeros].max()
        return cache[step]

    # Scan one UI for the tallest opening
    scan = np.array([opening(step) for step in range(phases)])
    height = float(scan.max())
    peak = int(np.argmax(scan))

    # Centre the best phase on a flat top
    tolerance = 1e-9 * (v.max() - v.min())
    left = right = peak
    while peak - left < phases and opening(left - 1) >= height - tolerance:
        left -= 1
    while right - peak < phases and opening(right + 1) >= height - tolerance:
        right += 1
    centre = (left + right) // 2
    best_phase = float(((left + right) / 2 / phases) % 1.0)
    if height <= 0:
        return height, 0.0, best_phase

    # Walk out to where the opening closes
    left = right = centre
    while opening(left - 1) > 0:
        left -= 1
        if centre - left > phases:
            raise MeasureError("the eye does not close within a UI before its centre")
    while opening(right + 1) > 0:
        right += 1
        if right - centre > phases:
            raise MeasureError("the eye does not close within a UI after its centre")

    # Interpolate the closing points between phases
    inner, outer = opening(left), opening(left - 1)
    left_edge = left - inner / (inner - outer)
    inner, outer = opening(right), opening(right + 1)
    right_edge = right + inner / (inner - outer)
    return height, float((right_edge - left_edge) / phases), best_phase


def energy_pj_per_bit(t, i_source, vdd, t_start, t_stop, bits):
    """Supply energy per bit in pJ over a window.

    i_source is the current of the ngspice voltage source as ngspice reports
    it, positive from its + node through the source, so the current drawn
    from the rail is -i_source. vdd is the rail voltage, a number or an array
    on the same time points.
    """
    t, current = _waveform(t, i_source)
    vdd = np.asarray(vdd, dtype=float)
    if vdd.shape not in ((), t.shape):
        raise MeasureError(f"vdd {vdd.shape} must be a number or match time {t.shape}")
    if not np.all(np.isfinite(vdd)):
        raise MeasureError("vdd holds a value that is not finite")
    if not np.isfinite(bits) or bits <= 0:
        raise MeasureError(f"bits in the window must be positive, got {bits}")
    if not t[0] <= t_start < t_stop <= t[-1]:
        raise MeasureError(f"window {t_start:.4g} to {t_stop:.4g} s lies outside the data "
                           f"({t[0]:.4g} to {t[-1]:.4g} s) or is empty")

    # Integrate the power over the window with exact ends, leaving overflow to the check below
    inner = (t > t_start) & (t < t_stop)
    times = np.concatenate(([t_start], t[inner], [t_stop]))
    with np.errstate(over="ignore", invalid="ignore"):
        power = -vdd * current
        values = np.concatenate(([np.interp(t_start, t, power)], power[inner],
                                 [np.interp(t_stop, t, power)]))
        energy = float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)))

    # Refuse an overflow
    if not np.isfinite(energy):
        raise MeasureError(f"energy over the window is {energy}, the power overflowed")

    # Refuse net energy into the rail, which means the current sign was flipped
    if energy <= 0:
        raise MeasureError(f"net energy {energy:.4g} J flows into the rail, "
                           "pass the source current as ngspice writes it")
    return energy / bits * 1e12


def lane_figures(t, v, sent, ui, t_first, max_lag, bits=None, phases=64):
    """Bit errors and far-end eye of a lane run, sampled as a clock recovery would.

    The received slots start at t_first, and the waveform must cover
    len(sent) + max_lag of them (bits + max_lag if bits is given). Leave a UI
    of waveform to spare at either end, which the eye needs when its opening
    crosses a slot boundary.
    """
    sent = _bits(sent)
    compare = len(sent) if bits is None else _count("bits", bits)

    # Decide each bit at the crossing centre and align to the sent bits
    count = compare + max_lag
    phase = center_phase(t, v, ui, t_first, count)
    levels = sample_bits(t, v, ui, t_first, count, phase)
    lag, compared, errors = align(sent, levels, max_lag, compare)

    # Measure the eye on the aligned bits
    height, width, best_phase = eye(t, v, ui, t_first + lag * ui, sent[:compared], phases)
    return {
        "bit_errors": errors,
        "bits_compared": compared,
        "eye_height_mv": height * 1e3,
        "eye_width_ui": width,
        "lag_bits": lag,
        "sampling_phase": phase,
        "eye_phase": best_phase,
    }


def crossings(t, v):
    """Zero-crossing instants, interpolated between samples.

    A sign change through samples of exactly zero is one crossing, placed at
    the middle of the zero run. A touch of zero that returns to the same sign
    is not a crossing.
    """
    t, v = _waveform(t, v)

    # Find sign changes between neighbouring nonzero samples
    nonzero = np.flatnonzero(v != 0)
    before, after = nonzero[:-1], nonzero[1:]
    change = np.sign(v[before]) != np.sign(v[after])
    before, after = before[change], after[change]

    # Interpolate adjacent pairs and take the middle of a zero run
    interpolated = t[before] - v[before] * (t[after] - t[before]) / (v[after] - v[before])
    middle = 0.5 * (t[before + 1] + t[after - 1])
    return np.where(after == before + 1, interpolated, middle)


def bit_period(t, v, ui_guess, t_start, t_stop, min_crossings=16):
    """Bit period of a data waveform from its zero crossings between t_start and t_stop.

    Each crossing is numbered by the whole UIs from the first, the slope of time
    against number is fitted, and the slope is multiplied by the largest common
    step of the numbers, so that a stream at twice the period can't pass for one
    at the guess.
    """
    ui_guess = _positive("ui_guess", ui_guess)
    instants = crossings(t, v)
    instants = instants[(instants >= t_start) & (instants <= t_stop)]
    if len(instants) < min_crossings:
        raise MeasureError(f"{len(instants)} crossings between {t_start:.4g} and {t_stop:.4g} s, "
                           f"at least {min_crossings} needed")

    # Refuse glitches, which the common step below would skip over
    gaps = np.diff(instants)
    if gaps.min() < 0.5 * ui_guess:
        where = instants[np.argmin(gaps)]
        raise MeasureError(f"two crossings fall within half a UI near {where:.4g} s "
                           f"({gaps.min() * 1e12:.3g} ps apart)")

    # Number the crossings in UIs and fit the period
    numbers = np.rint((instants - instants[0]) / ui_guess)
    slope = np.polyfit(numbers, instants, 1)[0]
    residual = instants - instants[0] - numbers * slope
    if np.max(np.abs(residual - residual.mean())) > 0.25 * ui_guess:
        raise MeasureError("crossings do not fall on a bit grid near the guessed period")
    step = int(np.gcd.reduce(np.diff(numbers).astype(int)))
    return slope * step


def send_window(t, v, sent, ui, t_first, max_lag, bits):
    """Start and stop of the slots in which a near-end waveform carries sent[:bits].

    The bits are sampled and aligned as at the far end, and the window opens
    at the boundary half a UI ahead of the first compared bit's centre. Any
    wrong decision fails, because the transmitter's own pads must carry every
    bit sent.
    """
    t, v = _waveform(t, v)
    ui = _positive("ui", ui)
    bits = _count("bits", bits)
    count = bits + max_lag
    phase = center_phase(t, v, ui, t_first, count)
    levels = sample_bits(t, v, ui, t_first, count, phase)
    lag, compared, errors = align(sent, levels, max_lag, bits)
    if errors:
        raise MeasureError(f"the near end carries {errors} of {compared} bits wrong")
    start = t_first + (lag + phase - 0.5) * ui
    return start, start + compared * ui


def common_mode(t, v_p, v_n, t_start, t_stop):
    """Peak to peak and rms (V) of (v_p + v_n) / 2 over a window.

    The rms is taken about the window's mean, weighted by time, because the
    simulator's steps are uneven.
    """
    t, v_p = _waveform(t, v_p)
    _, v_n = _waveform(t, v_n)
    if not t[0] <= t_start < t_stop <= t[-1]:
        raise MeasureError(f"window {t_start:.4g} to {t_stop:.4g} s lies outside the data "
                           f"({t[0]:.4g} to {t[-1]:.4g} s) or is empty")

    # Common mode with exact window ends
    middle = (v_p + v_n) / 2
    inner = (t > t_start) & (t < t_stop)
    times = np.concatenate(([t_start], t[inner], [t_stop]))
    values = np.concatenate(([np.interp(t_start, t, middle)], middle[inner],
                             [np.interp(t_stop, t, middle)]))

    # Time-weighted mean and rms of the linear pieces
    steps = np.diff(times)
    first, second = values[:-1], values[1:]
    span = t_stop - t_start
    mean = np.sum(0.5 * (first + second) * steps) / span
    first, second = first - mean, second - mean
    square = np.sum((first * first + first * second + second * second) / 3 * steps) / span
    return float(values.max() - values.min()), float(np.sqrt(max(square, 0.0)))
