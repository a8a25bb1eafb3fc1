import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import toolrun

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import tian  # noqa: E402
import wrdata  # noqa: E402

FREQUENCY = np.logspace(3, 10, 701)
UGF = 10e6


def run_tool(*args):
    return toolrun.run("tian.py", *args)


figures = toolrun.figures


def probe_runs(admittance, fed):
    """Nodal solution of both probe runs; admittance[k] is Y of nodes (a, b) at FREQUENCY[k].

    vprobe runs from a to b, iprobe feeds node fed ('a' or 'b').
    """
    runs = []
    for vi, ii in ((1, 0), (0, 1)):
        va, vb, current = [], [], []
        for y in admittance:
            matrix = np.array(
                [[y[0, 0], y[0, 1], 1], [y[1, 0], y[1, 1], -1], [1, -1, 0]], dtype=complex
            )
            rhs = np.array([ii if fed == "a" else 0, ii if fed == "b" else 0, vi], dtype=complex)
            solution = np.linalg.solve(matrix, rhs)
            va.append(solution[0])
            vb.append(solution[1])
            current.append(solution[2])
        runs.append({"v(a)": np.array(va), "v(b)": np.array(vb), "i(vprobe)": np.array(current)})
    return runs


def write_ac(path, vectors, frequency=FREQUENCY):
    names = list(vectors)
    header = " frequency " + " ".join(f"{name} {name}" for name in names)
    rows = []
    for index, value in enumerate(frequency):
        words = [f"{value:.8e}"]
        for name in names:
            words += [f"{vectors[name][index].real:.8e}", f"{vectors[name][index].imag:.8e}"]
        rows.append(" ".join(words))
    path.write_text(header + "\n" + "\n".join(rows) + "\n")
    return path


def write_runs(tmp_path, admittance, fed="b"):
    run1, run2 = probe_runs(admittance, fed)
    return write_ac(tmp_path / "run1.txt", run1), write_ac(tmp_path / "run2.txt", run2)


def forward_loop(gain, drive, load, forward="b"):
    """Unilateral loop: a transconductance gain(s) from node forward to the other node.

    drive(s) is the admittance at the amplifier output, load(s) at its input.
    """
    s = 2j * np.pi * FREQUENCY
    admittance = np.zeros((len(FREQUENCY), 2, 2), dtype=complex)
    output, control = (0, 1) if forward == "b" else (1, 0)
    admittance[:, output, output] = drive(s)
    admittance[:, output, control] = gain(s)
    admittance[:, control, control] = load(s)
    return admittance


def two_pole(pole_angle, second_angle, forward="b"):
    """T = A / ((1 + s/p1) (1 + s/p2)) crossing unity at UGF with the given pole phases."""
    wu = 2 * np.pi * UGF
    p1 = wu / math.tan(math.radians(pole_angle))
    p2 = wu / math.tan(math.radians(second_angle))
    dc = 1 / (math.cos(math.radians(pole_angle)) * math.cos(math.radians(second_angle)))
    conductance = 2e-4
    return forward_loop(
        lambda s: dc * conductance / (1 + s / p2),
        lambda s: conductance / 2 + s * conductance / p1,
        lambda s: conductance / 2 + 0 * s,
        forward,
    )


def tool_gain(admittance, fed="b"):
    run1, run2 = probe_runs(admittance, fed)
    node, other = ("b", "a") if fed == "b" else ("a", "b")
    pack = [(FREQUENCY, run[f"v({node})"], run[f"v({other})"], run["i(vprobe)"]) for run in (run1, run2)]
    return tian.probe_gain(*pack, ("run1", "run2"))[1]


# single pole, finite impedance either side of the break
def test_single_pole_matches_return_ratio():
    gm, ro, co, rin = 10e-3, 10e3, 2e-12, 5e3
    drive = lambda s: 1 / ro + s * co
    load = lambda s: 1 / rin + 0 * s
    admittance = forward_loop(lambda s: gm + 0 * s, drive, load)
    s = 2j * np.pi * FREQUENCY
    expected = gm / (drive(s) + load(s))
    for fed in ("a", "b"):
        assert np.allclose(tool_gain(admittance, fed), expected, rtol=1e-9, atol=0)
    assert expected[0].real == pytest.approx(33.333333, rel=1e-6)


