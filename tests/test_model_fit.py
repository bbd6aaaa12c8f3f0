"""Model fit and the real-number model against known answers."""
import math
import pathlib
import subprocess

import numpy as np
import pytest
from scipy import signal

from measure import model_fit
from measure.spectrum import worst_gain_error
from measure.table import MeasureError

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "model"
STEP_S = 10e-9

KNOWN = {
    "gain_code0": 1.01, "gain_code1": 2.02, "gain_code2": 4.05, "gain_code3": 8.10,
    "f_pole_code0_hz": 445e3, "f_pole_code1_hz": 435e3, "f_pole_code2_hz": 417e3, "f_pole_code3_hz": 380e3,
    "f_highpass_hz": 17.5e3, "f_pair_hz": 528e3, "q_pair": 0.945,
}


KNOWN_SHARES = {"trim_share_code0": 0.74, "trim_share_code1": 0.78, "trim_share_code2": 0.81,
                "trim_share_code3": 0.86, "trim_share_pair": 0.93}


def synthetic_responses(parameters, sign=1.0):
    frequency = np.logspace(3, 7, 201)
    responses = {code: sign * model_fit.chain_response(frequency, parameters[f"gain_code{code}"],
                                                        **model_fit.code_shape(parameters, code))
                 for code in model_fit.CODES}
    return frequency, responses


def trimmed_responses(parameters, trims=(0, 3, 7)):
    frequency = np.logspace(3, 7, 201)
    responses = {(trim, code): model_fit.chain_response(frequency, parameters[f"gain_code{code}"],
                                                        **model_fit.code_shape(parameters, code, trim))
                 for trim in trims for code in model_fit.CODES}
    return frequency, responses


# fit of the ac response

def test_fit_returns_known_parameters():
    print("fitting a synthetic chain")
    frequency, responses = synthetic_responses(KNOWN)
    fitted, residual = model_fit.fit_response(frequency, responses)
    assert residual < 1e-6
    for name, value in KNOWN.items():
        assert fitted[name] == pytest.approx(value, rel=1e-4), name


def test_fit_keeps_each_gain_with_its_code():
    swapped = dict(KNOWN, gain_code0=KNOWN["gain_code3"], gain_code3=KNOWN["gain_code0"])
    frequency, responses = synthetic_responses(swapped)
    fitted, _ = model_fit.fit_response(frequency, responses)
    assert fitted["gain_code0"] == pytest.approx(8.10, rel=1e-4)
    assert fitted["gain_code3"] == pytest.approx(1.01, rel=1e-4)


def test_fit_tells_pole_from_pair():
    moved = dict(KNOWN, f_pair_hz=2 * KNOWN["f_pair_hz"], q_pair=0.6)
    frequency, responses = synthetic_responses(moved)
    fitted, _ = model_fit.fit_response(frequency, responses)
    assert fitted["f_pair_hz"] == pytest.approx(1056e3, rel=1e-4)
    assert fitted["q_pair"] == pytest.approx(0.6, rel=1e-4)
    assert fitted["f_pole_code3_hz"] == pytest.approx(380e3, rel=1e-4)


def test_fit_refuses_a_response_that_is_not_inverting():
    frequency, responses = synthetic_responses(KNOWN, sign=-1.0)
    with pytest.raises(MeasureError, match="fit"):
        model_fit.fit_response(frequency, responses)


def test_fit_refuses_a_missing_code():
    frequency, responses = synthetic_responses(KNOWN)
    del responses[2]
    with pytest.raises(MeasureError, match="codes"):
        model_fit.fit_response(frequency, responses)


def test_fit_refuses_a_value_that_is_not_finite():
    frequency, responses = synthetic_responses(KNOWN)
    responses[1][50] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        model_fit.fit_response(frequency, responses)


# trim

def test_trim_scales_only_its_share():
    parameters = dict(KNOWN, **KNOWN_SHARES)
    # code 3 of the pair: 0.07 of the time constant fixed, 0.93 scaled by 1.4 at trim 7
    assert model_fit.code_shape(parameters, 3, 7)["f_pair_hz"] == pytest.approx(528e3 / (0.07 + 0.93 * 1.4))
    assert model_fit.code_shape(parameters, 0, 0)["f_pole_hz"] == pytest.approx(445e3 / (0.26 + 0.74 * 0.7))
    assert model_fit.code_shape(parameters, 2, 3) == model_fit.code_shape(parameters, 2)
    assert model_fit.code_shape(parameters, 2)["f_pole_hz"] == 417e3
    assert model_fit.code_shape(parameters, 1, 5)["q_pair"] == 0.945
    # without shares every time constant scales whole
    assert model_fit.code_shape(KNOWN, 3, 7)["f_pole_hz"] == pytest.approx(380e3 / 1.4)
    with pytest.raises(MeasureError, match="trim code"):
        model_fit.code_shape(parameters, 3, 8)


