"""Parameters of the real-number model, fitted to the transistors."""
import math

import numpy as np
from scipy import optimize, signal

from .noise import integrated_rms
from .spectrum import last_periods, tone_amplitude
from .table import MeasureError, read_text, rising_pair

CODES = (0, 1, 2, 3)
SHARED = ("f_highpass_hz", "f_pair_hz", "q_pair")
PARAMETERS = tuple(f"gain_code{code}" for code in CODES) + tuple(f"f_pole_code{code}_hz" for code in CODES) + SHARED + (
    "noise_v_per_rthz", "offset_v", "vcm_v", "clip_low_v", "clip_high_v")
NOMINAL_SHAPE = {"f_highpass_hz": 18e3, "f_pole_hz": 470e3, "f_pair_hz": 470e3, "q_pair": 1.0}
NOISE_BAND_HZ = (18e3, 470e3)

# The magnitude is fitted past 2 MHz, where the interferer lies. The phase is fitted only in
# the pass band, because the op-amps add a delay above it that a third-order chain cannot follow.
MAGNITUDE_BAND_HZ = (1e3, 3e6)
PHASE_BAND_HZ = (1e3, 300e3)

# A log residual of 0.1 is about 0.9 dB or 6 degrees rms, well beyond what the op-amps'
# own poles leave, and far under the pi of a response of the wrong sign.
WORST_RMS_RESIDUAL = 0.1


def code_shape(parameters, code):
    """Shape of one code's response, as chain_response takes it."""
    shape = {name: parameters[name] for name in SHARED}
    shape["f_pole_hz"] = parameters[f"f_pole_code{code}_hz"]
    return shape


def chain_response(frequency, gain, f_highpass_hz, f_pole_hz, f_pair_hz, q_pair):
    """Complex response of the inverting chain, high-pass, real pole and pair."""
    w_low, w_pole, w_pair = (2 * math.pi * f for f in (f_highpass_hz, f_pole_hz, f_pair_hz))
    numerator = [-gain * w_pole * w_pair ** 2, 0.0]
    denominator = np.polymul(np.polymul([1.0, w_low], [1.0, w_pole]), [1.0, w_pair / q_pair, w_pair ** 2])
    _, response = signal.freqs(numerator, denominator, worN=2 * math.pi * np.asarray(frequency, dtype=float))
    return response


def discrete_response(frequency, step_s, gain, f_highpass_hz, f_pole_hz, f_pair_hz, q_pair):
    """Response of the model's bilinear sections, each prewarped to its own corner."""
    rate = 1.0 / step_s
    w_low, w_pole, w_pair = (2 * math.pi * f for f in (f_highpass_hz, f_pole_hz, f_pair_hz))
    sections = (
        ([1.0, 0.0], [1.0, w_low], f_highpass_hz),
        ([w_pole], [1.0, w_pole], f_pole_hz),
        ([w_pair ** 2], [1.0, w_pair / q_pair, w_pair ** 2], f_pair_hz),
    )
    response = np.full(len(frequency), -gain, dtype=complex)
    for numerator, denominator, corner_hz in sections:
        # prewarping to the corner is the plain transform at a scaled rate
        warped_rate = math.pi * corner_hz / math.tan(math.pi * corner_hz / rate)
        b, a = signal.bilinear(numerator, denominator, fs=warped_rate)
        _, part = signal.freqz(b, a, worN=np.asarray(frequency, dtype=float), fs=rate)
        response *= part
    return response


def fit_response(frequency, responses, magnitude_band=MAGNITUDE_BAND_HZ, phase_band=PHASE_BAND_HZ):
    """Gain and real pole of each code and the shared shape, from complex responses keyed by code.

    Stage 1's pole moves with the code, because the op-amp adds its noise gain over its
    unity-gain frequency to the time constant. Returns the parameters and the rms log residual.
    """
    if set(responses) != set(CODES):
        raise MeasureError(f"responses must name codes {list(CODES)}, got {sorted(responses)}")
    measured = {}
    for code in CODES:
        frequency_checked, measured[code] = rising_pair(frequency, responses[code], 20,
                                                        f"response of code {code}", complex)
        if not np.all(np.isfinite(measured[code])) or np.any(measured[code] == 0):
            raise MeasureError(f"response of code {code} holds a zero or a value that is not finite")
    frequency = frequency_checked
    magnitude_inside = (frequency >= magnitude_band[0]) & (frequency <= magnitude_band[1])
    phase_inside = (frequency >= phase_band[0]) & (frequency <= phase_band[1])
    if magnitude_inside.sum() < 20 or phase_inside.sum() < 20:
        raise MeasureError("fewer than 20 points in the fitted bands")

    # start from the nominal shape and each code's mid-band gain
    nominal = chain_response(frequency, 1.0, **NOMINAL_SHAPE)
    middle = np.argmin(np.abs(np.log(frequency / 100e3)))
    start = [math.log(NOMINAL_SHAPE[name]) for name in SHARED]
    start += [math.log(NOMINAL_SHAPE["f_pole_hz"])] * len(CODES)
    start += [math.log(abs(measured[code][middle] / nominal[middle])) for code in CODES]

    def unpack(values):
        parameters = dict(zip(SHARED, np.exp(values[:3])))
        for index, code in enumerate(CODES):
            parameters[f"f_pole_code{code}_hz"] = math.exp(values[3 + index])
            parameters[f"gain_code{code}"] = math.exp(values[7 + index])
        return {name: float(value) for name, value in parameters.items()}

    def residual(values):
        parameters = unpack(values)
        parts = []
        for code in CODES:
            ratio = np.log(chain_response(frequency, parameters[f"gain_code{code}"], **code_shape(parameters, code))
                           / measured[code])
            parts += [ratio.real[magnitude_inside], ratio.imag[phase_inside]]
        return np.concatenate(parts)

    result = optimize.least_squares(residual, start, method="lm", xtol=1e-12, ftol=1e-12)
    if not result.success:
        raise MeasureError(f"the fit did not converge: {result.message}")
    rms = float(np.sqrt(np.mean(result.fun ** 2)))
    if not rms <= WORST_RMS_RESIDUAL:
        raise MeasureError(f"the response does not fit the inverting chain, rms log residual {rms:.3g}")
    return unpack(result.x), rms