def test_voltage_injection_alone_is_wrong_here():
    gm, ro, rin = 10e-3, 10e3, 5e3
    admittance = forward_loop(lambda s: gm + 0 * s, lambda s: 1 / ro + 0 * s, lambda s: 1 / rin + 0 * s)
    run1, _ = probe_runs(admittance, "b")
    voltage_only = -run1["v(a)"][0] / run1["v(b)"][0]
    assert voltage_only.real == pytest.approx(gm * ro + ro / rin)
    assert tool_gain(admittance)[0].real == pytest.approx(gm * ro * rin / (ro + rin))


def test_probe_direction_does_not_matter():
    reference = tool_gain(two_pole(85, 35, forward="b"), "b")
    for forward in ("a", "b"):
        for fed in ("a", "b"):
            assert np.allclose(tool_gain(two_pole(85, 35, forward), fed), reference, rtol=1e-9)


# reverse transmission: two-port form, closed-loop zeros and orientation
def test_bilateral_loop():
    s = 2j * np.pi * FREQUENCY
    admittance = two_pole(85, 35)
    admittance[:, 1, 0] += 1e-4 / (1 + s / 2e7) + s * 0.3e-12
    y = admittance
    expected = (y[:, 0, 1] + y[:, 1, 0]) / (y[:, 0, 0] + y[:, 1, 1])
    closed = y.sum(axis=(1, 2))
    for fed in ("a", "b"):
        gain = tool_gain(admittance, fed)
        assert np.allclose(gain, expected, rtol=1e-9)
        assert np.allclose((1 + gain) * (y[:, 0, 0] + y[:, 1, 1]), closed, rtol=1e-9)
    flipped = admittance[:, ::-1, ::-1]
    assert np.allclose(tool_gain(flipped, "b"), expected, rtol=1e-9)
    assert not np.allclose(expected, tool_gain(two_pole(85, 35)), rtol=1e-3)


@pytest.mark.parametrize("angles, margin", [((85, 35), 60.0), ((85, 50), 45.0)])
def test_two_pole_margin(tmp_path, angles, margin):
    run1, run2 = write_runs(tmp_path, two_pole(*angles))
    result = run_tool(run1, run2, "--node", "b", "--other", "a", "--current", "vprobe",
                      "--name", "pm_x1_deg", "--ugf-name", "ugf_x1_mhz")
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["pm_x1_deg"] == pytest.approx(margin, abs=0.05)
    assert found["ugf_x1_mhz"] == pytest.approx(UGF / 1e6, rel=2e-3)


def test_fed_plus_terminal(tmp_path):
    run1, run2 = write_runs(tmp_path, two_pole(85, 35, forward="a"), fed="a")
    result = run_tool(run1, run2, "--node", "a", "--other", "b", "--current", "i(vprobe)")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["pm_deg"] == pytest.approx(60.0, abs=0.05)


def test_gain_margin_three_poles(tmp_path):
    pole = 2 * np.pi * 1e6
    admittance = forward_loop(
        lambda s: 4e-4 / (1 + s / pole) ** 2, lambda s: 1e-4 + s * 1e-4 / pole, lambda s: 0 * s
    )
    run1, run2 = write_runs(tmp_path, admittance)
    result = run_tool(run1, run2, "--node", "b", "--other", "a", "--current", "vprobe", "--gm-name", "gm_db")
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    crossing = math.sqrt(4 ** (2 / 3) - 1)
    assert found["pm_deg"] == pytest.approx(180 - 3 * math.degrees(math.atan(crossing)), abs=0.05)
    assert found["ugf_mhz"] == pytest.approx(crossing, rel=2e-3)
    assert found["gm_db"] == pytest.approx(20 * math.log10(8 / 4), abs=0.01)


def test_no_gain_margin_when_phase_stays_above(tmp_path):
    run1, run2 = write_runs(tmp_path, two_pole(85, 35))
    result = run_tool(run1, run2, "--node", "b", "--other", "a", "--current", "vprobe", "--gm-name", "gm_db")
    assert result.returncode != 0
    assert "gm_db" not in result.stdout
    assert "-180" in result.stderr