def test_trimmed_fit_returns_known_shares():
    print("fitting a synthetic chain at trim codes 0, 3 and 7")
    known = dict(KNOWN, **KNOWN_SHARES)
    frequency, responses = trimmed_responses(known)
    fitted, residual = model_fit.fit_trimmed_response(frequency, responses)
    assert residual < 1e-6
    for name, value in known.items():
        assert fitted[name] == pytest.approx(value, rel=1e-4), name


def test_trimmed_fit_keeps_each_share_with_its_pole():
    known = dict(KNOWN, **dict(KNOWN_SHARES, trim_share_code0=0.95, trim_share_pair=0.6))
    frequency, responses = trimmed_responses(known)
    fitted, _ = model_fit.fit_trimmed_response(frequency, responses)
    assert fitted["trim_share_code0"] == pytest.approx(0.95, rel=1e-4)
    assert fitted["trim_share_pair"] == pytest.approx(0.6, rel=1e-4)


def test_trimmed_fit_refuses_missing_trims():
    frequency, responses = trimmed_responses(dict(KNOWN, **KNOWN_SHARES))
    del responses[(7, 2)]
    with pytest.raises(MeasureError, match="every gain code"):
        model_fit.fit_trimmed_response(frequency, responses)
    frequency, responses = trimmed_responses(dict(KNOWN, **KNOWN_SHARES), trims=(0, 2, 7))
    with pytest.raises(MeasureError, match="reset code"):
        model_fit.fit_trimmed_response(frequency, responses)


def test_trimmed_fit_refuses_a_trim_that_moves_the_gain():
    known = dict(KNOWN, **KNOWN_SHARES)
    frequency, responses = trimmed_responses(known)
    for code in model_fit.CODES:
        responses[(7, code)] = -responses[(7, code)]
    with pytest.raises(MeasureError, match="fit"):
        model_fit.fit_trimmed_response(frequency, responses)


def test_gain_at_100k():
    frequency = np.logspace(3, 7, 201)
    response = model_fit.chain_response(frequency, 8.0, **model_fit.NOMINAL_SHAPE)
    exact = 20 * math.log10(abs(model_fit.chain_response([100e3], 8.0, **model_fit.NOMINAL_SHAPE)[0]))
    assert model_fit.gain_db_at(frequency, response, 100e3) == pytest.approx(exact, abs=1e-3)
    assert exact == pytest.approx(17.923, abs=0.001)
    with pytest.raises(MeasureError, match="outside"):
        model_fit.gain_db_at(frequency, response, 20e6)


# discrete sections

def test_sections_match_the_chain_at_their_corners():
    shape = dict(model_fit.NOMINAL_SHAPE, f_highpass_hz=18e3)
    corners = np.array([18e3, 470e3])
    discrete = model_fit.discrete_response(corners, STEP_S, 8.0, **shape)
    analog = model_fit.chain_response(corners, 8.0, **shape)
    assert np.allclose(discrete, analog, rtol=1e-3)
    assert np.real(model_fit.discrete_response([100e3], STEP_S, 8.0, **shape))[0] < 0


# noise, clipping, worst pick

def test_white_density_keeps_the_band_rms():
    frequency = np.logspace(3, 7, 401)
    assert model_fit.white_density(frequency, np.full(frequency.size, 80e-9)) == pytest.approx(80e-9, rel=1e-6)
    # density rising as sqrt(f): power f, integral (h^2 - l^2)/2 over (h - l)
    shaped = 1e-10 * np.sqrt(frequency)
    expected = 1e-10 * math.sqrt((470e3 + 18e3) / 2)
    assert model_fit.white_density(frequency, shaped) == pytest.approx(expected, rel=1e-3)


def test_clip_levels_of_a_clipped_tone():
    time = np.arange(0, 40e-6, 10e-9)
    wave = np.clip(0.6 + 2.0 * np.sin(2 * np.pi * 50e3 * time), 0.05, 1.7)
    low, high = model_fit.clip_levels(time, wave, 50e3)
    assert low == pytest.approx(0.05, abs=1e-6)
    assert high == pytest.approx(1.7, abs=1e-6)


def test_clip_levels_ignore_a_short_overshoot():
    time = np.arange(0, 40e-6, 10e-9)
    wave = np.clip(0.6 + 2.0 * np.sin(2 * np.pi * 50e3 * time), 0.05, 1.7)
    wave[(time > 26e-6) & (time < 26.1e-6)] = 1.75
    low, high = model_fit.clip_levels(time, wave, 50e3)
    assert (low, high) == (pytest.approx(0.05, abs=1e-6), pytest.approx(1.7, abs=1e-6))


