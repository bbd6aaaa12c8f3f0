"""Phase between the I and Q outputs."""
import math

import numpy as np

from .spectrum import tone_phasor
from .table import MeasureError


def phase_between(time, reference, other, frequency, periods):
    """Phase of `other` against `reference` at `frequency`, in deg from -180 to 180.

    Positive when `other` leads, so a cosine against a sine reads +90.
    """
    first = tone_phasor(time, reference, frequency, periods)
    second = tone_phasor(time, other, frequency, periods)
    for phasor, wave in ((first, reference), (second, other)):
        if abs(phasor) <= 1e-9 * float(np.max(np.abs(wave))):
            raise MeasureError("a waveform holds no tone to take a phase from")
    return math.degrees(math.atan2((second / first).imag, (second / first).real))


def farthest_from(phases_deg, target_deg):
    """The code whose phase lies farthest from `target_deg`, and that phase."""
    if not phases_deg:
        raise MeasureError("no phase to judge")
    code = max(phases_deg, key=lambda key: abs(phases_deg[key] - target_deg))
    return code, phases_deg[code]
