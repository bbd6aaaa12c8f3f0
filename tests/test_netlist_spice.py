"""Standard-cell netlist writer against small extracted cells."""
import pathlib
import subprocess
import sys

CASES = pathlib.Path(__file__).parent / "cases" / "netlist"
WRITER = pathlib.Path(__file__).parent.parent / "scripts" / "netlist_spice.py"


def write(tmp_path, extracted):
    output = tmp_path / "nand_only.spice"
    result = subprocess.run([sys.executable, str(WRITER), str(CASES / "nand_only.json"), "nand_only",
                             "--library", str(CASES / "library.spice"), "--extracted", str(CASES / extracted),
                             "--output", str(output)], capture_output=True, text=True)
    return result, output


def test_extracted_cell_written(tmp_path):
    print("writing a NAND from its extraction")
    result, output = write(tmp_path, "good")
    assert result.returncode == 0, result.stderr
    lines = output.read_text().splitlines()
    assert "Xu1 a b vss vss vdd vdd y ext_sky130_fd_sc_hd__nand2_1" in lines
    assert ".subckt ext_sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y" in lines
    assert "C0 VPWR Y 0.2f" in lines and not any(line.startswith("C1 ") for line in lines)
    assert sum(line.startswith("X") for line in lines) == 5


def test_cell_list(tmp_path):
    print("listing the mapped cells")
    result = subprocess.run([sys.executable, str(WRITER), str(CASES / "nand_only.json"), "nand_only", "--list-cells"],
                            capture_output=True, text=True)
    assert result.returncode == 0 and result.stdout.split() == ["sky130_fd_sc_hd__nand2_1"]


def test_wrong_port_fails(tmp_path):
    print("refusing an extraction with a port of its own")
    result, output = write(tmp_path, "wrong_port")
    assert result.returncode != 0 and "ports" in result.stderr
    assert not output.exists()


def test_other_device_fails(tmp_path):
    print("refusing an extraction with a transistor of another width")
    result, output = write(tmp_path, "narrow_device")
    assert result.returncode != 0 and "transistors" in result.stderr
    assert not output.exists()


def test_missing_extraction_fails(tmp_path):
    print("refusing a cell with no extraction")
    result, output = write(tmp_path, "empty")
    assert result.returncode != 0 and "cannot read" in result.stderr
    assert not output.exists()
