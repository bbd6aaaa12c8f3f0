"""Measurement code against signals with known answers."""
import math

import numpy as np
import pytest

from measure.loopgain import loop_gain, lowest_margin, phase_margin, probe_loop_gain
from measure.noise import integrated_rms
from measure.spectrum import thd_db, tone_amplitude, tone_spectrum, worst_gain_error
from measure.table import MeasureError, read_columns


# loop gain from the probe

def probe_readings(gain, z_driver, z_load):
    ratio = z_driver / z_load
    v_load = 1.0 / (1.0 + gain + ratio)
    v_driver = v_load - 1.0
    v_node = 1.0 / ((1.0 + gain) / z_driver + 1.0 / z_load)
    i_probe = -v_node / z_load
    return v_driver, v_load, i_probe


@pytest.mark.parametrize("z_driver", [1e3, 2e5 - 3e4j, 1e6])
def test_loop_gain_matches_loaded_model(z_driver):
    gain = 300.0 * np.exp(-1j * 0.7)
    z_load = 4e5 - 2e5j
    result = loop_gain(*probe_readings(gain, z_driver, z_load))
    expected = gain * z_load / (z_driver + z_load)
    assert abs(result - expected) < 1e-9 * abs(expected)


def test_loop_gain_sign_of_negative_feedback():
    result = loop_gain(*probe_readings(50.0, 1e3, 1e6))
    assert result.real > 0


def two_pole_loop(frequency, crossover, second_pole):
    s = 1j * frequency
    return crossover / s / (1 + s / second_pole)


def test_phase_margin_single_pole():
    frequency = np.logspace(3, 9, 600)
    margin, crossing = phase_margin(frequency, two_pole_loop(frequency, 1e6, 1e15))
    assert margin == pytest.approx(90.0, abs=0.1)
    assert crossing == pytest.approx(1e6, rel=0.01)


def test_phase_margin_two_poles():
    # |T| = 1 at x^2 = (sqrt(5) - 1)/2 of the pole frequency
    frequency = np.logspace(3, 9, 600)
    margin, crossing = phase_margin(frequency, two_pole_loop(frequency, 1e6, 1e6))
    x = math.sqrt((math.sqrt(5) - 1) / 2)
    assert margin == pytest.approx(90 - math.degrees(math.atan(x)), abs=0.2)
    assert crossing == pytest.approx(x * 1e6, rel=0.01)


def test_phase_margin_three_poles_past_180():
    frequency = np.logspace(3, 9, 800)
    s = 1j * frequency
    gain = 1e3 / (1 + s / 1e3) / (1 + s / 2e5) / (1 + s / 4e5)
    margin, _ = phase_margin(frequency, gain)
    assert margin < 0


def test_phase_margin_refuses_loop_below_one():
    frequency = np.logspace(3, 6, 50)
    with pytest.raises(MeasureError, match="below 1"):
        phase_margin(frequency, 0.5 / (1 + 1j * frequency / 1e4))


def test_phase_margin_refuses_loop_that_never_crosses():
    frequency = np.logspace(3, 6, 50)
    with pytest.raises(MeasureError, match="stays above 1"):
        phase_margin(frequency, two_pole_loop(frequency, 1e9, 1e12))


def test_lowest_margin_either_order():
    assert lowest_margin({"code0": 52.0, "code3": 80.0}) == ("code0", 52.0)
    assert lowest_margin({"code3": 80.0, "code0": 52.0}) == ("code0", 52.0)
    with pytest.raises(MeasureError):
        lowest_margin({})


# noise integration

def test_white_noise_rms():
    frequency = np.logspace(3, 7, 200)
    density = np.full_like(frequency, 10e-9)
    assert integrated_rms(frequency, density, 18e3, 470e3) == pytest.approx(10e-9 * math.sqrt(452e3), rel=1e-3)


def test_flicker_noise_rms():
    frequency = np.logspace(3, 7, 2000)
    density = np.sqrt(1e-12 / frequency)
    expected = math.sqrt(1e-12 * math.log(470e3 / 18e3))
    assert integrated_rms(frequency, density, 18e3, 470e3) == pytest.approx(expected, rel=2e-3)


def test_noise_band_outside_data_fails():
    frequency = np.logspace(4, 5, 20)
    with pytest.raises(MeasureError, match="outside"):
        integrated_rms(frequency, np.ones(20), 18e3, 470e3)


def test_noise_mismatched_vectors_fail():
    with pytest.raises(MeasureError):
        integrated_rms([1e3, 1e4, 1e5], [1e-9, 1e-9], 2e3, 5e4)


# tones and distortion

def sampled(frequency, periods, wave, points=40000):
    time = np.sort(np.random.default_rng(3).uniform(0, periods / frequency, points))
    time = np.concatenate(([0.0], time, [periods / frequency]))
    return time, wave(2 * np.pi * frequency * time)


def test_tone_amplitude_is_peak():
    time, value = sampled(100e3, 8, lambda phase: 0.65 + 0.2 * np.sin(phase + 0.3))
    assert tone_amplitude(time, value, 100e3, 5) == pytest.approx(0.2, rel=1e-3)


def test_thd_second_harmonic():
    time, value = sampled(50e3, 12, lambda phase: np.sin(phase) + 0.01 * np.sin(2 * phase))
    assert thd_db(time, value, 50e3, 10) == pytest.approx(-40.0, abs=0.1)


