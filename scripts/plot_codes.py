#!/usr/bin/env python3
"""Response at each gain code from the codes bench."""
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from plotting import new_figure, parse_arguments, read_table, save_figure  # noqa: E402

# gain code, legs on and nominal gain
CODES = [(3, 0, 18), (2, 1, 12), (1, 2, 6), (0, 3, 0)]


def main():
    args = parse_arguments(__doc__, "codes")

    # draw each code from its complex response
    figure, axes = new_figure()
    for code, legs, gain in CODES:
        frequency, real, imaginary = read_table("plot_codes", args.run / f"ac_{legs}.txt", 3)
        axes.semilogx(frequency, 20 * np.log10(np.hypot(real, imaginary)), label=f"code {code} ({gain} dB)")

    # mark the corner windows
    axes.axvspan(12e3, 26e3, color="0.9")
    axes.axvspan(350e3, 620e3, color="0.9")
    axes.set_xlim(1e3, 1e7)
    axes.set_ylim(-70, 25)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain from source EMF (dB)")
    axes.legend(fontsize=8)
    save_figure("plot_codes", figure, axes, "knitpga at each gain code", args.label, args.output)


if __name__ == "__main__":
    main()
