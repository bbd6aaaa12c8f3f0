"""GFSK baseband and SNR against known answers."""
import math

import numpy as np
import pytest

from measure.baseband import gaussian_pulse, gfsk_phase, lowest, snr_db
from measure.table import MeasureError

SAMPLES_PER_SYMBOL = 100


def half_power_bandwidth(pulse, samples_per_symbol):
    response = np.abs(np.fft.rfft(pulse, 1 << 16))
    frequency = np.fft.rfftfreq(1 << 16) * samples_per_symbol
    return float(np.interp(-1 / math.sqrt(2), -response, frequency))


@pytest.mark.parametrize("bt", [0.5, 0.3])
def test_pulse_bandwidth_is_bt_times_symbol_rate(bt):
    pulse = gaussian_pulse(SAMPLES_PER_SYMBOL, bt)
    assert pulse.sum() == pytest.approx(1.0)
    assert half_power_bandwidth(pulse, SAMPLES_PER_SYMBOL) == pytest.approx(bt, rel=0.01)


def test_phase_turns_a_quarter_cycle_a_symbol():
    print("checking the deviation of a run of ones and of zeros")
    phase = gfsk_phase(np.ones(20, dtype=int), SAMPLES_PER_SYMBOL)
    step = phase[15 * SAMPLES_PER_SYMBOL] - phase[5 * SAMPLES_PER_SYMBOL]
    assert step == pytest.approx(10 * math.pi / 2, rel=1e-6)
    phase = gfsk_phase(np.zeros(20, dtype=int), SAMPLES_PER_SYMBOL)
    assert phase[15 * SAMPLES_PER_SYMBOL] - phase[5 * SAMPLES_PER_SYMBOL] == pytest.approx(-step, rel=1e-6)


def test_phase_of_alternating_bits_stays_small():
    phase = gfsk_phase(np.tile([1, 0], 20), SAMPLES_PER_SYMBOL)
    # BT 0.5 smooths each symbol, so alternating bits turn less than a quarter cycle
    assert np.ptp(phase[5 * SAMPLES_PER_SYMBOL:-5 * SAMPLES_PER_SYMBOL]) < math.pi / 2


def test_phase_refuses_bits_that_are_not_binary():
    with pytest.raises(MeasureError):
        gfsk_phase(np.array([0, 1, 2]), SAMPLES_PER_SYMBOL)
    with pytest.raises(MeasureError):
        gfsk_phase(np.array([], dtype=int), SAMPLES_PER_SYMBOL)


def tones(step=10e-9, count=20000):
    time = np.arange(count) * step
    wanted = 0.65 + np.sin(2 * np.pi * 100e3 * time)
    other = np.sin(2 * np.pi * 2e6 * time)
    return time, wanted, other


def test_snr_of_a_known_error():
    time, wanted, other = tones()
    assert snr_db(wanted, wanted + 0.1 * other) == pytest.approx(20.0, abs=0.01)
    assert snr_db(wanted, wanted + 0.05 * other) == pytest.approx(26.02, abs=0.01)


def test_snr_takes_the_clean_record_as_reference():
    time, wanted, _ = tones()
    louder = 0.65 + 1.1 * (wanted - 0.65)
    assert snr_db(wanted, louder) == pytest.approx(20.0, abs=0.01)
    assert snr_db(louder, wanted) == pytest.approx(20.83, abs=0.01)


def test_snr_with_a_tone_fitted_out():
    time, wanted, other = tones()
    rng = np.random.default_rng(1)
    noise = 0.01 * rng.standard_normal(time.size)
    record = wanted + 0.3 * other + noise
    assert snr_db(wanted, record) == pytest.approx(10 * math.log10(0.5 / (0.045 + 1e-4)), abs=0.05)
    assert snr_db(wanted, record, remove=[2e6], time=time) == pytest.approx(10 * math.log10(0.5 / 1e-4), abs=0.2)


def test_snr_refuses_garbled_input():
    time, wanted, other = tones()
    with pytest.raises(MeasureError):
        snr_db(wanted, wanted[:-1])
    broken = wanted.copy()
    broken[10] = np.nan
    with pytest.raises(MeasureError):
        snr_db(wanted, broken)
    with pytest.raises(MeasureError, match="time"):
        snr_db(wanted, wanted + other, remove=[2e6])
    with pytest.raises(MeasureError, match="no signal"):
        snr_db(np.full(100, 0.65), wanted[:100])


def test_lowest_either_order():
    assert lowest({"tt": 48.0, "fast_low": 31.5}) == ("fast_low", 31.5)
    assert lowest({"fast_low": 48.0, "tt": 31.5}) == ("tt", 31.5)
    with pytest.raises(MeasureError):
        lowest({})
