import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

import toolrun

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import dvcc_params  # noqa: E402
import wrdata  # noqa: E402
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


def test_steer_is_linear_then_flat_and_odd():
    u = np.array([1e-3, 20.0, -20.0, 1.0, 0.1])
    share = dvcc_params.steer(u, 8.0, 1.2)
    assert share[0] == pytest.approx(1e-3, rel=1e-6)
    assert share[1] == pytest.approx(1, rel=1e-3)
    assert share[2] == pytest.approx(-1, rel=1e-3)
    assert share[3] == pytest.approx(3.2 ** -0.125, rel=1e-6)
    # the softness gives a cubic of softness / sharpness at small u
    assert 1 - share[4] / 0.1 == pytest.approx(1.2 / 8.0 * 0.01, rel=0.02)


@pytest.mark.parametrize("sharpness, softness", [(4.5, 0.0), (9.0, 1.3)])
def test_pair_fit_returns_current_gain_and_shape(sharpness, softness):
    x = np.linspace(-0.5, 0.5, 41)
    y = 55e-6 * dvcc_params.steer(140e-6 * x / 55e-6, sharpness, softness)
    current, gain, shape = dvcc_params.fit_pair(x, y)
    assert current == pytest.approx(55e-6, rel=1e-3)
    assert gain == pytest.approx(140e-6, rel=1e-3)
    assert shape[0] == sharpness
    assert shape[1] == pytest.approx(softness, abs=0.01)


def test_pair_fit_keeps_the_sign():
    x = np.linspace(-0.5, 0.5, 41)
    current, gain, shape = dvcc_params.fit_pair(x, -30e-6 * dvcc_params.steer(100e-6 * x / 30e-6, 6.0, 0.5))
    assert current == pytest.approx(-30e-6, rel=1e-3)
    assert gain == pytest.approx(-100e-6, rel=1e-3)
    assert shape[0] == 6.0 and shape[1] == pytest.approx(0.5, abs=0.01)


def test_pair_fit_holds_a_given_shape():
    x = np.linspace(-0.5, 0.5, 41)
    y = 55e-6 * dvcc_params.steer(140e-6 * x / 55e-6, 9.0, 1.3)
    current, gain, shape = dvcc_params.fit_pair(x, y, (3.0, 0.0))
    assert shape == (3.0, 0.0)
    assert gain != pytest.approx(140e-6, rel=1e-3)


def test_pair_fit_refuses_a_square_law():
    x = np.linspace(-0.5, 0.5, 41)
    with pytest.raises(WaveError):
        dvcc_params.fit_pair(x, x ** 2)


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


GAIN = {"gc1": -0.0015, "gc2": -0.0033, "gc3": -0.0024, "vgh": 0.6, "wgh": 0.05, "fgh": 3.0, "vgl": 0.55,
        "wgl": 0.06, "fgl": 0.5}
COMMON = np.round(np.arange(-0.6, 1.1001, 0.05), 6)


def test_gain_shape_is_one_at_ref_and_falls_at_both_ends():
    shape = dvcc_params.gain_shape(np.array([0.0, -0.6, 1.0]), **GAIN)
    assert shape[0] == pytest.approx(1, abs=1e-4)
    assert shape[1] < 0.99 and shape[2] < 0.3


def test_gain_fit_returns_its_parameters():
    gain = 1.2 * dvcc_params.gain_shape(COMMON, **GAIN)
    shape, misfit = dvcc_params.fit_gain_shape(COMMON, gain)
    assert misfit < 0.1
    for name in ("gc1", "gc2", "gc3"):
        assert shape[name] == pytest.approx(GAIN[name], rel=0.02, abs=1e-5)
    for name in ("vgh", "wgh", "fgh", "vgl", "wgl", "fgl"):
        assert shape[name] == pytest.approx(GAIN[name], rel=0.02)


def test_gain_fit_takes_the_best_start_in_either_order(monkeypatch):
    gain = dvcc_params.gain_shape(COMMON, **GAIN)
    forward, _ = dvcc_params.fit_gain_shape(COMMON, gain)
    monkeypatch.setattr(dvcc_params, "GAIN_STARTS", dvcc_params.GAIN_STARTS[::-1])
    backward, _ = dvcc_params.fit_gain_shape(COMMON, gain)
    for name in GAIN:
        assert backward[name] == pytest.approx(forward[name], rel=1e-3, abs=1e-6), name


