"""Supply rejection from an ac run with a unit ripple on vdd."""
import numpy as np

from .table import MeasureError, read_columns, rising_pair

# figures printed by the psrr deck and recorded by make psrr
POINTS_HZ = {"1k": 1e3, "10k": 10e3, "18k": 18e3, "100k": 100e3, "470k": 470e3, "1m": 1e6, "2m": 2e6}
BAND_HZ = (18e3, 470e3)


def read_ripple(path):
    """Frequency and complex ripple from wrdata's frequency, real, imaginary columns."""
    data = read_columns(path, 3)
    frequency, ripple = rising_pair(data[0], data[1] + 1j * data[2], 2, f"{path}", dtype=complex)
    if np.any(ripple == 0):
        raise MeasureError(f"{path}: the ripple is zero at some frequency, so the supply carried no signal")
    return frequency, ripple


def rejection_db(ripple):
    """Rejection in dB of a ripple per volt on the supply, positive when the ripple is smaller."""
    magnitude = np.abs(np.asarray(ripple, dtype=complex))
    if np.any(magnitude == 0) or not np.all(np.isfinite(magnitude)):
        raise MeasureError("the ripple must be finite and nonzero")
    return -20.0 * np.log10(magnitude)


def rejection_at(frequency, rejection, at):
    """Rejection at one frequency, interpolated in log frequency."""
    frequency, rejection = rising_pair(frequency, rejection, 2, "rejection")
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{at:g} Hz lies outside the run's {frequency[0]:g} to {frequency[-1]:g} Hz")
    return float(np.interp(np.log(at), np.log(frequency), rejection))


def worst_rejection(frequency, rejection, low, high):
    """Lowest rejection from `low` to `high`, as (frequency, dB), band edges included."""
    frequency, rejection = rising_pair(frequency, rejection, 2, "rejection")
    if low >= high:
        raise MeasureError(f"band {low:g} to {high:g} Hz is empty")
    inside = (frequency > low) & (frequency < high)
    points = [(low, rejection_at(frequency, rejection, low)), (high, rejection_at(frequency, rejection, high))]
    points += list(zip(frequency[inside].tolist(), rejection[inside].tolist()))
    at, value = min(points, key=lambda point: point[1])
    return float(at), float(value)
