#!/usr/bin/env python3
"""Gain and I/Q phase of each code from the function deck."""
import math
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from measure.enables import check_enables, read_enables  # noqa: E402
from measure.iq import farthest_from, phase_between  # noqa: E402
from measure.spectrum import tone_amplitude, worst_gain_error  # noqa: E402
from measure.table import MeasureError, read_columns  # noqa: E402

TONE_HZ = 100e3
PERIODS = 4
# The phase is taken from the last period of each window only, because the high-pass start
# transient decays with about 9 us and Q starts 7.5 us after I (1.9 deg apart at 20 us).
PHASE_PERIODS = 1
NOMINAL_DB = {3: 18.0, 2: 12.0, 1: 6.0, 0: 0.0}
WINDOW_END_S = {3: 60e-6, 2: 120e-6, 1: 180e-6, 0: 240e-6}
QUADRATURE_DEG = 90.0

# pin schedule of the deck, as (start, (gain, trim))
SCHEDULE = [(0.0, (3, 3)), (60.2e-6, (2, 3)), (120.2e-6, (1, 3)), (180.2e-6, (0, 3))]
RESET_CODE = (3, 3)
RELEASE_S = 2.001e-6
GUARD_S = 20e-9
SHOWN_FAILURES = 20


def check_logic(run):
    """Stop the run on any enable at a wrong level."""
    time, clock, vdd, enables = read_enables(run / "function_enables.txt")
    failures, samples = check_enables(time, clock, vdd, enables, SCHEDULE, RELEASE_S, RESET_CODE, GUARD_S)
    for failure in failures[:SHOWN_FAILURES]:
        print(f"function_post: {failure}")
    if failures:
        sys.exit(f"function_post: {len(failures)} of {samples} enable samples at a wrong level, run void")
    print(f"function_post: {samples} enable samples at their levels")


def main():
    run = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        check_logic(run)

        # gain of each path and the phase of Q against I, at the end of each code's window
        time, source_i, _, source_q, _, out_i, _, out_q = read_columns(run / "function_wave.txt", 8)
        gains = {"I": {}, "Q": {}}
        phases = {}
        for code, end in WINDOW_END_S.items():
            inside = time <= end * (1 + 1e-9)
            for path, source, out in (("I", source_i, out_i), ("Q", source_q, out_q)):
                gain = tone_amplitude(time[inside], out[inside], TONE_HZ, PERIODS) / \
                    tone_amplitude(time[inside], source[inside], TONE_HZ, PERIODS)
                gains[path][code] = 20 * math.log10(gain)
            phases[code] = phase_between(time[inside], out_i[inside], out_q[inside], TONE_HZ, PHASE_PERIODS)
            print(f"function_post: code {code}, I {gains['I'][code]:.3f} dB, Q {gains['Q'][code]:.3f} dB, "
                  f"Q against I {phases[code]:.3f} deg")

        # pick the worst of both paths
        worst = max(((path,) + worst_gain_error(gains[path], NOMINAL_DB) for path in gains),
                    key=lambda entry: entry[2])
        phase_code, phase = farthest_from(phases, QUADRATURE_DEG)
    except MeasureError as error:
        sys.exit(f"function_post: {error}")
    print(f"function_post: worst gain error in path {worst[0]} at code {worst[1]}")
    print(f"function_post: I/Q phase farthest from {QUADRATURE_DEG:.0f} deg at code {phase_code}")
    print(f"gain_error_db = {worst[2]:.4f}")
    print(f"iq_phase_deg = {phase:.3f}")


if __name__ == "__main__":
    main()