def gain_db_at(frequency, response, at_hz):
    """Gain in dB at `at_hz`, interpolated in log frequency."""
    frequency, response = rising_pair(frequency, response, 2, "response", complex)
    if not frequency[0] <= at_hz <= frequency[-1]:
        raise MeasureError(f"{at_hz} Hz lies outside the response, {frequency[0]} to {frequency[-1]} Hz")
    magnitude = np.abs(response)
    if np.any(magnitude <= 0):
        raise MeasureError("the response holds a zero")
    return float(np.interp(math.log(at_hz), np.log(frequency), 20 * np.log10(magnitude)))


def window_gain_db(time, source, output, end_s, frequency, periods):
    """Gain in dB from `source` to `output` of a tone over the `periods` periods ending at `end_s`."""
    time = np.asarray(time, dtype=float)
    inside = time <= end_s * (1 + 1e-12)
    wanted = tone_amplitude(time[inside], np.asarray(source)[inside], frequency, periods)
    if wanted <= 0:
        raise MeasureError("the source holds no tone")
    return 20 * math.log10(tone_amplitude(time[inside], np.asarray(output)[inside], frequency, periods) / wanted)


def white_density(frequency, density, low_hz=NOISE_BAND_HZ[0], high_hz=NOISE_BAND_HZ[1]):
    """White density in V/rtHz with the same rms over the band as `density`."""
    return integrated_rms(frequency, density, low_hz, high_hz) / math.sqrt(high_hz - low_hz)


def clip_levels(time, value, frequency, periods=1, flat_share=0.15, flat_v=0.005):
    """Low and high plateau of a clipped tone over the last `periods` periods.

    The levels are the 2nd and 98th percentiles, so a short overshoot at the end of a
    plateau does not count. Each must hold, within `flat_v`, for `flat_share` of the window
    or more, so a tone that only peaks is refused.
    """
    time, value, start = last_periods(time, value, frequency, periods)
    samples = 1000 * periods
    grid = start + (np.arange(samples) + 0.5) / samples * periods / frequency
    wave = np.interp(grid, time, value)
    low, high = (float(level) for level in np.percentile(wave, [2, 98]))
    for name, level in (("low", low), ("high", high)):
        share = float(np.mean(np.abs(wave - level) <= flat_v))
        if share < flat_share:
            raise MeasureError(f"the {name} level {level:.3f} V holds for {share:.1%} of the window, "
                               "so the tone is not clipped")
    return low, high


def write_parameters(path, values, title):
    """Parameter file of the model, one 'name value' line each."""
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise MeasureError(f"parameters missing: {', '.join(missing)}")
    lines = [f"# {title}"] + [f"{name} {values[name]:.9g}" for name in PARAMETERS]
    with open(path, "w") as target:
        target.write("\n".join(lines) + "\n")


def read_parameters(path):
    """Parameters from a file of 'name value' lines, as the model reads them."""
    lines = read_text(path).splitlines()
    values = {}
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != 2:
            raise MeasureError(f"{path} line {number} is not 'name value'")
        name, text = fields
        if name not in PARAMETERS:
            raise MeasureError(f"{path} line {number}: unknown parameter {name}")
        if name in values:
            raise MeasureError(f"{path} sets {name} twice")
        try:
            values[name] = float(text)
        except ValueError as error:
            raise MeasureError(f"{path} line {number}: {text} is not a number") from error
        if not math.isfinite(values[name]):
            raise MeasureError(f"{path} line {number}: {name} is not finite")
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise MeasureError(f"{path} sets no {', '.join(missing)}")
    return values
