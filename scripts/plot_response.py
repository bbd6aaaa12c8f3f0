#!/usr/bin/env python3
"""Frequency response plot from the ac bench of a signoff run."""
import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from measure.table import MeasureError, read_columns  # noqa: E402

CORNERS = ["slow_cold", "tt", "fast_hot", "fast_low"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="the ac bench folder of a run, such as build/signoff/knitpga/spec/ac")
    parser.add_argument("output")
    parser.add_argument("--label", required=True, help="the run named in the title")
    args = parser.parse_args()

    # draw each corner
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for corner in CORNERS:
        path = pathlib.Path(args.runs) / corner / "response.txt"
        try:
            frequency, gain_db = read_columns(path, 2)
        except MeasureError as error:
            sys.exit(f"plot_response: {error}")
        axes.semilogx(frequency, gain_db, label=corner)
        print(f"plot_response: {corner} from {path}")

    # mark the limits
    axes.axvspan(12e3, 26e3, color="0.9")
    axes.axvspan(350e3, 620e3, color="0.9")
    axes.axvline(2e6, color="0.6", linestyle=":")
    axes.set_xlim(1e3, 1e7)
    axes.set_ylim(-40, 25)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain from source EMF (dB)")
    axes.set_title(f"knitpga at 18 dB ({args.label})", fontsize=9)
    axes.grid(True, which="both", color="0.85", linewidth=0.5)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(args.output)
    print(f"plot_response: wrote {args.output}")


if __name__ == "__main__":
    main()
