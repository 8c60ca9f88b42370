"""Bathtub of the model eye"""
import math

import numpy as np
import pytest
from scipy.special import ndtr

from nuthatch import bathtub, model
from nuthatch.model import PHASES

PEAK = 20 * PHASES


def triangle(level):
    """Pulse that falls linearly from its peak to zero one UI either side."""
    pulse = np.zeros(256 * PHASES)
    offsets = np.arange(-PHASES, PHASES + 1)
    pulse[PEAK - PHASES:PEAK + PHASES + 1] = level * (1 - np.abs(offsets) / PHASES)
    return pulse


def rate_at(instants, rates, offset_ui):
    return float(np.interp(offset_ui * model.UI, instants, rates))


def test_triangle_known_answer():
    print("a triangle pulse: no ISI at the peak, one neighbour of a quarter at a quarter UI off")
    level, noise = 12e-3, 2e-3
    instants, rates = bathtub.error_rates(triangle(level), noise=noise, jitter=0.2e-12)
    assert rate_at(instants, rates, 0) == pytest.approx(math.log10(ndtr(-level / noise)), abs=0.02)
    quarter = math.log10(0.5 * ndtr(-level / noise) + 0.5 * ndtr(-0.5 * level / noise))
    assert rate_at(instants, rates, 0.25) == pytest.approx(quarter, abs=0.02)
    assert rate_at(instants, rates, -0.25) == pytest.approx(quarter, abs=0.02)
    assert rate_at(instants, rates, 0.6) > rate_at(instants, rates, 0.25)


def test_width_agrees_with_the_statistical_eye():
    print("the bathtub's opening at 1e-12 is the statistical eye's width, in both ISI orders")
    for levels in ({0: 0.06, 1: 0.02}, {0: 0.06, -1: 0.02, 1: -0.01}):
        pulse = np.zeros(model.FFT_POINTS)
        centre = 100 * PHASES
        offsets = np.arange(-2 * PHASES, 2 * PHASES + 1) / PHASES
        shape = 0.5 - 0.5 * np.cos(np.pi * np.clip((0.7 - np.abs(offsets)) / 0.4, 0, 1))
        for cursor, level in levels.items():
            start = centre + cursor * PHASES - 2 * PHASES
            pulse[start:start + len(shape)] += level * shape
        eye = model.statistical_eye(pulse)
        instants, rates = bathtub.error_rates(pulse)
        left, right = bathtub.opening(instants, rates)
        assert (right - left) / model.UI == pytest.approx(eye["width"], abs=0.01)
        at_centre = np.interp(eye["centre_ps"] * 1e-12, instants, rates)
        assert at_centre == pytest.approx(eye["log10_ber"], abs=0.05)


def test_opening_of_a_known_tub():
    print("crossings of a V-shaped tub, a closed tub and one that never rises again")
    instants = np.arange(-100, 101) * 1e-12
    rates = -20 + np.abs(instants) * 1e12 / 5
    left, right = bathtub.opening(instants, rates)
    assert left == pytest.approx(-40e-12) and right == pytest.approx(40e-12)
    assert bathtub.opening(instants, np.full(len(instants), -3.0)) is None
    with pytest.raises(bathtub.BathtubError, match="both sides"):
        bathtub.opening(instants, np.where(instants > 0, -20.0, rates))


def test_unequal_slot_pulses_of_unequal_length_fail():
    print("even and odd slot pulses of different lengths")
    with pytest.raises(bathtub.BathtubError, match="differ in length"):
        bathtub.error_rates(triangle(0.01), triangle(0.01)[:-PHASES])


LOG = """model: latency 4 bits
trained_main_14db = 3
trained_post_14db = 8
trained_pre_14db = 1
duty_cycle_error_ps = 3.03
log10_ber = -824.16
"""


def test_trained_split_from_the_bench_log(tmp_path):
    print("the 14 dB split and figures that the model bench printed")
    (tmp_path / "command.log").write_text(LOG)
    found = bathtub.run_figures(tmp_path)
    assert bathtub.trained_modes(found) == {"main": 3, "post": 8, "pre": 1}
    assert bathtub.printed(found, "log10_ber") == -824.16


def test_missing_or_garbled_log_fails(tmp_path):
    print("no log, a missing split, and figures that are not counts or numbers")
    with pytest.raises(bathtub.BathtubError, match="no bench log"):
        bathtub.run_figures(tmp_path)
    (tmp_path / "command.log").write_text(LOG.replace("trained_pre_14db = 1\n", ""))
    with pytest.raises(bathtub.BathtubError, match="printed no trained_pre_14db"):
        bathtub.trained_modes(bathtub.run_figures(tmp_path))
    (tmp_path / "command.log").write_text(LOG.replace("= 8", "= 8.5"))
    with pytest.raises(bathtub.BathtubError, match="not a slice count"):
        bathtub.trained_modes(bathtub.run_figures(tmp_path))
    (tmp_path / "command.log").write_text(LOG.replace("= -824.16", "= closed"))
    with pytest.raises(bathtub.BathtubError, match="not a number"):
        bathtub.printed(bathtub.run_figures(tmp_path), "log10_ber")


def test_figures_that_disagree_with_the_run_fail():
    print("a rebuilt figure off the run's own, either way")
    bathtub.agree("log10_ber", -824.16, -824.16, 0.006)
    for ours, theirs in ((-824.16, -820.0), (-820.0, -824.16)):
        with pytest.raises(bathtub.BathtubError, match="not the run's pulses"):
            bathtub.agree("log10_ber", ours, theirs, 0.006)
