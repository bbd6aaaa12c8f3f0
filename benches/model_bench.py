#!/usr/bin/env python3
"""Real-number model fitted at the corner, against the transistors."""
import math
import pathlib
import re
import subprocess
import sys
import time

# Keep Python's bytecode out of the project, so the run writes only to its own folder.
sys.dont_write_bytecode = True
ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure import model_fit  # noqa: E402
from measure.response import magnitude_db, response_figures  # noqa: E402
from measure.spectrum import worst_gain_error  # noqa: E402
from measure.table import MeasureError, read_columns  # noqa: E402
from spice_command import BenchError, environment, run_ngspice  # noqa: E402

LEVELS = ["cells/pga_top.spice"]
MODEL_SOURCES = ["model/pga_model.sv", "rtl/gain_ctrl.sv", "model/wave_tb.sv"]
SPICE_INIT = ["set ngbehavior=hsa", "set ng_nomodcheck", "set num_threads=1"]
VERILATOR_LOWEST = (5, 46)

# codes deck: legs on in each pass, and the code that selects them
LEGS_CODE = {0: 3, 1: 2, 2: 1, 3: 0}

# trim codes of the fit: both ends of the range and the reset code
FIT_TRIMS = (0, 3, 7)
COMPARED_TRIMS = (0, 7)
CODES_WRDATA = "  wrdata ac_{$legs}.txt v(out)"

# stage 1 asked for 2 V peak at 18 dB, past both of its limits at every corner
CLIP_SOURCE_V = 0.25
CLIP_HZ = 50e3

# model run: codes 3, 2, 1, 0, each measured over 20 periods once settled
TONE_HZ = 100e3
TONE_V = 0.02
STEP_NS = 10
PERIODS = 20
WINDOWS_US = {3: (0, 300), 2: (300, 520), 1: (520, 740), 0: (740, 960)}
RUN_END_US = 960


def say(text):
    print(f"model: {text}", flush=True)


