import sys
from pathlib import Path

import numpy as np
import pytest

import toolrun

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import trim_search  # noqa: E402
from wrdata import WaveError  # noqa: E402

# a ladder falling 1.6 % a code from 1.25 MHz, so code 14 lies nearest 1 MHz
LADDER = [1.25e6 / 1.016 ** code for code in range(32)]


def run_tool(*args):
    return toolrun.run("trim_search.py", *args)


# code choice

def test_choice_nearest_on_a_log_scale():
    assert trim_search.choose(LADDER) == 14
    assert trim_search.choose(LADDER, target=0.8e6) == 28


def test_choice_of_a_rising_ladder():
    assert trim_search.choose(LADDER[::-1]) == 31 - 14


def test_choice_takes_the_lower_code_on_a_tie():
    f0s = [4e6] * 32
    f0s[5], f0s[9] = 2e6, 0.5e6
    assert trim_search.choose(f0s) == 5
    f0s[5], f0s[9] = 0.5e6, 2e6
    assert trim_search.choose(f0s) == 5


def test_choice_passes_over_a_lost_code():
    ladder = list(LADDER)
    ladder[14] = None
    assert trim_search.choose(ladder) in (13, 15)
    assert trim_search.choose([None] * 31 + [1e6]) == 31
    with pytest.raises(WaveError):
        trim_search.choose([None] * 32)


def test_choice_refuses_a_short_or_dead_ladder():
    with pytest.raises(WaveError):
        trim_search.choose(LADDER[:31])
    dead = list(LADDER)
    dead[7] = 0.0
    with pytest.raises(WaveError):
        trim_search.choose(dead)


# steps

def test_steps_of_a_known_ladder():
    falls = trim_search.steps([1.0e6, 0.98e6, 0.95e6])
    assert falls == pytest.approx([100 * (1 / 0.98 - 1), 100 * (0.98 / 0.95 - 1)])


def test_steps_keep_the_sign_of_a_rise():
    falls = trim_search.steps([0.95e6, 0.98e6, 1.0e6])
    assert max(falls) < 0
    assert min(falls) == pytest.approx(100 * (0.95 / 0.98 - 1))


def test_steps_of_a_lost_code():
    ladder = list(LADDER)
    ladder[20] = ladder[19]
    falls = trim_search.steps(ladder)
    assert min(falls) == pytest.approx(0.0)
    assert max(falls) == pytest.approx(100 * (1.016 ** 2 - 1))


def test_steps_across_a_lost_code():
    ladder = list(LADDER)
    ladder[20] = None
    falls = trim_search.steps(ladder)
    assert len(falls) == 30
    assert max(falls) == pytest.approx(100 * (1.016 ** 2 - 1))


def test_steps_need_two_codes():
    with pytest.raises(WaveError):
        trim_search.steps([1e6])
    with pytest.raises(WaveError):
        trim_search.steps([1e6, None, None])


# header and nodesets

