#!/usr/bin/env python3
import argparse
import csv
import math
import re
import sys
from pathlib import Path

import numpy as np

import dvcc_params
import model_bench
import plots
import wrdata
from wrdata import WaveError

ROOT = Path(__file__).resolve().parents[1]
MODEL_DECK = ROOT / "benches" / "model" / "model_thd.sp"
TRANSISTOR_DECK = ROOT / "benches" / "model" / "transistor_thd.sp"
MODEL_WAVE = "model_thd.txt"
TRANSISTOR_WAVE = "transistor_thd.txt"

PERIODS = model_bench.PERIODS
HARMONICS = model_bench.HARMONICS
SIGNAL = model_bench.SIGNAL
REFERENCE = model_bench.REFERENCE

AMPLITUDE_F_HZ = 100e3
AMPLITUDE_VPP = tuple(round(0.1 * step, 1) for step in range(1, 13))
FREQUENCY_VPP = 0.8
FREQUENCY_HZ = (10e3, 18e3, 32e3, 56e3, 100e3, 180e3, 320e3, 600e3, 800e3, 1e6)

# the transistor points, each run only at its own corner
COMPARE = (("tt", 100e3, 0.8), ("slow_cold", 100e3, 1.2), ("slow_hot", 600e3, 0.8))

SWEEP_FIELDS = ("corner", "kind", "vpp", "f_hz", "thd_dbc", "hd2_dbc", "hd3_dbc", "gain_db")
COMPARE_FIELDS = ("corner", "tag", "vpp", "f_hz", "model_thd_dbc", "transistor_thd_dbc", "difference_db",
                  "model_hd2_dbc", "transistor_hd2_dbc", "model_hd3_dbc", "transistor_hd3_dbc",
                  "model_gain_db", "transistor_gain_db")
KINDS = ("amplitude", "frequency")
MATCH = 1e-6
CAPTION = "verilog-a model, make sweeps"
MAX_PNG_BYTES = 80 * 1024

DESCRIPTION = f"""\
THD of the verilog-a model of DIBIQ over amplitude and frequency, and of the
transistors at the datasheet's comparison points.

(no action)  the signoff command bench "sweep" of sweeps/dibiq_sweeps.toml, at the
        corner of SIGNOFF_CORNER in $SIGNOFF_DIR: fits the dvcc model there
        (tools/dvcc_params.py), compiles models/dvcc.va, runs
        benches/model/model_thd.sp at {AMPLITUDE_F_HZ:g} Hz over
        {AMPLITUDE_VPP[0]:g} to {AMPLITUDE_VPP[-1]:g} Vpp and at {FREQUENCY_VPP:g} Vpp over
        {FREQUENCY_HZ[0]:g} to {FREQUENCY_HZ[-1]:g} Hz, and benches/model/transistor_thd.sp at
        the comparison points of its corner ({', '.join(f'{c} {f:g} Hz {v:g} Vpp' for c, f, v in COMPARE)}).
        THD is harmonics 2 to {HARMONICS} of {SIGNAL} over the last {PERIODS} periods, in dBc, HD2
        and HD3 are the second and third alone, and the gain is {SIGNAL} over
        {REFERENCE} at the fundamental, in dB. Writes sweep.csv and compare.csv,
        prints model_thd_TAG, transistor_thd_TAG, thd_diff_TAG_db (model -
        transistors) and the HD2 and HD3 of both at each comparison point, and the
        worst (highest) THD of each sweep; exits non-zero if any point fails.
merge   sweep-CORNER.csv and compare-CORNER.csv of each corner in a folder into
        thd.csv and compare.csv there, checking every file; prints the table.
plot    thd.csv and compare.csv of a folder into the amplitude and frequency PNGs.
"""


# names and picks

