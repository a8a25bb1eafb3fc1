#!/usr/bin/env python3
import argparse
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

import wrdata
from wrdata import WaveError

ROOT = Path(__file__).resolve().parents[1]
CORE = ROOT / "cells" / "dibiq_filter.sp"
BENCHES = ROOT / "benches" / "model"
DECKS = ("dvcc_pairs", "dvcc_gain", "dvcc_stage", "dvcc_range", "dvcc_copy", "dvcc_ac")
PLACES = (1, 2, 3, 4)

# lines of an ngspice log that make its results worthless
FAILED_RUN = re.compile(r"^\s*error|timestep too small|simulation\(s\) aborted|interrupted due to error",
                        re.IGNORECASE)

# fit windows
LOOP_BAND = (10e3, 2e6)
PORT_BAND = (100e3, 3e6)
MAX_LOOP_RESIDUAL = 0.01
X_RANGE_ERROR = 0.02
PAIR_SPAN = 0.5
PAIR_LEAST_TAIL = 0.25
PAIR_LOWEST = -0.45
PAIR_SHARPNESS = tuple(np.round(np.arange(2.5, 16.01, 0.5), 2))
PAIR_SOFTNESS_STARTS = (0.0, 0.5, 1.5)
TAIL_SHARPNESS = (1, 1.5, 2, 3, 4, 6, 8)

# gain against common mode: the cubic is held past GAIN_WINDOW, and each point is fitted to within
# GAIN_TOLERANCE (absolute, relative) of its log gain
GAIN_WINDOW = 0.45
GAIN_EDGE = 0.02
GAIN_SPAN = 0.04
GAIN_TOLERANCE = (2e-5, 0.03)
MAX_GAIN_MISFIT = 4.0
GAIN_STARTS = [(high, low) for high in (0.3, 0.5, 0.7, 0.9) for low in (0.4, 0.6, 0.8)]

# z edges: each side's share of its current against headroom, fitted from the rail to vcm
EDGE_STARTS = [(knee, width) for knee in (0.2, 0.4, 0.6, 0.8, 1.0) for width in (0.02, 0.05, 0.1)]
MAX_EDGE_MISFIT = 0.03

# z copy and x error over the test currents and voltages of the block runs; the model holds the
# current and voltage of the copy a quarter past them. Each point of the copy is fitted to within
# COPY_TOLERANCE (absolute, relative) of its change from the swept voltage's middle, and the copy's own
# curve in the x current to within the absolute part at the middle, so that a z stage unlike its x twin
# (one 10 % wider, say) shows in the model's copy curve. A sound dvcc and that wider z stage miss by 2 to 6.
COPY_RANGE = (40e-6, 0.6)
COPY_HOLD = (50e-6, 0.75)
COPY_TOLERANCE = (1e-11, 0.03)
MAX_COPY_MISFIT = 8.0
RX_RANGE = 40e-6

DESCRIPTION = f"""\
DVCC port parameters for models/dvcc.va from block runs of the dvcc at one
corner. run composes the decks {', '.join(DECKS)} of benches/model
with the corner's header and the cells' netlist, runs them in --dir, fits, and
writes the model cards of the four places (dvcc_place1 to dvcc_place4) and the
core's wiring capacitances as .param lines. fit does the same from the wrdata
files already in --dir.
"""


# decks

def subcircuits(text):
    """Every .subckt block of a netlist, by name, with its lines."""
    found = {}
    current = None
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            current = words[1].lower()
            found[current] = [line]
        elif current:
            found[current].append(line)
            if words and words[0].lower() == ".ends":
                current = None
    if current:
        raise WaveError(f"subcircuit {current} has no .ends")
    return found


def loads():
    """The core's loads (x, hp, c1 and c2), every subcircuit of the core's netlist but the core."""
    blocks = subcircuits(CORE.read_text())
    blocks.pop("dibiq_filter", None)
    if "dibiq_xload" not in blocks or "dibiq_x1load" not in blocks:
        raise WaveError(f"{CORE}: no x load subcircuits")
    return "\n".join("\n".join(lines) for lines in blocks.values())


def compose(deck, header, netlist, osdi=None, extra=""):
    """A runnable deck: header, cells, loads, extra lines, then the bench without its title and includes."""
    lines = Path(deck).read_text().splitlines()
    body = [line for line in lines[1:] if not line.lower().startswith(".include cells/")]
    control = [index for index, line in enumerate(body) if line.strip().lower() == ".control"]
    if len(control) != 1:
        raise WaveError(f"{deck}: needs exactly one .control section")
    head = [lines[0], f".include {header}"]
    if netlist:
        head.append(f".include {netlist}")
    head += [loads(), extra]
    start = control[0] + 1
    setup = [f"pre_osdi {osdi}"] if osdi else []
    return "\n".join(head + body[:start] + setup + body[start:]) + "\n"


