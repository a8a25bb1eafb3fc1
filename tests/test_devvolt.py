import numpy as np
import pytest

import toolrun

figures = toolrun.figures


def run_tool(*args):
    return toolrun.run("devvolt.py", *args)


def listing(path, lines):
    text = ["\t* device list", ""]
    text += [f"  {10 + index} : {line}" for index, line in enumerate(lines)]
    text.append(f"  99 : .model xcore.m1:sg13g2_hv_nmos_psp psp103va type=+1")
    path.write_text("\n".join(text) + "\n")
    return path


def waves(path, vectors, points=50):
    time = np.linspace(0, 20e-6, points)
    names = list(vectors)
    rows = [" time " + " ".join(names)]
    for index, moment in enumerate(time):
        rows.append(" ".join(f"{value:.8e}" for value in [moment] + [vectors[name](moment) for name in names]))
    path.write_text("\n".join(rows) + "\n")
    return path


def sine(offset, amplitude):
    return lambda moment: offset + amplitude * np.sin(2 * np.pi * 100e3 * moment)


NMOS = "n.xcore.xn1.nsg13_hv_nmos a b vss vss xcore.xn1:sg13g2_hv_nmos_psp w=2e-06 l=1e-06"
PMOS = "n.xcore.xp1.nsg13_hv_pmos c d vdd vdd xcore.xp1:sg13g2_hv_pmos_psp w=4e-06 l=1e-06"
RESISTOR = "n.xcore.xr1.nr1 a vdd vss xcore.xr1.dt xcore.xr1:res_rppd l=2e-05 w=1e-06"


@pytest.fixture
def nodes():
    # nmos: vds peaks at 2.9 v; pmos: vgs of -3.2 v; resistor across 3.6 v is not a mos
    return {"vdd": lambda moment: 3.6, "vss": lambda moment: 0.0,
            "a": sine(2.5, 0.4), "b": lambda moment: 1.0,
            "c": lambda moment: 1.0, "d": lambda moment: 0.4}


def test_known_worst_and_sign(tmp_path, nodes):
    result = run_tool(listing(tmp_path / "devices.lst", [NMOS, PMOS, RESISTOR]),
                      waves(tmp_path / "waves.txt", nodes))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["device_v_max"] == pytest.approx(3.2, abs=1e-6)
    assert "xp1" in result.stderr and "vgs" in result.stderr


def test_either_order(tmp_path, nodes):
    nodes["d"] = lambda moment: 1.6
    for order in ([NMOS, PMOS], [PMOS, NMOS]):
        result = run_tool(listing(tmp_path / "devices.lst", order), waves(tmp_path / "waves.txt", nodes))
        assert result.returncode == 0, result.stderr
        assert figures(result.stdout)["device_v_max"] == pytest.approx(2.9, rel=2e-3)
        assert "xn1" in result.stderr and "vds" in result.stderr


def test_gate_to_drain(tmp_path, nodes):
    nodes["a"] = lambda moment: 0.2
    nodes["b"] = lambda moment: 3.5
    result = run_tool(listing(tmp_path / "devices.lst", [NMOS]), waves(tmp_path / "waves.txt", nodes))
    assert figures(result.stdout)["device_v_max"] == pytest.approx(3.5, abs=1e-6)
    assert "vgs" in result.stderr


def test_ground_node(tmp_path, nodes):
    line = "n.xcore.xn2.nsg13_hv_nmos a 0 0 0 xcore.xn2:sg13g2_hv_nmos_psp w=2e-06 l=1e-06"
    result = run_tool(listing(tmp_path / "devices.lst", [line]), waves(tmp_path / "waves.txt", nodes))
    assert figures(result.stdout)["device_v_max"] == pytest.approx(2.9, rel=2e-3)


def test_missing_node_fails(tmp_path, nodes):
    del nodes["b"]
    result = run_tool(listing(tmp_path / "devices.lst", [NMOS]), waves(tmp_path / "waves.txt", nodes))
    assert result.returncode != 0 and "no vector b" in result.stderr
    assert result.stdout == ""


def test_no_device_fails(tmp_path, nodes):
    result = run_tool(listing(tmp_path / "devices.lst", [RESISTOR]), waves(tmp_path / "waves.txt", nodes))
    assert result.returncode != 0 and "no device" in result.stderr


def test_missing_and_garbled_files_fail(tmp_path, nodes):
    devices = listing(tmp_path / "devices.lst", [NMOS])
    assert run_tool(tmp_path / "absent.lst", waves(tmp_path / "waves.txt", nodes)).returncode != 0
    assert run_tool(devices, tmp_path / "absent.txt").returncode != 0
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" time a b vss\n 0 1 2\n 1e-6 x 2 0\n 2e-6 1 2 0\n")
    assert run_tool(devices, garbled).returncode != 0
