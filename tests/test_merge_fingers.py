import pytest

import toolrun

NETLIST = """\
* cell, extracted by Magic
.subckt cell a b vss
X0 a g b vss sg13_hv_nmos ad=1p pd=5u as=2p ps=10u w=5u l=0.45u pre_layout=0
X1 b g a vss sg13_hv_nmos ad=3p pd=15u as=4p ps=20u w=5u l=0.45u pre_layout=0
X2 a g b vss sg13_hv_nmos ad=1p pd=5u as=2p ps=10u w=5u l=1u pre_layout=0
X3 a vss rppd l=20u w=1u b=0
C0 a vss 1.5f
.ends cell
"""


def run_tool(*args):
    return toolrun.run("merge_fingers.py", *args)


def merged(tmp_path, text=NETLIST):
    source, out = tmp_path / "in.spice", tmp_path / "out.spice"
    source.write_text(text)
    result = run_tool(source, out)
    return result, (out.read_text().splitlines() if out.exists() else [])


def parameters(line):
    return dict(word.split("=") for word in line.split()[6:])


def test_swapped_fingers_merge_with_their_areas_on_their_nets(tmp_path):
    result, lines = merged(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "3 MOS fingers merged into 2 devices" in result.stderr
    first = next(line for line in lines if line.startswith("X0 "))
    assert first.split()[1:6] == ["a", "g", "b", "vss", "sg13_hv_nmos"]
    values = parameters(first)
    assert float(values["w"]) == pytest.approx(10e-6)
    assert values["ng"] == "2"
    # net a: X0's drain (1p) and X1's source (4p); net b: X0's source (2p) and X1's drain (3p)
    assert float(values["ad"]) == pytest.approx(5e-12)
    assert float(values["as"]) == pytest.approx(5e-12)
    assert float(values["pd"]) == pytest.approx(25e-6)
    assert float(values["ps"]) == pytest.approx(25e-6)
    assert not any(line.startswith("X1 ") for line in lines)


def test_other_lengths_and_devices_are_kept(tmp_path):
    _, lines = merged(tmp_path)
    assert any(line.startswith("X2 ") and "ng=1" in line for line in lines)
    assert "X3 a vss rppd l=20u w=1u b=0" in lines
    assert "C0 a vss 1.5f" in lines
    assert lines[-1] == ".ends cell"


def test_refuses_a_garbled_value(tmp_path):
    result, _ = merged(tmp_path, NETLIST.replace("ad=3p", "ad=3q"))
    toolrun.assert_fails(result, "unreadable value")


def test_refuses_a_device_with_fingers(tmp_path):
    result, _ = merged(tmp_path, NETLIST.replace("l=1u pre_layout=0", "l=1u ng=2 pre_layout=0"))
    toolrun.assert_fails(result, "already carries ng")


def test_refuses_a_netlist_without_mos(tmp_path):
    result, _ = merged(tmp_path, "* empty\n.subckt cell a\nR0 a 0 1k\n.ends cell\n")
    toolrun.assert_fails(result, "no MOS")


def test_refuses_a_missing_file(tmp_path):
    result = run_tool(tmp_path / "none.spice", tmp_path / "out.spice")
    toolrun.assert_fails(result)
