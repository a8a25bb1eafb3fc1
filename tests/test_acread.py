import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

import toolrun

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

FREQUENCY = np.logspace(3, 8, 251)
S = 2j * np.pi * FREQUENCY
FIGURES = ("lp_f0_mhz", "q", "lp_gain_10k_db", "atten_10m_db")

# a source that is neither 1 nor real, so a tool that skips the division is caught
VIN = 0.5 * np.exp(0.3j) * np.ones_like(S)


def pair(f0, q, s=S):
    return toolrun.pair(f0, q, s)


def real_pole(fp, s=S):
    return toolrun.real_pole(fp, s)


def write_ac(path, vectors, frequency=FREQUENCY):
    return toolrun.write_ac(path, vectors, frequency)


def write_lp(path, response):
    return write_ac(path, {"vin": VIN, "lp": response * VIN})


def run_tool(*args, cwd=None):
    return toolrun.run("acread.py", *args, cwd=cwd)


def figures(result):
    assert result.returncode == 0, result.stderr
    return toolrun.figures(result.stdout)


def analytic_db(response, frequency):
    s = 2j * math.pi * frequency
    return 20 * math.log10(abs(response(s)))


def assert_fails(result, message):
    assert result.returncode != 0
    assert message in result.stderr
    assert " = " not in result.stdout


# f0 and q

@pytest.mark.parametrize("f0, q", [(1.0e6, 0.707), (0.8e6, 0.62)])
def test_second_order(tmp_path, f0, q):
    found = figures(run_tool(write_lp(tmp_path / "ac.txt", pair(f0, q))))
    assert list(found) == list(FIGURES)
    assert found["lp_f0_mhz"] == pytest.approx(f0 / 1e6, rel=1e-3)
    assert found["q"] == pytest.approx(q, rel=1e-3)
    assert found["lp_gain_10k_db"] == pytest.approx(analytic_db(lambda s: pair(f0, q, s), 10e3), abs=0.01)
    assert found["atten_10m_db"] == pytest.approx(-analytic_db(lambda s: pair(f0, q, s), 10e6), abs=0.01)


def test_third_order(tmp_path):
    def response(s):
        return pair(1.033e6, 0.716, s) * real_pole(4.45e6, s)

    found = figures(run_tool(write_lp(tmp_path / "ac.txt", response(S))))
    assert found["lp_f0_mhz"] == pytest.approx(1.033, rel=5e-3)
    assert found["q"] == pytest.approx(0.716, rel=5e-3)
    assert found["lp_gain_10k_db"] == pytest.approx(analytic_db(response, 10e3), abs=0.01)
    assert found["atten_10m_db"] == pytest.approx(-analytic_db(response, 10e6), abs=0.01)
    assert found["atten_10m_db"] == pytest.approx(47.25, abs=0.01)


# the lower pair is taken whichever pair has the higher q
@pytest.mark.parametrize("low_q, high_q", [(0.707, 2.0), (2.0, 0.707)])
def test_two_pairs_take_the_lower_one(tmp_path, low_q, high_q):
    response = pair(1e6, low_q) * pair(2.5e6, high_q)
    found = figures(run_tool(write_lp(tmp_path / "ac.txt", response)))
    assert found["lp_f0_mhz"] == pytest.approx(1.0, rel=1e-3)
    assert found["q"] == pytest.approx(low_q, rel=1e-3)


# gain and sign

def test_dc_gain_of_two(tmp_path):
    found = figures(run_tool(write_lp(tmp_path / "ac.txt", 2 * pair(1e6, 0.707))))
    unity = analytic_db(lambda s: pair(1e6, 0.707, s), 10e3)
    assert found["lp_gain_10k_db"] == pytest.approx(unity + 20 * math.log10(2), abs=0.01)
    assert found["lp_gain_10k_db"] == pytest.approx(6.02, abs=0.01)
    assert found["atten_10m_db"] == pytest.approx(40.00 - 6.02, abs=0.01)
    assert found["q"] == pytest.approx(0.707, rel=1e-3)