def run_deck(text, name, directory):
    """Run one composed deck with ngspice in directory; fail on any error."""
    directory = Path(directory)
    deck = directory / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=directory, capture_output=True, text=True,
                            timeout=1800)
    log = result.stdout + result.stderr
    (directory / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines() if FAILED_RUN.search(line)]
    if result.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit {result.returncode}"
        raise WaveError(f"{name}: ngspice failed ({detail}); see {directory / (name + '.log')}")


# fits

def fit_first_order(frequency, response):
    """Gain a and time constant tau of a / (1 + j w tau), fitted to 1 / response."""
    omega = 2 * math.pi * np.asarray(frequency)
    inverse = 1 / np.asarray(response)
    if len(omega) < 3:
        raise WaveError("first-order fit needs at least three frequencies")
    u = np.mean(inverse.real)
    v = np.sum(inverse.imag * omega) / np.sum(omega ** 2)
    if not (u > 0 and v > 0):
        raise WaveError(f"response is not a first-order low-pass (1/a = {u:.4g}, tau/a = {v:.4g})")
    model = u + 1j * omega * v
    residual = math.sqrt(np.mean(np.abs(model - inverse) ** 2 / np.abs(inverse) ** 2))
    if residual > MAX_LOOP_RESIDUAL:
        raise WaveError(f"first-order fit misses by {100 * residual:.2g} % rms")
    return 1 / u, v / u


def steer(u, sharpness, softness):
    """Share of its saturation current that a pair steers at u = gain vd / current, as models/dvcc.va
    computes it: softness sets the cubic at small u, sharpness how abruptly the current levels off."""
    u = np.asarray(u, float)
    return u / (1 + softness * u ** 2 + (u ** 2 + 1e-12) ** (sharpness / 2)) ** (1 / sharpness)


