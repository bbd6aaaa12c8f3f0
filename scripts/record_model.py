#!/usr/bin/env python3
"""Baseband record of the model fitted at each corner."""
import argparse
import math
import pathlib
import subprocess
import sys

import numpy as np
from scipy import signal

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from measure import model_fit  # noqa: E402
from measure.baseband import gfsk_phase, lowest, snr_db  # noqa: E402
from measure.records import corner_settings, describe_corner, read_figures, record_arguments  # noqa: E402
from measure.table import MeasureError, read_columns  # noqa: E402
from model_bench import BenchError, build_model  # noqa: E402

STEP_NS = 10
SAMPLES_PER_SYMBOL = 100
SETTLE_SYMBOLS = 100
MEASURED_SYMBOLS = 500
WANTED_V = 0.019
INTERFERER_DB = 17
INTERFERER_HZ = 2e6
CODE = 3
SEED = 1


def say(text):
    print(f"record_model: {text}", flush=True)


def stimulus(path, source_dc, interferer):
    bits = np.random.default_rng(SEED).integers(0, 2, SETTLE_SYMBOLS + MEASURED_SYMBOLS)
    phase = gfsk_phase(bits, SAMPLES_PER_SYMBOL)
    moments = np.arange(phase.size) * STEP_NS + STEP_NS / 2
    level = source_dc + WANTED_V * np.cos(phase)
    if interferer:
        level += WANTED_V * 10 ** (INTERFERER_DB / 20) * np.sin(2 * math.pi * INTERFERER_HZ * moments * 1e-9)
    np.savetxt(path, np.column_stack((moments, np.full(moments.size, CODE), level)), fmt=["%.1f", "%d", "%.9e"])


def run(binary, folder, name, parameters, source_dc, interferer):
    stimulus_path = folder / f"{name}_stimulus.txt"
    response_path = folder / f"{name}_response.txt"
    stimulus(stimulus_path, source_dc, interferer)
    command = [str(binary), f"+stimulus={stimulus_path}", f"+response={response_path}",
               f"+pga_params={parameters}", f"+pga_seed={SEED}"]
    with open(folder / f"{name}.log", "w") as log:
        status = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise MeasureError(f"the model failed on {name}, see {folder / (name + '.log')}")
    moment, inp, out = read_columns(response_path, 3)
    settled = moment >= SETTLE_SYMBOLS * SAMPLES_PER_SYMBOL * STEP_NS
    return moment[settled] * 1e-9, inp[settled], out[settled]


