"""Parameters of the real-number model, fitted to the transistors."""
import math

import numpy as np
from scipy import optimize, signal

from .noise import integrated_rms
from .spectrum import last_periods, tone_amplitude
from .table import MeasureError, read_text, rising_pair

CODES = (0, 1, 2, 3)
SHARED = ("f_highpass_hz", "f_pair_hz", "q_pair")
TRIM_SHARES = tuple(f"trim_share_code{code}" for code in CODES) + ("trim_share_pair",)
PARAMETERS = tuple(f"gain_code{code}" for code in CODES) + tuple(f"f_pole_code{code}_hz" for code in CODES) + SHARED + (
    "noise_v_per_rthz", "offset_v", "vcm_v", "clip_low_v", "clip_high_v") + TRIM_SHARES
NOMINAL_SHAPE = {"f_highpass_hz": 18e3, "f_pole_hz": 470e3, "f_pair_hz": 470e3, "q_pair": 1.0}
NOISE_BAND_HZ = (18e3, 470e3)

# Trim code t scales the low-pass capacitors by 0.70 + 0.10 t, and code 3 is the reset code.
TRIM_CODES = tuple(range(8))
RESET_TRIM = 3

# A file written before the trim has no shares, and reads as the ideal filter, whose whole
# time constant scales with the capacitors.
OPTIONAL = {name: 1.0 for name in TRIM_SHARES}

# The magnitude is fitted past 2 MHz, where the interferer lies. The phase is fitted only in
# the pass band, because the op-amps add a delay above it that a third-order chain cannot follow.
MAGNITUDE_BAND_HZ = (1e3, 3e6)
PHASE_BAND_HZ = (1e3, 300e3)

# A log residual of 0.1 is about 0.9 dB or 6 degrees rms, well beyond what the op-amps'
# own poles leave, and far under the pi of a response of the wrong sign.
WORST_RMS_RESIDUAL = 0.1


def trim_factor(trim):
    """Capacitance of trim code `trim` against the reset code's."""
    if trim not in TRIM_CODES:
        raise MeasureError(f"trim code {trim} is not one of {TRIM_CODES[0]} to {TRIM_CODES[-1]}")
    return 0.7 + 0.1 * trim


def trimmed_time_scale(share, trim):
    """Time constant at `trim` against the reset code's, when `share` of it scales with the capacitors."""
    scale = 1.0 - share + share * trim_factor(trim)
    if not scale > 0:
        raise MeasureError(f"a share of {share:.3g} leaves no positive time constant at trim code {trim}")
    return scale


def code_shape(parameters, code, trim=RESET_TRIM):
    """Shape of one gain code's response at a trim code, as chain_response takes it.

    Each time constant is a fixed part plus a part that scales with the trim factor, and Q holds.
    """
    shape = {name: parameters[name] for name in SHARED}
    shape["f_pole_hz"] = parameters[f"f_pole_code{code}_hz"] / trimmed_time_scale(
        parameters.get(f"trim_share_code{code}", 1.0), trim)
    shape["f_pair_hz"] = parameters["f_pair_hz"] / trimmed_time_scale(parameters.get("trim_share_pair", 1.0), trim)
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


def checked_responses(frequency, responses, magnitude_band, phase_band):
    """The frequency axis, the responses as arrays, and the masks of the fitted bands."""
    measured = {}
    for key, response in responses.items():
        frequency_checked, measured[key] = rising_pair(frequency, response, 20, f"response {key}", complex)
        if not np.all(np.isfinite(measured[key])) or np.any(measured[key] == 0):
            raise MeasureError(f"response {key} holds a zero or a value that is not finite")
    frequency = np.asarray(frequency, dtype=float)
    magnitude_inside = (frequency >= magnitude_band[0]) & (frequency <= magnitude_band[1])
    phase_inside = (frequency >= phase_band[0]) & (frequency <= phase_band[1])
    if magnitude_inside.sum() < 20 or phase_inside.sum() < 20:
        raise MeasureError("fewer than 20 points in the fitted bands")
    return frequency, measured, magnitude_inside, phase_inside


