#!/usr/bin/env python3
"""THD from the thd_trim deck."""
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from measure.spectrum import thd_db, tone_amplitude  # noqa: E402
from measure.table import MeasureError, read_columns  # noqa: E402

TONE_HZ = 250e3
PERIODS = 10
FULL_SCALE_V = 0.4


def main():
    run = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        time, out = read_columns(run / "out_wave.txt", 2)
        amplitude = tone_amplitude(time, out, TONE_HZ, PERIODS)
        if abs(2 * amplitude - FULL_SCALE_V) > 0.02:
            raise MeasureError(f"output is {2 * amplitude * 1e3:.0f} mVpp, not {FULL_SCALE_V * 1e3:.0f}")
        distortion = thd_db(time, out, TONE_HZ, PERIODS)
    except MeasureError as error:
        sys.exit(f"thd_trim_post: {error}")
    print(f"out_mvpp = {2 * amplitude * 1e3:.2f}")
    print(f"thd_db = {distortion:.2f}")


if __name__ == "__main__":
    main()
