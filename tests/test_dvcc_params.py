import math
import sys
from pathlib import Path

import numpy as np
import pytest

import toolrun

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import dvcc_params  # noqa: E402
import model_bench  # noqa: E402
from wrdata import WaveError  # noqa: E402

FREQUENCY = np.logspace(4, 7, 61)
OMEGA = 2 * math.pi * FREQUENCY
VDD, VCM = 3.3, 1.65


def write_real(path, vectors):
    names = list(vectors)
    lines = [" ".join(names)]
    for index in range(len(vectors[names[0]])):
        lines.append(" ".join(f"{vectors[name][index]:.12e}" for name in names))
    path.write_text("\n".join(lines) + "\n")


def write_complex(path, vectors):
    toolrun.write_ac(path, vectors, FREQUENCY)


# known answers of each fit

def test_first_order_fit_returns_gain_and_time_constant():
    response = 0.98 / (1 + 1j * OMEGA * 6e-9)
    gain, tau = dvcc_params.fit_first_order(FREQUENCY, response)
    assert gain == pytest.approx(0.98, rel=1e-6)
    assert tau == pytest.approx(6e-9, rel=1e-6)


def test_first_order_fit_refuses_a_rising_response():
    with pytest.raises(WaveError):
        dvcc_params.fit_first_order(FREQUENCY, 1 + 1j * OMEGA * 6e-9)


def test_first_order_fit_refuses_a_second_order_response():
    w0 = 2 * math.pi * 3e6
    response = w0 ** 2 / ((1j * OMEGA) ** 2 + 1j * OMEGA * w0 / 0.7 + w0 ** 2)
    with pytest.raises(WaveError):
        dvcc_params.fit_first_order(FREQUENCY, response)


def test_tanh_fit_returns_amplitude_and_scale():
    x = np.linspace(-0.5, 0.5, 41)
    amplitude, scale = dvcc_params.fit_tanh(x, 40e-6 * np.tanh(x / 0.3))
    assert amplitude == pytest.approx(40e-6, rel=1e-4)
    assert scale == pytest.approx(0.3, rel=1e-4)


def test_tanh_fit_keeps_the_sign():
    x = np.linspace(-0.5, 0.5, 41)
    amplitude, scale = dvcc_params.fit_tanh(x, -20e-6 * np.tanh(x / 0.2))
    assert amplitude == pytest.approx(-20e-6, rel=1e-4)
    assert scale == pytest.approx(0.2, rel=1e-4)


def test_tanh_fit_refuses_a_square_law():
    x = np.linspace(-0.5, 0.5, 41)
    with pytest.raises(WaveError):
        dvcc_params.fit_tanh(x, x ** 2)


@pytest.mark.parametrize("sharpness", [1, 4])
def test_tail_fit_returns_its_parameters(sharpness):
    headroom = np.linspace(0.4, 2.2, 19)
    current = 40e-6 * dvcc_params.tail_shape(headroom, 0.45, 0.2, sharpness)
    full, vhead, vknee, sharp = dvcc_params.fit_tail(headroom, current)
    assert full == pytest.approx(40e-6, rel=2e-3)
    assert vhead == pytest.approx(0.45, abs=0.006)
    assert vknee == pytest.approx(0.2, rel=0.05)
    assert sharp == sharpness


def test_tail_shape_is_flat_past_its_knee_and_zero_below_it():
    shape = dvcc_params.tail_shape(np.array([0.0, 0.45, 2.0]), 0.45, 0.1, 8)
    assert shape[0] == pytest.approx(0, abs=1e-6)
    assert shape[2] == pytest.approx(1, rel=1e-6)
    assert 0 < shape[1] < 0.2


def test_copy_fit_returns_gain_and_capacitance():
    vx = 0.99 / (1 + 1j * OMEGA * 5e-9)
    load = vx * (1 / 8e3 + 1j * OMEGA * 300e-15)
    z = 1.1 * (load + 1j * OMEGA * 250e-15 * vx)
    beta, cxz = dvcc_params.fit_copy(FREQUENCY, load, vx, z)
    assert beta == pytest.approx(1.1, rel=1e-6)
    assert cxz == pytest.approx(250e-15, rel=1e-6)