def test_gain_fit_keeps_the_sign_of_the_slope():
    flipped = dict(GAIN, gc1=-GAIN["gc1"])
    shape, _ = dvcc_params.fit_gain_shape(COMMON, dvcc_params.gain_shape(COMMON, **flipped))
    assert shape["gc1"] == pytest.approx(-GAIN["gc1"], rel=0.02)


def test_gain_fit_refuses_a_ragged_gain():
    rng = np.random.default_rng(1)
    gain = dvcc_params.gain_shape(COMMON, **GAIN) * (1 + 0.01 * rng.standard_normal(len(COMMON)))
    with pytest.raises(WaveError, match="tolerance"):
        dvcc_params.fit_gain_shape(COMMON, gain)


ISRC = 58e-6
LOSS = {"zi1": -7.2e4, "zi2": -2.9e8, "zn1": 3e-8, "zn2": -8e-9, "zn3": 2e-9, "zn4": 5e-9, "zn5": -3e-9,
        "zp2": 7e-10, "zp3": 2.4e-8, "zp4": -4e-9}
# a bend of about 24 na at 40 ua of sink, as a z stage 10 % wider than x shows
CURVE = {"zc2": -0.4, "zc3": -8e4, "zc4": 5e9, "zc5": -7e13}


def copy_sweeps(loss=LOSS, rx=45.0, edges=None, curve=CURVE, scale=1.0):
    """i(z) of the z sweep (x at vcm less rx i) and of the x sweep (z at vcm), as the block runs
    show them: the whole loss, its linear part too, and the current of the given z edges. scale is the
    width of the z stage over that of x, which scales its whole current and loss."""
    current = np.repeat(np.arange(-40e-6, 40.1e-6, 4e-6), 25)
    swept = np.tile(np.arange(-0.6, 0.601, 0.05), 21)

    def whole(v):
        return dvcc_params.stage_loss(v, current, **loss) + loss["zn1"] * v

    def edge(v):
        return dvcc_params.edge_current(VCM + v, current, VDD, ISRC, **edges) if edges else 0 * v

    copy = 1.001 * current + 2e-10 + dvcc_params.copy_curve(current, **curve)
    held = -rx * current
    return {"z": (current, held, swept, scale * (copy + whole(held) - whole(swept)) + edge(swept)),
            "x": (current, swept, np.zeros_like(swept),
                  scale * (copy + whole(swept) - whole(0 * swept)) + edge(0 * swept))}


def copy_fit(sweeps, weighted=True):
    """fit_copy_loss on both sweeps, each point with its tolerance from its own sweep, or all alike."""
    tolerances = []
    for run, swept in (("z", 2), ("x", 1)):
        current, *_, z_current = sweeps[run]
        tolerances.append(dvcc_params.copy_tolerance(current, sweeps[run][swept], z_current) if weighted
                          else np.ones_like(z_current))
    columns = [np.concatenate([a, b]) for a, b in zip(sweeps["z"], sweeps["x"])]
    return dvcc_params.fit_copy_loss(*columns, np.concatenate(tolerances))


def loss_of(found):
    return {name: found[name] for name in dvcc_params.COPY_NAMES}


def test_copy_loss_fit_returns_its_parameters():
    found, misfit = copy_fit(copy_sweeps())
    assert misfit < 1e-3
    for name, value in dict(LOSS, **CURVE).items():
        assert found[name] == pytest.approx(value, rel=0.01), name


@pytest.mark.parametrize("scale", [0.9, 1.1])
def test_copy_loss_fit_of_a_z_stage_unlike_x(scale):
    # every sink coefficient and the curve scale with the stage, zi1 and zi2 do not
    found, misfit = copy_fit(copy_sweeps(scale=scale))
    assert misfit < 1e-3
    for name, value in dict(LOSS, **CURVE).items():
        assert found[name] == pytest.approx(value * (1 if name.startswith("zi") else scale), rel=0.01), name


def test_copy_curve_is_held_past_the_block_runs():
    def bend(i):
        return sum(CURVE[f"zc{power}"] * i ** power for power in range(2, 6))

    inside = np.array([-30e-6, 30e-6])
    assert dvcc_params.copy_curve(inside, **CURVE) == pytest.approx(bend(inside), rel=1e-6)
    far = dvcc_params.copy_curve(np.array([-1e-3, -1.0, 1.0]), **CURVE)
    assert far[:2] == pytest.approx(bend(-50e-6), rel=1e-6)
    assert far[2] == pytest.approx(bend(50e-6), rel=1e-6)


