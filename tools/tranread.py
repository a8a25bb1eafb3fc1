#!/usr/bin/env python3
import argparse
import math
import sys

import numpy as np

import wrdata
from wrdata import WaveError

THD_POINTS = 256
RIPPLE_POINTS_PER_CYCLE = 32
MIN_STEPS_PER_CYCLE = 10
MIN_WINDOW_POINTS = 3
FINAL_FRACTION = 0.05

DESCRIPTION = """\
Figures from a transient bench's wrdata file (set wr_singlescale, set
wr_vecnames, time scale, real vectors). Every window ends at the last time
point, and periodic windows are resampled onto a uniform grid by linear
interpolation before the DFT.

thd     THD of harmonics 2 to 10 (--harmonics) against the fundamental over
        the last whole periods, in dBc. With --input, the gain at f from input to signal
        must lie inside the gain limits.
ripple  20 log10 of input ripple over output ripple at f-ripple, in dB, over
        the last whole signal periods. The signal gain from input to output
        must be within --max-signal-error-db of 0 dB.
settle  time after t0 at which the signal last leaves final +/- tolerance,
        in us. The final value is the mean over the final window.
mean    time-weighted mean of one vector, or of a difference "a-b", between
        start and stop, times scale.
"""


def positive(value, what):
    if not (math.isfinite(value) and value > 0):
        raise WaveError(f"{what} must be positive, got {value:g}")
    return value


def load(path):
    names, columns = wrdata.read(path)
    if names[0] != "time":
        raise WaveError(f"{path}: scale is {names[0]}, not time")
    time = columns["time"]
    if time[-1] <= time[0]:
        raise WaveError(f"{path}: time does not advance")
    return time, columns


def pick(columns, names, path):
    return [wrdata.column(columns, name, path) for name in names]


def last_periods(time, vectors, frequency, periods, points, highest):
    """Samples of each vector on a uniform grid over the last periods of frequency."""
    span = periods / frequency
    start = time[-1] - span
    if start < time[0] - 1e-9 * span:
        raise WaveError(f"run of {time[-1] - time[0]:g} s is shorter than {periods} periods "
                        f"of {frequency:g} Hz ({span:g} s)")
    start = max(start, time[0])

    # linear interpolation of a coarse step invents content, so the raw data
    # must resolve the highest frequency measured
    first = max(np.searchsorted(time, start, side="right") - 1, 0)
    step = np.max(np.diff(time[first:]))
    if step > 1 / (MIN_STEPS_PER_CYCLE * highest):
        raise WaveError(f"time step of {step:g} s is too coarse for {highest:g} Hz "
                        f"(at most 1 / {MIN_STEPS_PER_CYCLE} of its period)")

    grid = start + np.arange(periods * points) * (span / (periods * points))
    return [np.interp(grid, time, vector) for vector in vectors]


def amplitudes(samples):
    return np.fft.rfft(samples) * 2 / len(samples)


def signal_gain_db(output_spectrum, input_spectrum, index, frequency, what):
    if abs(input_spectrum[index]) == 0:
        raise WaveError(f"{what} has no component at {frequency:g} Hz")
    if abs(output_spectrum[index]) == 0:
        return -math.inf
    return 20 * math.log10(abs(output_spectrum[index] / input_spectrum[index]))


def report(figures):
    # print nothing unless every figure can be printed
    for name, value in figures:
        if not math.isfinite(value):
            raise WaveError(f"{name} is not finite ({value})")
    for name, value in figures:
        wrdata.figure(name, value)


