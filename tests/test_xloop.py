import shutil
import sys
from pathlib import Path

import pytest

import toolrun

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import xloop  # noqa: E402
from wrdata import WaveError  # noqa: E402

PORTS = "vin lp bp hp vcm iref vdd vss"
EXTRACTED = f"""* extracted
.subckt dibiq_filter {PORTS}
X1 xdvcc2_nd x2 xdvcc2_sb1 xdvcc2_sb1 sg13_hv_pmos w=8e-05 l=0.5u ng=8
X2 x2 vbnc xdvcc2_nx vss sg13_hv_nmos w=2e-05 l=1u ng=4
X3 xdvcc1_nd x1 xdvcc1_sb1 xdvcc1_sb1 sg13_hv_pmos w=8e-05 l=0.5u ng=8
X4 x2 vss cap_cmim l=12u w=12u
Cw1 x1 x2 1e-15
.ends dibiq_filter
"""
SCHEMATIC = f"""* schematic
.subckt dibiq_filter {PORTS}
+ g0 g1
xdvcc1 vin lp x1 x1 hp vcm vbt vbp vbpc vbnc vdd vss dvcc
xdvcc2 hp vcm x2
+ x2 bp vcm vbt vbp vbpc vbnc vdd vss dvcc
xx2 x2 vcm vss dibiq_xload
.ends dibiq_filter
"""


def run_tool(*args):
    return toolrun.run("xloop.py", *args)


def body(text):
    return [line.split() for line in text.splitlines()[1:-1]]


# opening the loops

def test_extracted_gates_move_to_their_own_node():
    text, moved = xloop.open_loops(EXTRACTED, loops=(1, 2))
    header = text.splitlines()[0].split()
    assert header == [".subckt", "dibiq_filter_open", *PORTS.split(), "x1", "x2", "xs1", "xs2"]
    assert text.splitlines()[-1] == ".ends dibiq_filter_open"
    lines = body(text)
    assert lines[0][:5] == ["X1", "xdvcc2_nd", "xs2", "xdvcc2_sb1", "xdvcc2_sb1"]
    assert lines[2][:3] == ["X3", "xdvcc1_nd", "xs1"]
    assert moved == {"x1": 1, "x2": 1}


def test_other_pins_on_x_stay():
    lines = body(xloop.open_loops(EXTRACTED, loops=(1, 2))[0])
    assert lines[1][:3] == ["X2", "x2", "vbnc"]
    assert lines[3][:3] == ["X4", "x2", "vss"]
    assert lines[4] == ["Cw1", "x1", "x2", "1e-15"]


def test_every_finger_moves():
    fingers = EXTRACTED.replace("X3 xdvcc1_nd", "X5 xdvcc2_nd x2 xdvcc2_sb1 xdvcc2_sb1 sg13_hv_pmos w=1e-05\nX3 xdvcc1_nd")
    _, moved = xloop.open_loops(fingers, loops=(1, 2))
    assert moved == {"x1": 1, "x2": 2}


def test_schematic_xs_pin_moves():
    text, moved = xloop.open_loops(SCHEMATIC, loops=(1, 2))
    lines = body(text)
    assert lines[0][:6] == ["xdvcc1", "vin", "lp", "x1", "xs1", "hp"]
    assert lines[1][:6] == ["xdvcc2", "hp", "vcm", "x2", "xs2", "bp"]
    assert lines[2][:2] == ["xx2", "x2"]
    assert text.splitlines()[0].split()[-6:] == ["g0", "g1", "x1", "x2", "xs1", "xs2"]
    assert moved == {"x1": 1, "x2": 1}


def test_a_loop_without_its_gate_fails():
    with pytest.raises(WaveError, match="x3"):
        xloop.open_loops(EXTRACTED, loops=(1, 2, 3))


def test_a_missing_or_broken_cell_fails():
    with pytest.raises(WaveError, match="0 subcircuits"):
        xloop.open_loops(EXTRACTED.replace("dibiq_filter", "dibiq_core"), loops=(1, 2))
    with pytest.raises(WaveError, match="no .ends"):
        xloop.open_loops(EXTRACTED.replace(".ends dibiq_filter", ""), loops=(1, 2))
    with pytest.raises(WaveError, match="ports already"):
        xloop.open_loops(EXTRACTED.replace(PORTS, PORTS + " xs2"), loops=(1, 2))


# the bench on a stand-in filter with four known loops

def two_stage_margin(cx):
    return toolrun.two_pole_margin(1e-3 * 1e6 * 2e-3 * 5e3, 1e6 * 100e-12, 5e3 * cx)


def test_margins_of_a_known_filter(tmp_path):
    assert shutil.which("ngspice"), "ngspice is needed for this check"
    header = tmp_path / "header.spice"
    header.write_text("* stand-in\n.temp 27\n.param vdd=3.3\n.param vcm=1.65\n")
    result = run_tool("--dir", tmp_path, "--header", header, "--netlist", CASES / "xloop_filter.sp")
    assert result.returncode == 0, result.stderr
    found = toolrun.figures(result.stdout)
    for loop in (1, 2, 3, 4):
        margin, ugf = two_stage_margin(loop * 1e-12)
        assert found[f"pm_x{loop}_deg"] == pytest.approx(margin, abs=0.1)
        assert found[f"ugf_x{loop}_mhz"] == pytest.approx(ugf / 1e6, rel=3e-3)
    assert found["pm_x1_deg"] - found["pm_x4_deg"] > 10


def test_a_failed_simulation_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* stand-in\n.temp 27\n.param vdd=3.3\n")
    result = run_tool("--dir", tmp_path, "--header", header, "--netlist", CASES / "xloop_filter.sp")
    toolrun.assert_fails(result, "ngspice failed")
    assert result.stdout == ""


def test_command_fails_without_its_corner(tmp_path):
    toolrun.assert_fails(run_tool("--dir", tmp_path), "--header")