def test_copy_fit_refuses_an_inverted_copy():
    vx = np.ones_like(OMEGA, dtype=complex)
    load = vx / 8e3
    with pytest.raises(WaveError):
        dvcc_params.fit_copy(FREQUENCY, load, vx, -load)


def test_admittance_fit():
    conductance, capacitance = dvcc_params.fit_admittance(FREQUENCY, 2e-7 + 1j * OMEGA * 80e-15)
    assert conductance == pytest.approx(2e-7, rel=1e-9)
    assert capacitance == pytest.approx(80e-15, rel=1e-9)


def test_plateau_needs_a_flat_end():
    assert dvcc_params.plateau(np.concatenate([np.linspace(0, 60e-6, 50), np.full(30, 60e-6)]), "x") == \
        pytest.approx(60e-6)
    with pytest.raises(WaveError):
        dvcc_params.plateau(np.linspace(0, 60e-6, 80), "x")


def test_crossing_in_either_direction():
    x = np.linspace(0, 1, 11)
    assert dvcc_params.crossing(x, x * 2, 1.0) == pytest.approx(0.5)
    assert dvcc_params.crossing(x, 2 - x * 2, 1.0) == pytest.approx(0.5)


# wiring from an extracted netlist

NETLIST = """\
.subckt dvcc y1 y2 x xs z ref vbt vbp vbpc vbnc vdd vss
C0 z vss 10f
C1 y1 n1 2e-15
C2 y2 vss 3f
.ends
.subckt dibiq_core vin lp bp hp vcm iref vdd vss
C0 hp vss 100f
C1 hp lp 20f
C2 bp vss 50f
C3 vin vss 5f
.ends
"""