def thd_figures(args):
    frequency = positive(args.f, "--f")
    if args.periods < 1:
        raise WaveError(f"--periods must be at least 1, got {args.periods}")
    if not 2 <= args.harmonics < THD_POINTS / 2:
        raise WaveError(f"--harmonics {args.harmonics} must lie from 2 to {THD_POINTS // 2 - 1}, "
                        f"below the Nyquist of {THD_POINTS} points a period")
    names = [args.signal] + ([args.input] if args.input else [])
    time, columns = load(args.file)
    samples = last_periods(time, pick(columns, names, args.file), frequency, args.periods,
                           THD_POINTS, args.harmonics * frequency)
    spectrum = amplitudes(samples[0])

    figures = []
    if args.input:
        gain = signal_gain_db(spectrum, amplitudes(samples[1]), args.periods, frequency, args.input)
        if not args.min_gain_db <= gain <= args.max_gain_db:
            raise WaveError(f"gain from {args.input} to {args.signal} at {frequency:g} Hz is {gain:.3g} dB, "
                            f"outside {args.min_gain_db:g} to {args.max_gain_db:g} dB")
        if args.gain_name:
            figures.append((args.gain_name, gain))

    figures.insert(0, (args.name, thd_db(spectrum, args.periods, args.harmonics, args.signal, frequency)))
    report(figures)


def thd_db(spectrum, periods, harmonics, signal, frequency):
    """Harmonics 2 to harmonics against the fundamental of a spectrum over whole periods, in dBc."""
    fundamental = abs(spectrum[periods]) ** 2
    if fundamental == 0:
        raise WaveError(f"{signal} has no component at {frequency:g} Hz")
    power = sum(abs(spectrum[order * periods]) ** 2 for order in range(2, harmonics + 1))
    if power == 0:
        raise WaveError(f"{signal} has no harmonic content at all, so its THD is not finite")
    return 10 * math.log10(power / fundamental)


def harmonic_db(spectrum, periods, order, signal, frequency):
    """One harmonic against the fundamental of a spectrum over whole periods, in dBc."""
    fundamental, harmonic = abs(spectrum[periods]), abs(spectrum[order * periods])
    if fundamental == 0:
        raise WaveError(f"{signal} has no component at {frequency:g} Hz")
    if harmonic == 0:
        raise WaveError(f"{signal} has no harmonic {order} at all, so its level is not finite")
    return 20 * math.log10(harmonic / fundamental)


def distortion(path, frequency, periods, harmonics, signal, reference):
    """THD (harmonics 2 to harmonics), HD2 and HD3 of signal in dBc, and its gain over reference at
    frequency in dB, over the last whole periods of a wrdata file."""
    if not 3 <= harmonics < THD_POINTS / 2:
        raise WaveError(f"harmonics {harmonics} must lie from 3 to {THD_POINTS // 2 - 1}")
    time, columns = load(path)
    samples = last_periods(time, pick(columns, [signal, reference], path), frequency, periods, THD_POINTS,
                           harmonics * frequency)
    output, source = (amplitudes(vector) for vector in samples)
    what = f"{path}: {signal}"
    return {"thd_dbc": thd_db(output, periods, harmonics, what, frequency),
            "hd2_dbc": harmonic_db(output, periods, 2, what, frequency),
            "hd3_dbc": harmonic_db(output, periods, 3, what, frequency),
            "gain_db": signal_gain_db(output, source, periods, frequency, reference)}


def ripple_figures(args):
    signal = positive(args.f_signal, "--f-signal")
    ripple = positive(args.f_ripple, "--f-ripple")
    if args.periods < 1:
        raise WaveError(f"--periods must be at least 1, got {args.periods}")
    multiple = round(ripple / signal)
    if multiple < 2 or abs(ripple / signal - multiple) > 1e-6 * multiple:
        raise WaveError(f"ripple at {ripple:g} Hz is not a whole multiple (2 or more) of the signal at {signal:g} Hz")

    time, columns = load(args.file)
    vectors = pick(columns, [args.input, args.output], args.file)
    points = max(THD_POINTS, RIPPLE_POINTS_PER_CYCLE * multiple)
    input_spectrum, output_spectrum = (amplitudes(samples) for samples in
                                       last_periods(time, vectors, signal, args.periods, points, ripple))

    gain = signal_gain_db(output_spectrum, input_spectrum, args.periods, signal, args.input)
    if not abs(gain) <= positive(args.max_signal_error_db, "--max-signal-error-db"):
        raise WaveError(f"signal gain from {args.input} to {args.output} at {signal:g} Hz is {gain:.3g} dB, "
                        f"more than {args.max_signal_error_db:g} dB from 0 dB")
    index = multiple * args.periods
    if abs(input_spectrum[index]) == 0:
        raise WaveError(f"{args.input} has no ripple at {ripple:g} Hz")
    if abs(output_spectrum[index]) == 0:
        raise WaveError(f"{args.output} has no ripple at {ripple:g} Hz, attenuation is not finite")
    figures = [(args.name, 20 * math.log10(abs(input_spectrum[index]) / abs(output_spectrum[index])))]
    if args.gain_name:
        figures.append((args.gain_name, gain))
    report(figures)


