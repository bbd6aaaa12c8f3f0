"""Corners of an ac response and the trim pick, against known answers."""
import math

import numpy as np
import pytest

from measure import model_fit
from measure.response import (level_at_db, lower_corner_hz, magnitude_db, nearest_code, response_figures,
                              upper_corner_hz)
from measure.table import MeasureError

FREQUENCY = np.logspace(3, 7, 201)


def butterworth_db(low_hz, high_hz, gain=8.0):
    """Third-order Butterworth low-pass with a first-order high-pass, in dB."""
    ratio = FREQUENCY / high_hz
    high_pass = (FREQUENCY / low_hz) / np.sqrt(1 + (FREQUENCY / low_hz) ** 2)
    return 20 * np.log10(gain * high_pass / np.sqrt(1 + ratio ** 6))


# corners

def test_corners_of_a_known_response():
    print("corners of an 18 kHz high-pass and a 470 kHz Butterworth")
    level = butterworth_db(18e3, 470e3)
    assert upper_corner_hz(FREQUENCY, level) == pytest.approx(470e3, rel=0.005)
    # the two sections' droops add near each corner, so the lower corner sits a little above 18 kHz
    assert lower_corner_hz(FREQUENCY, level) == pytest.approx(18e3, rel=0.02)
    # the peak of the narrower band sits lower on the high-pass, which lifts the corner by about 1 %
    level = butterworth_db(18e3, 235e3)
    assert upper_corner_hz(FREQUENCY, level) == pytest.approx(235e3, rel=0.015)


def test_upper_corner_counts_from_the_peak():
    # a pass band 1 dB under its peak does not shift the corner read against the peak
    level = butterworth_db(18e3, 470e3)
    level[(FREQUENCY > 30e3) & (FREQUENCY < 60e3)] += 1.0
    assert upper_corner_hz(FREQUENCY, level) < 470e3


def test_figures_of_the_chain():
    response = model_fit.chain_response(FREQUENCY, 8.0, **model_fit.NOMINAL_SHAPE)
    figures = response_figures(FREQUENCY, magnitude_db(response))
    exact_100k = 20 * math.log10(abs(model_fit.chain_response([100e3], 8.0, **model_fit.NOMINAL_SHAPE)[0]))
    exact_2m = 20 * math.log10(abs(model_fit.chain_response([2e6], 8.0, **model_fit.NOMINAL_SHAPE)[0]))
    assert figures["gain_100k_db"] == pytest.approx(exact_100k, abs=0.01)
    assert figures["atten_2m_db"] == pytest.approx(exact_100k - exact_2m, abs=0.05)
    assert figures["atten_2m_db"] == pytest.approx(37.7, abs=0.5)
    # corners found by root search on the exact response, 3 dB under its peak
    assert figures["f_high_khz"] == pytest.approx(471.45, rel=0.003)
    assert figures["f_low_khz"] == pytest.approx(17.81, rel=0.003)


def test_level_refuses_a_frequency_outside():
    with pytest.raises(MeasureError, match="outside"):
        level_at_db(FREQUENCY, butterworth_db(18e3, 470e3), 20e6)


def test_corner_refuses_a_response_without_one():
    flat = np.full(FREQUENCY.size, 18.0)
    with pytest.raises(MeasureError, match="never falls"):
        upper_corner_hz(FREQUENCY, flat)
    with pytest.raises(MeasureError, match="never rises"):
        lower_corner_hz(FREQUENCY, flat)


def test_corner_refuses_garbled_input():
    level = butterworth_db(18e3, 470e3)
    with pytest.raises(MeasureError, match="rise"):
        upper_corner_hz(FREQUENCY[::-1], level)
    with pytest.raises(MeasureError, match="matching"):
        upper_corner_hz(FREQUENCY[:-1], level)
    level[40] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        upper_corner_hz(FREQUENCY, level)
    with pytest.raises(MeasureError, match="zero"):
        magnitude_db(np.zeros(5, dtype=complex))


# the trim pick

def test_nearest_code_in_log():
    # 470 kHz lies nearer 400 than 560 kHz in log (0.161 against 0.175)
    corners = {0: 700e3, 1: 560e3, 2: 400e3, 3: 300e3}
    assert nearest_code(corners) == 2
    corners = {0: 700e3, 1: 545e3, 2: 400e3, 3: 300e3}
    assert nearest_code(corners) == 1


def test_nearest_code_either_order():
    rising = {0: 300e3, 1: 450e3, 2: 500e3}
    falling = {0: 500e3, 1: 450e3, 2: 300e3}
    assert nearest_code(rising) == 1
    assert nearest_code(falling) == 1
    assert nearest_code({5: 480e3, 2: 300e3}) == 5
    assert nearest_code({2: 480e3, 5: 300e3}) == 2
    assert nearest_code({0: 300e3, 7: 500e3}, target_hz=350e3) == 0


def test_nearest_code_refuses_bad_corners():
    with pytest.raises(MeasureError, match="no corner"):
        nearest_code({})
    with pytest.raises(MeasureError, match="code 4"):
        nearest_code({3: 470e3, 4: float("nan")})
    with pytest.raises(MeasureError, match="code 1"):
        nearest_code({0: 470e3, 1: -1.0})