def test_first_crossing_is_used(tmp_path):
    base = two_pole(85, 35)
    s = 2j * np.pi * FREQUENCY
    peak = 2 * np.pi * 50e6
    resonance = (s**2 + s * peak / 0.7 + peak**2) / (s**2 + s * peak / 30 + peak**2)
    base[:, 0, 1] *= resonance
    run1, run2 = write_runs(tmp_path, base)

    def loop(f):
        w = 2j * np.pi * f
        wu = 2 * np.pi * UGF
        p1, p2 = wu / math.tan(math.radians(85)), wu / math.tan(math.radians(35))
        dc = 1 / (math.cos(math.radians(85)) * math.cos(math.radians(35)))
        return dc / ((1 + w / p1) * (1 + w / p2)) * (w**2 + w * peak / 0.7 + peak**2) / (w**2 + w * peak / 30 + peak**2)

    magnitude = np.abs(loop(FREQUENCY))
    rising = np.nonzero((magnitude[:-1] < 1) & (magnitude[1:] >= 1))[0]
    assert len(rising) >= 1, "the case must cross unity more than once"
    low, high = FREQUENCY[0], FREQUENCY[np.nonzero(magnitude < 1)[0][0]]
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(loop(middle)) >= 1 else (low, middle)
    phase = np.degrees(np.unwrap(np.angle(loop(np.append(FREQUENCY[FREQUENCY < low], low)))))[-1]

    result = run_tool(run1, run2, "--node", "b", "--other", "a", "--current", "vprobe")
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["ugf_mhz"] == pytest.approx(low / 1e6, rel=3e-3)
    assert found["pm_deg"] == pytest.approx(180 + phase, abs=0.1)


# a loop inside outer loops, read at its last fall through unity
def two_pole_loop(frequency, angles):
    wu = 2 * np.pi * UGF
    p1, p2 = (wu / math.tan(math.radians(angle)) for angle in angles)
    dc = 1 / (math.cos(math.radians(angles[0])) * math.cos(math.radians(angles[1])))
    s = 2j * np.pi * np.asarray(frequency)
    return dc / ((1 + s / p1) * (1 + s / p2))


def notch(frequency, centre=100e3):
    """Takes the loop gain about 46 dB down at centre and leaves it alone far above."""
    s, w = 2j * np.pi * np.asarray(frequency), 2 * np.pi * centre
    return (s**2 + s * w * 0.01 + w**2) / (s**2 + s * w / 0.5 + w**2)


def high_pass(frequency, corner=1e6):
    s = 2j * np.pi * np.asarray(frequency)
    return s / (s + 2 * np.pi * corner)


def shaped(angles, shape, sign=1):
    admittance = two_pole(*angles)
    admittance[:, 0, 1] *= sign * shape(FREQUENCY)
    return admittance


def last_fall(loop):
    """Frequency and phase in (-360, 0] deg of the last fall of loop(f) through unity."""
    magnitude = np.abs(loop(FREQUENCY))
    index = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0][-1]
    low, high = FREQUENCY[index], FREQUENCY[index + 1]
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(loop(middle)) >= 1 else (low, middle)
    return low, -((-math.degrees(np.angle(loop(low)))) % 360)


def run_highest(tmp_path, admittance):
    run1, run2 = write_runs(tmp_path, admittance)
    return run_tool(run1, run2, "--node", "b", "--other", "a", "--current", "vprobe", "--crossing", "highest")


@pytest.mark.parametrize("angles", [(85, 35), (85, 50)])
def test_highest_crossing_past_a_notch(tmp_path, angles):
    loop = lambda f: two_pole_loop(f, angles) * notch(f)
    magnitude = np.abs(loop(FREQUENCY))
    assert np.sum((magnitude[:-1] >= 1) & (magnitude[1:] < 1)) == 2, "the case must fall through unity twice"
    ugf, phase = last_fall(loop)
    assert ugf == pytest.approx(UGF, rel=0.02)

    result = run_highest(tmp_path, shaped(angles, notch))
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["ugf_mhz"] == pytest.approx(ugf / 1e6, rel=3e-3)
    assert found["pm_deg"] == pytest.approx(180 + phase, abs=0.1)
    assert found["pm_deg"] == pytest.approx(180 - angles[0] - angles[1], abs=2)

    first = run_tool(tmp_path / "run1.txt", tmp_path / "run2.txt", "--node", "b", "--other", "a",
                     "--current", "vprobe")
    assert first.returncode == 0, first.stderr
    assert figures(first.stdout)["ugf_mhz"] < 0.2


