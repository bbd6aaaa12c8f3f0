#!/usr/bin/env python3
"""Supply rejection figures of the psrr deck."""
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from measure.psrr import BAND_HZ, POINTS_HZ, read_ripple, rejection_at, rejection_db, worst_rejection  # noqa: E402
from measure.table import MeasureError  # noqa: E402


def main():
    run = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        frequency, ripple = read_ripple(run / "psrr.txt")
        rejection = rejection_db(ripple)
        for name, at in POINTS_HZ.items():
            print(f"psrr_{name}_db = {rejection_at(frequency, rejection, at):.2f}")
        worst_at, worst = worst_rejection(frequency, rejection, *BAND_HZ)
    except MeasureError as error:
        sys.exit(f"psrr_post: {error}")
    print(f"psrr_post: lowest rejection in the band at {worst_at / 1e3:.1f} kHz")
    print(f"psrr_worst_db = {worst:.2f}")


if __name__ == "__main__":
    main()
