"""Slice mode choice tests"""
import math

import numpy as np
import pytest

from nuthatch import ffe

UI = 400e-12


def pulse_from(cursors, centre_index=2, step=10e-12):
    """Piecewise-linear pulse through the given cursors, one UI apart."""
    times = (np.arange(len(cursors)) - centre_index) * UI + 5e-9
    time = np.arange(0, 12e-9, step)
    return time, np.interp(time, times, cursors, left=0, right=0)


def test_taps_give_slice_ratio():
    print("taps of four main and eight post")
    pre, main, post = ffe.taps(4, 8, 0)
    assert pre == 0
    assert main == pytest.approx(8 / 12)
    assert post == pytest.approx(-8 / 24)
    deemphasis = 20 * math.log10((main - post) / (main + post))
    assert deemphasis == pytest.approx(20 * math.log10(12 / 4), abs=1e-9)


def test_taps_refuse_bad_split():
    print("taps refuse an impossible split")
    with pytest.raises(ValueError):
        ffe.taps(0, 12, 0)
    with pytest.raises(ValueError):
        ffe.taps(6, 6, 1)


def test_linear_eye_known_answer():
    print("linear eye of a known pulse")
    samples = np.array([0.1, 1.0, 0.5])
    main_only = np.array([0.0, 1.0, 0.0])
    assert ffe.linear_eye(samples, 1, main_only) == pytest.approx(1.0 - 0.1 - 0.5)
    post = np.array([0.0, 1.0, -0.5])
    assert ffe.linear_eye(samples, 1, post) == pytest.approx(0.95 - 0.1 - 0.0 - 0.25)


def test_linear_eye_worst_in_both_orders():
    print("linear eye takes ISI of either sign and side")
    main_only = np.array([0.0, 1.0, 0.0])
    forward = ffe.linear_eye(np.array([0.3, 1.0, -0.1]), 1, main_only)
    backward = ffe.linear_eye(np.array([-0.1, 1.0, 0.3]), 1, main_only)
    assert forward == pytest.approx(0.6)
    assert backward == pytest.approx(0.6)


def test_choice_on_clean_and_lossy_pulses():
    print("choice on a clean pulse and on a pulse with a long tail")
    time, pulse = pulse_from([0, 0, 1.0, 0, 0, 0])
    clean = ffe.choose(time, pulse, UI, swing=1.0)
    assert (clean["main"], clean["post"], clean["pre"]) == (12, 0, 0)
    assert clean["eye_v"] == pytest.approx(2.0, rel=1e-6)
    time, pulse = pulse_from([0, 0, 0.4, 0.3, 0.15, 0.05])
    lossy = ffe.choose(time, pulse, UI, swing=1.0)
    assert lossy["post"] > 0
    assert lossy["eye_v"] > 2 * (0.4 - 0.3 - 0.15 - 0.05)


def test_mode_codes_order():
    print("mode codes of four main, seven post and one pre")
    codes = ffe.mode_codes(4, 7, 1)
    assert codes[:4] == [(1, 0)] * 4
    assert codes[4:11] == [(1, 1)] * 7
    assert codes[11] == (0, 1)
    assert ffe.mode_codes(3, 2, 0)[-1] == (0, 0)


def test_cursors_refuse_bad_pulse():
    print("cursors refuse a garbled or short pulse")
    with pytest.raises(ValueError):
        ffe.cursors(np.array([0.0, 2e-9, 1e-9]), np.array([0.0, 1.0, 0.0]), UI)
    with pytest.raises(ValueError):
        ffe.cursors(np.linspace(0, 1e-9, 50), np.hanning(50), UI)