def test_highest_crossing_from_below_unity(tmp_path):
    loop = lambda f: two_pole_loop(f, (85, 35)) * high_pass(f)
    assert abs(loop(FREQUENCY[0])) < 0.1
    ugf, phase = last_fall(loop)
    result = run_highest(tmp_path, shaped((85, 35), high_pass))
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["ugf_mhz"] == pytest.approx(ugf / 1e6, rel=3e-3)
    assert found["pm_deg"] == pytest.approx(180 + phase, abs=0.1)

    first = run_tool(tmp_path / "run1.txt", tmp_path / "run2.txt", "--node", "b", "--other", "a",
                     "--current", "vprobe")
    assert first.returncode == 1
    assert "below unity" in first.stderr


def test_highest_crossing_of_positive_feedback_is_negative(tmp_path):
    loop = lambda f: two_pole_loop(f, (85, 35)) * notch(f)
    _, phase = last_fall(loop)
    result = run_highest(tmp_path, shaped((85, 35), notch, sign=-1))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["pm_deg"] == pytest.approx(phase, abs=0.1)
    assert figures(result.stdout)["pm_deg"] < -100


def test_highest_crossing_past_the_sweep_fails(tmp_path):
    run1, run2 = probe_runs(shaped((85, 35), notch), "b")
    short = FREQUENCY < 5e6
    cut = [{name: vector[short] for name, vector in run.items()} for run in (run1, run2)]
    result = run_tool(
        write_ac(tmp_path / "run1.txt", cut[0], FREQUENCY[short]),
        write_ac(tmp_path / "run2.txt", cut[1], FREQUENCY[short]),
        "--node", "b", "--other", "a", "--current", "vprobe", "--crossing", "highest",
    )
    assert result.returncode == 1
    assert "still" in result.stderr
    assert result.stdout == ""


def test_highest_crossing_of_a_loop_below_unity_fails(tmp_path):
    admittance = forward_loop(lambda s: 0.5e-4 + 0 * s, lambda s: 0.5e-4 + s * 1e-12, lambda s: 0.5e-4 + 0 * s)
    result = run_highest(tmp_path, admittance)
    assert result.returncode == 1
    assert "stays below unity" in result.stderr
    assert result.stdout == ""


def test_highest_crossing_has_no_gain_margin(tmp_path):
    run1, run2 = write_runs(tmp_path, two_pole(85, 35))
    result = run_tool(run1, run2, "--node", "b", "--other", "a", "--current", "vprobe", "--crossing", "highest",
                      "--gm-name", "gm_db")
    assert result.returncode == 2
    assert result.stdout == ""


# failures
def test_swapped_runs_fail(tmp_path):
    run1, run2 = write_runs(tmp_path, two_pole(85, 35))
    result = run_tool(run2, run1, "--node", "b", "--other", "a", "--current", "vprobe")
    assert result.returncode == 1
    assert "swapped" in result.stderr
    assert result.stdout == ""


def test_same_run_twice_fails(tmp_path):
    run1, run2 = write_runs(tmp_path, two_pole(85, 35))
    for pair in ((run1, run1), (run2, run2)):
        result = run_tool(*pair, "--node", "b", "--other", "a", "--current", "vprobe")
        assert result.returncode == 1
        assert "probe voltage" in result.stderr


def test_low_gain_fails(tmp_path):
    admittance = forward_loop(lambda s: 0.5e-4 + 0 * s, lambda s: 0.5e-4 + s * 1e-12, lambda s: 0.5e-4 + 0 * s)
    run1, run2 = write_runs(tmp_path, admittance)
    result = run_tool(run1, run2, "--node", "b", "--other", "a", "--current", "vprobe")
    assert result.returncode == 1
    assert "below unity" in result.stderr
    assert result.stdout == ""