def record_corner(binary, runs, corner, settings):
    folder = runs / corner / "spec" / "model" / corner
    parameters_path = folder / "pga_params.txt"
    parameters = model_fit.read_parameters(parameters_path)
    error_db = read_figures(folder / "command.log", ["gain_error_db"])["gain_error_db"]
    work = runs / "baseband" / corner
    work.mkdir(parents=True, exist_ok=True)

    # the clean record has no noise and no interferer
    quiet_path = work / "pga_params_quiet.txt"
    model_fit.write_parameters(quiet_path, dict(parameters, noise_v_per_rthz=0.0),
                               f"knitpga model parameters fitted at {corner}, noise off")
    source_dc = 0.361 * settings["vdd"]
    time, _, clean = run(binary, work, "clean", quiet_path, source_dc, False)
    _, _, noisy = run(binary, work, "noisy", parameters_path, source_dc, False)
    _, inp, loaded = run(binary, work, "loaded", parameters_path, source_dc, True)

    result = {
        "error_db": error_db,
        "out_mvpp": float(np.ptp(clean)) * 1e3,
        "snr_noise_db": snr_db(clean, noisy),
        "snr_loaded_db": snr_db(clean, loaded),
        "snr_fitted_out_db": snr_db(clean, loaded, remove=[INTERFERER_HZ], time=time),
        "parameters": parameters,
        "spectra": (signal.welch(inp - inp.mean(), fs=1e9 / STEP_NS, nperseg=16384),
                    signal.welch(loaded - loaded.mean(), fs=1e9 / STEP_NS, nperseg=16384)),
    }
    say(f"{corner}: wanted {result['out_mvpp']:.0f} mVpp at out, SNR {result['snr_noise_db']:.1f} dB with noise, "
        f"{result['snr_loaded_db']:.1f} dB with the interferer, "
        f"{result['snr_fitted_out_db']:.1f} dB with its tone fitted out")
    return result


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + " --- |" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def write_record(path, results, settings, corners, command, netlist, plot_name):
    interferer_mv = 2 * WANTED_V * 10 ** (INTERFERER_DB / 20) * 1e3
    worst, worst_snr = lowest({corner: results[corner]["snr_loaded_db"] for corner in corners})
    worst_fitted, worst_fitted_snr = lowest({corner: results[corner]["snr_fitted_out_db"] for corner in corners})
    residue_words = ""
    if all(results[corner]["snr_fitted_out_db"] > results[corner]["snr_loaded_db"] + 6 for corner in corners):
        residue_words = (" At every corner the SNR with the interferer is set by the 2 MHz tone that the filter"
                         " leaves at out.")
    if all(abs(results[corner]["snr_fitted_out_db"] - results[corner]["snr_noise_db"]) < 0.1 for corner in corners):
        residue_words += (" With the tone fitted out, every corner comes within 0.1 dB of its noise column, so the"
                          " interferer drives no stage 1 clipping in the model at this level. Note that the model"
                          " clips stage 1 hard at its fitted levels and has no softer distortion ahead of them, so it"
                          " does not show the THD rise that the transistors show near the rail at fast_low"
                          " (doc/interferer_record.md).")

    snr_rows = [[corner, describe_corner(settings[corner]), f"{results[corner]['error_db']:.3f}",
                 f"{results[corner]['out_mvpp']:.0f}", f"{results[corner]['snr_noise_db']:.1f}",
                 f"{results[corner]['snr_loaded_db']:.1f}", f"{results[corner]['snr_fitted_out_db']:.1f}"]
                for corner in corners]
    parameter_rows = []
    for corner in corners:
        values = results[corner]["parameters"]
        parameter_rows.append([
            corner, f"{20 * math.log10(values['gain_code3']):.2f}", f"{values['f_highpass_hz'] / 1e3:.1f}",
            f"{values['f_pole_code3_hz'] / 1e3:.0f}", f"{values['f_pair_hz'] / 1e3:.0f}", f"{values['q_pair']:.3f}",
            f"{values['noise_v_per_rthz'] * 1e9:.1f}", f"{values['offset_v'] * 1e3:.2f}",
            f"{values['clip_low_v']:.3f} and {values['clip_high_v']:.3f}"])

    text = f"""# knitpga model with a GFSK baseband

This page was generated by `{command}`. Every figure on it comes from the real-number model (model/pga_model.sv under Verilator), with its parameters fitted at each corner to the transistors, {netlist}, by the model bench (`signoff sim signoff/knitpga.toml model --corner CORNER`).

The model runs at the 18 dB code. Its input is a GFSK baseband of modulation index 0.5 at 1 Msym/s with a Gaussian filter of BT 0.5, carrying {SETTLE_SYMBOLS + MEASURED_SYMBOLS} random bits (seed {SEED}), of which the in-phase part is applied. The wanted level is {2 * WANTED_V * 1e3:.0f} mVpp at the source EMF, which gives close to the 400 mVpp full scale at out. A 2 MHz tone {INTERFERER_DB} dB above the wanted signal ({interferer_mv:.0f} mVpp) is added at the source for the interferer column. The first {SETTLE_SYMBOLS} symbols let the high-pass settle, and the last {MEASURED_SYMBOLS} are measured.

The SNR is the power of the clean record (no interferer and no noise) at out over the power of its difference from the record with noise, or with noise and the interferer. The last column fits the 2 MHz tone out of that difference first, so it keeps only noise and what clipping adds. The noise comes from the model's seeded source (seed {SEED}), sized from the .noise density of the corner. The gain error is the model bench's figure at the corner.

{table(["corner", "process, supply, temperature", "model gain error at 100 kHz (dB)", "wanted at out (mVpp)",
        "SNR with noise (dB)", "SNR with noise and interferer (dB)", "same, 2 MHz tone fitted out (dB)"], snr_rows)}

The lowest SNR with the interferer is {worst_snr:.1f} dB, at {worst}. With the 2 MHz tone fitted out, the lowest is {worst_fitted_snr:.1f} dB, at {worst_fitted}.{residue_words}

## Fitted parameters

The gain is the fitted factor G of the 18 dB code, ahead of the high-pass and the poles, so it reads above the gain at 100 kHz. The real pole and the pair are those of the model's fit over trim codes 0, 3 and 7, at the reset code and the 18 dB code, and the model bench prints the placement of the reset code's own fit beside them. The noise is the white input-referred density that has the same rms from 18 to 470 kHz as the .noise result. The clip levels are stage 1's output limits, measured with stage 1 driven into both of them at 50 kHz.

{table(["corner", "G at 18 dB (dB)", "high-pass (kHz)", "real pole (kHz)", "pair (kHz)", "Q",
        "noise (nV/rtHz)", "offset (mV)", "stage 1 clip levels (V)"], parameter_rows)}

![Spectra of the model with the interferer]({plot_name})
"""
    path.write_text(text)


def plot(path, results, corners, label):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6.4, 3.6), dpi=90)
    (frequency, power), _ = results[corners[0]]["spectra"]
    axes.semilogx(frequency[1:], 10 * np.log10(power[1:]), color="0.6", linewidth=0.8,
                  label=f"source EMF ({corners[0]})")
    for corner in corners:
        _, (frequency, power) = results[corner]["spectra"]
        axes.semilogx(frequency[1:], 10 * np.log10(power[1:]), linewidth=0.8, label=f"out, {corner}")
    axes.set_xlim(10e3, 10e6)
    axes.set_ylim(-170, -20)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("density (dB V²/Hz)")
    axes.set_title("knitpga model, GFSK and 2 MHz interferer, 18 dB", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower left")
    figure.text(0.01, 0.01, label, fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path)
    pyplot.close(figure)
    say(f"wrote {path}, {path.stat().st_size // 1024} KB")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", type=pathlib.Path, help="folder of the model bench's runs, one a corner")
    parser.add_argument("record", type=pathlib.Path, help="the Markdown record to write")
    parser.add_argument("picture", type=pathlib.Path, help="the spectrum plot to write")
    args, corners, netlist = record_arguments(parser)
    try:
        settings = corner_settings(args.config, wanted=corners)

        say("building the model")
        binary = build_model(args.runs)
        results = {corner: record_corner(binary, args.runs, corner, settings[corner]) for corner in corners}
        plot(args.picture, results, corners, f"model fitted to the transistors, {netlist}, {args.command}")
        write_record(args.record, results, settings, corners, args.command, netlist,
                     args.picture.relative_to(args.record.parent) if args.picture.parent == args.record.parent
                     else args.picture)
    except (BenchError, MeasureError) as error:
        sys.exit(f"record_model: {error}")
    say(f"wrote {args.record}")


if __name__ == "__main__":
    main()
