#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

import numpy as np

import wrdata
from wrdata import WaveError

LP_SPAN = (1e3, 100e6)
NOISE_SPAN = (1e3, 1e6)
STARTUP_SPAN = (0.0, 20e-6)
SOURCE = "extracted layout, signoff sim"
SIZE_IN = (6.0, 4.0)
DPI = 100

DESCRIPTION = f"""\
Typical curves of DIBIQ for the datasheet, drawn from the wrdata files of
signoff sim runs (set wr_singlescale, set wr_vecnames). Each RUN is
CORNER=FILE; the corners name the curves and go into the caption line
"{SOURCE}, CORNERS[, DATE]". Every file is read and checked before anything
is drawn, so a missing or garbled file or a missing vector writes no PNG.

lp       ac bench: 20 log10 |OUT / INPUT| in dB and the unwrapped phase of
         OUT / INPUT in degrees (starting within +/-180 deg at the lowest
         frequency), {LP_SPAN[0]:g} to {LP_SPAN[1]:g} Hz.
noise    noise bench: the output noise density (ngspice onoise_spectrum,
         V/rtHz) in nV/rtHz, {NOISE_SPAN[0]:g} to {NOISE_SPAN[1]:g} Hz.
startup  startup bench at one corner: the vectors against time in us,
         {STARTUP_SPAN[0] * 1e6:g} to {STARTUP_SPAN[1] * 1e6:g} us (the record may start up to 1 % of
         that late, as ngspice writes no point at time 0).

--data writes the plotted numbers as text beside the PNG, for checking.
"""


def run_pair(text):
    corner, separator, path = text.partition("=")
    if not separator or not corner or not path:
        raise argparse.ArgumentTypeError(f"expected CORNER=FILE, got {text!r}")
    return corner, Path(path)


def load(path, scale_name, names, complex_data=False):
    found, columns = wrdata.read(path, complex_data=complex_data)
    if found[0] != scale_name:
        raise WaveError(f"{path}: scale is {found[0]}, not {scale_name}")
    scale = columns[found[0]].real
    return scale, [wrdata.column(columns, name, path) for name in names]


def span(scale, values, low, high, path, unit, slack=0.0):
    """The points from low to high, which the sweep must cover to within slack of the width."""
    tolerance = 1e-9 * max(abs(low), abs(high))
    late = tolerance + slack * (high - low)
    if scale[0] > low + late or scale[-1] < high - tolerance:
        raise WaveError(f"{path}: runs from {scale[0]:g} to {scale[-1]:g} {unit}, "
                        f"not over {low:g} to {high:g} {unit}")
    keep = (scale >= low - tolerance) & (scale <= high + tolerance)
    return scale[keep], [value[keep] for value in values]


def lp_curves(path, out="v(lp)", source="v(vin)"):
    """Frequency in Hz, |out / source| in dB and the phase of out / source in degrees."""
    frequency, (output, reference) = load(path, "frequency", [out, source], complex_data=True)
    frequency, (output, reference) = span(frequency, [output, reference], *LP_SPAN, path, "Hz")
    if np.any(reference == 0) or np.any(output == 0):
        raise WaveError(f"{path}: {source} or {out} is zero at some frequency")
    response = output / reference
    magnitude_db = 20 * np.log10(np.abs(response))
    phase_deg = np.degrees(np.unwrap(np.angle(response)))
    return frequency, magnitude_db, phase_deg


def noise_curves(path, vector="onoise_spectrum"):
    """Frequency in Hz and the noise density in nV/rtHz from a density in V/rtHz."""
    frequency, (density,) = load(path, "frequency", [vector])
    frequency, (density,) = span(frequency, [density], *NOISE_SPAN, path, "Hz")
    if np.any(density < 0):
        raise WaveError(f"{path}: {vector} is negative, so it is not a density in V/rtHz")
    return frequency, density * 1e9


def startup_curves(path, names):
    """Time in us and each vector in V."""
    time, values = load(path, "time", names)
    # ngspice's first written point comes after time 0
    time, values = span(time, values, *STARTUP_SPAN, path, "s", slack=0.01)
    return time * 1e6, values


def caption(corners, date):
    words = [SOURCE, ", ".join(corners)]
    if date:
        words.append(date)
    return ", ".join(words)


def figure():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.titlesize": 9, "legend.fontsize": 7})
    return plt


def save(plt, fig, out, text):
    fig.text(0.5, 0.01, text, ha="center", va="bottom", fontsize=7, color="0.3")
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    # written beside and renamed, so a failed draw leaves no half PNG
    partial = out.with_name(out.name + ".part")
    fig.savefig(partial, dpi=DPI, format="png", metadata={"Software": None})
    plt.close(fig)
    os.replace(partial, out)