def fit_response(frequency, responses, magnitude_band=MAGNITUDE_BAND_HZ, phase_band=PHASE_BAND_HZ):
    """Gain and real pole of each code and the shared shape, from complex responses keyed by code.

    Stage 1's pole moves with the code, because the op-amp adds its noise gain over its
    unity-gain frequency to the time constant. Returns the parameters and the rms log residual.
    """
    if set(responses) != set(CODES):
        raise MeasureError(f"responses must name codes {list(CODES)}, got {sorted(responses)}")
    frequency, measured, magnitude_inside, phase_inside = checked_responses(frequency, responses, magnitude_band,
                                                                            phase_band)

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


def fit_trimmed_response(frequency, responses, magnitude_band=MAGNITUDE_BAND_HZ, phase_band=PHASE_BAND_HZ):
    """The model's parameters from responses keyed by (trim code, gain code), the reset code among them.

    Each code's real pole and the pair are fitted as a fixed time plus a share that scales with
    the trim factor, with the gains, the high-pass and Q shared by every trim code. The fit
    starts from the reset code's own. Returns the parameters and the rms log residual.
    """
    trims = sorted({key[0] for key in responses})
    wanted = {(trim, code) for trim in trims for code in CODES}
    if set(responses) != wanted or len(trims) < 3 or RESET_TRIM not in trims:
        raise MeasureError(f"responses must name every gain code at three trim codes or more, the reset code "
                           f"{RESET_TRIM} among them; got {sorted(responses)}")
    for trim in trims:
        trim_factor(trim)
    frequency, measured, magnitude_inside, phase_inside = checked_responses(frequency, responses, magnitude_band,
                                                                            phase_band)
    start, _ = fit_response(frequency, {code: measured[(RESET_TRIM, code)] for code in CODES},
                            magnitude_band, phase_band)

    # start from the reset code's fit, with a fifth of each time constant fixed
    names = SHARED + tuple(f"f_pole_code{code}_hz" for code in CODES) + tuple(f"gain_code{code}" for code in CODES)
    values = [math.log(start[name]) for name in names] + [0.8] * len(TRIM_SHARES)

    def unpack(values):
        parameters = {name: math.exp(value) for name, value in zip(names, values[:len(names)])}
        parameters.update(zip(TRIM_SHARES, values[len(names):]))
        return {name: float(value) for name, value in parameters.items()}

    def residual(values):
        parameters = unpack(values)
        parts = []
        try:
            for trim, code in sorted(measured):
                ratio = np.log(chain_response(frequency, parameters[f"gain_code{code}"],
                                              **code_shape(parameters, code, trim)) / measured[(trim, code)])
                parts += [ratio.real[magnitude_inside], ratio.imag[phase_inside]]
        except MeasureError:
            # a share past its bound: a large residual steers the fit back
            return np.full(len(measured) * (magnitude_inside.sum() + phase_inside.sum()), 10.0)
        return np.concatenate(parts)

    result = optimize.least_squares(residual, values, method="lm", xtol=1e-12, ftol=1e-12)
    if not result.success:
        raise MeasureError(f"the trimmed fit did not converge: {result.message}")
    rms = float(np.sqrt(np.mean(result.fun ** 2)))
    if not rms <= WORST_RMS_RESIDUAL:
        raise MeasureError(f"the trimmed responses do not fit the inverting chain, rms log residual {rms:.3g}")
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
    missing = [name for name in PARAMETERS if name not in values and name not in OPTIONAL]
    if missing:
        raise MeasureError(f"{path} sets no {', '.join(missing)}")
    shares = [name for name in OPTIONAL if name in values]
    if shares and len(shares) != len(OPTIONAL):
        raise MeasureError(f"{path} sets {len(shares)} of the {len(OPTIONAL)} trim shares")
    return {name: values.get(name, OPTIONAL.get(name)) for name in PARAMETERS}
