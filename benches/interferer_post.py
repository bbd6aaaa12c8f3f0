#!/usr/bin/env python3
"""Wanted tone and stage-1 swing under the interferer."""
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from measure.interferer import gain_change_db, settling, swing, time_near_rails  # noqa: E402
from measure.spectrum import thd_db, tone_amplitude  # noqa: E402
from measure.table import MeasureError, read_columns  # noqa: E402

WANTED_HZ = 100e3
PERIODS = 4
RAIL_MARGIN_V = 0.05
SETTLED_DB = 0.05
SETTLED_V = 0.005


def measure_case(path, vdd):
    time, out, stage1_time, stage1 = read_columns(path, 4)
    if not np.array_equal(time, stage1_time):
        raise MeasureError(f"{path}: the two time columns differ")

    # check that the high-pass has settled
    drift_db, _ = settling(time, out, WANTED_HZ, PERIODS)
    _, drift_v = settling(time, stage1, WANTED_HZ, PERIODS)
    if abs(drift_db) > SETTLED_DB or abs(drift_v) > SETTLED_V:
        raise MeasureError(f"{path.name}: not settled, out moves {drift_db:.3f} dB and stage 1 {drift_v * 1e3:.1f} mV "
                           f"over the last {PERIODS} periods")

    lowest, highest = swing(time, stage1, WANTED_HZ, PERIODS)
    return {
        "amplitude": tone_amplitude(time, out, WANTED_HZ, PERIODS),
        "thd": thd_db(time, out, WANTED_HZ, PERIODS),
        "lowest": lowest,
        "highest": highest,
        "near_rails": time_near_rails(time, stage1, WANTED_HZ, PERIODS, RAIL_MARGIN_V, vdd - RAIL_MARGIN_V),
        "drift_db": drift_db,
        "drift_v": drift_v,
    }


def main():
    run = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        sys.exit("interferer_post: SIGNOFF_VDD does not hold the supply")

    try:
        results = {}
        for case in ("clean", "loaded"):
            result = measure_case(run / f"{case}_wave.txt", vdd)
            results[case] = result
            print(f"interferer_post: {case}: out {2 * result['amplitude'] * 1e3:.1f} mVpp, THD {result['thd']:.1f} dB, "
                  f"stage 1 from {result['lowest'] * 1e3:.0f} to {result['highest'] * 1e3:.0f} mV, "
                  f"settled to {result['drift_db']:.4f} dB and {result['drift_v'] * 1e3:.2f} mV")
        change = gain_change_db(results["loaded"]["amplitude"], results["clean"]["amplitude"])
    except MeasureError as error:
        sys.exit(f"interferer_post: {error}")

    loaded = results["loaded"]
    print(f"out_mvpp = {2 * results['clean']['amplitude'] * 1e3:.2f}")
    print(f"gain_change_db = {change:.4f}")
    print(f"stage1_low_mv = {loaded['lowest'] * 1e3:.1f}")
    print(f"stage1_high_mv = {(vdd - loaded['highest']) * 1e3:.1f}")
    print(f"rail_time_pct = {loaded['near_rails'] * 100:.2f}")
    print(f"thd_db = {loaded['thd']:.2f}")
    print(f"thd_clean_db = {results['clean']['thd']:.2f}")


if __name__ == "__main__":
    main()
