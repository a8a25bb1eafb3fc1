import csv
import math
import struct
import sys

import numpy as np
import pytest

import toolrun

sys.path.insert(0, str(toolrun.TOOLS))

import sweeps  # noqa: E402
from wrdata import WaveError  # noqa: E402

CORNERS = ("tt", "slow_cold", "slow_hot", "fast_hot")
VCM = 1.65


def run_sweeps(*args, cwd=None):
    return toolrun.run("sweeps.py", *args, cwd=cwd)


assert_fails = toolrun.assert_fails


def png_size(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", data[16:24])


# reading a wave

def write_wave(path, frequency, amplitude=0.4, gain=1.0, second_dbc=None, third_dbc=None, periods=7,
               steps=1000):
    """A wrdata file of v(vin) and v(lp): lp is gain times vin plus harmonics at the given levels,
    with garbage in the first period so a window that is not the last periods shows."""
    time = np.linspace(0, periods / frequency, periods * steps + 1)[1:]
    phase = 2 * np.pi * frequency * time
    vin = VCM + amplitude * np.sin(phase)
    out = gain * amplitude
    lp = VCM + out * np.sin(phase - 0.7)
    if second_dbc is not None:
        lp += out * 10 ** (second_dbc / 20) * np.sin(2 * phase + 0.3)
    if third_dbc is not None:
        lp += out * 10 ** (third_dbc / 20) * np.sin(3 * phase + 1.1)
    lp = np.where(time < 1 / frequency, lp + 0.2 * np.sin(5 * phase), lp)
    rows = [" time v(vin) v(lp)"] + [f"{t:.12e} {a:.12e} {b:.12e}" for t, a, b in zip(time, vin, lp)]
    path.write_text("\n".join(rows) + "\n")
    return path


def test_reading_known_answer(tmp_path):
    wave = write_wave(tmp_path / "w.txt", 100e3, gain=0.5, second_dbc=-40, third_dbc=-50)
    found = sweeps.model_bench.read_thd(wave, 100e3)
    assert found["thd_dbc"] == pytest.approx(10 * math.log10(1e-4 + 1e-5), abs=0.01)
    assert found["hd2_dbc"] == pytest.approx(-40, abs=0.01)
    assert found["hd3_dbc"] == pytest.approx(-50, abs=0.01)
    assert found["gain_db"] == pytest.approx(20 * math.log10(0.5), abs=0.001)


def test_reading_one_harmonic_above_ten_is_left_out(tmp_path):
    wave = write_wave(tmp_path / "w.txt", 600e3, second_dbc=-60, third_dbc=-70)
    found = sweeps.model_bench.read_thd(wave, 600e3)
    assert found["thd_dbc"] == pytest.approx(10 * math.log10(1e-6 + 1e-7), abs=0.01)
    assert found["gain_db"] == pytest.approx(0, abs=0.001)


def test_reading_stuck_output_fails(tmp_path):
    wave = write_wave(tmp_path / "w.txt", 100e3, gain=0.01, second_dbc=-40)
    with pytest.raises(WaveError, match="stuck or railed"):
        sweeps.model_bench.read_thd(wave, 100e3)


def test_reading_short_run_fails(tmp_path):
    wave = write_wave(tmp_path / "w.txt", 100e3, second_dbc=-40, periods=4)
    with pytest.raises(WaveError, match="shorter than 5 periods"):
        sweeps.model_bench.read_thd(wave, 100e3)


def test_reading_flat_output_fails(tmp_path):
    wave = tmp_path / "w.txt"
    time = np.linspace(0, 7e-5, 7001)[1:]
    wave.write_text(" time v(vin) v(lp)\n" + "\n".join(f"{t:.12e} 1 1" for t in time) + "\n")
    with pytest.raises(WaveError):
        sweeps.model_bench.read_thd(wave, 100e3)


# points, names, picks

def test_points():
    found = sweeps.points()
    amplitude = [vpp for kind, vpp, f in found if kind == "amplitude"]
    frequency = [f for kind, vpp, f in found if kind == "frequency"]
    assert amplitude == pytest.approx([0.1 * step for step in range(1, 13)])
    assert all(f == 100e3 for kind, vpp, f in found if kind == "amplitude")
    assert all(vpp == 0.8 for kind, vpp, f in found if kind == "frequency")
    assert frequency[0] == 10e3 and frequency[-1] == 1e6
    assert 100e3 in frequency and 600e3 in frequency
    assert 9 <= len(frequency) <= 12
    ratios = np.diff(np.log10(frequency))
    assert np.all(ratios > 0) and np.max(ratios) < 0.3


def test_every_comparison_point_is_swept():
    rows = [{"kind": kind, "vpp": vpp, "f_hz": f} for kind, vpp, f in sweeps.points()]
    for corner, frequency, vpp in sweeps.COMPARE:
        sweeps.find_point(rows, frequency, vpp)


def test_tag():
    assert sweeps.tag("tt", 100e3, 0.8) == "tt_100k_0p8vpp"
    assert sweeps.tag("slow_cold", 100e3, 1.2) == "slow_cold_100k_1p2vpp"
    assert sweeps.tag("slow_hot", 600e3, 0.8) == "slow_hot_600k_0p8vpp"
    assert sweeps.tag("fast_hot", 1e6, 1.0) == "fast_hot_1meg_1vpp"
    assert sweeps.tag("tt", 18e3, 0.1) == "tt_18k_0p1vpp"


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_highest_thd(order):
    rows = [{"kind": "amplitude", "thd_dbc": -80.0, "vpp": 0.4},
            {"kind": "amplitude", "thd_dbc": -60.5, "vpp": 1.2},
            {"kind": "frequency", "thd_dbc": -40.0, "vpp": 0.8}][::order]
    assert sweeps.worst(rows, "amplitude")["vpp"] == 1.2
    assert sweeps.worst(rows, "frequency")["thd_dbc"] == -40.0


def test_worst_without_points_fails():
    with pytest.raises(WaveError):
        sweeps.worst([{"kind": "frequency", "thd_dbc": -40.0}], "amplitude")


def test_find_point():
    rows = [{"vpp": 0.8, "f_hz": 100e3, "id": 1}, {"vpp": 1.2, "f_hz": 100e3, "id": 2},
            {"vpp": 0.8, "f_hz": 600e3, "id": 3}]
    assert sweeps.find_point(rows, 100e3, 1.2)["id"] == 2
    assert sweeps.find_point(rows, 600e3, 0.8 + 1e-12)["id"] == 3
    with pytest.raises(WaveError, match="no sweep point"):
        sweeps.find_point(rows, 600e3, 1.2)


# the command bench, with the simulations faked

def fake_bench(monkeypatch, tmp_path, fail_at=None):
    """sweeps.bench with the fit, compile and simulations replaced: the model reads
    -100 + 20 vpp + 10 log10(f / 10 kHz) dBc and the transistors 3 dB more."""
    monkeypatch.setattr(sweeps.dvcc_params, "run", lambda *args: ("* cards\n", {}))
    monkeypatch.setattr(sweeps.model_bench, "compile_model", lambda directory: tmp_path / "dvcc.osdi")
    monkeypatch.setattr(sweeps.model_bench, "model_extra", lambda directory: "")
    calls = []

    def simulate(deck, wave, name, directory, header, netlist, vpp, frequency, osdi=None, extra=""):
        calls.append((deck, vpp, frequency))
        if fail_at == (deck, vpp, frequency):
            raise WaveError("ngspice failed")
        thd = -100 + 20 * vpp + 10 * math.log10(frequency / 10e3)
        if deck == sweeps.TRANSISTOR_DECK:
            return {"thd_dbc": thd + 3, "hd2_dbc": thd + 2, "hd3_dbc": thd - 4, "gain_db": -0.5}
        return {"thd_dbc": thd, "hd2_dbc": thd - 2, "hd3_dbc": thd - 1, "gain_db": -0.25}

    monkeypatch.setattr(sweeps, "simulate", simulate)
    return calls


def test_bench_at_a_comparison_corner(monkeypatch, tmp_path, capsys):
    calls = fake_bench(monkeypatch, tmp_path)
    sweeps.bench(tmp_path, "h", "n", 3.0, 1.5, "slow_cold")
    transistor = [call for call in calls if call[0] == sweeps.TRANSISTOR_DECK]
    assert transistor == [(sweeps.TRANSISTOR_DECK, 1.2, 100e3)]
    assert len(calls) == len(sweeps.points()) + 1

    rows = sweeps.read_sweep(tmp_path / "sweep.csv", "slow_cold")
    assert len(rows) == len(sweeps.points())
    compared = sweeps.read_compare(tmp_path / "compare.csv", "slow_cold")
    assert len(compared) == 1
    model = -100 + 24 + 10
    assert compared[0]["model_thd_dbc"] == pytest.approx(model)
    assert compared[0]["transistor_thd_dbc"] == pytest.approx(model + 3)
    assert compared[0]["difference_db"] == pytest.approx(-3)
    assert compared[0]["model_hd2_dbc"] == pytest.approx(model - 2)
    assert compared[0]["model_hd3_dbc"] == pytest.approx(model - 1)
    assert compared[0]["transistor_hd2_dbc"] == pytest.approx(model + 2)
    assert compared[0]["transistor_hd3_dbc"] == pytest.approx(model - 4)

    figures = toolrun.figures(capsys.readouterr().out)
    assert figures["model_thd_slow_cold_100k_1p2vpp"] == pytest.approx(model)
    assert figures["transistor_thd_slow_cold_100k_1p2vpp"] == pytest.approx(model + 3)
    assert figures["thd_diff_slow_cold_100k_1p2vpp_db"] == pytest.approx(-3)
    assert figures["model_hd2_slow_cold_100k_1p2vpp"] == pytest.approx(model - 2)
    assert figures["transistor_hd3_slow_cold_100k_1p2vpp"] == pytest.approx(model - 4)
    assert figures["model_thd_worst_amplitude"] == pytest.approx(-100 + 24 + 10)
    assert figures["model_thd_worst_frequency"] == pytest.approx(-100 + 16 + 20)


def test_bench_without_a_comparison(monkeypatch, tmp_path):
    calls = fake_bench(monkeypatch, tmp_path)
    sweeps.bench(tmp_path, "h", "n", 3.6, 1.8, "fast_hot")
    assert all(call[0] == sweeps.MODEL_DECK for call in calls)
    assert sweeps.read_compare(tmp_path / "compare.csv", "fast_hot") == []


@pytest.mark.parametrize("deck, vpp, frequency", [("model", 0.5, 100e3), ("transistor", 0.8, 600e3)])
def test_bench_fails_on_any_point(monkeypatch, tmp_path, deck, vpp, frequency):
    path = sweeps.MODEL_DECK if deck == "model" else sweeps.TRANSISTOR_DECK
    calls = fake_bench(monkeypatch, tmp_path, fail_at=(path, vpp, frequency))
    with pytest.raises(WaveError, match=f"{frequency:g} Hz"):
        sweeps.bench(tmp_path, "h", "n", 3.0, 1.5, "slow_hot")
    # every other point still ran, and nothing partial was written
    assert len(calls) == len(sweeps.points()) + 1
    assert not (tmp_path / "sweep.csv").exists()
    assert not (tmp_path / "compare.csv").exists()


def test_bench_without_signoff_variables_fails(tmp_path):
    result = toolrun.run("sweeps.py", "--dir", tmp_path)
    assert_fails(result, "SIGNOFF")


# merge and plot on synthetic CSVs

def model_thd(corner, vpp, frequency):
    offset = CORNERS.index(corner)
    return -110 + 25 * vpp + 12 * math.log10(frequency / 10e3) + offset


def write_corner(folder, corner, transistor_offset=2.0):
    rows = [{"corner": corner, "kind": kind, "vpp": vpp, "f_hz": f, "thd_dbc": model_thd(corner, vpp, f),
             "hd2_dbc": model_thd(corner, vpp, f) - 1, "hd3_dbc": model_thd(corner, vpp, f) - 6, "gain_db": -0.01}
            for kind, vpp, f in sweeps.points()]
    sweeps.write_csv(folder / f"sweep-{corner}.csv", sweeps.SWEEP_FIELDS, rows)
    compared = []
    for place, f, vpp in sweeps.COMPARE:
        if place == corner:
            model = model_thd(corner, vpp, f)
            compared.append({"corner": corner, "tag": sweeps.tag(corner, f, vpp), "vpp": vpp, "f_hz": f,
                             "model_thd_dbc": model, "transistor_thd_dbc": model - transistor_offset,
                             "difference_db": transistor_offset, "model_hd2_dbc": model - 1,
                             "transistor_hd2_dbc": model - transistor_offset - 1.5, "model_hd3_dbc": model - 6,
                             "transistor_hd3_dbc": model - transistor_offset - 5.5, "model_gain_db": -0.01,
                             "transistor_gain_db": -0.02})
    sweeps.write_csv(folder / f"compare-{corner}.csv", sweeps.COMPARE_FIELDS, compared)


def write_corners(folder, offsets=None):
    for corner in CORNERS:
        write_corner(folder, corner, (offsets or {}).get(corner, 2.0))


def read_rows(path):
    with open(path, newline="") as handle:
        return list(csv.DictReader(handle))


def test_merge_and_plot(tmp_path):
    write_corners(tmp_path, {"tt": 2.0, "slow_cold": -4.5, "slow_hot": 7.25})
    result = run_sweeps("merge", tmp_path, *CORNERS)
    assert result.returncode == 0, result.stderr

    merged = read_rows(tmp_path / "thd.csv")
    assert len(merged) == 4 * len(sweeps.points())
    assert [row["corner"] for row in merged[::len(sweeps.points())]] == list(CORNERS)
    point = next(row for row in merged if row["corner"] == "slow_hot" and row["kind"] == "frequency"
                 and float(row["f_hz"]) == 600e3)
    assert float(point["thd_dbc"]) == pytest.approx(model_thd("slow_hot", 0.8, 600e3), abs=1e-3)

    compared = read_rows(tmp_path / "compare.csv")
    assert [row["tag"] for row in compared] == ["tt_100k_0p8vpp", "slow_cold_100k_1p2vpp", "slow_hot_600k_0p8vpp"]
    # the table says model - transistors, with its sign, for a model above and below
    table = result.stdout
    assert "| slow_cold, 100 kHz, 1.2 Vpp |" in table and "| -4.5 |" in table
    assert "| slow_hot, 600 kHz, 0.8 Vpp |" in table and "| +7.2 |" in table
    # hd2 and hd3 apart, model then transistors
    tt = model_thd("tt", 0.8, 100e3)
    assert f"| {tt - 1:.1f}, {tt - 6:.1f} | {tt - 2 - 1.5:.1f}, {tt - 2 - 5.5:.1f} |" in table

    amplitude, frequency = tmp_path / "a.png", tmp_path / "f.png"
    result = run_sweeps("plot", tmp_path, amplitude, frequency, "--date", "2000-01-02")
    assert result.returncode == 0, result.stderr
    for png in (amplitude, frequency):
        assert png_size(png) == (600, 400)
        assert 0 < png.stat().st_size < 80_000
        assert not png.with_name(png.name + ".part").exists()


def test_plot_marks_each_transistor_point_on_its_sweep():
    rows = [{"corner": corner, "kind": kind, "vpp": vpp, "f_hz": f, "thd_dbc": model_thd(corner, vpp, f),
             "hd2_dbc": -90.0, "hd3_dbc": -95.0, "gain_db": 0.0} for corner in CORNERS for kind, vpp, f in sweeps.points()]
    compared = [{"corner": c, "tag": sweeps.tag(c, f, v), "vpp": v, "f_hz": f, "transistor_thd_dbc": -70.0}
                for c, f, v in sweeps.COMPARE]
    amplitude = sweeps.prepare(rows, compared, "amplitude", "vpp", "f_hz")
    frequency = sweeps.prepare(rows, compared, "frequency", "f_hz", "vpp")
    assert amplitude["fixed"] == 100e3 and frequency["fixed"] == 0.8
    assert [row["tag"] for row in amplitude["marked"]] == ["tt_100k_0p8vpp", "slow_cold_100k_1p2vpp"]
    assert [row["tag"] for row in frequency["marked"]] == ["tt_100k_0p8vpp", "slow_hot_600k_0p8vpp"]
    assert [corner for corner, _ in amplitude["corners"]] == list(CORNERS)
    # curves run in order along their axis even when the rows do not
    shuffled = sweeps.curves(rows[::-1], "frequency", "f_hz")
    assert [row["f_hz"] for row in shuffled[0][1]] == sorted(sweeps.FREQUENCY_HZ)


def test_merge_fails_on_a_missing_corner(tmp_path):
    write_corners(tmp_path)
    (tmp_path / "sweep-slow_hot.csv").unlink()
    assert_fails(run_sweeps("merge", tmp_path, *CORNERS), "sweep-slow_hot.csv", "no such file")
    assert not (tmp_path / "thd.csv").exists()


def test_merge_fails_on_a_missing_comparison(tmp_path):
    write_corners(tmp_path)
    sweeps.write_csv(tmp_path / "compare-tt.csv", sweeps.COMPARE_FIELDS, [])
    assert_fails(run_sweeps("merge", tmp_path, *CORNERS), "compare-tt.csv", "tt_100k_0p8vpp")
    assert not (tmp_path / "compare.csv").exists()


def spoil(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


@pytest.mark.parametrize("file, old, new, message", [
    ("sweep-tt.csv", "corner,kind", "corner,sort", "header"),
    ("sweep-tt.csv", "tt,amplitude,0.1,100000,", "tt,amplitude,0.1,abc,", "not a number"),
    ("sweep-tt.csv", "tt,amplitude,0.1,100000,", "tt,amplitude,0.1,nan,", "not finite"),
    ("sweep-tt.csv", "tt,amplitude,0.1,", "tt,level,0.1,", "kind"),
    ("sweep-tt.csv", "tt,amplitude,0.1,", "slow_hot,amplitude,0.1,", "expected tt"),
    ("sweep-tt.csv", "tt,amplitude,0.2,100000,", "tt,amplitude,0.1,100000,", "repeated"),
    ("sweep-fast_hot.csv", "\nfast_hot,frequency,0.8,10000,", "\nfast_hot,frequency,0.8,", "fields"),
    ("compare-slow_cold.csv", ",-4", ",-40", "not model - transistor"),
    ("compare-slow_cold.csv", "slow_cold_100k_1p2vpp", "slow_cold_100k_0p8vpp", "does not name"),
])
def test_merge_fails_on_a_garbled_file(tmp_path, file, old, new, message):
    write_corners(tmp_path, {"slow_cold": -4.0})
    spoil(tmp_path / file, old, new)
    assert_fails(run_sweeps("merge", tmp_path, *CORNERS), file, message)
    assert not (tmp_path / "thd.csv").exists()


def test_merge_fails_on_an_empty_file(tmp_path):
    write_corners(tmp_path)
    (tmp_path / "sweep-tt.csv").write_text("")
    assert_fails(run_sweeps("merge", tmp_path, *CORNERS), "header")


def merged(tmp_path):
    write_corners(tmp_path)
    result = run_sweeps("merge", tmp_path, *CORNERS)
    assert result.returncode == 0, result.stderr
    return tmp_path / "a.png", tmp_path / "f.png"


@pytest.mark.parametrize("file, old, new, message", [
    ("thd.csv", "tt,amplitude,0.1,100000,", "tt,amplitude,0.1,100000,x", "not a number"),
    ("thd.csv", "tt,amplitude,0.1,100000,", "tt,amplitude,0.1,200000,", "not at one f_hz"),
    ("compare.csv", "slow_hot,", "fast_cold,", "does not name"),
])
def test_plot_fails_on_a_garbled_file(tmp_path, file, old, new, message):
    amplitude, frequency = merged(tmp_path)
    spoil(tmp_path / file, old, new)
    assert_fails(run_sweeps("plot", tmp_path, amplitude, frequency, "--date", "2000-01-02"), message)
    assert not amplitude.exists() and not frequency.exists()


def test_plot_fails_on_a_point_off_both_sweeps(tmp_path):
    amplitude, frequency = merged(tmp_path)
    spoil(tmp_path / "compare.csv", "slow_hot,slow_hot_600k_0p8vpp,0.8,",
          "slow_hot,slow_hot_600k_1p2vpp,1.2,")
    assert_fails(run_sweeps("plot", tmp_path, amplitude, frequency, "--date", "2000-01-02"), "neither sweep")
    assert not amplitude.exists() and not frequency.exists()


def test_plot_fails_on_a_missing_file_or_bad_date(tmp_path):
    amplitude, frequency = merged(tmp_path)
    assert_fails(run_sweeps("plot", tmp_path, amplitude, frequency, "--date", "today"), "YYYY-MM-DD")
    (tmp_path / "compare.csv").unlink()
    assert_fails(run_sweeps("plot", tmp_path, amplitude, frequency, "--date", "2000-01-02"), "no such file")
    assert not amplitude.exists() and not frequency.exists()
