import math
import struct
import sys

import numpy as np
import pytest

import toolrun

sys.path.insert(0, str(toolrun.TOOLS))

import plots  # noqa: E402

FREQUENCY = np.logspace(3, 8, 251)
S = 2j * np.pi * FREQUENCY
NOISE_FREQUENCY = np.logspace(3, 6, 151)
TIME = np.linspace(0, 80e-6, 801)[1:]

# a source that is neither 1 nor real, so a plot that skips the division is caught
VIN = 0.5 * np.exp(0.3j) * np.ones_like(S)
F0 = 1.0e6
Q = 1 / math.sqrt(2)


def pair(f0=F0, q=Q, s=S):
    return toolrun.pair(f0, q, s)


def real_pole(fp, s=S):
    return toolrun.real_pole(fp, s)


def write_ac(path, vectors, frequency=FREQUENCY):
    return toolrun.write_ac(path, vectors, frequency)


def write_real(path, scale_name, scale, vectors):
    names = list(vectors)
    lines = [" ".join([scale_name, *names])]
    for index, value in enumerate(scale):
        lines.append(" ".join(f"{x:.12e}" for x in [value, *(vectors[name][index] for name in names)]))
    path.write_text("\n".join(lines) + "\n")
    return path


def write_lp(path, response):
    return write_ac(path, {"v(vin)": VIN, "v(lp)": response * VIN})


def noise_density(frequency=NOISE_FREQUENCY):
    # V/rtHz: 1/f corner at 10 kHz on a 100 nV/rtHz floor
    return 100e-9 * np.sqrt(1 + 10e3 / frequency)


def write_noise(path, density=None):
    return write_real(path, "frequency", NOISE_FREQUENCY,
                      {"onoise_spectrum": noise_density() if density is None else density})


def startup_vectors(time=TIME):
    vdd = 3.3 * np.clip(time / 10e-6, 0, 1)
    vin = vdd / 2 + 0.1
    lp = vin * (1 - np.exp(-time / 3e-6))
    return {"v(vin)": vin, "v(lp)": lp, "v(vdd)": vdd}


def write_startup(path, vectors=None):
    return write_real(path, "time", TIME, startup_vectors() if vectors is None else vectors)


def run_plots(*args):
    return toolrun.run("plots.py", *args)