def settle_figures(args):
    tolerance = positive(args.tolerance, "--tolerance")
    track = positive(args.track, "--track")
    time, columns = load(args.file)
    signal, reference = pick(columns, [args.signal, args.reference], args.file)
    if not time[0] <= args.t0 < time[-1]:
        raise WaveError(f"t0 of {args.t0:g} s is outside the run {time[0]:g} to {time[-1]:g} s")
    if args.final_window is None:
        window = FINAL_FRACTION * (time[-1] - time[0])
    else:
        window = positive(args.final_window, "--final-window")
    start = time[-1] - window
    if start <= args.t0:
        raise WaveError(f"run is too short, the final window of {window:g} s starts before t0 ({args.t0:g} s)")
    final_times = time >= start
    if np.count_nonzero(final_times) < MIN_WINDOW_POINTS:
        raise WaveError(f"final window of {window:g} s holds fewer than {MIN_WINDOW_POINTS} points")

    # a ringing output can end far from the reference too, so settling is checked first
    final = mean_between(time, signal, start, time[-1])
    excess = np.abs(signal - final) - tolerance
    if np.any(excess[final_times] > 0):
        raise WaveError(f"{args.signal} is still outside {final:.4g} +/- {tolerance:g} V "
                        f"in the final {window:g} s (not settled)")
    if abs(signal[-1] - reference[-1]) > track:
        raise WaveError(f"{args.signal} ends at {signal[-1]:.4g} V, {args.reference} at {reference[-1]:.4g} V, "
                        f"more than {track:g} V apart (output stuck)")

    outside = np.nonzero((excess > 0) & (time >= args.t0))[0]
    if outside.size == 0:
        settled = args.t0
    else:
        # crossing back into the band between the last sample outside and the next one
        last = outside[-1]
        share = excess[last] / (excess[last] - excess[last + 1])
        settled = time[last] + share * (time[last + 1] - time[last])
    report([(args.name, (settled - args.t0) * 1e6)])


def mean_between(time, values, start, stop):
    inside = (time > start) & (time < stop)
    edges = np.interp([start, stop], time, values)
    t = np.concatenate([[start], time[inside], [stop]])
    v = np.concatenate([[edges[0]], values[inside], [edges[1]]])
    return float(np.sum(np.diff(t) * (v[1:] + v[:-1]) / 2) / (stop - start))


def split_difference(expression, names):
    expression = expression.strip()
    if expression in names:
        return [expression]
    depth, cuts = 0, []
    for index, character in enumerate(expression):
        depth += {"(": 1, ")": -1}.get(character, 0)
        if character == "-" and depth == 0:
            cuts.append(index)
    if len(cuts) != 1:
        raise WaveError(f"signal {expression} is neither a vector of the file nor a difference a-b of two")
    return [expression[:cuts[0]].strip(), expression[cuts[0] + 1:].strip()]


def mean_figures(args):
    if not (math.isfinite(args.scale) and args.scale != 0):
        raise WaveError(f"--scale must be finite and not zero, got {args.scale:g}")
    time, columns = load(args.file)
    vectors = pick(columns, split_difference(args.signal, columns), args.file)
    values = vectors[0] - vectors[1] if len(vectors) == 2 else vectors[0]
    if not args.start < args.stop:
        raise WaveError(f"--start {args.start:g} s is not before --stop {args.stop:g} s")
    if args.start < time[0] or args.stop > time[-1]:
        raise WaveError(f"window {args.start:g} to {args.stop:g} s is outside the run {time[0]:g} to {time[-1]:g} s")
    count = np.count_nonzero((time >= args.start) & (time <= args.stop))
    if count < MIN_WINDOW_POINTS:
        raise WaveError(f"window {args.start:g} to {args.stop:g} s holds {count} points, "
                        f"fewer than {MIN_WINDOW_POINTS}")
    report([(args.name, args.scale * mean_between(time, values, args.start, args.stop))])