def test_no_crossing_in_sweep_fails(tmp_path):
    run1, run2 = probe_runs(two_pole(85, 35), "b")
    short = FREQUENCY < 1e6
    cut = [{name: vector[short] for name, vector in run.items()} for run in (run1, run2)]
    result = run_tool(
        write_ac(tmp_path / "run1.txt", cut[0], FREQUENCY[short]),
        write_ac(tmp_path / "run2.txt", cut[1], FREQUENCY[short]),
        "--node", "b", "--other", "a", "--current", "vprobe",
    )
    assert result.returncode == 1
    assert "never falls to unity" in result.stderr


def test_positive_feedback_fails(tmp_path):
    admittance = two_pole(85, 35)
    admittance[:, 0, 1] *= -1
    run1, run2 = write_runs(tmp_path, admittance)
    result = run_tool(run1, run2, "--node", "b", "--other", "a", "--current", "vprobe")
    assert result.returncode == 1
    assert "not negative" in result.stderr


def test_different_sweeps_fail(tmp_path):
    run1, run2 = probe_runs(two_pole(85, 35), "b")
    write_ac(tmp_path / "run1.txt", run1)
    write_ac(tmp_path / "run2.txt", run2, FREQUENCY * 1.01)
    result = run_tool(tmp_path / "run1.txt", tmp_path / "run2.txt", "--node", "b", "--other", "a", "--current", "vprobe")
    assert result.returncode == 1
    assert "sweep" in result.stderr


@pytest.mark.parametrize(
    "text, message",
    [
        (None, "no such file"),
        ("", "fewer than two data rows"),
        (" frequency v(a) v(a) v(b) v(b) i(vprobe) i(vprobe)\n1e3 1 0 0 0 0 0\n2e3 1 0 zero 0 0 0\n", "unreadable"),
        (" frequency v(a) v(a) v(b) v(b)\n1e3 1 0 0 0\n2e3 1 0 0 0\n3e3 1 0 0 0\n", "no vector"),
        (" time v(a) v(b) i(vprobe)\n0 1 0 0\n1 1 0 0\n2 1 0 0\n", "two columns"),
    ],
)
def test_bad_first_file_fails(tmp_path, text, message):
    _, run2 = write_runs(tmp_path, two_pole(85, 35))
    bad = tmp_path / "bad.txt"
    if text is not None:
        bad.write_text(text)
    result = run_tool(bad, run2, "--node", "b", "--other", "a", "--current", "vprobe")
    assert result.returncode == 1
    assert message in result.stderr
    assert result.stdout == ""


def test_garbled_second_file_fails(tmp_path):
    run1, run2 = write_runs(tmp_path, two_pole(85, 35))
    lines = run2.read_text().splitlines()
    lines[5] = lines[5].rsplit(" ", 1)[0]
    run2.write_text("\n".join(lines) + "\n")
    result = run_tool(run1, run2, "--node", "b", "--other", "a", "--current", "vprobe")
    assert result.returncode == 1
    assert "do not match" in result.stderr


# the same loop in ngspice
def two_stage_margin():
    return toolrun.two_pole_margin(1e-3 * 1e6 * 2e-3 * (10e3 / 3), 1e6 * 100e-12, (10e3 / 3) * 2.75e-12)


def test_ngspice_two_stage(tmp_path):
    assert shutil.which("ngspice"), "ngspice is needed for this check"
    deck = CASES / "tian_two_stage.sp"
    sim = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert sim.returncode == 0, sim.stdout + sim.stderr
    run1, run2 = tmp_path / "tian_run1.txt", tmp_path / "tian_run2.txt"

    result = run_tool(run1, run2, "--node", "inn", "--other", "out", "--current", "vprobe",
                      "--name", "pm_x1_deg", "--ugf-name", "ugf_x1_mhz")
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    margin, ugf = two_stage_margin()
    assert found["pm_x1_deg"] == pytest.approx(margin, abs=0.05)
    assert found["ugf_x1_mhz"] == pytest.approx(ugf / 1e6, rel=2e-3)

    # run 1 alone, read as a voltage injection, is off because of the 10k at inn
    _, columns = wrdata.read(run1, complex_data=True)
    voltage_only = -columns["v(out)"] / columns["v(inn)"]
    _, ugf_voltage, _ = tian.margins(columns["frequency"].real, voltage_only)
    assert abs(ugf_voltage / ugf - 1) > 0.2
