"""Wanted-tone compression and stage swing under an interferer."""
import math
from collections import namedtuple

import numpy as np

from .spectrum import last_periods, tone_amplitude
from .table import MeasureError

CompressionLimit = namedtuple("CompressionLimit", "within beyond crossing")


def swing(time, value, frequency, periods):
    """Lowest and highest sample over the last `periods` periods."""
    time, value, start = last_periods(time, value, frequency, periods)
    inside = value[time >= start - 1e-9 * periods / frequency]
    return float(inside.min()), float(inside.max())


def time_near_rails(time, value, frequency, periods, low, high, samples_per_period=1000):
    """Share of the last `periods` periods spent at or below `low` or at or above `high`."""
    if low >= high:
        raise MeasureError("the low threshold must lie under the high one")
    time, value, start = last_periods(time, value, frequency, periods)
    span = periods / frequency
    grid = start + (np.arange(samples_per_period * periods) + 0.5) / (samples_per_period * periods) * span
    wave = np.interp(grid, time, value)
    return float(np.mean((wave <= low) | (wave >= high)))


def settling(time, value, frequency, periods, samples_per_period=1024):
    """Change of the tone's amplitude (dB) and of the mean between the last window and the one before."""
    time, value, start = last_periods(time, value, frequency, 2 * periods)
    grid = np.linspace(start, time[-1], 2 * samples_per_period * periods + 1)
    wave = np.interp(grid, time, value)
    middle = samples_per_period * periods

    early = tone_amplitude(grid[:middle + 1], wave[:middle + 1], frequency, periods)
    late = tone_amplitude(grid[middle:], wave[middle:], frequency, periods)
    if early <= 0 or late <= 0:
        raise MeasureError("the waveform holds no tone")
    drift = wave[middle:-1].mean() - wave[:middle].mean()
    return 20 * math.log10(late / early), float(drift)


def gain_change_db(loaded, clean):
    """Change in dB of a tone's amplitude with the interferer against without it."""
    if not (loaded > 0 and clean > 0):
        raise MeasureError(f"tone amplitudes must be positive, got {loaded} and {clean}")
    return 20 * math.log10(loaded / clean)


def compression_limit(levels, changes, limit_db):
    """Largest level up to which every gain change stays within `limit_db`.

    Returns the largest such level (None if the lowest already fails), the first level
    beyond it (None if none fails) and the level where the change reaches the limit,
    interpolated linearly between the two (None unless both exist).
    """
    levels = np.asarray(levels, dtype=float)
    changes = np.asarray(changes, dtype=float)
    if levels.size == 0 or levels.shape != changes.shape or levels.ndim != 1:
        raise MeasureError("levels and gain changes must be matching vectors")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(changes))):
        raise MeasureError("levels and gain changes must be finite")
    if np.unique(levels).size != levels.size:
        raise MeasureError("a level appears twice")
    if limit_db <= 0:
        raise MeasureError("the limit must be positive")

    order = np.argsort(levels)
    levels, excess = levels[order], np.abs(changes[order])
    failing = np.flatnonzero(excess > limit_db)
    if failing.size == 0:
        return CompressionLimit(float(levels[-1]), None, None)
    first = failing[0]
    if first == 0:
        return CompressionLimit(None, float(levels[0]), None)
    low, high = levels[first - 1], levels[first]
    fraction = (limit_db - excess[first - 1]) / (excess[first] - excess[first - 1])
    return CompressionLimit(float(low), float(high), float(low + fraction * (high - low)))
