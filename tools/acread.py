#!/usr/bin/env python3
import argparse
import math
import sys

import numpy as np

import wrdata
from wrdata import WaveError

WINDOW = (0.1, 3.0)
MIN_WINDOW_POINTS = 12
MAX_FITS = 6
SETTLED = 1e-4
MAX_RESIDUAL = 1e-3
ORDERS = (3, 4, 5, 6)

DESCRIPTION = """\
Figures from the ac bench's wrdata file (set wr_singlescale, set wr_vecnames,
frequency scale, complex vectors).

lp     (the default when the first argument is a file) prints lp_f0_mhz, q,
       lp_gain_10k_db and atten_10m_db of the response OUT / INPUT, or OUT
       alone with --input none. f0 and Q come from the lowest complex pole
       pair of a polynomial fitted to 1 / H(s) over 0.1 to 3 f0. The fit
       starts as a cubic and is raised to order 6 until its rms error,
       relative to |1 / H|, is at most 0.1 %, and fails beyond that.
phase  prints the phase of NUM / DEN at one frequency in degrees, wrapped to
       (-180, 180], and with --gain-name also 20 log10 |NUM / DEN| in dB.
"""


def load(path, names):
    names_found, columns = wrdata.read(path, complex_data=True)
    scale = names_found[0]
    if scale != "frequency":
        raise WaveError(f"{path}: scale is {scale}, not frequency")
    frequency = columns[scale].real
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise WaveError(f"{path}: frequency must be positive and rising")
    return frequency, [wrdata.column(columns, name, path) for name in names]


def ratio(num, den, what):
    if np.any(den == 0):
        raise WaveError(f"{what} is zero at some frequency")
    return num / den


def at_frequency(frequency, values, target, what):
    low, high = frequency[0], frequency[-1]
    if not (low * (1 - 1e-9) <= target <= high * (1 + 1e-9)):
        raise WaveError(f"{what}: {target:g} Hz is outside the sweep {low:g} to {high:g} Hz")
    return np.interp(math.log(target), np.log(frequency), values)


def gain_db(frequency, response, target, what):
    magnitude = np.abs(response)
    if np.any(magnitude == 0):
        raise WaveError(f"{what}: response is zero at some frequency")
    return at_frequency(frequency, 20 * np.log10(magnitude), target, what)


def wrap(degrees):
    wrapped = (degrees + 180.0) % 360.0 - 180.0
    return 180.0 if wrapped == -180.0 else wrapped


def first_estimate(frequency, response):
    # phase relative to the lowest point, so an inverting output reads the same
    phase = np.unwrap(np.angle(response / response[0]))
    below = np.nonzero(phase <= -math.pi / 2)[0]
    if below.size and below[0] > 0:
        index = below[0]
        crossing = np.interp(-math.pi / 2, [phase[index], phase[index - 1]],
                             [math.log(frequency[index]), math.log(frequency[index - 1])])
        return math.exp(crossing)
    magnitude = np.abs(response) / np.abs(response[0])
    below = np.nonzero(magnitude <= 1 / math.sqrt(2))[0]
    if below.size and below[0] > 0:
        return frequency[below[0]]
    raise WaveError("response neither reaches -90 degrees nor falls 3 dB inside the sweep")


def fit_inverse(frequency, response, f0, order):
    low, high = WINDOW[0] * f0, WINDOW[1] * f0
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise WaveError(f"fit window {low:g} to {high:g} Hz is not inside the sweep")
    inside = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(inside) < MIN_WINDOW_POINTS:
        raise WaveError(f"fewer than {MIN_WINDOW_POINTS} points between {low:g} and {high:g} Hz")

    # s is scaled by w0 to keep the columns of order one, and every row is
    # divided by |1 / H| so each frequency counts the same
    inverse = 1 / response[inside]
    x = 1j * frequency[inside] / f0
    weight = 1 / np.abs(inverse)
    basis = np.stack([x ** power for power in range(order + 1)], axis=1) * weight[:, None]
    target = inverse * weight
    matrix = np.concatenate([basis.real, basis.imag])
    rhs = np.concatenate([target.real, target.imag])
    coefficients = np.linalg.lstsq(matrix, rhs, rcond=None)[0]
    residual = math.sqrt(np.mean(np.abs(basis @ coefficients - target) ** 2))
    return np.roots(coefficients[::-1]) * 2 * math.pi * f0, residual