def test_header_temperature(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* fast_hot\n.option seed=1\n.temp 105\n.param vdd=3.6\n")
    assert trim_search.header_temperature(header) == 105.0
    header.write_text("* fast_hot\n.param vdd=3.6\n")
    with pytest.raises(WaveError):
        trim_search.header_temperature(header)
    header.write_text(".temp 27\n.temp 105\n")
    with pytest.raises(WaveError):
        trim_search.header_temperature(header)


def test_nodesets_of_node_voltages_only(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text(" xcore.n1 bp vdd#branch xcore.x0#dint\n 1.25e+00 -3.0e-01 -1.0e-03 2.0e+00\n")
    assert trim_search.nodesets(path) == [".nodeset v(xcore.n1)=1.25", ".nodeset v(bp)=-0.3"]


@pytest.mark.parametrize("text", ["", " a b\n 1.0\n", " a\n one\n", " vdd#branch\n 1.0\n"])
def test_nodesets_refuse_a_garbled_point(tmp_path, text):
    path = tmp_path / "op.txt"
    path.write_text(text)
    with pytest.raises(WaveError):
        trim_search.nodesets(path)


# response and command line

def test_poles_of_a_known_response(tmp_path):
    frequency = np.logspace(np.log10(60e3), np.log10(4.5e6), 28)
    s = 2j * np.pi * frequency
    vin = 0.5 * np.exp(0.3j) * np.ones_like(s)
    path = tmp_path / "ac.txt"
    toolrun.write_ac(path, {"v(vin)": vin, "v(lp)": vin * toolrun.pair(1.1e6, 0.7, s)}, frequency)
    f0, q = trim_search.response_poles(path)
    assert f0 == pytest.approx(1.1e6, rel=1e-4)
    assert q == pytest.approx(0.7, rel=1e-4)


def test_ladder_loses_a_code_without_a_pole_pair(tmp_path):
    frequency = np.logspace(np.log10(60e3), np.log10(4.5e6), 28)
    s = 2j * np.pi * frequency
    vin = np.ones_like(s)
    good, flat = tmp_path / "good.txt", tmp_path / "flat.txt"
    toolrun.write_ac(good, {"v(vin)": vin, "v(lp)": toolrun.pair(1.0e6, 0.7, s)}, frequency)
    toolrun.write_ac(flat, {"v(vin)": vin, "v(lp)": 0.5 * vin}, frequency)
    f0s, order = trim_search.ladder_f0([good, flat])
    assert f0s[0] == pytest.approx(1.0e6, rel=1e-4)
    assert f0s[1] is None
    assert order == 3
    with pytest.raises(WaveError):
        trim_search.ladder_f0([good, tmp_path / "none.txt"])


# a ladder behind a 20 ns delay, which the fit needs order 4 for at some codes and 5 at others
def delayed_ladder(tmp_path, ladder):
    frequency = np.logspace(np.log10(50e3), np.log10(6e6), 32)
    s = 2j * np.pi * frequency
    paths = []
    for code, f0 in enumerate(ladder):
        path = tmp_path / f"ac_code{code}.txt"
        lp = toolrun.pair(f0, 0.7, s) * np.exp(-s * 20e-9)
        toolrun.write_ac(path, {"v(vin)": np.ones_like(s), "v(lp)": lp}, frequency)
        paths.append(path)
    return paths


def test_ladder_read_at_one_order(tmp_path):
    paths = delayed_ladder(tmp_path, LADDER)
    each = [trim_search.response_poles(path)[0] for path in paths]
    assert max(trim_search.steps(each)) - min(trim_search.steps(each)) > 0.2

    f0s, order = trim_search.ladder_f0(paths)
    assert order == 5
    assert f0s == pytest.approx(LADDER, rel=3e-4)
    assert trim_search.steps(f0s) == pytest.approx([1.6] * 31, abs=0.03)


def test_ladder_order_in_either_direction(tmp_path):
    for ladder in (LADDER, LADDER[::-1]):
        f0s, order = trim_search.ladder_f0(delayed_ladder(tmp_path, ladder))
        assert order == 5
        assert f0s == pytest.approx(ladder, rel=3e-4)


def test_ladder_order_passes_over_a_lost_code(tmp_path):
    paths = delayed_ladder(tmp_path, LADDER)
    frequency = np.logspace(np.log10(50e3), np.log10(6e6), 32)
    toolrun.write_ac(paths[9], {"v(vin)": np.ones(32), "v(lp)": 0.5 * np.ones(32)}, frequency)
    f0s, order = trim_search.ladder_f0(paths)
    assert f0s[9] is None
    assert order == 5
    assert f0s[10] == pytest.approx(LADDER[10], rel=3e-4)


def test_poles_of_a_missing_file(tmp_path):
    with pytest.raises(WaveError):
        trim_search.response_poles(tmp_path / "none.txt")


def test_command_fails_without_its_corner(tmp_path):
    result = run_tool("--dir", tmp_path)
    toolrun.assert_fails(result, "--header")
