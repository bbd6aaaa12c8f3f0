#!/usr/bin/env python3
"""Phase margins from the stability decks."""
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from measure.loopgain import lowest_margin, phase_margin, probe_loop_gain  # noqa: E402
from measure.table import MeasureError  # noqa: E402

TRIMS = (0, 3, 7)
STAGE1_LOOPS = [f"s1_trim{trim}_legs{legs}" for trim in TRIMS for legs in range(4)]
SK_LOOPS = [f"sk_trim{trim}" for trim in TRIMS]
FIGURES = {
    "stability": {"pm_stage1_deg": STAGE1_LOOPS, "pm_sk_deg": SK_LOOPS, "pm_vcm_deg": ["vcm"]},
    "stage1_loop": {"pm_deg": STAGE1_LOOPS},
    "sk_loop": {"pm_deg": SK_LOOPS},
    "vcm_loop": {"pm_deg": ["vcm"]},
}


def main():
    run = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    bench = sys.argv[1] if len(sys.argv) > 1 else "stability"
    if bench not in FIGURES:
        sys.exit(f"stability_post: no bench {bench}; benches are {', '.join(FIGURES)}")
    try:
        for figure, loops in FIGURES[bench].items():
            margins = {}
            for loop in loops:
                frequency, gain = probe_loop_gain(run / f"loop_{loop}_v.txt", run / f"loop_{loop}_i.txt")
                margins[loop], crossing = phase_margin(frequency, gain)
                print(f"stability_post: {loop}, {margins[loop]:.1f} deg at {crossing / 1e6:.3f} MHz")
            _, margin = lowest_margin(margins)
            print(f"{figure} = {margin:.2f}")
    except MeasureError as error:
        sys.exit(f"stability_post: {error}")


if __name__ == "__main__":
    main()
