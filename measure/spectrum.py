"""Tone amplitude and distortion from transient waveforms."""
import numpy as np

from .table import MeasureError, rising_pair


def last_periods(time, value, frequency, periods):
    """The waveform and the start of its last `periods` periods."""
    time, value = rising_pair(time, value, 4, "waveform")
    if frequency <= 0 or periods < 1:
        raise MeasureError("tone frequency and period count must be positive")
    span = periods / frequency
    if time[-1] - time[0] < span * (1 - 1e-9):
        raise MeasureError(f"waveform lasts {time[-1] - time[0]:.3g} s, shorter than {periods} periods")
    return time, value, time[-1] - span


def tone_phasor(time, value, frequency, periods):
    """Complex peak amplitude of the tone at `frequency` over the last `periods` periods.

    A cosine of the absolute time gives a phase of 0 and a sine -90 deg.
    """
    time, value, start = last_periods(time, value, frequency, periods)
    samples = 64 * periods
    grid = start + np.arange(samples) / samples * periods / frequency
    wave = np.interp(grid, time, value)
    phase = 2 * np.pi * frequency * grid
    basis = np.column_stack((np.cos(phase), np.sin(phase), np.ones_like(grid)))
    (cosine, sine, _), *_ = np.linalg.lstsq(basis, wave, rcond=None)
    return complex(cosine, -sine)


def tone_amplitude(time, value, frequency, periods):
    """Peak amplitude of the tone at `frequency` over the last `periods` periods."""
    return abs(tone_phasor(time, value, frequency, periods))


def tone_spectrum(time, value, frequency, periods, samples_per_period=512):
    """Bin frequencies and peak amplitudes over the last `periods` periods, mean removed."""
    time, value, start = last_periods(time, value, frequency, periods)
    samples = samples_per_period * periods
    grid = start + np.arange(samples) / samples * periods / frequency
    wave = np.interp(grid, time, value)
    amplitude = 2 * np.abs(np.fft.rfft(wave - wave.mean())) / samples
    return np.arange(amplitude.size) * frequency / periods, amplitude


def thd_db(time, value, frequency, periods, harmonics=9, samples_per_period=512):
    """Total harmonic distortion of harmonics 2 to `harmonics`, in dB of the fundamental."""
    _, spectrum = tone_spectrum(time, value, frequency, periods, samples_per_period)
    if harmonics * periods >= samples_per_period * periods // 2:
        raise MeasureError("too few samples for the harmonics asked")
    fundamental = spectrum[periods]
    if fundamental == 0:
        raise MeasureError("the waveform has no fundamental")
    distortion = np.sqrt(np.sum(spectrum[[periods * order for order in range(2, harmonics + 1)]] ** 2))
    if distortion == 0:
        return -300.0
    return float(20 * np.log10(distortion / fundamental))


def worst_gain_error(measured_db, nominal_db):
    """Largest absolute gain error in dB and the code where it occurs."""
    if not measured_db or set(measured_db) != set(nominal_db):
        raise MeasureError("measured and nominal gains must name the same codes")
    errors = {code: abs(measured_db[code] - nominal_db[code]) for code in measured_db}
    code = max(errors, key=errors.get)
    return code, errors[code]
