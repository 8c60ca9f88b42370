"""Slice mode choice from a linear channel calculation"""
import numpy as np

SLICES = 12
MODE_BITS = {"off": (0, 0), "pre": (0, 1), "main": (1, 0), "post": (1, 1)}


def taps(main, post, pre):
    """Driver FIR weights (pre, main, post) of a slice split, full scale 1."""
    if main < 1 or min(post, pre) < 0 or main + post + pre > SLICES:
        raise ValueError(f"no such split: {main} main, {post} post, {pre} pre")
    return np.array([-pre / 24, (main + (post + pre) / 2) / SLICES, -post / 24])


def cursors(time, pulse, ui, offset=0.0, span=(-2, 12)):
    """Pulse samples one UI apart, the centre one at offset from the peak."""
    time = np.asarray(time, dtype=float)
    pulse = np.asarray(pulse, dtype=float)
    if time.shape != pulse.shape or time.size < 3 or not np.all(np.diff(time) > 0):
        raise ValueError("pulse must be a monotonic time series of equal length")
    peak = time[np.argmax(pulse)]
    instants = peak + offset + ui * np.arange(span[0], span[1] + 1)
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise ValueError("pulse does not cover the cursors around its peak")
    return np.interp(instants, time, pulse), -span[0]


def linear_eye(samples, centre, weights):
    """Worst-case eye opening of unit symbols through the equalised pulse."""
    combined = np.convolve(samples, weights)
    main = centre + 1
    return combined[main] - np.sum(np.abs(np.delete(combined, main)))


def choose(time, pulse, ui, swing, max_post=10, max_pre=3):
    """Split of twelve slices with the tallest linear eye, less de-emphasis on a tie."""
    best = None
    for pre in range(max_pre + 1):
        for post in range(max_post + 1):
            main = SLICES - post - pre
            if main < 1:
                continue
            opening = 0.0
            for phase in np.linspace(-0.5, 0.5, 21):
                samples, centre = cursors(time, pulse, ui, phase * ui)
                opening = max(opening, linear_eye(samples, centre, taps(main, post, pre)))
            height = 2 * swing * opening
            key = (round(height, 6), -(post + pre))
            if best is None or key > best[0]:
                best = (key, {"main": main, "post": post, "pre": pre, "eye_v": height})
    return best[1]


def mode_codes(main, post, pre):
    """Mode bits (M1, M0) of each slice: main first, then post, pre, off."""
    order = ["main"] * main + ["post"] * post + ["pre"] * pre
    order += ["off"] * (SLICES - len(order))
    return [MODE_BITS[name] for name in order]