def tag(corner, frequency, vpp):
    """Name of a point in figures: tt_100k_0p8vpp."""
    if frequency >= 1e6 and frequency % 1e6 == 0:
        text = f"{frequency / 1e6:g}meg"
    else:
        text = f"{frequency / 1e3:g}k"
    return f"{corner}_{text}_{vpp:g}vpp".replace(".", "p")


def same(a, b):
    return abs(a - b) <= MATCH * max(abs(a), abs(b))


def find_point(rows, frequency, vpp):
    """The first sweep row at frequency and vpp."""
    for row in rows:
        if same(row["f_hz"], frequency) and same(row["vpp"], vpp):
            return row
    raise WaveError(f"no sweep point at {frequency:g} Hz and {vpp:g} Vpp")


def worst(rows, kind):
    """The row of one kind with the highest THD."""
    chosen = [row for row in rows if row["kind"] == kind]
    if not chosen:
        raise WaveError(f"no {kind} points")
    return max(chosen, key=lambda row: row["thd_dbc"])


def points():
    return [("amplitude", vpp, AMPLITUDE_F_HZ) for vpp in AMPLITUDE_VPP] + \
           [("frequency", FREQUENCY_VPP, frequency) for frequency in FREQUENCY_HZ]


# the command bench

def simulate(deck, wave, name, directory, header, netlist, vpp, frequency, osdi=None, extra=""):
    """THD, HD2, HD3 and gain of one deck run at vpp and frequency."""
    return model_bench.run_thd(deck, wave, name, directory, header, netlist, vpp, frequency, osdi=osdi,
                               extra=extra)


def write_csv(path, fields, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=fields, lineterminator="\n")
        writer.writeheader()
        for row in rows:
            writer.writerow({name: (f"{row[name]:.6g}" if isinstance(row[name], float) else row[name])
                             for name in fields})


def bench(directory, header, netlist, vdd, vcm, corner):
    directory = Path(directory)
    text, _ = dvcc_params.run(directory, header, netlist, vdd, vcm, corner)
    (directory / "dvcc_params.sp").write_text(text)
    osdi = model_bench.compile_model(directory)
    extra = model_bench.model_extra(directory)

    # every point is run; any failure fails the bench at the end, with every failed point named
    rows, failures = [], []
    for index, (kind, vpp, frequency) in enumerate(points()):
        name = f"model_thd_{kind}_{index:02d}"
        try:
            found = simulate(MODEL_DECK, MODEL_WAVE, name, directory, header, None, vpp, frequency, osdi=osdi,
                             extra=extra)
        except WaveError as error:
            failures.append(f"model {kind} {vpp:g} Vpp {frequency:g} Hz: {error}")
            continue
        rows.append(dict(corner=corner, kind=kind, vpp=vpp, f_hz=frequency, **found))

    compared = []
    for place, frequency, vpp in COMPARE:
        if place != corner:
            continue
        name = f"transistor_thd_{tag(corner, frequency, vpp)}"
        try:
            model = find_point(rows, frequency, vpp)
            found = simulate(TRANSISTOR_DECK, TRANSISTOR_WAVE, name, directory, header, netlist, vpp, frequency)
        except WaveError as error:
            failures.append(f"transistors {vpp:g} Vpp {frequency:g} Hz ({tag(corner, frequency, vpp)}): {error}")
            continue
        row = {"corner": corner, "tag": tag(corner, frequency, vpp), "vpp": vpp, "f_hz": frequency,
               "difference_db": model["thd_dbc"] - found["thd_dbc"]}
        for name in ("thd_dbc", "hd2_dbc", "hd3_dbc", "gain_db"):
            row[f"model_{name}"] = model[name]
            row[f"transistor_{name}"] = found[name]
        compared.append(row)

    if failures:
        raise WaveError(f"{len(failures)} point(s) failed at {corner}:\n  " + "\n  ".join(failures))
    write_csv(directory / "sweep.csv", SWEEP_FIELDS, rows)
    write_csv(directory / "compare.csv", COMPARE_FIELDS, compared)
    for row in compared:
        wrdata.figure(f"model_thd_{row['tag']}", row["model_thd_dbc"])
        wrdata.figure(f"transistor_thd_{row['tag']}", row["transistor_thd_dbc"])
        wrdata.figure(f"thd_diff_{row['tag']}_db", row["difference_db"])
        for order in ("hd2", "hd3"):
            wrdata.figure(f"model_{order}_{row['tag']}", row[f"model_{order}_dbc"])
            wrdata.figure(f"transistor_{order}_{row['tag']}", row[f"transistor_{order}_dbc"])
    for kind in KINDS:
        wrdata.figure(f"model_thd_worst_{kind}", worst(rows, kind)["thd_dbc"])