def fit_poles(frequency, response, f0, orders=ORDERS):
    # raise the order until the residual is small. a cubic takes up the first parasitic
    # pole, but further poles or zeros near 3 f0 bend it and move f0 by a few residuals.
    for order in orders:
        roots, residual = fit_inverse(frequency, response, f0, order)
        if residual <= MAX_RESIDUAL:
            return roots
    raise WaveError(f"polynomial fit of order {orders[-1]} misses 1 / H by {100 * residual:.2g} % rms "
                    f"near {f0:g} Hz, above {100 * MAX_RESIDUAL:g} %")


def pole_pair(frequency, response, orders=ORDERS):
    f0 = first_estimate(frequency, response)
    for _ in range(MAX_FITS):
        roots = fit_poles(frequency, response, f0, orders)

        # take the lowest pair, not the one nearest the jw axis, because a parasitic
        # pair above f0 can sit nearer the axis
        pairs = sorted((root for root in roots if root.imag > 1e-9 * abs(root)), key=abs)
        if not pairs:
            raise WaveError(f"no complex pole pair near {f0:g} Hz (Q below 0.5 or no second-order response)")
        pole = pairs[0]
        if pole.real >= 0:
            raise WaveError(f"pole pair at {abs(pole) / (2 * math.pi):g} Hz is in the right half plane "
                            "(unstable, or the imaginary part has the wrong sign)")
        new_f0 = abs(pole) / (2 * math.pi)
        settled = abs(new_f0 - f0) <= SETTLED * f0
        f0 = new_f0
        if settled:
            return f0, abs(pole) / (2 * abs(pole.real))
    raise WaveError(f"pole frequency did not settle in {MAX_FITS} fits")


def lp_figures(args):
    names = [args.out] if args.input == "none" else [args.out, args.input]
    frequency, vectors = load(args.file, names)
    response = vectors[0] if args.input == "none" else ratio(vectors[0], vectors[1], args.input)
    gain = gain_db(frequency, response, 10e3, "lp_gain_10k_db")
    atten = -gain_db(frequency, response, 10e6, "atten_10m_db")
    f0, q = pole_pair(frequency, response)
    wrdata.figure("lp_f0_mhz", f0 / 1e6)
    wrdata.figure("q", q)
    wrdata.figure("lp_gain_10k_db", gain)
    wrdata.figure("atten_10m_db", atten)


def phase_figures(args):
    if not (math.isfinite(args.at) and args.at > 0):
        raise WaveError(f"--at must be a positive frequency, got {args.at:g}")
    frequency, (num, den) = load(args.file, [args.num, args.den])
    response = ratio(num, den, args.den)

    # unwrap the ratio so that interpolation never runs through the wrong side
    phase = np.degrees(np.unwrap(np.angle(response)))
    figures = [(args.name, wrap(at_frequency(frequency, phase, args.at, args.name)))]
    if args.gain_name:
        figures.append((args.gain_name, gain_db(frequency, response, args.at, args.gain_name)))
    for name, value in figures:
        wrdata.figure(name, value)


def parse(argv):
    parser = argparse.ArgumentParser(prog="acread.py", description=DESCRIPTION,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    commands = parser.add_subparsers(dest="command", required=True)

    lp = commands.add_parser("lp", help="f0, Q, gain at 10 kHz and attenuation at 10 MHz")
    lp.add_argument("file")
    lp.add_argument("--out", default="lp", help="output vector (default lp)")
    lp.add_argument("--input", default="vin", help="input vector, or none (default vin)")
    lp.set_defaults(run=lp_figures)

    phase = commands.add_parser("phase", help="phase of one complex ratio at one frequency")
    phase.add_argument("file")
    phase.add_argument("--num", required=True, help="numerator vector")
    phase.add_argument("--den", required=True, help="denominator vector")
    phase.add_argument("--at", type=float, required=True, help="frequency, Hz")
    phase.add_argument("--name", required=True, help="figure name of the phase, deg")
    phase.add_argument("--gain-name", help="figure name of 20 log10 |num / den|, dB")
    phase.set_defaults(run=phase_figures)

    if argv and argv[0] not in ("lp", "phase") and not argv[0].startswith("-"):
        argv = ["lp"] + argv
    return parser.parse_args(argv)


def main(argv=None):
    return wrdata.run_command(parse, argv)


if __name__ == "__main__":
    sys.exit(main())