def test_copy_loss_fit_keeps_the_sign_of_the_loss():
    turned = {name: (value if name.startswith("zi") else -value) for name, value in LOSS.items()}
    found, _ = copy_fit(copy_sweeps(loss=turned))
    for name, value in turned.items():
        assert found[name] == pytest.approx(value, rel=0.01), name
    turned = {name: -value for name, value in CURVE.items()}
    found, _ = copy_fit(copy_sweeps(curve=turned))
    for name, value in turned.items():
        assert found[name] == pytest.approx(value, rel=0.01), name


def test_copy_tolerance_counts_from_the_middle_of_each_current():
    current = np.repeat([-4e-6, 4e-6], 3)
    swept = np.tile([-0.5, 0.0, 0.5], 2)
    z_current = np.array([1e-9, 2e-9, 5e-9, -1e-6, -1e-6, -1e-6 + 4e-9])
    tolerance = dvcc_params.copy_tolerance(current, swept, z_current)
    absolute, relative = dvcc_params.COPY_TOLERANCE
    assert tolerance == pytest.approx(absolute + relative * np.array([1e-9, 0, 3e-9, 0, 0, 4e-9]), rel=1e-6)


def test_copy_loss_fit_follows_small_currents_past_a_bent_corner():
    # 20 % more loss where x sinks 36 uA or more with the swept voltage 0.5 V or more from vcm
    sweeps = copy_sweeps()
    for run, swept in (("z", 2), ("x", 1)):
        current, vx, vz, z_current = sweeps[run]
        whole = z_current - copy_sweeps(loss=dict(LOSS, **{name: 0.0 for name in LOSS if name[1] != "i"}))[run][3]
        corner = (current <= -36e-6) & (np.abs(sweeps[run][swept]) >= 0.5)
        sweeps[run] = (current, vx, vz, z_current + 0.2 * whole * corner)
    v = np.linspace(-0.4, 0.4, 9)
    truth = dvcc_params.stage_loss(v, 0 * v, **LOSS)
    errors = []
    for weighted in (True, False):
        found, _ = copy_fit(sweeps, weighted)
        errors.append(np.max(np.abs(dvcc_params.stage_loss(v, 0 * v, **loss_of(found)) - truth)) / np.max(np.abs(truth)))
    assert errors[0] < 0.02
    assert errors[1] > 2 * errors[0]


def test_copy_loss_fit_needs_a_tolerance_for_each_point():
    sweeps = copy_sweeps()
    columns = [np.concatenate([a, b]) for a, b in zip(sweeps["z"], sweeps["x"])]
    with pytest.raises(WaveError, match="tolerance"):
        dvcc_params.fit_copy_loss(*columns, np.zeros_like(columns[0]))


def test_stage_loss_is_held_past_the_block_runs():
    inside = dvcc_params.stage_loss(0.3, 30e-6, **LOSS)
    assert inside == pytest.approx(dvcc_params.stage_loss(0.3, 30e-6, **dict(LOSS, zimax=1.0)), rel=1e-3)
    far = dvcc_params.stage_loss(np.array([0.3, 0.3, 5.0]), np.array([1e-3, 1.0, 0.0]), **LOSS)
    assert far[0] == pytest.approx(far[1], rel=1e-6)
    assert far[2] == pytest.approx(dvcc_params.stage_loss(0.85, 0.0, **LOSS), rel=1e-3)


def test_copy_parameters_take_off_the_current_of_the_z_edges(tmp_path, monkeypatch):
    # knees deep enough that the edges reach into the copy sweep
    edges = {"vzlo": 1.3, "wzlo": 0.05, "vzhi": 1.1, "wzhi": 0.04}
    stage = dict(edges, isrc=ISRC)
    synthetic_runs(tmp_path, edges=edges)
    found, misfit = dvcc_params.copy_parameters(tmp_path, VDD, VCM, stage)
    assert misfit < 1e-3
    for name, value in LOSS.items():
        assert found[name] == pytest.approx(value, rel=0.01), name
    monkeypatch.setattr(dvcc_params, "edge_current", lambda vz, *args: 0 * vz)
    with pytest.raises(WaveError, match="z copy misses"):
        dvcc_params.copy_parameters(tmp_path, VDD, VCM, stage)