def test_clip_levels_refuse_a_tone_that_only_peaks():
    time = np.arange(0, 40e-6, 10e-9)
    wave = 0.6 + 0.3 * np.sin(2 * np.pi * 50e3 * time)
    with pytest.raises(MeasureError, match="not clipped"):
        model_fit.clip_levels(time, wave, 50e3)


def test_clip_levels_refuse_one_side_unclipped():
    time = np.arange(0, 40e-6, 10e-9)
    wave = np.clip(0.6 + 1.0 * np.sin(2 * np.pi * 50e3 * time), 0.05, None)
    with pytest.raises(MeasureError, match="high level"):
        model_fit.clip_levels(time, wave, 50e3)


def test_model_against_transistors_either_order():
    transistors = {0: -0.17, 1: 5.85, 2: 11.86, 3: 17.86}
    model = {0: -0.12, 1: 5.85, 2: 11.56, 3: 17.86}
    assert worst_gain_error(model, transistors) == (2, pytest.approx(0.30))
    assert worst_gain_error(transistors, model) == (2, pytest.approx(0.30))
    model = {0: -0.57, 1: 5.85, 2: 11.86, 3: 17.90}
    assert worst_gain_error(model, transistors) == (0, pytest.approx(0.40))


def test_model_against_transistors_refuses_other_codes():
    with pytest.raises(MeasureError):
        worst_gain_error({0: 1.0, 1: 2.0}, {0: 1.0, 2: 2.0})


def test_window_gain_of_a_known_tone():
    time = np.arange(0, 400e-6, 10e-9)
    source = 0.65 + 0.02 * np.sin(2 * np.pi * 100e3 * time)
    gain = np.where(time < 200e-6, 8.0, 0.5)
    output = 0.65 - gain * 0.02 * np.sin(2 * np.pi * 100e3 * time + 0.3)
    assert model_fit.window_gain_db(time, source, output, 200e-6 - 5e-9, 100e3, 10) == pytest.approx(18.062, abs=1e-3)
    assert model_fit.window_gain_db(time, source, output, 400e-6, 100e3, 10) == pytest.approx(-6.021, abs=1e-3)


# parameter files

def test_parameters_round_trip(tmp_path):
    values = model_fit.read_parameters(CASES / "trim_params.txt")
    assert values["gain_code3"] == 8.0 and values["f_pole_code2_hz"] == 417e3
    assert values["trim_share_code1"] == 0.75 and values["trim_share_pair"] == 0.9
    model_fit.write_parameters(tmp_path / "again.txt", values, "knitpga test parameters")
    assert model_fit.read_parameters(tmp_path / "again.txt") == values


def test_parameters_without_shares_read_as_ideal():
    values = model_fit.read_parameters(CASES / "pga_params.txt")
    assert all(values[name] == 1.0 for name in model_fit.TRIM_SHARES)
    assert values["q_pair"] == 0.945


@pytest.mark.parametrize("case, words", [
    ("missing.txt", "cannot read"),
    ("extra_field.txt", "not 'name value'"),
    ("garbled_value.txt", "not a number"),
    ("incomplete.txt", "clip_high_v"),
    ("some_shares.txt", "2 of the 5 trim shares"),
])
def test_parameters_refuse_bad_files(case, words):
    with pytest.raises(MeasureError, match=words):
        model_fit.read_parameters(CASES / case)


def test_write_refuses_missing_parameter(tmp_path):
    values = model_fit.read_parameters(CASES / "pga_params.txt")
    del values["q_pair"]
    with pytest.raises(MeasureError, match="q_pair"):
        model_fit.write_parameters(tmp_path / "short.txt", values, "knitpga test parameters")


# the model under Verilator