def fit_pair(x, y, shape=None):
    """Saturation current, gain and (sharpness, softness) of y = current steer(gain x / current, ...),
    least squares, with the sharpness taken from PAIR_SHARPNESS unless the shape is given."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    if len(x) < 5 or np.ptp(x) <= 0:
        raise WaveError("pair fit needs at least five distinct points")
    span, size = np.max(np.abs(x)), np.max(np.abs(y))
    middle = np.abs(x) <= 0.2 * span
    if np.count_nonzero(middle) < 3 or size <= 0:
        raise WaveError("pair fit needs three points in the middle fifth and a current")
    slope = np.polyfit(x[middle], y[middle], 1)[0]
    sign = 1.0 if slope >= 0 else -1.0
    target = sign * y / size
    start = [1.2, abs(slope) * span / size]

    # current and gain in units of the largest current and of that over the largest difference
    best = None
    if shape is None:
        for sharpness in PAIR_SHARPNESS:
            for softness in PAIR_SOFTNESS_STARTS:
                def residual(values):
                    current, gain = abs(values[0]), abs(values[1])
                    return current * steer(gain * x / span / current, sharpness, abs(values[2])) - target

                values, cost = levenberg_marquardt(residual, start + [softness])
                if best is None or cost < best[1]:
                    best = (values, cost, (sharpness, abs(float(values[2]))))
    else:
        def residual(values):
            current, gain = abs(values[0]), abs(values[1])
            return current * steer(gain * x / span / current, *shape) - target

        values, cost = levenberg_marquardt(residual, start)
        best = (values, cost, tuple(shape))
    values, cost, found = best
    if math.sqrt(cost / len(x)) > 0.05:
        raise WaveError("pair fit misses by more than 5 % of the largest value")
    return sign * abs(values[0]) * size, sign * abs(values[1]) * size / span, found


def softplus(value, width=0.01):
    return np.where(value > 0, value + width * np.log1p(np.exp(-np.abs(value) / width)),
                    width * np.log1p(np.exp(-np.abs(value) / width)))


def tail_shape(headroom, vhead, vknee, sharpness):
    """u / (1 + u^p)^(1/p) with u = softplus(headroom - vhead) / vknee: linear, then flat past the knee."""
    u = softplus(np.asarray(headroom, float) - vhead) / vknee
    return u / (1 + u ** sharpness) ** (1 / sharpness)


def fit_tail(headroom, current):
    """full, vhead, vknee and sharpness of current = full tail_shape(headroom, ...)."""
    headroom, current = np.asarray(headroom, float), np.asarray(current, float)
    if len(headroom) < 4:
        raise WaveError("tail fit needs at least four common modes")
    heads = np.arange(-0.5, float(np.max(headroom)), 0.005)
    best = None
    for sharpness in TAIL_SHARPNESS:
        for vknee in np.logspace(-2, 0, 81):
            shapes = tail_shape(headroom[None, :] - heads[:, None], 0.0, vknee, sharpness)
            norms = np.sum(shapes ** 2, axis=1)
            norms[norms <= 0] = np.inf
            fulls = shapes @ current / norms
            errors = np.sum((current[None, :] - fulls[:, None] * shapes) ** 2, axis=1)
            index = int(np.argmin(errors))
            if best is None or errors[index] < best[0]:
                best = (errors[index], fulls[index], heads[index], vknee, sharpness)
    error, full, vhead, vknee, sharpness = best
    if math.sqrt(error / len(current)) > 0.03 * np.max(current):
        raise WaveError("tail fit misses by more than 3 % of the largest value")
    return full, vhead, vknee, sharpness


GAIN_NAMES = ("gc1", "gc2", "gc3", "vgh", "wgh", "fgh", "vgl", "wgl", "fgl")


def held(x, limit, width):
    """x held within +/-limit by edges of the given width, as models/dvcc.va holds it."""
    return x - softplus(x - limit, width) + softplus(-x - limit, width)


def gain_shape(u, gc1, gc2, gc3, vgh, wgh, fgh, vgl, wgl, fgl, gwin=GAIN_WINDOW, gedge=GAIN_EDGE):
    """Pair gain over g0 at u volts of common mode from ref, as models/dvcc.va computes it."""
    u = np.asarray(u, float)
    window = held(u, gwin, gedge)
    high = softplus(1 - fgh * softplus(u - vgh, wgh), 1e-3)
    low = softplus(1 - fgl * softplus(-u - vgl, wgl), 1e-3)
    return np.exp(gc1 * window + gc2 * window ** 2 + gc3 * window ** 3) * high * low


def levenberg_marquardt(residual, start, iterations=300):
    """Least squares of residual(parameters) from start, with a numerical Jacobian."""
    values = np.array(start, float)
    errors = residual(values)
    cost = errors @ errors
    damping = 1e-3
    for _ in range(iterations):
        jacobian = np.empty((len(errors), len(values)))
        for index in range(len(values)):
            step = 1e-6 * max(1.0, abs(values[index]))
            moved = values.copy()
            moved[index] += step
            jacobian[:, index] = (residual(moved) - errors) / step
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ errors
        while True:
            change = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), -gradient)
            trial = values + change
            trial_errors = residual(trial)
            trial_cost = trial_errors @ trial_errors
            if trial_cost < cost:
                converged = cost - trial_cost < 1e-10 * cost
                values, errors, cost = trial, trial_errors, trial_cost
                damping /= 3
                break
            damping *= 5
            if damping > 1e12:
                return values, cost
        if converged:
            break
    return values, cost


def fit_gain_shape(u, gain):
    """gain_shape parameters and a scale fitted to gain against common mode u, each point to within
    GAIN_TOLERANCE of its log gain."""
    u, gain = np.asarray(u, float), np.asarray(gain, float)
    if len(u) < 12 or np.any(gain <= 0):
        raise WaveError("gain fit needs at least twelve positive gains")
    target = np.log(gain)
    tolerance = GAIN_TOLERANCE[0] + GAIN_TOLERANCE[1] * np.abs(target - np.max(target))

    def residual(values):
        scale, *shape = values
        shape = dict(zip(GAIN_NAMES, shape))
        for name in ("wgh", "fgh", "wgl", "fgl"):
            shape[name] = abs(shape[name])
        with np.errstate(divide="ignore"):
            return (scale + np.log(gain_shape(u, **shape)) - target) / tolerance

    best = None
    for high, low in GAIN_STARTS:
        values, cost = levenberg_marquardt(residual, [np.max(target), 0, 0, 0, high, 0.05, 1.0, low, 0.05, 0.1])
        if best is None or cost < best[1]:
            best = (values, cost)
    values, cost = best
    misfit = math.sqrt(cost / len(u))
    if not math.isfinite(misfit) or misfit > MAX_GAIN_MISFIT:
        raise WaveError(f"gain against common mode misses by {misfit:.3g} times its tolerance")
    shape = dict(zip(GAIN_NAMES, (float(value) for value in values[1:])))
    for name in ("wgh", "fgh", "wgl", "fgl"):
        shape[name] = abs(shape[name])
    return shape, misfit


def kept(headroom, knee, width):
    """Share of a class-a side's current kept at headroom volts from its rail, as models/dvcc.va computes it:
    square law inside the knee, then one."""
    lost = softplus(knee - np.asarray(headroom, float), width) / softplus(knee, width)
    return softplus(1 - lost ** 2, 1e-3)


def fit_edge(headroom, share):
    """knee and width of kept() fitted to the share of current left at each headroom, counted from zero at
    the rail, and the rms misfit."""
    headroom, share = np.asarray(headroom, float), np.asarray(share, float)
    if len(headroom) < 10 or np.min(np.abs(headroom)) > 1e-6 or np.max(headroom) < 0.5:
        raise WaveError("edge fit needs at least ten headrooms from the rail to 0.5 V")

    # the model keeps a trace of current at the rail, which the block run's share does not count
    def residual(values):
        knee, width = abs(values[0]), abs(values[1])
        rail = kept(0.0, knee, width)
        return (kept(headroom, knee, width) - rail) / (1 - rail) - share

    best = None
    for start in EDGE_STARTS:
        values, cost = levenberg_marquardt(residual, start)
        if best is None or cost < best[1]:
            best = (values, cost)
    knee, width = (abs(float(value)) for value in best[0])
    misfit = math.sqrt(best[1] / len(headroom))
    if not math.isfinite(misfit) or misfit > MAX_EDGE_MISFIT:
        raise WaveError(f"z edge misses its block run by {100 * misfit:.3g} % of the current")
    return knee, width, misfit


def edge_current(vz, i, vdd, isrc, vzlo, wzlo, vzhi, wzhi):
    """Change of the current out of z at v(z) = vz (from vss) against the middle of its range, with i out
    of x, that the model's edges give."""
    vz = np.asarray(vz, float)
    return -isrc * (1 - kept(vdd - vz, vzhi, wzhi)) + (isrc - np.asarray(i, float)) * (1 - kept(vz, vzlo, wzlo))