def test_copy_parameters_fail_on_a_turned_z_current(tmp_path):
    synthetic_runs(tmp_path)
    names, columns = wrdata.read(tmp_path / "zcopy.txt")
    columns["i(vzz)"] = -columns["i(vzz)"]
    write_real(tmp_path / "zcopy.txt", {name: columns[name] for name in names})
    stage = dict(EDGES, isrc=ISRC)
    with pytest.raises(WaveError, match="z copy misses"):
        dvcc_params.copy_parameters(tmp_path, VDD, VCM, stage)


def test_copy_loss_with_no_voltage_dependence_fails():
    current = np.repeat(np.arange(-40e-6, 40.1e-6, 4e-6), 25)
    swept = np.tile(np.arange(-0.6, 0.601, 0.05), 21)
    with pytest.raises(WaveError, match="no dependence"):
        dvcc_params.fit_copy_loss(current, np.zeros_like(swept), swept, current, np.full_like(swept, 1e-9))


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


EDGES = {"vzlo": 0.55, "wzlo": 0.06, "vzhi": 0.75, "wzhi": 0.04}


def test_kept_share_is_square_law_inside_the_knee_and_one_past_it():
    share = dvcc_params.kept(np.array([0.0, 0.2, 1.5, -0.3]), 0.8, 0.005)
    assert share[0] == pytest.approx(0, abs=1e-3)
    assert share[1] == pytest.approx(2 * 0.25 - 0.25 ** 2, rel=1e-3)
    assert share[2] == pytest.approx(1, abs=1e-9)
    assert share[3] == pytest.approx(0, abs=1e-3)


@pytest.mark.parametrize("knee, width", [(0.55, 0.06), (0.3, 0.02)])
def test_edge_fit_returns_its_parameters(knee, width):
    headroom = np.arange(0, VCM + 1e-9, 0.02)
    rail = dvcc_params.kept(0.0, knee, width)
    share = (dvcc_params.kept(headroom, knee, width) - rail) / (1 - rail)
    found, spread, misfit = dvcc_params.fit_edge(headroom, share)
    assert found == pytest.approx(knee, rel=0.01)
    assert spread == pytest.approx(width, rel=0.01)
    assert misfit < 1e-4


def test_edge_fit_refuses_a_share_that_never_levels():
    headroom = np.arange(0, VCM + 1e-9, 0.02)
    with pytest.raises(WaveError, match="misses"):
        dvcc_params.fit_edge(headroom, headroom / VCM)


def test_edge_fit_needs_the_rail():
    headroom = np.arange(0.3, VCM + 1e-9, 0.02)
    with pytest.raises(WaveError, match="from the rail"):
        dvcc_params.fit_edge(headroom, dvcc_params.kept(headroom, 0.55, 0.06))


def test_edge_current_loses_the_sink_low_and_the_source_high():
    vz = np.array([0.2, VCM, VDD - 0.2])
    change = dvcc_params.edge_current(vz, 10e-6, VDD, 60e-6, **EDGES)
    assert change[0] == pytest.approx(50e-6 * (1 - dvcc_params.kept(0.2, 0.55, 0.06)), rel=1e-9)
    assert change[0] > 20e-6
    assert abs(change[1]) < 1e-12
    assert change[2] == pytest.approx(-60e-6 * (1 - dvcc_params.kept(0.2, 0.75, 0.04)), rel=1e-9)
    assert change[2] < -30e-6


# wiring from an extracted netlist