def test_wiring_takes_off_the_dvcc_ports(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    found = dvcc_params.wiring(path)
    assert found["cw_hp"] == pytest.approx(120e-15 - 2 * 10e-15 - 2e-15)
    assert found["cw_bp"] == pytest.approx(50e-15 - 10e-15 - 2e-15 - 3e-15)
    assert found["cw_lp"] == pytest.approx(20e-15 - 10e-15 - 3e-15)
    assert found["cw_vin"] == pytest.approx(3e-15)


def test_wiring_refuses_a_core_smaller_than_its_dvccs(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST.replace("C2 bp vss 50f", "C2 bp vss 1f"))
    with pytest.raises(WaveError):
        dvcc_params.wiring(path)


def test_wiring_needs_both_cells(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST.split(".ends")[0] + ".ends\n")
    with pytest.raises(WaveError):
        dvcc_params.wiring(path)


# whole fits from block-run files

def synthetic_runs(directory, beta=1.02, rx=40.0):
    offsets = np.round(np.arange(-0.6, 1.05, 0.1), 3)
    vd = np.tile(np.linspace(-0.5, 0.5, 41), len(offsets))
    offset = np.repeat(offsets, 41)
    tail = 40e-6 * dvcc_params.tail_shape(VDD - (VCM + offset), 0.5, 0.15, 4)
    gain = 90e-6 * dvcc_params.tail_shape(VDD - (VCM + offset), 0.6, 0.2, 2)
    difference = tail * np.tanh(gain * vd / tail)
    rdeg = np.full_like(vd, 5.7e3)
    ta = np.full_like(vd, 2.5)
    sa1 = ta - (tail - difference) / 2 * rdeg
    sa2 = ta - (tail + difference) / 2 * rdeg
    write_real(directory / "pairs.txt", {"v-sweep": vd, "v(co)": offset, "v(xa.ta)": ta,
                                                    "v(xa.sa1)": sa1, "v(xa.sa2)": sa2, "rdeg": rdeg})

    sweep = np.arange(-0.5, 0.5001, 0.01)
    current = np.clip(sweep / 1e3, -160e-6, 58e-6)
    write_real(directory / "stage.txt", {"v-sweep": sweep, "i(vlx)": current, "i(vzl)": current,
                                                    "v(xl)": VCM + sweep})

    test = np.arange(-30e-6, 30.1e-6, 5e-6)
    write_real(directory / "rx.txt", {"i-sweep": test, "v(xo)": VCM - rx * test,
                                                 "v(vcm)": np.full_like(test, VCM)})

    ref = np.arange(0.1, VDD - 0.1 + 1e-9, 0.02)
    error = np.where(ref < 0.7, 0.1, 0.0) + np.where(ref > VDD - 0.3, -0.1, 0.0)
    write_real(directory / "range.txt", {"v-sweep": ref, "v(xr)": ref + error, "v(refr)": ref})

    vz = np.arange(0, VDD + 1e-9, 0.02)
    low = 1 / (1 + np.exp(-(vz - 0.3) / 0.05))
    high = 1 / (1 + np.exp(-((VDD - vz) - 0.35) / 0.05))
    iz = 60e-6 * high - 47e-6 * low
    write_real(directory / "zrange.txt", {"v-sweep": vz, "i(vzz)": iz})

    vectors = {}
    for place, resistance in zip(dvcc_params.PLACES, (11.25e3, 7.96e3, 7.96e3, 7.96e3)):
        for side, sign in (("a", 1), ("b", -1)):
            vx = sign * 0.99 / (1 + 1j * OMEGA * 5e-9 * place)
            load = vx * (1 / resistance + 1j * OMEGA * 300e-15)
            vectors[f"v(x{place}{side})"] = vx
            vectors[f"i(vl{place}{side})"] = load
            vectors[f"i(vz{place}{side})"] = beta * (load + 1j * OMEGA * 200e-15 * vx)
    write_complex(directory / "places.txt", vectors)
    write_complex(directory / "ports.txt", {"i(vpy)": -1j * OMEGA * 20e-15,
                                            "i(vpz)": -(5e-8 + 1j * OMEGA * 85e-15)})


def test_fit_of_known_block_runs(tmp_path):
    synthetic_runs(tmp_path)
    text, record = dvcc_params.fit(tmp_path, VDD, VCM, None, "tt")
    common, places = record["common"], record["places"]
    assert common["it0"] == pytest.approx(40e-6, rel=0.01)
    assert common["vhead"] == pytest.approx(0.5, abs=0.01)
    assert common["sharp"] == 4
    assert common["g0"] == pytest.approx(90e-6, rel=0.01)
    assert common["vghead"] == pytest.approx(0.6, abs=0.01)
    assert common["gsharp"] == 2
    assert common["isrc"] == pytest.approx(58e-6)
    assert common["isnk"] == pytest.approx(160e-6)
    assert common["rx"] == pytest.approx(40.0, rel=1e-6)
    assert common["vxlo"] == pytest.approx(0.7, abs=0.021)
    assert common["vxhi"] == pytest.approx(0.3, abs=0.021)
    assert common["vzlo"] == pytest.approx(0.3, abs=0.01)
    assert common["vzhi"] == pytest.approx(0.35, abs=0.01)
    assert common["vzk"] == pytest.approx(0.05, rel=0.1)
    assert common["cy"] == pytest.approx(20e-15, rel=1e-6)
    assert common["cz"] == pytest.approx(85e-15, rel=1e-6)
    assert common["gz"] == pytest.approx(5e-8, rel=1e-6)
    for place in dvcc_params.PLACES:
        resistance = 11.25e3 if place == 1 else 7.96e3
        assert places[place]["tx"] == pytest.approx(5e-9 * place, rel=1e-6)
        assert places[place]["a1"] == pytest.approx(0.99 * (1 + 40.0 / resistance), rel=1e-6)
        assert places[place]["a2"] == pytest.approx(places[place]["a1"], rel=1e-9)
        assert places[place]["beta"] == pytest.approx(1.02, rel=1e-6)
        assert places[place]["cxz"] == pytest.approx(200e-15, rel=1e-6)
    assert text.count(".model dvcc_place") == 4


def test_fit_command_writes_the_cards(tmp_path):
    synthetic_runs(tmp_path)
    result = toolrun.run("dvcc_params.py", "fit", "--dir", tmp_path, "--vdd", VDD, "--vcm", VCM)
    assert result.returncode == 0, result.stderr
    cards = (tmp_path / "dvcc_params.sp").read_text()
    assert ".model dvcc_place4 dvcc " in cards and " beta=1.02 " in cards


@pytest.mark.parametrize("name", ["pairs.txt", "stage.txt", "range.txt", "zrange.txt", "rx.txt", "places.txt",
                                  "ports.txt"])
def test_fit_fails_on_a_missing_sweep(tmp_path, name):
    synthetic_runs(tmp_path)
    (tmp_path / name).unlink()
    result = toolrun.run("dvcc_params.py", "fit", "--dir", tmp_path, "--vdd", VDD, "--vcm", VCM)
    assert result.returncode != 0
    assert name in result.stderr
    assert not (tmp_path / "dvcc_params.sp").exists()


@pytest.mark.parametrize("name", ["pairs.txt", "stage.txt", "places.txt"])
def test_fit_fails_on_a_garbled_sweep(tmp_path, name):
    synthetic_runs(tmp_path)
    path = tmp_path / name
    lines = path.read_text().splitlines()
    lines[len(lines) // 2] = lines[len(lines) // 2].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    result = toolrun.run("dvcc_params.py", "fit", "--dir", tmp_path, "--vdd", VDD, "--vcm", VCM)
    assert result.returncode != 0
    assert "unreadable" in result.stderr


def test_fit_fails_on_a_sweep_that_never_saturates(tmp_path):
    synthetic_runs(tmp_path)
    sweep = np.arange(-0.5, 0.5001, 0.01)
    write_real(tmp_path / "stage.txt", {"v-sweep": sweep, "i(vlx)": sweep / 1e4, "i(vzl)": sweep / 1e4,
                                                   "v(xl)": VCM + sweep})
    result = toolrun.run("dvcc_params.py", "fit", "--dir", tmp_path, "--vdd", VDD, "--vcm", VCM)
    assert result.returncode != 0
    assert "saturate" in result.stderr


def test_fit_needs_the_corner_supply():
    result = toolrun.run("dvcc_params.py", "fit", "--dir", ".", "--vcm", VCM)
    assert result.returncode != 0


# the model bench's reading and comparison

def write_lp(path, f0, q):
    frequency = np.logspace(3, 8, 251)
    vin = 0.5 * np.exp(0.3j) * np.ones_like(frequency, dtype=complex)
    toolrun.write_ac(path, {"v(vin)": vin, "v(lp)": vin * toolrun.pair(f0, q, 2j * math.pi * frequency)}, frequency)


def test_response_reads_f0_and_q(tmp_path):
    write_lp(tmp_path / "ac.txt", 1.05e6, 0.72)
    f0, q = model_bench.response(tmp_path / "ac.txt")
    assert f0 == pytest.approx(1.05e6, rel=1e-6)
    assert q == pytest.approx(0.72, rel=1e-6)


@pytest.mark.parametrize("model, transistors", [((1.03e6, 0.70), (1.0e6, 0.72)), ((1.0e6, 0.72), (1.03e6, 0.70))])
def test_comparison_in_both_orders(tmp_path, monkeypatch, capsys, model, transistors):
    write_lp(tmp_path / "model_ac.txt", *model)
    write_lp(tmp_path / "ac.txt", *transistors)
    monkeypatch.setattr(model_bench.dvcc_params, "run", lambda *args: ("", {}))
    monkeypatch.setattr(model_bench.dvcc_params, "run_deck", lambda *args: None)
    monkeypatch.setattr(model_bench.dvcc_params, "compose", lambda *args, **kwargs: "")
    monkeypatch.setattr(model_bench, "compile_model", lambda directory: Path(directory) / "dvcc.osdi")
    model_bench.run(tmp_path, "header", "netlist", VDD, VCM, "tt")
    figures = toolrun.figures(capsys.readouterr().out)
    assert figures["model_f0_mhz"] == pytest.approx(model[0] / 1e6, rel=1e-5)
    assert figures["model_q"] == pytest.approx(model[1], rel=1e-5)
    assert figures["transistor_f0_mhz"] == pytest.approx(transistors[0] / 1e6, rel=1e-5)
    assert figures["f0_error_pct"] == pytest.approx(100 * abs(model[0] - transistors[0]) / transistors[0], rel=1e-4)
    assert figures["q_error_pct"] == pytest.approx(100 * abs(model[1] - transistors[1]) / transistors[1], rel=1e-4)


def test_model_bench_fails_on_a_missing_response(tmp_path):
    with pytest.raises(WaveError):
        model_bench.response(tmp_path / "ac.txt")


def test_model_bench_needs_its_environment():
    result = toolrun.run("model_bench.py", "--dir", ".")
    assert result.returncode != 0
    assert "SIGNOFF" in result.stderr