def write_data(path, blocks):
    """One block a curve: a comment line naming it and its columns, then the rows."""
    if not path:
        return
    lines = []
    for title, names, columns in blocks:
        lines.append(f"# {title}: {' '.join(names)}")
        lines.extend(" ".join(f"{value:.12e}" for value in row) for row in zip(*columns))
    Path(path).write_text("\n".join(lines) + "\n")


def lp_plot(args):
    curves = [(corner, *lp_curves(path, args.out_vector, args.input)) for corner, path in args.runs]
    plt = figure()
    fig, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=SIZE_IN)
    for corner, frequency, magnitude_db, phase_deg in curves:
        top.semilogx(frequency, magnitude_db, label=corner, linewidth=1)
        bottom.semilogx(frequency, phase_deg, label=corner, linewidth=1)
    top.set_title(f"DIBIQ LP response, {args.out_vector} / {args.input}")
    top.set_ylabel("magnitude (dB)")
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    bottom.set_xlim(*LP_SPAN)
    for axes in (top, bottom):
        axes.grid(True, which="both", linewidth=0.3)
    top.legend(loc="lower left")
    save(plt, fig, args.png, caption([corner for corner, *_ in curves], args.date))
    write_data(args.data, [(corner, ("frequency_hz", "magnitude_db", "phase_deg"), (f, m, p))
                           for corner, f, m, p in curves])


def noise_plot(args):
    curves = [(corner, *noise_curves(path, args.vector)) for corner, path in args.runs]
    plt = figure()
    fig, axes = plt.subplots(figsize=SIZE_IN)
    for corner, frequency, density in curves:
        axes.loglog(frequency, density, label=corner, linewidth=1)
    axes.set_title("DIBIQ LP output noise density")
    axes.set_ylabel("noise density (nV/rtHz)")
    axes.set_xlabel("frequency (Hz)")
    axes.set_xlim(*NOISE_SPAN)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="upper right")
    save(plt, fig, args.png, caption([corner for corner, *_ in curves], args.date))
    write_data(args.data, [(corner, ("frequency_hz", "density_nv_rthz"), (f, d)) for corner, f, d in curves])


def startup_plot(args):
    if len(args.runs) != 1:
        raise WaveError(f"startup draws one corner, got {len(args.runs)}")
    (corner, path), = args.runs
    time_us, values = startup_curves(path, args.vectors)
    plt = figure()
    fig, axes = plt.subplots(figsize=SIZE_IN)
    for name, value in zip(args.vectors, values):
        axes.plot(time_us, value, label=name, linewidth=1)
    axes.set_title("DIBIQ power-up transient")
    axes.set_ylabel("voltage (V)")
    axes.set_xlabel("time (us)")
    axes.set_xlim(STARTUP_SPAN[0] * 1e6, STARTUP_SPAN[1] * 1e6)
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="center right")
    save(plt, fig, args.png, caption([corner], args.date))
    write_data(args.data, [(corner, ("time_us", *args.vectors), (time_us, *values))])


def parse(argv):
    parser = argparse.ArgumentParser(prog="plots.py", description=DESCRIPTION,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    commands = parser.add_subparsers(dest="command", required=True)

    def command(name, help, run):
        sub = commands.add_parser(name, help=help)
        sub.add_argument("png", help="PNG to write")
        sub.add_argument("runs", nargs="+", type=run_pair, metavar="CORNER=FILE")
        sub.add_argument("--date", help="date the runs were made, for the caption")
        sub.add_argument("--data", help="also write the plotted numbers to this text file")
        sub.set_defaults(run=run)
        return sub

    lp = command("lp", "LP magnitude and phase from the ac bench", lp_plot)
    lp.add_argument("--out-vector", default="v(lp)", help="output vector (default v(lp))")
    lp.add_argument("--input", default="v(vin)", help="input vector (default v(vin))")

    noise = command("noise", "output noise density from the noise bench", noise_plot)
    noise.add_argument("--vector", default="onoise_spectrum", help="density in V/rtHz (default onoise_spectrum)")

    startup = command("startup", "power-up transient from the startup bench", startup_plot)
    startup.add_argument("--vectors", nargs="+", default=["v(vdd)", "v(lp)", "v(vin)"],
                         help="vectors to draw (default v(vdd) v(lp) v(vin))")
    return parser.parse_args(argv)


def main(argv=None):
    return wrdata.run_command(parse, argv)


if __name__ == "__main__":
    sys.exit(main())