NETLIST = """\
.subckt dvcc y1 y2 x xs z ref vbt vbp vbpc vbnc vdd vss
C0 z vss 10f
C1 y1 n1 2e-15
C2 y2 vss 3f
.ends
.subckt dibiq_filter vin lp bp hp vcm iref vdd vss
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

PAIR_SHAPE = (7.0, 0.9)

def zrange(source=60e-6, sink=47e-6, gz=2e-8):
    vz = np.linspace(0, VDD, int(round(VDD / 0.02)) + 1)
    iz = source * dvcc_params.kept(VDD - vz, EDGES["vzhi"], EDGES["wzhi"]) - \
        sink * dvcc_params.kept(vz, EDGES["vzlo"], EDGES["wzlo"]) - gz * (vz - VCM)
    return {"v-sweep": vz, "i(vzz)": iz}


def synthetic_runs(directory, beta=1.02, rx=40.0, edges=None):
    offsets = np.round(np.arange(-0.6, 1.05, 0.1), 3)
    vd = np.tile(np.linspace(-0.5, 0.5, 41), len(offsets))
    offset = np.repeat(offsets, 41)
    tail = 40e-6 * dvcc_params.tail_shape(VDD - (VCM + offset), 0.5, 0.15, 4)
    gain = 90e-6 * dvcc_params.tail_shape(VDD - (VCM + offset), 0.6, 0.2, 2)
    difference = tail * dvcc_params.steer(gain * vd / tail, *PAIR_SHAPE)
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

    test = np.arange(-40e-6, 40.1e-6, 2e-6)
    write_real(directory / "rx.txt", {"i-sweep": test, "v(xo)": VCM - rx * test - 2e5 * test ** 2 - 4e9 * test ** 3,
                                      "v(vcm)": np.full_like(test, VCM)})

    vd = np.tile(np.arange(-0.04, 0.0401, 0.01), len(COMMON))
    common = np.repeat(COMMON, 9)
    write_real(directory / "gain.txt", {"v-sweep": vd, "v(co)": common,
                                        "v(x)": VCM + 0.996 * dvcc_params.gain_shape(common, **GAIN) * vd + 0.01 * vd ** 2,
                                        "v(vcm)": np.full_like(vd, VCM)})

    sweeps = copy_sweeps(rx=rx, edges=edges)
    current, held, swept, iz = sweeps["z"]
    write_real(directory / "zcopy.txt", {"v-sweep": current, "v(zz)": VCM + swept, "v(xz)": VCM + held,
                                         "i(vzz)": iz})
    current, swept, _, iz = sweeps["x"]
    write_real(directory / "xcopy.txt", {"v-sweep": current, "v(zz)": VCM + swept, "v(xx)": VCM + swept,
                                         "i(vzx)": iz})

    ref = np.arange(0.1, VDD - 0.1 + 1e-9, 0.02)
    error = np.where(ref < 0.7, 0.1, 0.0) + np.where(ref > VDD - 0.3, -0.1, 0.0)
    write_real(directory / "range.txt", {"v-sweep": ref, "v(xr)": ref + error, "v(refr)": ref})

    write_real(directory / "zrange.txt", zrange())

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
    assert common["psharp"] == PAIR_SHAPE[0]
    assert common["psoft"] == pytest.approx(PAIR_SHAPE[1], abs=0.01)
    # g0 times the shape at vcm is the pair gain there
    gain_at_vcm = 90e-6 * dvcc_params.tail_shape(VDD - VCM, 0.6, 0.2, 2)
    assert common["g0"] * dvcc_params.gain_shape(0.0, **{name: common[name] for name in GAIN}) == \
        pytest.approx(gain_at_vcm, rel=1e-3)
    for name in ("gc1", "gc2", "gc3", "vgh", "fgh", "vgl", "fgl"):
        assert common[name] == pytest.approx(GAIN[name], rel=0.02), name
    for name, value in dict(LOSS, **CURVE).items():
        assert common[name] == pytest.approx(value, rel=0.01), name
    assert common["isrc"] == pytest.approx(58e-6)
    assert common["isnk"] == pytest.approx(160e-6)
    assert common["rx"] == pytest.approx(40.0, rel=1e-6)
    assert common["rx2"] == pytest.approx(2e5, rel=1e-6)
    assert common["rx3"] == pytest.approx(4e9, rel=1e-6)
    assert common["vxlo"] == pytest.approx(0.7, abs=0.021)
    assert common["vxhi"] == pytest.approx(0.3, abs=0.021)
    for name, value in EDGES.items():
        assert common[name] == pytest.approx(value, rel=0.01), name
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


def test_pair_fit_leaves_out_common_modes_below_the_input_range(tmp_path):
    synthetic_runs(tmp_path)
    names, columns = wrdata.read(tmp_path / "pairs.txt", nested=True)
    offset, ta, rdeg = columns["v(co)"], columns["v(xa.ta)"], columns["rdeg"]
    sa1, sa2 = columns["v(xa.sa1)"], columns["v(xa.sa2)"]
    # pair devices in triode below the range: 30 % less steered current, the tail unchanged
    low = offset < -0.45
    middle = (sa1 + sa2) / 2
    half = (sa1 - sa2) / 2
    sa1 = np.where(low, middle + 0.7 * half, sa1)
    sa2 = np.where(low, middle - 0.7 * half, sa2)
    write_real(tmp_path / "pairs.txt", {"v-sweep": columns[names[0]], "v(co)": offset, "v(xa.ta)": ta,
                                       "v(xa.sa1)": sa1, "v(xa.sa2)": sa2, "rdeg": rdeg})
    common, _, record = dvcc_params.pair_parameters(tmp_path, VDD, VCM)
    assert common["it0"] == pytest.approx(40e-6, rel=0.01)
    assert common["vhead"] == pytest.approx(0.5, abs=0.01)
    assert min(VDD - VCM - headroom for headroom in record["headroom"]) == pytest.approx(-0.4, abs=1e-6)


def test_fit_command_writes_the_cards(tmp_path):
    synthetic_runs(tmp_path)
    result = toolrun.run("dvcc_params.py", "fit", "--dir", tmp_path, "--vdd", VDD, "--vcm", VCM)
    assert result.returncode == 0, result.stderr
    cards = (tmp_path / "dvcc_params.sp").read_text()
    assert ".model dvcc_place4 dvcc " in cards and " beta=1.02 " in cards


def test_cards_name_only_parameters_of_the_model(tmp_path):
    synthetic_runs(tmp_path)
    text, _ = dvcc_params.fit(tmp_path, VDD, VCM, None, "tt")
    declared = set(re.findall(r"parameter\s+real\s+(\w+)", (ROOT / "models" / "dvcc.va").read_text()))
    for line in text.splitlines():
        if line.startswith(".model"):
            named = {word.split("=")[0] for word in line.split()[3:]}
            assert named and named <= declared, named - declared
    assert {"zc2", "zc5", "zn1", "zp4"} <= declared


@pytest.mark.parametrize("name", ["pairs.txt", "gain.txt", "stage.txt", "range.txt", "zrange.txt", "rx.txt",
                                  "zcopy.txt", "xcopy.txt", "places.txt", "ports.txt"])
def test_fit_fails_on_a_missing_sweep(tmp_path, name):
    synthetic_runs(tmp_path)
    (tmp_path / name).unlink()
    result = toolrun.run("dvcc_params.py", "fit", "--dir", tmp_path, "--vdd", VDD, "--vcm", VCM)
    assert result.returncode != 0
    assert name in result.stderr
    assert not (tmp_path / "dvcc_params.sp").exists()


@pytest.mark.parametrize("name", ["pairs.txt", "gain.txt", "stage.txt", "rx.txt", "zrange.txt", "zcopy.txt",
                                  "xcopy.txt", "places.txt"])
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


def test_fit_fails_on_a_gain_sweep_short_of_the_window(tmp_path):
    synthetic_runs(tmp_path)
    path = tmp_path / "gain.txt"
    lines = path.read_text().splitlines()
    kept = [lines[0]] + [line for line in lines[1:] if float(line.split()[1]) >= -0.3]
    path.write_text("\n".join(kept) + "\n")
    result = toolrun.run("dvcc_params.py", "fit", "--dir", tmp_path, "--vdd", VDD, "--vcm", VCM)
    assert result.returncode != 0
    assert "do not span" in result.stderr


def test_fit_fails_on_a_z_sweep_short_of_its_range(tmp_path):
    synthetic_runs(tmp_path)
    path = tmp_path / "zcopy.txt"
    lines = path.read_text().splitlines()
    kept = [lines[0]] + [line for line in lines[1:] if float(line.split()[1]) <= VCM + 0.3]
    path.write_text("\n".join(kept) + "\n")
    result = toolrun.run("dvcc_params.py", "fit", "--dir", tmp_path, "--vdd", VDD, "--vcm", VCM)
    assert result.returncode != 0
    assert "zcopy.txt" in result.stderr and "does not reach" in result.stderr


def test_fit_fails_on_a_z_range_short_of_the_rails(tmp_path):
    synthetic_runs(tmp_path)
    vectors = {name: values[5:] for name, values in zrange().items()}
    write_real(tmp_path / "zrange.txt", vectors)
    result = toolrun.run("dvcc_params.py", "fit", "--dir", tmp_path, "--vdd", VDD, "--vcm", VCM)
    assert result.returncode != 0
    assert "not swept from vss to vdd" in result.stderr


def test_fit_fails_on_a_z_range_whose_ends_do_not_add_up(tmp_path):
    synthetic_runs(tmp_path)
    vectors = zrange()
    vectors["i(vzz)"][-1] -= 10e-6
    write_real(tmp_path / "zrange.txt", vectors)
    result = toolrun.run("dvcc_params.py", "fit", "--dir", tmp_path, "--vdd", VDD, "--vcm", VCM)
    assert result.returncode != 0
    assert "do not add up" in result.stderr


def test_fit_fails_on_a_short_rx_sweep(tmp_path):
    synthetic_runs(tmp_path)
    test = np.arange(-30e-6, 30.1e-6, 5e-6)
    write_real(tmp_path / "rx.txt", {"i-sweep": test, "v(xo)": VCM - 40 * test, "v(vcm)": np.full_like(test, VCM)})
    result = toolrun.run("dvcc_params.py", "fit", "--dir", tmp_path, "--vdd", VDD, "--vcm", VCM)
    assert result.returncode != 0
    assert "does not span" in result.stderr


def test_every_block_run_the_fit_reads_is_written_by_a_deck():
    written = set()
    for name in dvcc_params.DECKS:
        text = dvcc_params.compose(dvcc_params.BENCHES / f"{name}.sp", "header.spice", "cells.spice")
        written |= {line.split()[1] for line in text.splitlines() if line.startswith("wrdata ")}
    assert written == {"pairs.txt", "gain.txt", "stage.txt", "rx.txt", "range.txt", "zrange.txt", "zcopy.txt",
                       "xcopy.txt", "places.txt", "ports.txt"}


def test_failed_runs_are_told_from_warnings():
    for line in ("Error: no such vector v(lp)", "doAnalyses: TRAN:  Timestep too small; time = 1e-9",
                 "run simulation(s) aborted", "    Simulation interrupted due to error!"):
        assert dvcc_params.FAILED_RUN.search(line), line
    for line in ("Warning: singular matrix:  check nodes xb.net_1 and xb.net_2", "No. of Data Rows : 3010"):
        assert not dvcc_params.FAILED_RUN.search(line), line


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


def fake_bench(monkeypatch, tmp_path, model, transistors, model_thd=-82.0, transistor_thd=-83.0):
    """model_bench.run with the fit, compile and simulations replaced: ac files of the given f0 and Q,
    and THD readings of the given levels, HD2 1 dB and HD3 7 dB under each THD."""
    write_lp(tmp_path / "model_ac.txt", *model)
    write_lp(tmp_path / "ac.txt", *transistors)
    monkeypatch.setattr(model_bench.dvcc_params, "run", lambda *args: ("", {}))
    monkeypatch.setattr(model_bench.dvcc_params, "run_deck", lambda *args: None)
    monkeypatch.setattr(model_bench.dvcc_params, "compose", lambda *args, **kwargs: "")
    monkeypatch.setattr(model_bench, "compile_model", lambda directory: Path(directory) / "dvcc.osdi")
    monkeypatch.setattr(model_bench, "model_extra", lambda directory: "")
    calls = []

    def run_thd(deck, wave, name, directory, header, netlist, vpp, frequency, osdi=None, extra=""):
        calls.append((deck, netlist, vpp, frequency))
        thd = model_thd if deck == model_bench.MODEL_THD_DECK else transistor_thd
        return {"thd_dbc": thd, "hd2_dbc": thd - 1, "hd3_dbc": thd - 7, "gain_db": -0.01}

    monkeypatch.setattr(model_bench, "run_thd", run_thd)
    return calls


@pytest.mark.parametrize("model, transistors", [((1.03e6, 0.70), (1.0e6, 0.72)), ((1.0e6, 0.72), (1.03e6, 0.70))])
def test_comparison_in_both_orders(tmp_path, monkeypatch, capsys, model, transistors):
    fake_bench(monkeypatch, tmp_path, model, transistors)
    model_bench.run(tmp_path, "header", "netlist", VDD, VCM, "tt")
    figures = toolrun.figures(capsys.readouterr().out)
    assert figures["model_f0_mhz"] == pytest.approx(model[0] / 1e6, rel=1e-5)
    assert figures["model_q"] == pytest.approx(model[1], rel=1e-5)
    assert figures["transistor_f0_mhz"] == pytest.approx(transistors[0] / 1e6, rel=1e-5)
    assert figures["f0_error_pct"] == pytest.approx(100 * abs(model[0] - transistors[0]) / transistors[0], rel=1e-4)
    assert figures["q_error_pct"] == pytest.approx(100 * abs(model[1] - transistors[1]) / transistors[1], rel=1e-4)


@pytest.mark.parametrize("model_thd, transistor_thd", [(-80.5, -83.0), (-83.0, -80.5)])
def test_thd_comparison_in_both_orders(tmp_path, monkeypatch, capsys, model_thd, transistor_thd):
    calls = fake_bench(monkeypatch, tmp_path, (1.0e6, 0.7), (1.0e6, 0.7), model_thd, transistor_thd)
    model_bench.run(tmp_path, "header", "netlist", VDD, VCM, "tt")
    figures = toolrun.figures(capsys.readouterr().out)
    assert figures["thd_error_db"] == pytest.approx(2.5)
    assert figures["model_thd_dbc"] == pytest.approx(model_thd)
    assert figures["transistor_thd_dbc"] == pytest.approx(transistor_thd)
    assert figures["model_hd2_dbc"] == pytest.approx(model_thd - 1)
    assert figures["transistor_hd3_dbc"] == pytest.approx(transistor_thd - 7)
    # the model filter takes its tapped strings from the netlist, both at 100 kHz and 0.8 Vpp
    assert sorted(calls, key=str) == sorted([(model_bench.MODEL_THD_DECK, "netlist", 0.8, 100e3),
                                             (model_bench.TRANSISTOR_THD_DECK, "netlist", 0.8, 100e3)], key=str)


def test_model_bench_prints_nothing_when_a_thd_run_fails(tmp_path, monkeypatch, capsys):
    fake_bench(monkeypatch, tmp_path, (1.0e6, 0.7), (1.0e6, 0.7))

    def failed(*args, **kwargs):
        raise WaveError("transistor_thd_run: ngspice failed (doAnalyses: TRAN:  Timestep too small)")

    monkeypatch.setattr(model_bench, "run_thd", failed)
    with pytest.raises(WaveError, match="Timestep"):
        model_bench.run(tmp_path, "header", "netlist", VDD, VCM, "tt")
    assert toolrun.figures(capsys.readouterr().out) == {}


def write_thd_wave(path, gain=1.0, second_dbc=-80.0, third_dbc=-90.0, frequency=100e3, periods=7, steps=1000):
    time = np.linspace(0, periods / frequency, periods * steps + 1)[1:]
    phase = 2 * np.pi * frequency * time
    vin = VCM + 0.4 * np.sin(phase)
    out = 0.4 * gain
    lp = VCM + out * (np.sin(phase - 0.2) + 10 ** (second_dbc / 20) * np.sin(2 * phase + 0.3)
                      + 10 ** (third_dbc / 20) * np.sin(3 * phase + 1.1))
    lines = [" time v(vin) v(lp)"] + [f"{a:.12e} {b:.12e} {c:.12e}" for a, b, c in zip(time, vin, lp)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_thd_reading_gives_each_harmonic(tmp_path):
    found = model_bench.read_thd(write_thd_wave(tmp_path / "w.txt", gain=0.9), 100e3)
    assert found["hd2_dbc"] == pytest.approx(-80.0, abs=0.01)
    assert found["hd3_dbc"] == pytest.approx(-90.0, abs=0.01)
    assert found["thd_dbc"] == pytest.approx(10 * math.log10(1e-8 + 1e-9), abs=0.01)
    assert found["gain_db"] == pytest.approx(20 * math.log10(0.9), abs=1e-3)


def test_thd_reading_of_a_stuck_output_fails(tmp_path):
    with pytest.raises(WaveError, match="stuck or railed"):
        model_bench.read_thd(write_thd_wave(tmp_path / "w.txt", gain=0.01), 100e3)


def test_thd_run_without_its_wave_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model_bench.dvcc_params, "compose", lambda *args, **kwargs: "")
    monkeypatch.setattr(model_bench.dvcc_params, "run_deck", lambda *args: None)
    (tmp_path / "model_thd.txt").write_text("stale")
    with pytest.raises(WaveError, match="wrote no model_thd.txt"):
        model_bench.run_thd(model_bench.MODEL_THD_DECK, "model_thd.txt", "model_thd_run", tmp_path, "h", None,
                            0.8, 100e3)


def test_model_bench_fails_on_a_missing_response(tmp_path):
    with pytest.raises(WaveError):
        model_bench.response(tmp_path / "ac.txt")


def test_model_bench_needs_its_environment():
    result = toolrun.run("model_bench.py", "--dir", ".")
    assert result.returncode != 0
    assert "SIGNOFF" in result.stderr
