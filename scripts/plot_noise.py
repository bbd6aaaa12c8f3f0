#!/usr/bin/env python3
"""Input-referred noise density from the noise bench."""
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from measure.noise import integrated_rms  # noqa: E402
from measure.table import MeasureError  # noqa: E402
from plotting import new_figure, parse_arguments, read_table, save_figure  # noqa: E402

BAND_HZ = (18e3, 470e3)


def main():
    args = parse_arguments(__doc__, "noise")
    frequency, density = read_table("plot_noise", args.run / "input_noise.txt", 2)

    # integrate the band
    try:
        rms = integrated_rms(frequency, density, *BAND_HZ)
    except MeasureError as error:
        sys.exit(f"plot_noise: {error}")
    print(f"plot_noise: {rms * 1e6:.1f} uV rms from 18 to 470 kHz")

    # draw the density
    figure, axes = new_figure()
    axes.axvspan(*BAND_HZ, color="0.9", label=f"18 to 470 kHz, {rms * 1e6:.1f} uV rms")
    axes.semilogx(frequency, density * 1e9, label="input-referred density, source excluded")
    axes.set_xlim(frequency[0], frequency[-1])
    axes.set_ylim(0, None)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("noise density (nV/rtHz)")
    axes.legend(fontsize=8)
    save_figure("plot_noise", figure, axes, "knitpga input noise at 18 dB", args.label, args.output)


if __name__ == "__main__":
    main()
