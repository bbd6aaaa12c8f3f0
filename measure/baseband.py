"""GFSK baseband and its signal-to-noise ratio against a clean record."""
import math

import numpy as np

from .table import MeasureError


def gaussian_pulse(samples_per_symbol, bt, span_symbols=4):
    """Gaussian frequency pulse of bandwidth-time product `bt`, summing to 1."""
    if samples_per_symbol < 2 or bt <= 0:
        raise MeasureError("a pulse needs 2 or more samples a symbol and a positive BT")
    moments = np.arange(-span_symbols * samples_per_symbol // 2, span_symbols * samples_per_symbol // 2 + 1)
    sigma = math.sqrt(math.log(2)) / (2 * math.pi * bt) * samples_per_symbol
    pulse = np.exp(-moments ** 2 / (2 * sigma ** 2))
    return pulse / pulse.sum()


def gfsk_phase(bits, samples_per_symbol, bt=0.5, index=0.5):
    """Phase of a GFSK signal, which turns by pi times `index` over each symbol."""
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0 or not np.all((bits == 0) | (bits == 1)):
        raise MeasureError("bits must be a vector of 0 and 1")
    levels = np.repeat(2.0 * bits - 1.0, samples_per_symbol)
    frequency = np.convolve(levels, gaussian_pulse(samples_per_symbol, bt), mode="same")
    return math.pi * index * np.cumsum(frequency) / samples_per_symbol


def snr_db(clean, record, remove=(), time=None):
    """Power of `clean` over that of `record - clean`, both about their means, in dB.

    Each frequency in `remove` is fitted out of the difference first, with `time` in s.
    """
    clean = np.asarray(clean, dtype=float)
    record = np.asarray(record, dtype=float)
    if clean.shape != record.shape or clean.ndim != 1 or clean.size < 16:
        raise MeasureError("clean and recorded waveforms must be matching vectors of 16 points or more")
    if not (np.all(np.isfinite(clean)) and np.all(np.isfinite(record))):
        raise MeasureError("a waveform holds a value that is not finite")
    wanted = clean - clean.mean()
    error = record - record.mean() - wanted

    # fit out the listed tones
    if remove:
        if time is None or np.shape(time) != clean.shape:
            raise MeasureError("removing a tone needs the time of every sample")
        phases = [2 * math.pi * frequency * np.asarray(time, dtype=float) for frequency in remove]
        basis = np.column_stack([part(phase) for phase in phases for part in (np.cos, np.sin)])
        error = error - basis @ np.linalg.lstsq(basis, error, rcond=None)[0]

    if np.ptp(clean) == 0:
        raise MeasureError("the clean waveform holds no signal")
    power = np.mean(wanted ** 2)
    noise = np.mean(error ** 2)
    if noise == 0:
        return math.inf
    return float(10 * math.log10(power / noise))


def lowest(values):
    """Key with the lowest value, and that value."""
    if not values:
        raise MeasureError("nothing to compare")
    key = min(values, key=values.get)
    return key, values[key]
