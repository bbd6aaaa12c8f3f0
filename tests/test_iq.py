"""I/Q phase against tones with known phases."""
import math

import numpy as np
import pytest

from measure.iq import farthest_from, phase_between
from measure.table import MeasureError

TONE = 100e3


def tone(phase_deg, amplitude=0.1, offset=0.65, periods=6, step=10e-9):
    time = np.arange(0, periods / TONE + step / 2, step)
    return time, offset + amplitude * np.sin(2 * np.pi * TONE * time + math.radians(phase_deg))


def test_cosine_leads_sine_by_90():
    print("checking a cosine against a sine")
    time, sine = tone(0)
    _, cosine = tone(90, amplitude=0.3)
    assert phase_between(time, sine, cosine, TONE, 4) == pytest.approx(90.0, abs=0.01)
    assert phase_between(time, cosine, sine, TONE, 4) == pytest.approx(-90.0, abs=0.01)


def test_phase_off_quadrature():
    print("checking tones 87.5 and 135 deg apart")
    time, first = tone(20)
    _, second = tone(107.5)
    _, third = tone(155)
    assert phase_between(time, first, second, TONE, 4) == pytest.approx(87.5, abs=0.01)
    assert phase_between(time, first, third, TONE, 4) == pytest.approx(135.0, abs=0.01)


def test_phase_wraps_past_180():
    print("checking tones 200 deg apart")
    time, first = tone(0)
    _, second = tone(200)
    assert phase_between(time, first, second, TONE, 4) == pytest.approx(-160.0, abs=0.01)


def test_flat_waveform_fails():
    print("checking a waveform with no tone")
    time, first = tone(0)
    with pytest.raises(MeasureError, match="no tone"):
        phase_between(time, first, np.full(time.size, 0.65), TONE, 4)


def test_short_waveform_fails():
    print("checking a waveform shorter than the periods asked")
    time, first = tone(0, periods=2)
    _, second = tone(90, periods=2)
    with pytest.raises(MeasureError, match="shorter"):
        phase_between(time, first, second, TONE, 4)


def test_farthest_from_quadrature_either_order():
    print("picking the phase farthest from 90 deg")
    assert farthest_from({3: 89.0, 2: 91.5, 1: 90.2}, 90.0) == (2, 91.5)
    assert farthest_from({3: 91.5, 2: 89.0, 1: 90.2}, 90.0) == (3, 91.5)
    assert farthest_from({0: 88.0, 1: 91.0}, 90.0) == (0, 88.0)
    assert farthest_from({1: 91.0, 0: 88.0}, 90.0) == (0, 88.0)


def test_farthest_from_nothing_fails():
    print("picking from no phase")
    with pytest.raises(MeasureError):
        farthest_from({}, 90.0)