# merging the corners

def number(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise WaveError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise WaveError(f"{what}: {text!r} is not finite")
    return value


def read_csv(path, fields):
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such file")
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        lines = [line for line in reader if line]
    if not lines or tuple(lines[0]) != tuple(fields):
        raise WaveError(f"{path}: header is not {','.join(fields)}")
    rows = []
    for number_, line in enumerate(lines[1:], start=2):
        if len(line) != len(fields):
            raise WaveError(f"{path}:{number_}: {len(line)} fields, not {len(fields)}")
        rows.append(dict(zip(fields, line)))
    return rows


def read_sweep(path, corner=None):
    rows = []
    seen = set()
    for index, raw in enumerate(read_csv(path, SWEEP_FIELDS), start=2):
        where = f"{path}:{index}"
        if corner is not None and raw["corner"] != corner:
            raise WaveError(f"{where}: corner {raw['corner']!r}, expected {corner}")
        if not raw["corner"]:
            raise WaveError(f"{where}: no corner")
        if raw["kind"] not in KINDS:
            raise WaveError(f"{where}: kind {raw['kind']!r} is not {' or '.join(KINDS)}")
        row = {"corner": raw["corner"], "kind": raw["kind"]}
        for name in SWEEP_FIELDS[2:]:
            row[name] = number(raw[name], f"{where} {name}")
        if row["vpp"] <= 0 or row["f_hz"] <= 0:
            raise WaveError(f"{where}: vpp and f_hz must be positive")
        key = (row["corner"], row["kind"], row["vpp"], row["f_hz"])
        if key in seen:
            raise WaveError(f"{where}: point repeated")
        seen.add(key)
        rows.append(row)
    for kind in KINDS:
        if corner is not None and not any(row["kind"] == kind for row in rows):
            raise WaveError(f"{path}: no {kind} points")
    return rows


def read_compare(path, corner=None):
    rows = []
    for index, raw in enumerate(read_csv(path, COMPARE_FIELDS), start=2):
        where = f"{path}:{index}"
        if corner is not None and raw["corner"] != corner:
            raise WaveError(f"{where}: corner {raw['corner']!r}, expected {corner}")
        row = {"corner": raw["corner"], "tag": raw["tag"]}
        for name in COMPARE_FIELDS[2:]:
            row[name] = number(raw[name], f"{where} {name}")
        if row["tag"] != tag(row["corner"], row["f_hz"], row["vpp"]):
            raise WaveError(f"{where}: tag {row['tag']!r} does not name {row['corner']} {row['f_hz']:g} Hz "
                            f"{row['vpp']:g} Vpp")
        if abs(row["difference_db"] - (row["model_thd_dbc"] - row["transistor_thd_dbc"])) > 1e-3:
            raise WaveError(f"{where}: difference_db is not model - transistor THD")
        rows.append(row)
    return rows


def expected_compare(corner):
    return sorted(tag(place, frequency, vpp) for place, frequency, vpp in COMPARE if place == corner)


def merge(folder, corners):
    """Every corner's sweep and comparison, checked, as two lists."""
    folder = Path(folder)
    if len(set(corners)) != len(corners):
        raise WaveError(f"corners repeated: {' '.join(corners)}")
    sweep, compared = [], []
    for corner in corners:
        sweep += read_sweep(folder / f"sweep-{corner}.csv", corner)
        rows = read_compare(folder / f"compare-{corner}.csv", corner)
        found = sorted(row["tag"] for row in rows)
        if found != expected_compare(corner):
            raise WaveError(f"{folder / f'compare-{corner}.csv'}: holds {found or 'no points'}, "
                            f"expected {expected_compare(corner) or 'no points'}")
        compared += rows
    return sweep, compared


def table(compared):
    lines = ["| point | model THD (dBc) | transistor THD (dBc) | model - transistors (dB) | model HD2, HD3 (dBc) "
             "| transistor HD2, HD3 (dBc) | model gain (dB) | transistor gain (dB) |",
             "|---|---|---|---|---|---|---|---|"]
    for row in compared:
        lines.append(f"| {row['corner']}, {row['f_hz'] / 1e3:g} kHz, {row['vpp']:g} Vpp | {row['model_thd_dbc']:.1f} "
                     f"| {row['transistor_thd_dbc']:.1f} | {row['difference_db']:+.1f} "
                     f"| {row['model_hd2_dbc']:.1f}, {row['model_hd3_dbc']:.1f} "
                     f"| {row['transistor_hd2_dbc']:.1f}, {row['transistor_hd3_dbc']:.1f} "
                     f"| {row['model_gain_db']:.3f} | {row['transistor_gain_db']:.3f} |")
    return "\n".join(lines)


def merge_action(args):
    sweep, compared = merge(args.folder, args.corners)
    write_csv(Path(args.folder) / "thd.csv", SWEEP_FIELDS, sweep)
    write_csv(Path(args.folder) / "compare.csv", COMPARE_FIELDS, compared)
    print(table(compared))


# plots

def sweep_value(rows, kind, name):
    """The one value of name (f_hz or vpp) that a sweep of kind holds fixed."""
    values = sorted({row[name] for row in rows if row["kind"] == kind})
    if not values:
        raise WaveError(f"no {kind} points")
    if not all(same(value, values[0]) for value in values):
        raise WaveError(f"the {kind} sweep is not at one {name}: {', '.join(f'{v:g}' for v in values)}")
    return values[0]


def curves(rows, kind, axis):
    """Each corner's points of one kind, sorted along axis, in the order the corners first appear."""
    found = {}
    for row in rows:
        if row["kind"] == kind:
            found.setdefault(row["corner"], []).append(row)
    return [(corner, sorted(points, key=lambda row: row[axis])) for corner, points in found.items()]


def check_date(text):
    if not re.fullmatch(r"\d{4}-\d{2}-\d{2}", text or ""):
        raise WaveError(f"--date {text!r} is not YYYY-MM-DD")
    return text


def prepare(rows, compared, kind, axis, fixed_name):
    """What one plot draws, checked: the fixed value, each corner's curve and colour, and the
    transistor points that lie on the sweep (same fixed value)."""
    fixed = sweep_value(rows, kind, fixed_name)
    corners = curves(rows, kind, axis)
    colours = {corner: f"C{index}" for index, (corner, _) in enumerate(corners)}
    marked = [row for row in compared if same(row[fixed_name], fixed)]
    for row in marked:
        if row["corner"] not in colours:
            raise WaveError(f"transistor point {row['tag']} has no model curve of its corner")
    return {"kind": kind, "axis": axis, "fixed": fixed, "corners": corners, "colours": colours, "marked": marked}


def draw(png, plan, date):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import matplotlib.ticker
    plt.rcParams.update({"font.size": 8, "axes.titlesize": 9, "legend.fontsize": 7})

    axis, fixed, colours = plan["axis"], plan["fixed"], plan["colours"]
    fig, axes = plt.subplots(figsize=plots.SIZE_IN)
    scale = 1e-3 if axis == "f_hz" else 1.0
    for corner, points in plan["corners"]:
        x = np.array([row[axis] for row in points]) * scale
        y = [row["thd_dbc"] for row in points]
        axes.plot(x, y, marker=".", markersize=4, linewidth=1, color=colours[corner], label=f"model, {corner}")
    marker = {"linestyle": "none", "marker": "X", "markersize": 8, "markerfacecolor": "none", "markeredgewidth": 1.2}
    for row in plan["marked"]:
        axes.plot(row[axis] * scale, row["transistor_thd_dbc"], markeredgecolor=colours[row["corner"]], **marker)
    if plan["marked"]:
        axes.plot([], [], markeredgecolor="0.2", label="transistors (extracted), in the corner's colour", **marker)
    if axis == "f_hz":
        axes.set_xscale("log")
        axes.xaxis.set_major_formatter(matplotlib.ticker.FuncFormatter(lambda value, _: f"{value:g}"))
        axes.set_xlabel("frequency (kHz)")
        axes.set_title(f"DIBIQ LP THD (harmonics 2 to {HARMONICS}) against frequency, {fixed:g} Vpp")
    else:
        axes.set_xlabel("input (Vpp about VCM, through 1 kOhm)")
        axes.set_title(f"DIBIQ LP THD (harmonics 2 to {HARMONICS}) against amplitude, {fixed / 1e3:g} kHz")
    axes.set_ylabel("THD (dBc)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="upper left")
    plots.save(plt, fig, png, f"{CAPTION}, {date}")
    size = Path(png).stat().st_size
    if size > MAX_PNG_BYTES:
        Path(png).unlink()
        raise WaveError(f"{png}: {size} bytes, more than {MAX_PNG_BYTES}")


def plot_action(args):
    date = check_date(args.date)
    folder = Path(args.folder)
    rows = read_sweep(folder / "thd.csv")
    compared = read_compare(folder / "compare.csv")
    for kind in KINDS:
        if not any(row["kind"] == kind for row in rows):
            raise WaveError(f"{folder / 'thd.csv'}: no {kind} points")
    # both are checked before either is drawn
    plans = [prepare(rows, compared, "amplitude", "vpp", "f_hz"), prepare(rows, compared, "frequency", "f_hz", "vpp")]
    drawn = {row["tag"] for plan in plans for row in plan["marked"]}
    for row in compared:
        if row["tag"] not in drawn:
            raise WaveError(f"transistor point {row['tag']} lies on neither sweep")
    for png, plan in zip((args.amplitude_png, args.frequency_png), plans):
        draw(png, plan, date)


# command line

def bench_action(args):
    for name in ("dir", "header", "netlist", "vdd", "vcm"):
        if getattr(args, name) is None:
            raise WaveError(f"--{name} is not given and its SIGNOFF variable is not set")
    bench(args.dir, args.header, args.netlist, args.vdd, args.vcm, args.corner)


def parse(argv):
    parser = argparse.ArgumentParser(prog="sweeps.py", description=DESCRIPTION,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    dvcc_params.corner_arguments(parser)
    parser.set_defaults(run=bench_action)
    commands = parser.add_subparsers(dest="command")

    merged = commands.add_parser("merge", help="merge each corner's CSVs in a folder and print the table")
    merged.add_argument("folder", help="holds sweep-CORNER.csv and compare-CORNER.csv")
    merged.add_argument("corners", nargs="+")
    merged.set_defaults(run=merge_action)

    plot = commands.add_parser("plot", help="draw thd.csv and compare.csv of a folder")
    plot.add_argument("folder", help="holds thd.csv and compare.csv")
    plot.add_argument("amplitude_png")
    plot.add_argument("frequency_png")
    plot.add_argument("--date", required=True, help="date of the runs, YYYY-MM-DD, for the caption")
    plot.set_defaults(run=plot_action)
    return parser.parse_args(argv)


def main(argv=None):
    return wrdata.run_command(parse, argv)


if __name__ == "__main__":
    sys.exit(main())
