"""gain_ctrl in Icarus."""
import os
import pathlib
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CELLS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
NETLIST = ROOT / "build/rtl/gain_ctrl.v"


def run_icarus(tmp_path, *arguments):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog (iverilog, vvp) is not installed")
    image = tmp_path / "sim.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, arguments)], check=True)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, check=True)
    print(result.stdout)
    return result.stdout


def mapped_netlist():
    if not NETLIST.exists():
        pytest.fail("build/rtl/gain_ctrl.v is missing: run `make rtl` first")
    return ["-DFUNCTIONAL", "-DUNIT_DELAY=#1", CELLS / "primitives.v", CELLS / "sky130_fd_sc_hd.v", NETLIST]


def design(kind):
    return [ROOT / "rtl/gain_ctrl.sv"] if kind == "rtl" else mapped_netlist()


@pytest.mark.parametrize("kind", ["rtl", "netlist"])
def test_skewed_pins_select_old_or_new_codes(tmp_path, kind):
    output = run_icarus(tmp_path, *design(kind), ROOT / "tb/gain_ctrl_skew_tb.sv")
    assert "640 code changes, 0 failures" in output
    assert "\nPASS\n" in output


@pytest.mark.parametrize("kind", ["rtl", "netlist"])
def test_reset_codes_hold_until_the_fourth_edge(tmp_path, kind):
    output = run_icarus(tmp_path, *design(kind), ROOT / "tb/reset_release_tb.sv")
    assert "42 checks, 0 failures" in output
    assert "\nPASS\n" in output


@pytest.mark.parametrize("kind", ["rtl", "netlist"])
def test_reset_leaves_no_unknown_output(tmp_path, kind):
    output = run_icarus(tmp_path, *design(kind), ROOT / "tb/reset_tb.sv")
    assert "\nunknown_outputs = 0\n" in output
