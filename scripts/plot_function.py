#!/usr/bin/env python3
"""Gain steps of both paths in the time domain from the function bench."""
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from plotting import new_figure, parse_arguments, read_table, save_figure  # noqa: E402

# gain code, nominal gain and the time its pins are set in the deck (us)
CODES = [(3, 18, 0.0), (2, 12, 60.2), (1, 6, 120.2), (0, 0, 180.2)]
END_US = 240.0


def main():
    args = parse_arguments(__doc__, "function")
    time, _, _, _, _, out_i, _, out_q = read_table("plot_function", args.run / "function_wave.txt", 8)

    # draw both outputs
    figure, axes = new_figure()
    axes.plot(time * 1e6, out_i, color="C0", linewidth=0.6, label="out_i")
    axes.plot(time * 1e6, out_q, color="C1", linewidth=0.6, label="out_q")
    axes.legend(loc="lower left", fontsize=7)

    # mark each code
    ends = [start for _, _, start in CODES[1:]] + [END_US]
    for (code, gain, start), end in zip(CODES, ends):
        if start > 0:
            axes.axvline(start, color="0.4", linestyle="--", linewidth=0.8)
        axes.text((start + end) / 2, 0.98, f"code {code}, {gain} dB", transform=axes.get_xaxis_transform(),
                  ha="center", va="top", fontsize=8)
    axes.set_xlim(0, END_US)
    lowest = min(out_i.min(), out_q.min())
    highest = max(out_i.max(), out_q.max())
    axes.set_ylim(lowest - 0.02, highest + 0.06)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("output (V)")
    title = "pga_iq outputs, quadrature 100 kHz tones of 20 mV peak, gain pins stepped at the dashed lines"
    save_figure("plot_function", figure, axes, title, args.label, args.output)


if __name__ == "__main__":
    main()
