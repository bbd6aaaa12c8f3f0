#!/usr/bin/env python3
"""Gain-control bench around the model, and reset test of gain_ctrl."""
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CELLS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
NETLIST = ROOT / "build/rtl/gain_ctrl.v"

# the RTL, then the mapped netlist on the kit's cell models
DESIGNS = {
    "rtl": ["rtl/gain_ctrl.sv"],
    "netlist": ["-DFUNCTIONAL", "-DUNIT_DELAY=#1", CELLS / "primitives.v", CELLS / "sky130_fd_sc_hd.v", NETLIST],
}


class BenchError(Exception):
    pass


def need_tool(name, pattern, lowest, *version_arguments):
    """Path of a tool whose version (major, minor) is at least `lowest`."""
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not installed")
    result = subprocess.run([path, *version_arguments], capture_output=True, text=True)
    match = re.search(pattern, result.stdout + result.stderr)
    if not match:
        raise BenchError(f"cannot read the version of {path}")
    if (int(match.group(1)), int(match.group(2))) < lowest:
        raise BenchError(f"{path} is version {match.group(1)}.{match.group(2)}, "
                         f"and {lowest[0]}.{lowest[1]:03d} or later must come first on PATH")
    return path


def run(command, log, what):
    """Run a tool with its output in `log`, and return that output."""
    result = subprocess.run([str(part) for part in command], cwd=ROOT, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        # Turn equals signs to colons, so that no echoed line reads as a figure.
        sys.stderr.write((result.stdout[-3000:] + result.stderr[-3000:]).replace("=", ":"))
        raise BenchError(f"{what} failed, exit status {result.returncode}, log in {log}")
    return result.stdout


def figure(text, name, what):
    """The one value printed as 'name = N' in `text`."""
    values = re.findall(rf"^{name} = (\d+)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise BenchError(f"{what} printed {len(values)} '{name} = N' lines, expected one")
    return int(values[0])


def logic_bench(work):
    verilator = need_tool("verilator", r"Verilator (\d+)\.(\d+)", (5, 46), "--version")
    build = work / "logic_tb"
    shutil.rmtree(build, ignore_errors=True)

    # The bench's delays are computed but never zero, so Verilator can drop its #0 support.
    print("logic: building tb/logic_tb.sv around model/pga_model.sv in Verilator")
    run([verilator, "--binary", "--timing", "--no-sched-zero-delay", "--timescale", "1ns/1ps", "-j", "2",
         "--Mdir", build, "--top-module", "logic_tb", "-o", "logic_tb",
         "rtl/gain_ctrl.sv", "model/pga_model.sv", "tb/logic_tb.sv"], work / "logic_build.log", "Verilator build")

    print("logic: running the gain-control bench")
    output = run([build / "logic_tb"], work / "logic_tb.log", "logic bench")
    if "Verilog $finish" not in output:
        raise BenchError("the logic bench did not reach $finish")
    for line in output.splitlines():
        if "FAIL" in line:
            print(line)
    return figure(output, "failures", "the logic bench")


def reset_test(work):
    iverilog = need_tool("iverilog", r"version (\d+)\.(\d+)", (12, 0), "-V")
    vvp = need_tool("vvp", r"version (\d+)\.(\d+)", (12, 0), "-V")
    for path in (NETLIST, CELLS / "primitives.v", CELLS / "sky130_fd_sc_hd.v"):
        if not path.is_file():
            raise BenchError(f"{path} is missing (run `make rtl` for the netlist)")

    unknown = {}
    for name, files in DESIGNS.items():
        image = work / f"reset_{name}.vvp"
        print(f"logic: reset test on the {name} in Icarus")
        run([iverilog, "-g2012", "-o", image, *files, "tb/reset_tb.sv"], work / f"reset_{name}_build.log",
            f"Icarus build of the {name}")
        output = run([vvp, "-n", image], work / f"reset_{name}.log", f"reset test of the {name}")
        unknown[name] = figure(output, "unknown_outputs", f"the reset test of the {name}")
        print(f"logic: {unknown[name]} unknown output bits on the {name}")
    return sum(unknown.values())


def release_test(work):
    """Failed checks of the reset codes held for four edges after release (DR15), on the RTL and the netlist."""
    iverilog = need_tool("iverilog", r"version (\d+)\.(\d+)", (12, 0), "-V")
    vvp = need_tool("vvp", r"version (\d+)\.(\d+)", (12, 0), "-V")
    failures = 0
    for name, files in DESIGNS.items():
        image = work / f"release_{name}.vvp"
        print(f"logic: reset release test on the {name} in Icarus")
        run([iverilog, "-g2012", "-o", image, *files, "tb/reset_release_tb.sv"], work / f"release_{name}_build.log",
            f"Icarus build of the {name}")
        output = run([vvp, "-n", image], work / f"release_{name}.log", f"reset release test of the {name}")
        counts = re.findall(r"^(\d+) checks, (\d+) failures\s*$", output, re.MULTILINE)
        if len(counts) != 1 or int(counts[0][0]) == 0:
            raise BenchError(f"the reset release test of the {name} printed no count of its checks")
        for line in output.splitlines():
            if "FAIL" in line:
                print(line)
        failures += int(counts[0][1])
        print(f"logic: {counts[0][1]} of {counts[0][0]} release checks failed on the {name}")
    return failures


def main():
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        failures = logic_bench(work)
        unknown_outputs = reset_test(work)
        failures += release_test(work)
    except BenchError as error:
        sys.exit(f"logic: {error}")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown_outputs}")


if __name__ == "__main__":
    main()