def test_thd_third_harmonic():
    time, value = sampled(50e3, 12, lambda phase: 0.2 * np.sin(phase) + 0.02 * np.cos(3 * phase))
    assert thd_db(time, value, 50e3, 10) == pytest.approx(-20.0, abs=0.1)


def test_thd_pure_tone_is_low():
    time, value = sampled(50e3, 12, lambda phase: 0.2 * np.sin(phase))
    assert thd_db(time, value, 50e3, 10) < -80


def test_tone_spectrum_peak_amplitudes():
    time, value = sampled(50e3, 12, lambda phase: 0.65 + 0.2 * np.sin(phase) - 0.004 * np.cos(3 * phase))
    frequency, amplitude = tone_spectrum(time, value, 50e3, 10)
    assert frequency[10] == pytest.approx(50e3) and frequency[30] == pytest.approx(150e3)
    assert amplitude[10] == pytest.approx(0.2, rel=1e-3)
    assert amplitude[30] == pytest.approx(0.004, rel=1e-2)
    assert amplitude[0] < 1e-9 and amplitude[20] < 1e-5


def test_short_waveform_fails():
    time, value = sampled(50e3, 3, np.sin)
    with pytest.raises(MeasureError, match="shorter"):
        thd_db(time, value, 50e3, 10)


def test_worst_gain_error_either_order():
    nominal = {0: 0.0, 3: 18.0}
    assert worst_gain_error({0: 0.1, 3: 17.2}, nominal) == (3, pytest.approx(0.8))
    assert worst_gain_error({3: 17.9, 0: -0.6}, nominal) == (0, pytest.approx(0.6))
    with pytest.raises(MeasureError):
        worst_gain_error({0: 0.1}, nominal)


# tables

def test_table_reads_columns(tmp_path):
    path = tmp_path / "data.txt"
    path.write_text(" 1.0  2.0  3.0\n 4.0  5.0  6.0\n")
    first, _, third = read_columns(path, 3)
    assert list(first) == [1.0, 4.0] and list(third) == [3.0, 6.0]


def test_table_garbled_line_fails(tmp_path):
    path = tmp_path / "data.txt"
    path.write_text(" 1.0  2.0\n 4.0  x\n")
    with pytest.raises(MeasureError):
        read_columns(path, 2)


def test_table_short_line_fails(tmp_path):
    path = tmp_path / "data.txt"
    path.write_text(" 1.0  2.0\n 4.0\n")
    with pytest.raises(MeasureError, match="columns"):
        read_columns(path, 2)


def test_table_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        read_columns(tmp_path / "absent.txt", 2)


def test_table_nan_fails(tmp_path):
    path = tmp_path / "data.txt"
    path.write_text(" 1.0  nan\n")
    with pytest.raises(MeasureError, match="finite"):
        read_columns(path, 2)


def write_probe_files(tmp_path, frequency, gain, z_driver, z_load):
    v_driver, v_load, i_probe = probe_readings(gain, z_driver, z_load)
    voltage = tmp_path / "loop_v.txt"
    current = tmp_path / "loop_i.txt"
    with open(voltage, "w") as v_file, open(current, "w") as i_file:
        for point in range(frequency.size):
            v_file.write(f"{frequency[point]:.9e} {v_driver[point].real:.12e} {v_driver[point].imag:.12e} "
                         f"{frequency[point]:.9e} {v_load[point].real:.12e} {v_load[point].imag:.12e}\n")
            i_file.write(f"{frequency[point]:.9e} {i_probe[point].real:.12e} {i_probe[point].imag:.12e}\n")
    return voltage, current


def test_probe_files_give_loop_gain(tmp_path):
    frequency = np.logspace(3, 9, 400)
    gain = two_pole_loop(frequency, 1e6, 1e6)
    paths = write_probe_files(tmp_path, frequency, gain, 2e4, 4e5)
    read_frequency, loop = probe_loop_gain(*paths)
    expected = gain * 4e5 / (2e4 + 4e5)
    assert np.allclose(loop, expected, rtol=1e-6)
    assert phase_margin(read_frequency, loop)[0] == pytest.approx(phase_margin(frequency, expected)[0], abs=0.01)


def test_probe_files_on_other_frequencies_fail(tmp_path):
    frequency = np.logspace(3, 9, 40)
    voltage, _ = write_probe_files(tmp_path, frequency, two_pole_loop(frequency, 1e6, 1e6), 2e4, 4e5)
    shifted = tmp_path / "shifted"
    shifted.mkdir()
    _, current = write_probe_files(shifted, frequency * 1.01, two_pole_loop(frequency, 1e6, 1e6), 2e4, 4e5)
    with pytest.raises(MeasureError, match="same frequencies"):
        probe_loop_gain(voltage, current)


def test_falling_time_fails():
    time, value = sampled(50e3, 12, np.sin)
    with pytest.raises(MeasureError, match="rise"):
        thd_db(time[::-1], value[::-1], 50e3, 10)


def test_phase_margin_refuses_positive_feedback():
    frequency = np.logspace(1, 9, 600)
    s = 1j * frequency
    with pytest.raises(MeasureError, match="not negative"):
        phase_margin(frequency, -1e3 / (1 + s / 1e3) / (1 + s / 1e6))