COPY_NAMES = ("zi1", "zi2", "zn1", "zn2", "zn3", "zn4", "zn5", "zp2", "zp3", "zp4")
CURVE_NAMES = ("zc2", "zc3", "zc4", "zc5")
CURVE_ORDER = 5
COPY_CURRENT_GRID = (np.linspace(-2e5, 2e5, 41), np.linspace(-4e9, 4e9, 21))


def stage_loss(v, i, zi1, zi2, zn1, zn2, zn3, zn4, zn5, zp2, zp3, zp4, zimax=COPY_HOLD[0], zvmax=COPY_HOLD[1]):
    """Nonlinear part of the current a class-a stage loses at output v (about ref) with i out of it,
    as models/dvcc.va computes it."""
    v = held(np.asarray(v, float), zvmax, 0.02 * zvmax)
    i = held(np.asarray(i, float), zimax, 0.02 * zimax)
    sink = np.exp(zi1 * i + zi2 * i ** 2) * v * (zn1 + v * (zn2 + v * (zn3 + v * (zn4 + v * zn5))))
    return sink + v ** 2 * (zp2 + v * (zp3 + v * zp4)) - zn1 * v


def copy_curve(i, zc2, zc3, zc4, zc5, zimax=COPY_HOLD[0]):
    """Bend of the z copy in the x current i, beyond its gain, as models/dvcc.va computes it."""
    i = held(np.asarray(i, float), zimax, 0.02 * zimax)
    return i ** 2 * (zc2 + i * (zc3 + i * (zc4 + i * zc5)))


def copy_columns(i, vx, vz, zi1, zi2):
    """Columns of i(z) = f(i) + loss(v(x), i) - loss(v(z), i) for given zi1 and zi2: the powers 0 to
    CURVE_ORDER of i, then the sink side's five powers of v and the source side's three, with i and v held
    as in the model, which takes the gain of the copy unheld."""
    hold = held(i, COPY_HOLD[0], 0.02 * COPY_HOLD[0])
    vx, vz = (held(v, COPY_HOLD[1], 0.02 * COPY_HOLD[1]) for v in (vx, vz))
    weight = np.exp(zi1 * hold + zi2 * hold ** 2)
    columns = [np.ones_like(i), i] + [hold ** power for power in range(2, CURVE_ORDER + 1)]
    columns += [weight * (vx ** power - vz ** power) for power in range(1, 6)]
    columns += [vx ** power - vz ** power for power in range(2, 5)]
    return np.stack(columns, axis=1)


def copy_tolerance(current, swept, z_current):
    """COPY_TOLERANCE of each point of one copy sweep, relative to the change of i(z) from the point of
    the same test current whose swept voltage is nearest the middle."""
    current, swept, z_current = (np.asarray(values, float) for values in (current, swept, z_current))
    change = np.empty_like(z_current)
    for value in np.unique(np.round(current, 10)):
        rows = np.flatnonzero(np.abs(current - value) <= 1e-10)
        middle = rows[np.argmin(np.abs(swept[rows]))]
        change[rows] = z_current[rows] - z_current[middle]
    return COPY_TOLERANCE[0] + COPY_TOLERANCE[1] * np.abs(change)