def png_size(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", data[16:24])


def read_data(path):
    """The --data file as {title: (names, rows)}."""
    blocks = {}
    for line in path.read_text().splitlines():
        if line.startswith("# "):
            title, _, names = line[2:].partition(": ")
            blocks[title] = (names.split(), [])
        else:
            blocks[title][1].append([float(word) for word in line.split()])
    return {title: (names, np.array(rows)) for title, (names, rows) in blocks.items()}


def plotted(tmp_path, command, *runs):
    png, data = tmp_path / f"{command}.png", tmp_path / f"{command}.dat"
    result = run_plots(command, png, *runs, "--date", "2000-01-02", "--data", data)
    assert result.returncode == 0, result.stderr
    assert png_size(png) == (600, 400)
    assert 0 < png.stat().st_size < 80_000
    assert not (tmp_path / f"{command}.png.part").exists()
    return read_data(data)


def assert_fails(tmp_path, message, command, *runs):
    png = tmp_path / "out.png"
    result = run_plots(command, png, *runs)
    assert result.returncode != 0
    assert "error:" in result.stderr and message in result.stderr, result.stderr
    assert "Traceback" not in result.stderr
    assert not png.exists()


# lp

def test_lp_second_order(tmp_path):
    blocks = plotted(tmp_path, "lp", f"tt={write_lp(tmp_path / 'ac.txt', pair())}")
    names, rows = blocks["tt"]
    assert names == ["frequency_hz", "magnitude_db", "phase_deg"]
    frequency, magnitude, phase = rows.T
    assert frequency[0] == pytest.approx(1e3) and frequency[-1] == pytest.approx(100e6)
    # |H(f0)| = Q, phase -90 deg, 0 dB and 0 deg at low frequency, -40 dB/decade far above f0
    at_f0 = np.argmin(abs(frequency - F0))
    assert frequency[at_f0] == pytest.approx(F0)
    assert magnitude[at_f0] == pytest.approx(20 * math.log10(Q), abs=1e-6)
    assert phase[at_f0] == pytest.approx(-90, abs=1e-6)
    assert magnitude[0] == pytest.approx(0, abs=1e-3) and phase[0] == pytest.approx(0, abs=0.1)
    assert magnitude[-1] == pytest.approx(-80, abs=0.01)
    assert phase[-1] == pytest.approx(-math.degrees(math.atan2(100 / Q, 1 - 100 ** 2)), abs=1e-6)
    assert np.allclose(magnitude, 20 * np.log10(abs(pair())), atol=1e-6)


def test_lp_phase_unwraps_past_minus_180(tmp_path):
    response = pair() * real_pole(3e6)
    frequency, magnitude, phase = plotted(tmp_path, "lp", f"tt={write_lp(tmp_path / 'ac.txt', response)}")["tt"][1].T
    expected = -np.degrees(np.arctan2(frequency / Q / F0, 1 - (frequency / F0) ** 2) + np.arctan(frequency / 3e6))
    assert np.allclose(phase, expected, atol=1e-6)
    assert phase[-1] < -260
    assert np.allclose(magnitude, 20 * np.log10(abs(response)), atol=1e-6)


def test_lp_corners_and_span(tmp_path):
    wide = np.logspace(2, 9, 351)
    slow = write_lp(tmp_path / "slow.txt", pair(f0=10 ** 5.9))
    fast = write_ac(tmp_path / "fast.txt", {"v(vin)": VIN[0] * np.ones(wide.size),
                                            "v(lp)": VIN[0] * pair(f0=1.25e6, s=2j * np.pi * wide)}, wide)
    blocks = plotted(tmp_path, "lp", f"slow_cold={slow}", f"fast_hot={fast}")
    assert list(blocks) == ["slow_cold", "fast_hot"]
    frequency, magnitude, _ = blocks["fast_hot"][1].T
    assert frequency[0] == pytest.approx(1e3) and frequency[-1] == pytest.approx(100e6)
    assert np.allclose(magnitude, 20 * np.log10(abs(pair(f0=1.25e6, s=2j * np.pi * frequency))), atol=1e-6)
    frequency, magnitude, _ = blocks["slow_cold"][1].T
    assert magnitude[np.argmin(abs(frequency - 10 ** 5.9))] == pytest.approx(20 * math.log10(Q), abs=1e-6)


def test_caption():
    assert plots.caption(["tt", "slow_cold"], "2000-01-02") == "extracted layout, signoff sim, tt, slow_cold, 2000-01-02"
    assert plots.caption(["tt"], None) == "extracted layout, signoff sim, tt"


def test_lp_short_sweep_fails(tmp_path):
    short = np.logspace(3, 7, 201)
    path = write_ac(tmp_path / "ac.txt", {"v(vin)": VIN[:short.size], "v(lp)": VIN[:short.size]}, short)
    assert_fails(tmp_path, "not over 1000 to 1e+08 Hz", "lp", f"tt={path}")


# noise

def test_noise_density(tmp_path):
    blocks = plotted(tmp_path, "noise", f"tt={write_noise(tmp_path / 'tt.txt')}",
                     f"slow_hot={write_noise(tmp_path / 'hot.txt', 2 * noise_density())}")
    names, rows = blocks["tt"]
    assert names == ["frequency_hz", "density_nv_rthz"]
    frequency, density = rows.T
    assert np.allclose(frequency, NOISE_FREQUENCY)
    # V/rtHz to nV/rtHz, with no square or root on the way
    assert density[np.argmin(abs(frequency - 10e3))] == pytest.approx(100 * math.sqrt(2), rel=1e-9)
    assert density[-1] == pytest.approx(100 * math.sqrt(1.01), rel=1e-9)
    assert np.allclose(density, noise_density() * 1e9, rtol=1e-9)
    assert np.allclose(blocks["slow_hot"][1][:, 1], 2 * density, rtol=1e-9)


def test_noise_negative_density_fails(tmp_path):
    assert_fails(tmp_path, "negative", "noise", f"tt={write_noise(tmp_path / 'n.txt', -noise_density())}")


# startup

def test_startup(tmp_path):
    names, rows = plotted(tmp_path, "startup", f"tt={write_startup(tmp_path / 'startup.txt')}")["tt"]
    assert names == ["time_us", "v(vdd)", "v(lp)", "v(vin)"]
    time_us, vdd, lp, vin = rows.T
    kept = TIME <= 20e-6 * (1 + 1e-9)
    assert np.allclose(time_us, TIME[kept] * 1e6)
    assert time_us[-1] == pytest.approx(20)
    vectors = startup_vectors(TIME[kept])
    assert np.allclose(vdd, vectors["v(vdd)"]) and np.allclose(lp, vectors["v(lp)"])
    assert np.allclose(vin, vectors["v(vin)"])
    assert vdd[np.argmin(abs(time_us - 5))] == pytest.approx(1.65)


def test_startup_one_corner(tmp_path):
    path = write_startup(tmp_path / "startup.txt")
    assert_fails(tmp_path, "one corner", "startup", f"tt={path}", f"ss={path}")


# files that must fail

def garble(path):
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    return path


def cut_row(path):
    lines = path.read_text().splitlines()
    lines[7] = " ".join(lines[7].split()[:-1])
    path.write_text("\n".join(lines) + "\n")
    return path


CASES = {
    "lp": (lambda p: write_lp(p, pair()),
           lambda p: write_ac(p, {"v(vin)": VIN, "v(bp)": VIN}), "no vector v(lp)"),
    "noise": (write_noise,
              lambda p: write_real(p, "frequency", NOISE_FREQUENCY, {"inoise_spectrum": noise_density()}),
              "no vector onoise_spectrum"),
    "startup": (write_startup,
                lambda p: write_real(p, "time", TIME, {k: v for k, v in startup_vectors().items() if k != "v(vdd)"}),
                "no vector v(vdd)"),
}


@pytest.mark.parametrize("command", list(CASES))
def test_missing_file_fails(tmp_path, command):
    assert_fails(tmp_path, "no such file", command, f"tt={tmp_path / 'absent.txt'}")


@pytest.mark.parametrize("command", list(CASES))
def test_missing_column_fails(tmp_path, command):
    _, without, message = CASES[command]
    assert_fails(tmp_path, message, command, f"tt={without(tmp_path / 'w.txt')}")


@pytest.mark.parametrize("command", list(CASES))
@pytest.mark.parametrize("spoil, message", [(garble, "unreadable number"), (cut_row, "rows do not match")])
def test_garbled_file_fails(tmp_path, command, spoil, message):
    good, _, _ = CASES[command]
    assert_fails(tmp_path, message, command, f"tt={spoil(good(tmp_path / 'g.txt'))}")


def test_one_bad_corner_writes_nothing(tmp_path):
    good = write_lp(tmp_path / "good.txt", pair())
    assert_fails(tmp_path, "no such file", "lp", f"tt={good}", f"slow_cold={tmp_path / 'absent.txt'}")


def test_empty_file_fails(tmp_path):
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    assert_fails(tmp_path, "fewer than two data rows", "noise", f"tt={empty}")