@pytest.fixture(scope="module")
def model_binary(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pga_model")
    print("building the model with Verilator")
    command = ["verilator", "--binary", "--timing", "--timescale", "1ns/1ps", "--no-sched-zero-delay", "-Wall",
               "-j", "2", "--top-module", "wave_tb", "-Mdir", str(folder / "obj"),
               str(ROOT / "model/pga_model.sv"), str(ROOT / "rtl/gain_ctrl.sv"), str(ROOT / "model/wave_tb.sv")]
    subprocess.run(command, check=True, capture_output=True)
    return folder / "obj" / "Vwave_tb"


def run_model(binary, folder, parameters=None, steps=30000, tone_v=0.02, tone_hz=100e3, trim=None):
    # code 3 to 150 us, then code 0
    stimulus = folder / "stimulus.txt"
    moments = np.arange(steps) * 10.0 + 5.0
    codes = np.where(moments < 150e3, 3, 0)
    levels = 0.65 + tone_v * np.sin(2 * np.pi * tone_hz * moments * 1e-9)
    np.savetxt(stimulus, np.column_stack((moments, codes, levels)), fmt=["%.1f", "%d", "%.9e"])
    command = [str(binary), f"+stimulus={stimulus}", f"+response={folder / 'response.txt'}"]
    if parameters:
        command.append(f"+pga_params={parameters}")
    if trim is not None:
        command.append(f"+trim={trim}")
    return subprocess.run(command, capture_output=True, text=True)


def test_ideal_model_gains(model_binary, tmp_path):
    print("running the ideal model")
    result = run_model(model_binary, tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    moment, inp, out = np.loadtxt(tmp_path / "response.txt", unpack=True)
    for code, end_s, nominal_db in ((3, 150e-6, 18.0), (0, 300e-6, 0.0)):
        expected = model_fit.discrete_response([100e3], STEP_S, 10 ** (nominal_db / 20), **model_fit.NOMINAL_SHAPE)[0]
        measured = model_fit.window_gain_db(moment * 1e-9, inp, out, end_s, 100e3, 10)
        assert measured == pytest.approx(20 * math.log10(abs(expected)), abs=0.005)
    assert out[-1] - 0.65 == pytest.approx(0.0, abs=0.2)


def test_model_reads_a_parameter_file(model_binary, tmp_path):
    print("running the model with the test parameters")
    result = run_model(model_binary, tmp_path, CASES / "pga_params.txt")
    assert result.returncode == 0, result.stdout + result.stderr
    moment, inp, out = np.loadtxt(tmp_path / "response.txt", unpack=True)
    values = model_fit.read_parameters(CASES / "pga_params.txt")
    expected = model_fit.discrete_response([100e3], STEP_S, 8.0, **model_fit.code_shape(values, 3))[0]
    measured = model_fit.window_gain_db(moment * 1e-9, inp, out, 150e-6, 100e3, 10)
    assert measured == pytest.approx(20 * math.log10(abs(expected)), abs=0.005)
    assert np.mean(out[-2000:]) == pytest.approx(0.65 - 0.001, abs=2e-3)


@pytest.mark.parametrize("trim", [0, 7])
def test_model_follows_the_trim_code(model_binary, tmp_path, trim):
    print(f"running the model with the test shares at trim code {trim}, 400 kHz tone")
    result = run_model(model_binary, tmp_path, CASES / "trim_params.txt", tone_hz=400e3, trim=trim)
    assert result.returncode == 0, result.stdout + result.stderr
    moment, inp, out = np.loadtxt(tmp_path / "response.txt", unpack=True)
    values = model_fit.read_parameters(CASES / "trim_params.txt")
    for code, end_s in ((3, 150e-6), (0, 300e-6)):
        expected = model_fit.discrete_response([400e3], STEP_S, values[f"gain_code{code}"],
                                               **model_fit.code_shape(values, code, trim))[0]
        reset = model_fit.discrete_response([400e3], STEP_S, values[f"gain_code{code}"],
                                            **model_fit.code_shape(values, code))[0]
        measured = model_fit.window_gain_db(moment * 1e-9, inp, out, end_s, 400e3, 20)
        print(f"code {code}: {measured:.3f} dB, expected {20 * math.log10(abs(expected)):.3f} dB, "
              f"{20 * math.log10(abs(reset)):.3f} dB at the reset code")
        assert measured == pytest.approx(20 * math.log10(abs(expected)), abs=0.01)
        assert abs(20 * math.log10(abs(expected / reset))) > 0.5


@pytest.mark.parametrize("case", ["missing.txt", "extra_field.txt", "garbled_value.txt", "incomplete.txt",
                                  "some_shares.txt"])
def test_model_stops_on_a_bad_parameter_file(model_binary, tmp_path, case):
    result = run_model(model_binary, tmp_path, CASES / case)
    assert result.returncode != 0
    assert "pga_model:" in result.stdout + result.stderr


def test_model_noise_density(model_binary, tmp_path):
    print("running the model with 1 uV/rtHz of input noise and no tone")
    result = run_model(model_binary, tmp_path, CASES / "noisy_params.txt", steps=250000, tone_v=0.0)
    assert result.returncode == 0, result.stdout + result.stderr
    moment, _, out = np.loadtxt(tmp_path / "response.txt", unpack=True)

    # output density at code 0 over 20 to 400 kHz, referred to the input
    values = model_fit.read_parameters(CASES / "noisy_params.txt")
    settled = out[moment >= 200e3]
    frequency, power = signal.welch(settled - settled.mean(), fs=1 / STEP_S, nperseg=8192)
    band = (frequency > 20e3) & (frequency < 400e3)
    response = np.abs(model_fit.discrete_response(frequency[band], STEP_S, values["gain_code0"],
                                                  **model_fit.code_shape(values, 0)))
    density = np.sqrt(np.mean(power[band] / response ** 2))
    print(f"input-referred density {density * 1e9:.0f} nV/rtHz")
    assert density == pytest.approx(1e-6, rel=0.08)