def fit_copy_loss(current, x_voltage, z_voltage, z_current, tolerance):
    """stage_loss and copy_curve coefficients of i(z) = f(i) + loss(v(x), i) - loss(v(z), i), with f a
    polynomial of CURVE_ORDER in the x current i, each point weighted by its tolerance; and the rms misfit
    in tolerances. Of f, the model keeps the powers from 2 as its copy curve; beta carries the gain."""
    i, vx, vz, iz, tolerance = (np.asarray(values, float) for values in
                                (current, x_voltage, z_voltage, z_current, tolerance))
    if len(i) < 60:
        raise WaveError("copy fit needs at least sixty points")
    if tolerance.shape != iz.shape or not np.all(tolerance > 0):
        raise WaveError("copy fit needs a positive tolerance for each point")

    # columns differ by twelve decades, so each is scaled to unit norm before the solve
    def solve(zi1, zi2):
        matrix = copy_columns(i, vx, vz, zi1, zi2) / tolerance[:, None]
        norms = np.linalg.norm(matrix, axis=0)
        solution, *_ = np.linalg.lstsq(matrix / norms, iz / tolerance, rcond=None)
        return matrix, solution / norms

    def residual(zi1, zi2):
        matrix, solution = solve(zi1, zi2)
        return matrix @ solution - iz / tolerance

    best = None
    for zi1 in COPY_CURRENT_GRID[0]:
        for zi2 in COPY_CURRENT_GRID[1]:
            errors = residual(zi1, zi2)
            if best is None or errors @ errors < best[0]:
                best = (errors @ errors, zi1, zi2)

    # refined in units of the grid steps
    steps = np.array([np.diff(grid[:2])[0] for grid in COPY_CURRENT_GRID])
    scaled, cost = levenberg_marquardt(lambda scaled: residual(*(scaled * steps)), np.array(best[1:]) / steps)
    zi1, zi2 = scaled * steps
    _, solution = solve(zi1, zi2)
    first = CURVE_ORDER + 1
    found = dict(zip(COPY_NAMES, (float(value) for value in [zi1, zi2, *solution[first:]])))
    loss = stage_loss(vx, i, **found) - stage_loss(vz, i, **found)
    found.update(zip(CURVE_NAMES, (float(value) for value in solution[2:first])))
    if np.sqrt(np.mean(loss ** 2)) <= 1e-9 * np.sqrt(np.mean(iz ** 2)):
        raise WaveError("z copy shows no dependence on the x and z voltages")
    return found, float(np.sqrt(cost / len(i)))


def fit_line(x, y):
    slope, intercept = np.polyfit(np.asarray(x, float), np.asarray(y, float), 1)
    return slope, intercept


def fit_admittance(frequency, admittance):
    """Conductance and capacitance of g + j w c."""
    omega = 2 * math.pi * np.asarray(frequency)
    admittance = np.asarray(admittance)
    conductance = float(np.mean(admittance.real))
    capacitance = float(np.sum(admittance.imag * omega) / np.sum(omega ** 2))
    return conductance, capacitance


def fit_copy(frequency, load_current, x_voltage, z_current):
    """beta and cxz of i(z) = beta (i(load) + j w cxz v(x)), least squares."""
    omega = 2 * math.pi * np.asarray(frequency)
    weight = 1 / np.abs(z_current)
    columns = np.stack([load_current, 1j * omega * x_voltage], axis=1) * weight[:, None]
    target = np.asarray(z_current) * weight
    matrix = np.concatenate([columns.real, columns.imag])
    rhs = np.concatenate([target.real, target.imag])
    (beta, product), *_ = np.linalg.lstsq(matrix, rhs, rcond=None)
    if beta <= 0:
        raise WaveError(f"z copies x with gain {beta:.4g}")
    return beta, product / beta