def wrap_deck(body_path, title, settings, replace=None, before_end=()):
    """A deck of the run: the body of `body_path` under our own title and includes.

    The body's includes of the levels above the cells are dropped, because the new deck
    includes them by absolute path. `replace` maps whole lines to their new text, and
    `before_end` goes in ahead of .endc. Each must match exactly once.
    """
    lines = (ROOT / body_path).read_text().splitlines()
    body = []
    for line in lines[1:]:
        if line.lower().startswith(".include"):
            if line.split()[1:] not in ([level] for level in LEVELS):
                raise BenchError(f"{body_path} has '{line}', which this bench does not expect")
            continue
        body.append(line)

    for old, new in (replace or {}).items():
        if body.count(old) != 1:
            raise BenchError(f"{body_path} does not hold the line '{old}' exactly once")
        body[body.index(old)] = new
    if before_end:
        if body.count(".endc") != 1:
            raise BenchError(f"{body_path} has no single .endc")
        at = body.index(".endc")
        body[at:at] = list(before_end)

    includes = [settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"]] + [str(ROOT / level) for level in LEVELS]
    return "\n".join([title] + [f".include {path}" for path in includes] + body) + "\n"


def trim_line(bit, trim):
    """The source of one trim_on pin in benches/ac_codes.sp, at trim code `trim`."""
    level = "{vdd}" if (trim >> bit) & 1 else "0"
    return f"vtrim{bit} trim_on{bit} 0 dc {level}"


def simulate_transistors(run, settings):
    corner = settings["SIGNOFF_CORNER"]
    (run / ".spiceinit").write_text("\n".join(SPICE_INIT) + "\n")

    # response at each gain code, at each trim code of the fit
    for trim in FIT_TRIMS:
        replace = {trim_line(bit, model_fit.RESET_TRIM): trim_line(bit, trim) for bit in range(3)}
        replace[CODES_WRDATA] = f"  wrdata ac_trim{trim}_{{$legs}}.txt v(out)"
        codes = wrap_deck("benches/ac_codes.sp",
                          f"knitpga model fit, response at each gain code, trim code {trim}, {corner}", settings,
                          replace=replace)
        run_ngspice(run, f"fit_codes_trim{trim}", codes, [f"ac_trim{trim}_{legs}.txt" for legs in LEGS_CODE], say)

    # input-referred noise
    noise = wrap_deck("benches/noise.sp", f"knitpga model fit, input-referred noise, {corner}", settings)
    run_ngspice(run, "fit_noise", noise, ["input_noise.txt"], say)

    # offset and vcm from the operating point, then stage 1 driven into its limits
    large = wrap_deck(
        "benches/offset.sp", f"knitpga model fit, offset and stage 1 limits, {corner}", settings,
        replace={"vsrc src 0 dc {0.361*vdd} ac 1":
                 f"vsrc src 0 dc {{0.361*vdd}} sin({{0.361*vdd}} {CLIP_SOURCE_V} {CLIP_HZ:.0f})"},
        before_end=["", "* stage 1 driven into both limits at 18 dB",
                    "save xdut.stage1_out",
                    f"tran 20n {2 / CLIP_HZ * 1e6:.0f}u",
                    "wrdata clip_wave.txt v(xdut.stage1_out)"])
    log = run_ngspice(run, "fit_large", large, ["clip_wave.txt"], say)
    offset = re.search(r"^offset_mv = (\S+)\s*$", log, re.MULTILINE)
    vcm = re.search(r"^op: supply \S+ uA, vcm (\S+) V, out \S+ V", log, re.MULTILINE)
    if not offset or not vcm:
        raise BenchError("fit_large.log gives no offset or no vcm")
    return float(offset.group(1)) * 1e-3, float(vcm.group(1))


def read_responses(run):
    """Transistor responses keyed by (trim code, gain code), and their frequency axis."""
    responses = {}
    axis = None
    for trim in FIT_TRIMS:
        for legs, code in LEGS_CODE.items():
            frequency, real, imaginary = read_columns(run / f"ac_trim{trim}_{legs}.txt", 3)
            if axis is not None and (frequency.size != axis.size or not (frequency == axis).all()):
                raise BenchError(f"ac_trim{trim}_{legs}.txt has another frequency axis")
            axis = frequency
            responses[(trim, code)] = real + 1j * imaginary
    return axis, responses


def fit(run, settings, offset_v, vcm_v):
    frequency, responses = read_responses(run)
    parameters, residual = model_fit.fit_trimmed_response(frequency, responses)
    transistors_db = {code: model_fit.gain_db_at(frequency, responses[(model_fit.RESET_TRIM, code)], TONE_HZ)
                      for code in model_fit.CODES}
    say(f"fit of the four gain codes at trim codes {', '.join(map(str, FIT_TRIMS))}, "
        f"rms log residual {residual:.4f}")

    # pole placement at the reset code alone, where no trim scaling is assumed
    placement, placement_residual = model_fit.fit_response(
        frequency, {code: responses[(model_fit.RESET_TRIM, code)] for code in model_fit.CODES})
    pair_hz = placement["f_pair_hz"]
    say(f"placement at trim code {model_fit.RESET_TRIM}: pair {pair_hz / 1e3:.1f} kHz, Q {placement['q_pair']:.4f}, "
        f"rms log residual {placement_residual:.4f}")
    for code in sorted(model_fit.CODES, reverse=True):
        pole_hz = placement[f"f_pole_code{code}_hz"]
        say(f"placement at trim code {model_fit.RESET_TRIM}: real pole at gain code {code} {pole_hz / 1e3:.1f} kHz, "
            f"{(pole_hz / pair_hz - 1) * 100:+.1f} % from the pair")

    noise_frequency, density = read_columns(run / "input_noise.txt", 2)
    parameters["noise_v_per_rthz"] = model_fit.white_density(noise_frequency, density)

    clip_time, stage1 = read_columns(run / "clip_wave.txt", 2)
    parameters["clip_low_v"], parameters["clip_high_v"] = model_fit.clip_levels(clip_time, stage1, CLIP_HZ)
    parameters["offset_v"] = offset_v
    parameters["vcm_v"] = vcm_v

    for name in model_fit.PARAMETERS:
        say(f"fitted {name} {parameters[name]:.6g}")
    path = run / "pga_params.txt"
    corner = settings["SIGNOFF_CORNER"]
    model_fit.write_parameters(path, parameters, f"knitpga model parameters fitted to the transistors at {corner}")
    return parameters, transistors_db, path, frequency, responses


def compare_trims(parameters, frequency, responses):
    """The model's upper corner and 2 MHz attenuation at 18 dB against the transistors', at the compared trims."""
    figures = {}
    for trim in COMPARED_TRIMS:
        model = model_fit.discrete_response(frequency, STEP_NS * 1e-9, parameters["gain_code3"],
                                            **model_fit.code_shape(parameters, 3, trim))
        for source, response in (("model", model), ("transistor", responses[(trim, 3)])):
            measured = response_figures(frequency, magnitude_db(response))
            figures[f"{source}_f_high_trim{trim}_khz"] = measured["f_high_khz"]
            figures[f"{source}_atten_2m_trim{trim}_db"] = measured["atten_2m_db"]
        say(f"trim code {trim} at 18 dB: upper corner {figures[f'model_f_high_trim{trim}_khz']:.1f} kHz in the model, "
            f"{figures[f'transistor_f_high_trim{trim}_khz']:.1f} kHz on transistors; 2 MHz attenuation "
            f"{figures[f'model_atten_2m_trim{trim}_db']:.2f} and {figures[f'transistor_atten_2m_trim{trim}_db']:.2f} dB")
    return figures


def write_stimulus(path, source_dc):
    with open(path, "w") as target:
        for index in range(RUN_END_US * 1000 // STEP_NS):
            # half a step off the model's own updates
            moment_ns = STEP_NS * index + STEP_NS / 2
            code = next(code for code, (start, end) in WINDOWS_US.items() if start * 1e3 <= moment_ns < end * 1e3)
            level = source_dc + TONE_V * math.sin(2 * math.pi * TONE_HZ * moment_ns * 1e-9)
            target.write(f"{moment_ns:.1f} {code} {level:.9e}\n")


def check_verilator():
    """Stop on a Verilator older than the first with --no-sched-zero-delay."""
    result = subprocess.run(["verilator", "--version"], capture_output=True, text=True)
    match = re.search(r"Verilator (\d+)\.(\d+)", result.stdout)
    if result.returncode != 0 or not match:
        raise BenchError("cannot read the version of verilator")
    if (int(match.group(1)), int(match.group(2))) < VERILATOR_LOWEST:
        raise BenchError(f"verilator is {match.group(1)}.{match.group(2)}, and "
                         f"{VERILATOR_LOWEST[0]}.{VERILATOR_LOWEST[1]:03d} or later must come first on PATH")


def build_model(run):
    check_verilator()
    run = pathlib.Path(run).resolve()
    folder = run / "verilator"
    command = ["verilator", "--binary", "--timing", "--timescale", "1ns/1ps", "--no-sched-zero-delay", "-Wall",
               "-j", "2", "--top-module", "wave_tb", "-Mdir", str(folder)]
    command += [str(ROOT / source) for source in MODEL_SOURCES]
    start = time.monotonic()
    with open(run / "verilator.log", "w") as target:
        status = subprocess.run(command, cwd=run, stdout=target, stderr=subprocess.STDOUT).returncode
    say(f"verilator built the model in {time.monotonic() - start:.0f} s, exit status {status}")
    binary = folder / "Vwave_tb"
    if status != 0 or not binary.is_file():
        raise BenchError(f"verilator failed, see {run / 'verilator.log'}")
    return binary


def run_model(run, binary, parameters_path, seed, source_dc):
    stimulus = run / "model_stimulus.txt"
    response = run / "model_response.txt"
    write_stimulus(stimulus, source_dc)
    command = [str(binary), f"+stimulus={stimulus}", f"+response={response}",
               f"+pga_params={parameters_path}", f"+pga_seed={seed}"]
    with open(run / "model_run.log", "w") as target:
        status = subprocess.run(command, cwd=run, stdout=target, stderr=subprocess.STDOUT).returncode
    if status != 0 or "wave_tb: " not in (run / "model_run.log").read_text():
        raise BenchError(f"the model run failed, see {run / 'model_run.log'}")

    moment, inp, out = read_columns(response, 3)
    return {code: model_fit.window_gain_db(moment * 1e-9, inp, out, end * 1e-6, TONE_HZ, PERIODS)
            for code, (_, end) in WINDOWS_US.items()}


def main():
    start = time.monotonic()
    try:
        settings = environment()
        run = pathlib.Path(settings["SIGNOFF_DIR"])
        offset_v, vcm_v = simulate_transistors(run, settings)
        parameters, transistors_db, parameters_path, frequency, responses = fit(run, settings, offset_v, vcm_v)
        trim_figures = compare_trims(parameters, frequency, responses)
        binary = build_model(run)
        source_dc = 0.361 * float(settings["SIGNOFF_VDD"])
        model_db = run_model(run, binary, parameters_path, settings["seed"], source_dc)

        # compare with the transistors and the fitted chain
        for code in sorted(model_db, reverse=True):
            chain = model_fit.chain_response([TONE_HZ], parameters[f"gain_code{code}"],
                                             **model_fit.code_shape(parameters, code))[0]
            say(f"code {code}: transistors {transistors_db[code]:.3f} dB, "
                f"fitted chain {20 * math.log10(abs(chain)):.3f} dB, model run {model_db[code]:.3f} dB, "
                f"difference {model_db[code] - transistors_db[code]:+.3f} dB")
        code, error = worst_gain_error(model_db, transistors_db)
    except (BenchError, MeasureError) as error:
        sys.exit(f"model: {error}")
    say(f"worst at code {code}, {time.monotonic() - start:.0f} s in all")
    print(f"gain_error_db = {error:.4f}")
    for name, value in trim_figures.items():
        print(f"{name} = {value:.3f}")


if __name__ == "__main__":
    main()