def test_output_alone_with_input_none(tmp_path):
    # a real source here, since lp alone keeps the phase of the source
    path = write_ac(tmp_path / "ac.txt", {"vin": 2 * np.ones_like(S), "lp": pair(1e6, 0.707)})
    alone = figures(run_tool(path, "--input", "none"))
    assert alone["lp_gain_10k_db"] == pytest.approx(0.0, abs=0.01)
    ratio = figures(run_tool(path))
    assert ratio["lp_gain_10k_db"] == pytest.approx(-6.02, abs=0.01)
    assert ratio["q"] == pytest.approx(alone["q"], rel=1e-6)


def test_inverting_response_reads_like_the_noninverting_one(tmp_path):
    found = figures(run_tool(write_lp(tmp_path / "ac.txt", -pair(0.8e6, 0.62))))
    assert found["lp_f0_mhz"] == pytest.approx(0.8, rel=1e-3)
    assert found["q"] == pytest.approx(0.62, rel=1e-3)
    assert found["lp_gain_10k_db"] == pytest.approx(analytic_db(lambda s: pair(0.8e6, 0.62, s), 10e3), abs=0.01)


def test_fit_at_a_given_order():
    import sys
    sys.path.insert(0, str(ROOT / "tools"))
    import acread
    from wrdata import WaveError

    delayed = pair(1e6, 0.7) * np.exp(-S * 20e-9)
    lowest = acread.pole_pair(FREQUENCY, delayed)[0]
    fifth = acread.pole_pair(FREQUENCY, delayed, (5,))[0]
    assert fifth == pytest.approx(1e6, rel=3e-4)
    assert abs(lowest / 1e6 - 1) > 5e-4
    with pytest.raises(WaveError, match="order 3"):
        acread.pole_pair(FREQUENCY, delayed, (3,))


def test_right_half_plane_pair_fails(tmp_path):
    w0 = 2 * math.pi * 1e6
    response = w0 ** 2 / (S ** 2 - S * w0 / 0.707 + w0 ** 2)
    assert_fails(run_tool(write_lp(tmp_path / "ac.txt", response)), "right half plane")


def test_conjugated_data_fails(tmp_path):
    assert_fails(run_tool(write_lp(tmp_path / "ac.txt", np.conj(pair(1e6, 0.707)))), "right half plane")


def test_real_poles_only_fail(tmp_path):
    assert_fails(run_tool(write_lp(tmp_path / "ac.txt", pair(1e6, 0.4))), "no complex pole pair")


# ngspice output

def test_ngspice_rlc(tmp_path):
    assert shutil.which("ngspice"), "ngspice is needed for this check"
    sim = subprocess.run(["ngspice", "-b", str(CASES / "acread_rlc.sp")], cwd=tmp_path, capture_output=True, text=True)
    assert sim.returncode == 0, sim.stdout + sim.stderr
    found = figures(run_tool("lp", tmp_path / "acread_rlc.txt", "--out", "v(lp)", "--input", "v(vin)"))
    assert found["lp_f0_mhz"] == pytest.approx(1.0, rel=1e-3)
    assert found["q"] == pytest.approx(0.707, rel=1e-3)
    assert found["atten_10m_db"] == pytest.approx(-analytic_db(lambda s: pair(1e6, 0.707, s), 10e6), abs=0.01)


# phase

def phase_figures(path, num, den, at):
    return figures(run_tool("phase", path, "--num", num, "--den", den, "--at", at,
                            "--name", "phase_deg", "--gain-name", "gain_db"))


