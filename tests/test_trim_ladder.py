import math
import sys
from pathlib import Path

import pytest

import toolrun

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import trim_ladder  # noqa: E402

R2 = 1.0 / (2.0 * math.pi * 1e6 * 20e-12)


def run_tool(*args):
    return toolrun.run("trim_ladder.py", *args)


def rows(stdout):
    found = {}
    for line in stdout.splitlines():
        words = line.split()
        if words and words[0].isdigit():
            found[int(words[0])] = [float(word) for word in words[1:]]
    return found


# ladder

def test_ratios_are_geometric_from_low_to_high():
    values = trim_ladder.ratios(0.80, 1.28, 32)
    assert values[0] == pytest.approx(0.80)
    assert values[-1] == pytest.approx(1.28)
    steps = [upper / lower for lower, upper in zip(values, values[1:])]
    assert steps == pytest.approx([1.6 ** (1 / 31)] * 31)


def test_ratios_with_an_offset_are_geometric_above_it():
    values = trim_ladder.ratios(0.81, 1.27, 32, 0.05)
    assert values[0] == pytest.approx(0.81)
    assert values[-1] == pytest.approx(1.27)
    steps = [(upper - 0.05) / (lower - 0.05) for lower, upper in zip(values, values[1:])]
    assert steps == pytest.approx([(1.22 / 0.76) ** (1 / 31)] * 31)
    # the steps of R itself then grow along the ladder, smallest where f0 is most sensitive
    assert values[1] / values[0] < values[-1] / values[-2]


def test_offset_gives_equal_f0_steps_in_the_table():
    result = run_tool("--r", R2, "--width", "10e-6", "--switch", "91", "--low", "0.8069", "--high", "1.2531",
                      "--offset", "449")
    assert result.returncode == 0, result.stderr
    figures = toolrun.figures(result.stdout)
    expected = 100 * (1 - ((0.8069 * R2 - 449) / (1.2531 * R2 - 449)) ** (1 / 31))
    assert figures["f0_step_max_pct"] == pytest.approx(expected, abs=0.01)
    assert figures["reset_code"] == 15
    table = rows(result.stdout)
    assert table[0][0] == pytest.approx(0.8069, abs=1e-4)
    assert table[31][0] == pytest.approx(1.2531, abs=1e-4)


def test_offset_beyond_code_0_fails():
    result = run_tool("--r", R2, "--width", "10e-6", "--offset", str(0.85 * R2))
    toolrun.assert_fails(result, "--offset")


def test_reset_code_is_nearest_nominal_on_either_side():
    assert trim_ladder.reset_code([0.90, 0.99, 1.02, 1.10]) == 1
    assert trim_ladder.reset_code([0.90, 0.98, 1.01, 1.10]) == 2


def test_first_piece_gives_up_the_switch():
    pieces = trim_ladder.pieces(1000.0, [0.8, 0.9, 1.0], 50.0)
    assert pieces == pytest.approx([750.0, 100.0, 100.0])


def test_known_ladder_of_r2():
    result = run_tool("--r", R2, "--width", "10e-6", "--switch", "100")
    assert result.returncode == 0, result.stderr
    figures = toolrun.figures(result.stdout)
    assert figures["reset_code"] == 15
    assert figures["reset_error_pct"] == pytest.approx(100 * (0.8 * 1.6 ** (15 / 31) - 1), abs=0.01)
    assert figures["f0_step_max_pct"] == pytest.approx(100 * (1 - 1.6 ** (-1 / 31)), abs=0.01)
    table = rows(result.stdout)
    assert sorted(table) == list(range(32))
    assert table[0][0] == pytest.approx(0.80, abs=1e-4)
    assert table[31][0] == pytest.approx(1.28, abs=1e-4)
    # code 1's piece: 0.8 R (1.6^(1/31) - 1) less two heads of 35e-6 / w, at 260 Ohm a square of w + 12 nm
    piece = 0.8 * R2 * (1.6 ** (1 / 31) - 1)
    assert table[1][2] == pytest.approx(piece, rel=1e-3)
    assert table[1][1] == pytest.approx((piece - 7.0) * 10.012 / 260.0, abs=0.005)
    assert table[1][3] == pytest.approx(100 * 7.0 / piece, rel=1e-3)


def test_switch_moves_only_the_first_piece():
    plain = rows(run_tool("--r", R2, "--width", "10e-6").stdout)
    switched = rows(run_tool("--r", R2, "--width", "10e-6", "--switch", "200").stdout)
    assert plain[0][1] - switched[0][1] == pytest.approx(200.0 * 10.012 / 260.0, abs=0.01)
    assert [row[1] for code, row in switched.items() if code] == [row[1] for code, row in plain.items() if code]
    assert switched[15][0] == pytest.approx(plain[15][0], abs=3e-5)


def test_narrow_string_is_refused():
    toolrun.assert_fails(run_tool("--r", R2, "--width", "1e-6"), "minimum")


@pytest.mark.parametrize("args, words", [
    (["--codes", "1"], ["--codes"]),
    (["--low", "1.1"], ["either side"]),
    (["--high", "0.9"], ["either side"]),
    (["--switch", "-5"], ["--switch"]),
    (["--switch", "nan"], ["--switch"]),
    (["--switch", "7000"], ["not below"]),
    (["--width", "0.3e-6"], ["minimum"]),
])
def test_bad_arguments_fail(args, words):
    toolrun.assert_fails(run_tool("--r", R2, "--width", "10e-6", *args), *words)


def test_garbled_number_fails():
    result = run_tool("--r", "eight", "--width", "10e-6")
    assert result.returncode != 0
    assert "Traceback" not in result.stderr


# netlist

def test_netlist_follows_the_table(tmp_path):
    path = tmp_path / "string.sp"
    result = run_tool("--r", R2, "--width", "10e-6", "--switch", "91", "--switch-width", "50e-6",
                      "--switch-fingers", "10", "--netlist", path)
    assert result.returncode == 0, result.stderr
    table = rows(result.stdout)
    lines = path.read_text().splitlines()
    assert lines[0].startswith("* ") and "tools/trim_ladder.py" in lines[0]
    assert lines[1].split()[:5] == [".subckt", "dibiq_trim_string", "x", "vcm", "vss"]
    assert lines[1].split()[5:] == [f"t{code}" for code in range(32)]
    pieces = [line.split() for line in lines if line.startswith("xp")]
    switches = [line.split() for line in lines if line.startswith("xs")]
    assert len(pieces) == 32 and len(switches) == 32
    assert pieces[0][1] == "x" and pieces[0][2] == "n0"
    for code, words in enumerate(pieces[1:], start=1):
        assert words[1:3] == [f"n{code - 1}", f"n{code}"]
    lengths = [float(words[6].removeprefix("l=").removesuffix("u")) for words in pieces]
    assert lengths == pytest.approx([table[code][1] for code in range(32)], abs=1e-3)
    for code, words in enumerate(switches):
        assert words[1:6] == [f"n{code}", f"t{code}", "vcm", "vss", "sg13_hv_nmos"]
        assert words[6:] == ["w=50u", "l=0.45u", "ng=10"]
    assert lines[-1] == ".ends dibiq_trim_string"


def test_no_fingers_fails(tmp_path):
    toolrun.assert_fails(run_tool("--r", R2, "--width", "10e-6", "--switch-fingers", "0",
                                  "--netlist", tmp_path / "string.sp"), "--switch-fingers")
    assert not (tmp_path / "string.sp").exists()