def parse(argv):
    parser = argparse.ArgumentParser(prog="tranread.py", description=DESCRIPTION,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    commands = parser.add_subparsers(dest="command", required=True)

    thd = commands.add_parser("thd", help="THD of one vector over the last whole periods")
    thd.add_argument("file")
    thd.add_argument("--signal", required=True, help="measured vector")
    thd.add_argument("--f", type=float, required=True, help="fundamental, Hz")
    thd.add_argument("--periods", type=int, default=5, help="whole periods at the end (default 5)")
    thd.add_argument("--harmonics", type=int, default=10, help="highest harmonic (default 10)")
    thd.add_argument("--name", default="thd_dbc", help="figure name, dBc")
    thd.add_argument("--input", help="input vector for the gain gate")
    thd.add_argument("--min-gain-db", type=float, default=-1.0, help="lowest gain at f (default -1)")
    thd.add_argument("--max-gain-db", type=float, default=1.0, help="highest gain at f (default 1)")
    thd.add_argument("--gain-name", help="figure name of the gain at f, dB")
    thd.set_defaults(run=thd_figures)

    ripple = commands.add_parser("ripple", help="attenuation of a ripple riding on a passing signal")
    ripple.add_argument("file")
    ripple.add_argument("--input", required=True, help="input vector")
    ripple.add_argument("--output", required=True, help="output vector")
    ripple.add_argument("--f-signal", type=float, required=True, help="signal frequency, Hz")
    ripple.add_argument("--f-ripple", type=float, required=True, help="ripple frequency, Hz")
    ripple.add_argument("--periods", type=int, default=1, help="whole signal periods at the end (default 1)")
    ripple.add_argument("--name", default="ripple_atten_db", help="figure name, dB")
    ripple.add_argument("--max-signal-error-db", type=float, default=0.5,
                        help="largest |gain| of the signal, dB (default 0.5)")
    ripple.add_argument("--gain-name", help="figure name of the signal gain, dB")
    ripple.set_defaults(run=ripple_figures)

    settle = commands.add_parser("settle", help="settling time after t0")
    settle.add_argument("file")
    settle.add_argument("--signal", required=True, help="settling vector")
    settle.add_argument("--reference", required=True, help="vector the signal must end near")
    settle.add_argument("--tolerance", type=float, default=10e-3, help="band about the final value, V")
    settle.add_argument("--track", type=float, default=50e-3, help="largest signal - reference at the end, V")
    settle.add_argument("--t0", type=float, default=0.0, help="start of the settling time, s")
    settle.add_argument("--final-window", type=float, help="window of the final value, s (default 5 %% of the run)")
    settle.add_argument("--name", default="settle_us", help="figure name, us")
    settle.set_defaults(run=settle_figures)

    mean = commands.add_parser("mean", help="time-weighted mean of a vector or a difference")
    mean.add_argument("file")
    mean.add_argument("--signal", required=True, help="vector, or a-b of two vectors")
    mean.add_argument("--start", type=float, required=True, help="window start, s")
    mean.add_argument("--stop", type=float, required=True, help="window stop, s")
    mean.add_argument("--scale", type=float, default=1.0, help="factor on the mean (default 1)")
    mean.add_argument("--name", required=True, help="figure name")
    mean.set_defaults(run=mean_figures)

    return parser.parse_args(join_negative(argv))


def join_negative(argv):
    # argparse reads a value such as -1e3 as an option, so it is joined to the option before it
    joined = []
    for word in argv:
        if joined and joined[-1].startswith("--") and "=" not in joined[-1] and word.startswith("-"):
            try:
                float(word)
            except ValueError:
                pass
            else:
                joined[-1] += "=" + word
                continue
        joined.append(word)
    return joined


def main(argv=None):
    return wrdata.run_command(parse, argv)


if __name__ == "__main__":
    sys.exit(main())