@pytest.mark.parametrize("at", [1e6, 2.5e6, 300e3])
def test_phase_of_one_pole_lag(tmp_path, at):
    path = write_ac(tmp_path / "ac.txt", {"vin": VIN, "lag": VIN * real_pole(1e6)})
    lag = -math.degrees(math.atan(at / 1e6))
    gain = -10 * math.log10(1 + (at / 1e6) ** 2)

    found = phase_figures(path, "lag", "vin", at)
    assert found["phase_deg"] == pytest.approx(lag, abs=0.01)
    assert found["gain_db"] == pytest.approx(gain, abs=0.01)

    found = phase_figures(path, "vin", "lag", at)
    assert found["phase_deg"] == pytest.approx(-lag, abs=0.01)
    assert found["gain_db"] == pytest.approx(-gain, abs=0.01)


def test_phase_wraps_past_minus_180(tmp_path):
    path = write_ac(tmp_path / "ac.txt", {"vin": VIN, "lag": VIN * real_pole(1e6) ** 3})
    found = phase_figures(path, "lag", "vin", 3e6)
    assert found["phase_deg"] == pytest.approx(360 - 3 * math.degrees(math.atan(3)), abs=0.01)


def test_phase_outside_sweep_fails(tmp_path):
    path = write_ac(tmp_path / "ac.txt", {"vin": VIN, "lag": VIN * real_pole(1e6)})
    result = run_tool("phase", path, "--num", "lag", "--den", "vin", "--at", 1e9, "--name", "phase_deg")
    assert_fails(result, "outside the sweep")


def test_phase_unknown_vector_fails(tmp_path):
    path = write_ac(tmp_path / "ac.txt", {"vin": VIN, "lag": VIN * real_pole(1e6)})
    result = run_tool("phase", path, "--num", "lp", "--den", "vin", "--at", 1e6, "--name", "phase_deg")
    assert_fails(result, "no vector lp")


# bad files

def good_lines(tmp_path):
    return write_lp(tmp_path / "good.txt", pair(1e6, 0.707)).read_text().splitlines()


def garble(lines, row, column, word):
    words = lines[row].split()
    words[column] = word
    return lines[:row] + [" ".join(words)] + lines[row + 1:]


@pytest.mark.parametrize("command", [[], ["phase"]])
@pytest.mark.parametrize("kind, message", [
    ("missing", "no such file"),
    ("empty", "fewer than two data rows"),
    ("header only", "fewer than two data rows"),
    ("text", "unreadable number"),
    ("short row", "do not match"),
    ("odd columns", "two columns a vector"),
    ("split vector", "not one vector"),
    ("transient", "not frequency"),
    ("nan", "nan or inf"),
])
def test_bad_file_fails(tmp_path, command, kind, message):
    lines = good_lines(tmp_path)
    path = tmp_path / "ac.txt"
    if kind == "empty":
        path.write_text("")
    elif kind == "header only":
        path.write_text(lines[0] + "\n")
    elif kind == "text":
        path.write_text("\n".join(garble(lines, 40, 3, "abc")) + "\n")
    elif kind == "short row":
        path.write_text("\n".join(lines[:40] + [" ".join(lines[40].split()[:-1])] + lines[41:]) + "\n")
    elif kind == "odd columns":
        path.write_text("\n".join([" frequency vin vin lp"] + [" ".join(line.split()[:4]) for line in lines[1:]]) + "\n")
    elif kind == "split vector":
        path.write_text("\n".join([" frequency vin lp vin lp"] + lines[1:]) + "\n")
    elif kind == "transient":
        path.write_text("\n".join([lines[0].replace("frequency", "time")] + lines[1:]) + "\n")
    elif kind == "nan":
        path.write_text("\n".join(garble(lines, 40, 3, "nan")) + "\n")

    if command:
        result = run_tool("phase", path, "--num", "lp", "--den", "vin", "--at", 1e6, "--name", "phase_deg")
    else:
        result = run_tool(path)
    assert_fails(result, message)


def test_zero_input_fails(tmp_path):
    path = write_ac(tmp_path / "ac.txt", {"vin": 0 * VIN, "lp": pair(1e6, 0.707)})
    assert_fails(run_tool(path), "vin is zero")
