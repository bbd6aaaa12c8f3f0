#!/usr/bin/env python3
"""Gain steps in the time domain from the function bench."""
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from plotting import new_figure, parse_arguments, read_table, save_figure  # noqa: E402

# gain code, nominal gain and the time its pins are set in the deck (us)
CODES = [(3, 18, 0.0), (2, 12, 60.2), (1, 6, 120.2), (0, 0, 180.2)]
END_US = 240.0


def main():
    args = parse_arguments(__doc__, "function")
    time, _, _, out = read_table("plot_function", args.run / "function_wave.txt", 4)

    # draw the output
    figure, axes = new_figure()
    axes.plot(time * 1e6, out, color="C0", linewidth=0.6)

    # mark each code
    ends = [start for _, _, start in CODES[1:]] + [END_US]
    for (code, gain, start), end in zip(CODES, ends):
        if start > 0:
            axes.axvline(start, color="0.4", linestyle="--", linewidth=0.8)
        axes.text((start + end) / 2, 0.98, f"code {code}, {gain} dB", transform=axes.get_xaxis_transform(),
                  ha="center", va="top", fontsize=8)
    axes.set_xlim(0, END_US)
    axes.set_ylim(out.min() - 0.02, out.max() + 0.06)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("out (V)")
    title = "knitpga out, 100 kHz tone of 20 mV peak, gain pins stepped at the dashed lines"
    save_figure("plot_function", figure, axes, title, args.label, args.output)


if __name__ == "__main__":
    main()
