"""Corners and gains of an ac response, and the trim code nearest a target corner."""
import math

import numpy as np

from .table import MeasureError, rising_pair

PEAK_BAND_HZ = (5e3, 1e6)
TARGET_CORNER_HZ = 470e3


def magnitude_db(response):
    """Magnitude in dB of a complex response that holds no zero."""
    magnitude = np.abs(np.asarray(response, dtype=complex))
    if not np.all(np.isfinite(magnitude)) or np.any(magnitude == 0):
        raise MeasureError("the response holds a zero or a value that is not finite")
    return 20 * np.log10(magnitude)


def _crossing(frequency, relative, index):
    """Frequency where `relative` passes -3 dB between points `index` and `index + 1`, in log frequency."""
    share = (-3.0 - relative[index]) / (relative[index + 1] - relative[index])
    low, high = math.log(frequency[index]), math.log(frequency[index + 1])
    return math.exp(low + share * (high - low))


def _relative(frequency, level_db, peak_band):
    frequency, level_db = rising_pair(frequency, level_db, 20, "ac response")
    if not np.all(np.isfinite(level_db)):
        raise MeasureError("the ac response holds a value that is not finite")
    inside = (frequency >= peak_band[0]) & (frequency <= peak_band[1])
    if not inside.any():
        raise MeasureError(f"the ac response has no point from {peak_band[0]:g} to {peak_band[1]:g} Hz")
    return frequency, level_db - level_db[inside].max()


def upper_corner_hz(frequency, level_db, peak_band=PEAK_BAND_HZ):
    """Last frequency where the response falls through 3 dB under its pass-band peak."""
    frequency, relative = _relative(frequency, level_db, peak_band)
    falls = np.flatnonzero((relative[:-1] >= -3.0) & (relative[1:] < -3.0))
    if falls.size == 0:
        raise MeasureError("the response never falls 3 dB under its peak")
    return _crossing(frequency, relative, falls[-1])


def lower_corner_hz(frequency, level_db, peak_band=PEAK_BAND_HZ):
    """First frequency where the response rises through 3 dB under its pass-band peak."""
    frequency, relative = _relative(frequency, level_db, peak_band)
    rises = np.flatnonzero((relative[:-1] < -3.0) & (relative[1:] >= -3.0))
    if rises.size == 0:
        raise MeasureError("the response never rises through 3 dB under its peak")
    return _crossing(frequency, relative, rises[0])


def level_at_db(frequency, level_db, at_hz):
    """Level in dB at `at_hz`, interpolated in log frequency."""
    frequency, level_db = rising_pair(frequency, level_db, 2, "ac response")
    if not frequency[0] <= at_hz <= frequency[-1]:
        raise MeasureError(f"{at_hz:g} Hz lies outside the response, {frequency[0]:g} to {frequency[-1]:g} Hz")
    return float(np.interp(math.log(at_hz), np.log(frequency), level_db))


def response_figures(frequency, level_db):
    """The ac bench's figures: gain at 100 kHz, both corners, attenuation at 2 MHz."""
    gain_100k = level_at_db(frequency, level_db, 100e3)
    return {
        "gain_100k_db": gain_100k,
        "f_low_khz": lower_corner_hz(frequency, level_db) / 1e3,
        "f_high_khz": upper_corner_hz(frequency, level_db) / 1e3,
        "atten_2m_db": gain_100k - level_at_db(frequency, level_db, 2e6),
    }


def nearest_code(corners_hz, target_hz=TARGET_CORNER_HZ):
    """The code whose corner lies nearest `target_hz` in log; a tie goes to the lower code."""
    if not corners_hz:
        raise MeasureError("no corner to choose from")
    for code, corner in corners_hz.items():
        if not (math.isfinite(corner) and corner > 0):
            raise MeasureError(f"the corner of code {code} is not a positive number")
    return min(sorted(corners_hz), key=lambda code: abs(math.log(corners_hz[code] / target_hz)))