def plateau(values, what):
    """The limit a sweep saturates at, which must be flat over its last tenth."""
    values = np.asarray(values)
    end = values[-max(3, len(values) // 10):]
    if np.ptp(end) > 0.05 * abs(end[-1]):
        raise WaveError(f"{what} does not saturate inside the sweep")
    return float(end[-1])


# parameters from the runs

def band(frequency, low, high):
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if np.count_nonzero(inside) < 5:
        raise WaveError(f"fewer than five points between {low:g} and {high:g} Hz")
    return inside


def pair_parameters(directory, vdd, vcm):
    path = Path(directory) / "pairs.txt"
    names, columns = wrdata.read(path, nested=True)
    vd = columns[names[0]]
    offset, ta, sa1, sa2, rdeg = (wrdata.column(columns, name, path)
                                  for name in ("v(co)", "v(xa.ta)", "v(xa.sa1)", "v(xa.sa2)", "rdeg"))
    groups = np.round(offset, 6)
    tail_at_zero = {}
    for value in np.unique(groups):
        rows = groups == value
        middle = np.argmin(np.abs(vd[rows]))
        tail_at_zero[value] = ((2 * ta[rows] - sa1[rows] - sa2[rows]) / rdeg[rows])[middle]

    # a tail in deep triode grows with the difference, so those common modes are left out, and so are
    # those below the input range, where the pair devices leave saturation against the mirror instead
    largest = max(tail_at_zero.values())
    kept_offsets = [value for value in np.unique(groups)
                    if tail_at_zero[value] >= PAIR_LEAST_TAIL * largest and value >= PAIR_LOWEST - 1e-9]
    if not kept_offsets or min(abs(value) for value in kept_offsets) > 0.01:
        raise WaveError(f"{path}: no pair transfer at vcm")

    def transfer(value):
        rows = (groups == value) & (np.abs(vd) <= PAIR_SPAN + 1e-9)
        return vd[rows], (sa1[rows] - sa2[rows]) / rdeg[rows]

    # the shape is taken at vcm and held for the other common modes
    middle = min(kept_offsets, key=abs)
    *_, shape = fit_pair(*transfer(middle))
    headroom, tails, gains = [], [], []
    for value in kept_offsets:
        current, gain, _ = fit_pair(*transfer(value), shape)
        headroom.append(vdd - (vcm + value))
        tails.append(current)
        gains.append(gain)
    it0, vhead, vknee, sharp = fit_tail(headroom, tails)
    return {"it0": it0, "vhead": vhead, "vknee": vknee, "sharp": sharp, "psharp": shape[0], "psoft": shape[1]}, \
        gains[kept_offsets.index(middle)], \
        {"headroom": headroom, "tail": tails, "gain": gains,
         "tail_at_zero": {f"{vcm + value:.3f}": current for value, current in tail_at_zero.items()}}


def gain_parameters(directory, gain_at_vcm):
    """g0 and the shape of the pair gain against common mode, from the dvcc's gain at each common mode."""
    path = Path(directory) / "gain.txt"
    names, columns = wrdata.read(path, nested=True)
    vd = columns[names[0]]
    offset = np.round(wrdata.column(columns, "v(co)", path), 6)
    vx = wrdata.column(columns, "v(x)", path) - wrdata.column(columns, "v(vcm)", path)
    common, slopes = [], []
    for value in np.unique(offset):
        rows = (offset == value) & (np.abs(vd) <= GAIN_SPAN + 1e-9)
        if np.count_nonzero(rows) < 5:
            raise WaveError(f"{path}: fewer than five differences at common mode {value:+.3f} V")
        common.append(float(value))
        slopes.append(float(np.polyfit(vd[rows], vx[rows], 2)[1]))
    common, slopes = np.array(common), np.array(slopes)
    middle = int(np.argmin(np.abs(common)))
    if abs(common[middle]) > 0.01 or slopes[middle] <= 0:
        raise WaveError(f"{path}: no positive gain at vcm")
    gain = slopes / slopes[middle]
    if not (np.any(common <= -GAIN_WINDOW) and np.any(common >= GAIN_WINDOW)):
        raise WaveError(f"{path}: common modes do not span +/-{GAIN_WINDOW:g} V about vcm")

    # as in the pair fit, common modes where the tail has all but stopped are left out
    alive = gain >= PAIR_LEAST_TAIL * np.max(gain)
    shape, misfit = fit_gain_shape(common[alive], gain[alive])
    g0 = gain_at_vcm / float(gain_shape(0.0, **shape))
    return dict(g0=g0, **shape, gwin=GAIN_WINDOW, gedge=GAIN_EDGE), \
        {"common": common.tolist(), "gain": gain.tolist(), "misfit": misfit}


def copy_parameters(directory, vdd, vcm, stage):
    """Coefficients of the current the x and z stages lose at their outputs, from i(z) with z swept
    (x held at vcm) and with x moved (z at vcm), each against a test current out of x. The current that
    the model's z edges already give is taken off first."""
    directory = Path(directory)
    currents, x_voltages, z_voltages, z_currents, tolerances = [], [], [], [], []
    for name, vz_name, vx_name, iz_name in (("zcopy.txt", "v(zz)", "v(xz)", "i(vzz)"),
                                            ("xcopy.txt", None, "v(xx)", "i(vzx)")):
        path = directory / name
        names, columns = wrdata.read(path, nested=True)
        current = columns[names[0]]
        vx = wrdata.column(columns, vx_name, path) - vcm
        vz = wrdata.column(columns, vz_name, path) - vcm if vz_name else np.zeros_like(vx)
        rows = (np.abs(current) <= COPY_RANGE[0] * (1 + 1e-9)) & (np.abs(vx) <= COPY_RANGE[1] + 0.01) & \
            (np.abs(vz) <= COPY_RANGE[1] + 0.01)
        swept = vz[rows] if vz_name else vx[rows]
        if not rows.any() or min(-np.min(swept), np.max(swept)) < COPY_RANGE[1] - 0.05:
            raise WaveError(f"{path}: the swept voltage does not reach {COPY_RANGE[1]:g} V either side of vcm")
        currents.append(current[rows])
        x_voltages.append(vx[rows])
        z_voltages.append(vz[rows])
        edges = edge_current(vcm + vz[rows], current[rows], vdd,
                             *(stage[key] for key in ("isrc", "vzlo", "wzlo", "vzhi", "wzhi")))
        z_current = wrdata.column(columns, iz_name, path)[rows] - edges
        z_currents.append(z_current)
        tolerances.append(copy_tolerance(current[rows], swept, z_current))
    found, misfit = fit_copy_loss(*(np.concatenate(values) for values in
                                    (currents, x_voltages, z_voltages, z_currents, tolerances)))
    if misfit > MAX_COPY_MISFIT:
        raise WaveError(f"z copy misses by {misfit:.3g} times its tolerance")
    return dict(found, zimax=COPY_HOLD[0], zvmax=COPY_HOLD[1]), misfit


def stage_parameters(directory, vdd, vcm):
    directory = Path(directory)
    names, columns = wrdata.read(directory / "stage.txt")
    ix = wrdata.column(columns, "i(vlx)", "stage.txt")
    isrc = plateau(ix, "x source current")
    isnk = -plateau(ix[::-1], "x sink current")

    names, columns = wrdata.read(directory / "range.txt")
    error = wrdata.column(columns, "v(xr)", "range.txt") - wrdata.column(columns, "v(refr)", "range.txt")
    ref = columns[names[0]]
    middle = int(np.argmin(np.abs(ref - vcm)))
    if abs(error[middle]) > X_RANGE_ERROR:
        raise WaveError(f"x misses ref by {error[middle]:.3g} V at vcm")
    good = np.abs(error) <= X_RANGE_ERROR
    low = middle
    while low > 0 and good[low - 1]:
        low -= 1
    high = middle
    while high < len(ref) - 1 and good[high + 1]:
        high += 1
    vxlo, vxhi = float(ref[low]), float(vdd - ref[high])

    # z swept from vss to vdd: the source alone at vss and the sink alone at vdd
    names, columns = wrdata.read(directory / "zrange.txt")
    vz = columns[names[0]]
    iz = wrdata.column(columns, "i(vzz)", "zrange.txt")
    if abs(vz[0]) > 1e-6 or abs(vz[-1] - vdd) > 1e-6:
        raise WaveError(f"zrange.txt: z is not swept from vss to vdd ({vz[0]:.3g} to {vz[-1]:.3g} V)")
    middle = int(np.argmin(np.abs(vz - vcm)))
    gz_dc = -float(np.polyfit(vz[middle - 5:middle + 6], iz[middle - 5:middle + 6], 1)[0])
    flat = iz + gz_dc * (vz - vz[middle])
    source, sink = flat[0], -flat[-1]
    if not (source > 0 and sink > 0 and abs(source - sink - flat[middle]) <= 0.02 * source):
        raise WaveError(f"zrange.txt: source {source:.3g} A at vss and sink {sink:.3g} A at vdd do not add up "
                        f"to {flat[middle]:.3g} A at vcm")
    low, high = vz <= vcm, vz >= vcm
    lost = flat - flat[middle]
    vzlo, wzlo, _ = fit_edge(vz[low], 1 - lost[low] / lost[0])
    vzhi, wzhi, _ = fit_edge(vdd - vz[high], 1 - lost[high] / lost[-1])
    if not (vzlo < vcm and vzhi < vdd - vcm):
        raise WaveError(f"z range {vzlo:.3g} V above vss to {vzhi:.3g} V below vdd does not hold vcm")

    names, columns = wrdata.read(directory / "rx.txt")
    test = columns[names[0]]
    if np.min(test) > -RX_RANGE * (1 - 1e-6) or np.max(test) < RX_RANGE * (1 - 1e-6):
        raise WaveError(f"rx.txt: test current does not span +/-{RX_RANGE * 1e6:g} uA")
    error = wrdata.column(columns, "v(xo)", "rx.txt") - wrdata.column(columns, "v(vcm)", "rx.txt")
    rx3, rx2, rx, _ = -np.polyfit(test, error, 3)
    if rx < 0:
        raise WaveError(f"x output resistance {rx:.4g} ohm is negative")
    return {"isrc": isrc, "isnk": isnk, "vxlo": vxlo, "vxhi": vxhi, "vzlo": vzlo, "wzlo": wzlo, "vzhi": vzhi,
            "wzhi": wzhi, "rx": float(rx), "rx2": float(rx2), "rx3": float(rx3)}


def place_parameters(directory, rx):
    directory = Path(directory)
    path = directory / "places.txt"
    names, columns = wrdata.read(path, complex_data=True)
    frequency = columns[names[0]].real
    loop = band(frequency, *LOOP_BAND)
    port = band(frequency, *PORT_BAND)
    places = {}
    for place in PLACES:
        found = {}
        for side, sign in (("a", 1), ("b", -1)):
            vx = sign * wrdata.column(columns, f"v(x{place}{side})", path)
            gain, tau = fit_first_order(frequency[loop], vx[loop])
            found[side] = (gain, tau)
        vx = wrdata.column(columns, f"v(x{place}a)", path)
        load = wrdata.column(columns, f"i(vl{place}a)", path)
        z = wrdata.column(columns, f"i(vz{place}a)", path)
        beta, cxz = fit_copy(frequency[port], load[port], vx[port], z[port])

        # the gains are read through the place's load, so the model takes them back to no load
        resistance = float((vx[0] / load[0]).real)
        unloaded = 1 + rx / resistance
        places[place] = {"a1": found["a"][0] * unloaded, "a2": found["b"][0] * unloaded, "tx": found["a"][1],
                         "beta": beta, "cxz": cxz}

    path = directory / "ports.txt"
    names, columns = wrdata.read(path, complex_data=True)
    frequency = columns[names[0]].real
    port = band(frequency, *PORT_BAND)
    _, cy = fit_admittance(frequency[port], -wrdata.column(columns, "i(vpy)", path)[port])
    gz, cz = fit_admittance(frequency[port], -wrdata.column(columns, "i(vpz)", path)[port])
    if cy <= 0 or cz <= 0 or gz < 0:
        raise WaveError(f"port admittances out of sign: cy {cy:.3g} F, cz {cz:.3g} F, gz {gz:.3g} S")
    return places, {"cy": cy, "gz": gz, "cz": cz}


# wiring of the drawn core beyond the dvccs' own ports

CORE_NETS = {"hp": {"z": 2, "y1": 1}, "bp": {"z": 1, "y1": 1, "y2": 1}, "lp": {"z": 1, "y2": 1},
             "vin": {"y1": 1}}


def capacitance_by_net(lines):
    total = {}
    for line in lines:
        words = line.split()
        if not words or not words[0].lower().startswith("c"):
            continue
        if len(words) < 4:
            raise WaveError(f"unreadable capacitor: {line}")
        value = float(words[3].lower().replace("f", "e-15") if words[3].lower().endswith("f") else words[3])
        for net in words[1:3]:
            total[net.lower()] = total.get(net.lower(), 0.0) + value
    return total


def wiring(netlist):
    blocks = subcircuits(Path(netlist).read_text())
    if "dvcc" not in blocks or "dibiq_filter" not in blocks:
        raise WaveError(f"{netlist}: needs the dvcc and dibiq_filter subcircuits")
    own = capacitance_by_net(blocks["dvcc"])
    core = capacitance_by_net(blocks["dibiq_filter"])
    found = {}
    for net, ports in CORE_NETS.items():
        value = core.get(net, 0.0) - sum(count * own.get(port, 0.0) for port, count in ports.items())
        if value < -10e-15:
            raise WaveError(f"wiring of {net} comes out at {value * 1e15:.1f} fF")
        found[f"cw_{net}"] = max(value, 0.0)
    return found


# the model's cards

def cards(common, places, corner):
    lines = [f"* dvcc port parameters fitted by tools/dvcc_params.py at {corner}"]
    for place, own in places.items():
        values = dict(common, **own)
        text = " ".join(f"{name}={value:.6g}" for name, value in values.items())
        lines.append(f".model dvcc_place{place} dvcc {text}")
    return lines


def fit(directory, vdd, vcm, netlist, corner):
    pairs, gain_at_vcm, pair_table = pair_parameters(directory, vdd, vcm)
    gain, gain_table = gain_parameters(directory, gain_at_vcm)
    stage = stage_parameters(directory, vdd, vcm)
    copy, copy_misfit = copy_parameters(directory, vdd, vcm, stage)
    places, ports = place_parameters(directory, stage["rx"])
    common = dict(pairs, **gain, **stage, **copy, **ports)
    caps = wiring(netlist) if netlist else {}
    lines = cards(common, places, corner)
    lines += [f".param {name}={value:.6g}" for name, value in caps.items()]
    record = {"corner": corner, "common": common, "places": places, "wiring": caps, "pairs": pair_table,
              "gain": gain_table, "copy_misfit": copy_misfit}
    return "\n".join(lines) + "\n", record


def run(directory, header, netlist, vdd, vcm, corner):
    directory = Path(directory)
    for name in DECKS:
        run_deck(compose(BENCHES / f"{name}.sp", header, netlist), name, directory)
    return fit(directory, vdd, vcm, netlist, corner)


def corner_arguments(parser):
    """The run folder, deck parts and corner of a signoff command bench, from its environment by default."""
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    parser.add_argument("--vcm", type=float, default=os.environ.get("SIGNOFF_VCM"))
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "unnamed"))


def parse(argv):
    parser = argparse.ArgumentParser(description=DESCRIPTION, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("action", choices=("run", "fit"))
    corner_arguments(parser)
    parser.add_argument("--out", default="dvcc_params.sp", help="model cards, in --dir")
    return parser.parse_args(argv)


def main(argv=None):
    args = parse(sys.argv[1:] if argv is None else argv)
    try:
        for name in ("dir", "vdd", "vcm"):
            if getattr(args, name) is None:
                raise WaveError(f"--{name} is not given and its SIGNOFF variable is not set")
        if args.action == "run":
            if not (args.header and args.netlist):
                raise WaveError("run needs --header and --netlist")
            text, record = run(args.dir, args.header, args.netlist, args.vdd, args.vcm, args.corner)
        else:
            text, record = fit(args.dir, args.vdd, args.vcm, args.netlist, args.corner)
        Path(args.dir, args.out).write_text(text)
        Path(args.dir, Path(args.out).stem + ".json").write_text(json.dumps(record, indent=1, default=float))
    except WaveError as error:
        wrdata.fail(str(error))
    return 0


if __name__ == "__main__":
    sys.exit(main())
