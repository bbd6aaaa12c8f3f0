#!/usr/bin/env python3
"""Output spectrum of the 50 kHz tone from the thd bench."""
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from measure.spectrum import thd_db, tone_amplitude, tone_spectrum  # noqa: E402
from measure.table import MeasureError  # noqa: E402
from plotting import new_figure, parse_arguments, read_table, save_figure  # noqa: E402

TONE_HZ = 50e3
PERIODS = 10
HARMONICS = 9


def main():
    args = parse_arguments(__doc__, "thd")
    time, out = read_table("plot_thd", args.run / "out_wave.txt", 2)

    # take the spectrum of the last periods
    try:
        frequency, amplitude = tone_spectrum(time, out, TONE_HZ, PERIODS)
        level_vpp = 2 * tone_amplitude(time, out, TONE_HZ, PERIODS)
        distortion = thd_db(time, out, TONE_HZ, PERIODS, HARMONICS)
    except MeasureError as error:
        sys.exit(f"plot_thd: {error}")
    print(f"plot_thd: {level_vpp * 1e3:.1f} mVpp, THD {distortion:.1f} dB")

    # draw the bins up to 500 kHz in dB of the tone
    relative = 20 * np.log10(np.maximum(amplitude, 1e-12) / amplitude[PERIODS])
    shown = (frequency > 0) & (frequency <= 500e3)
    harmonics = np.arange(2, HARMONICS + 1) * PERIODS
    figure, axes = new_figure()
    axes.vlines(frequency[shown] / 1e3, -180, relative[shown], color="C0", linewidth=1)
    axes.plot(frequency[harmonics] / 1e3, relative[harmonics], "o", color="C1", markersize=4,
              label=f"harmonics 2 to {HARMONICS}, THD {distortion:.1f} dB")
    axes.set_xlim(0, 500)
    axes.set_ylim(-180, 10)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("output (dB of the 50 kHz tone)")
    axes.legend(fontsize=8)
    title = f"knitpga output spectrum, 50 kHz at {level_vpp * 1e3:.0f} mVpp, 18 dB"
    save_figure("plot_thd", figure, axes, title, args.label, args.output)


if __name__ == "__main__":
    main()
