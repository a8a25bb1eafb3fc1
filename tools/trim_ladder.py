#!/usr/bin/env python3
import argparse
import math
import sys
from pathlib import Path

import khn_size

DESCRIPTION = """\
Tap ladder of one trimmed resistor (R2 or R3): an rppd string from X to VCM with
a tap switch to VCM at each tap, one switch closed at a time. Code k closes tap k
and sets R to low * step^k of the nominal value, a geometric ladder from low to
high. With --offset the ladder is geometric in R - offset instead, for a filter
whose f0 follows 1 / (R - offset), so that its f0 steps are equal. Each piece of the string between two taps is an rppd device of its own with
a head at each end. The first piece runs from X to tap 0 and gives up the switch's
on-resistance, so every code includes the switch once. Lengths are at res_typ and
27 C, snapped to the 5 nm grid.
"""


def ratios(low, high, codes, offset=0.0):
    """R over nominal at each code; offset is a fraction of nominal R."""
    step = ((high - offset) / (low - offset)) ** (1.0 / (codes - 1))
    return [offset + (low - offset) * step ** code for code in range(codes)]


def reset_code(values):
    """The code nearest the nominal value, on a log scale; the lower code on a tie."""
    return min(range(len(values)), key=lambda code: (abs(math.log(values[code])), code))


def pieces(resistance, values, switch):
    targets = [resistance * value - switch for value in values]
    return [targets[0]] + [upper - lower for lower, upper in zip(targets, targets[1:])]


def head_resistance(width):
    return 2.0 * khn_size.RZSPEC / width


def ladder(resistance, low, high, codes, switch, width, offset=0.0):
    values = ratios(low, high, codes, offset / resistance)
    lengths = [khn_size.rppd_length(piece, width) for piece in pieces(resistance, values, switch)]
    drawn = [khn_size.rppd_resistance(length, width) for length in lengths]
    taps = []
    total = switch
    for piece in drawn:
        total += piece
        taps.append(total)
    return values, lengths, drawn, taps


def microns(value):
    return f"{value * 1e6:.3f}".rstrip("0").rstrip(".") + "u"


def netlist(lengths, width, switch_width, fingers, command):
    codes = len(lengths)
    taps = " ".join(f"t{code}" for code in range(codes))
    lines = [f"* tapped r2 or r3 with its tap switches, written by {command}",
             f".subckt dibiq_trim_string x vcm vss {taps}"]
    previous = "x"
    for code, length in enumerate(lengths):
        lines.append(f"xp{code} {previous} n{code} vss rppd w={microns(width)} l={microns(length)} b=0")
        previous = f"n{code}"
    for code in range(codes):
        lines.append(f"xs{code} n{code} t{code} vcm vss sg13_hv_nmos w={microns(switch_width)} l=0.45u ng={fingers}")
    lines.append(".ends dibiq_trim_string")
    return "\n".join(lines) + "\n"


def positive(text):
    return khn_size.positive(text)


def parse(argv):
    parser = argparse.ArgumentParser(prog="trim_ladder.py", description=DESCRIPTION,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--r", type=positive, required=True, help="nominal resistance, Ohm")
    parser.add_argument("--low", type=positive, default=0.80, help="R of code 0 over nominal (default 0.80)")
    parser.add_argument("--high", type=positive, default=1.28, help="R of the last code over nominal (default 1.28)")
    parser.add_argument("--offset", type=float, default=0.0,
                        help="series offset of the filter's f0, Ohm: f0 follows 1 / (R - offset) (default 0)")
    parser.add_argument("--codes", type=int, default=32, help="number of codes (default 32)")
    parser.add_argument("--switch", type=float, default=0.0, help="on-resistance of a tap switch, Ohm (default 0)")
    parser.add_argument("--width", type=positive, required=True, help="drawn rppd width of the string, m")
    parser.add_argument("--netlist", help="also write the string with its tap switches as a subcircuit to this file")
    parser.add_argument("--switch-width", type=positive, default=40e-6, help="tap switch width, m (default 40e-6)")
    parser.add_argument("--switch-fingers", type=int, default=8, help="tap switch fingers (default 8)")
    return parser.parse_args(argv)


def check(args):
    if args.codes < 2:
        raise ValueError(f"--codes must be at least 2, got {args.codes}")
    if not args.low < 1.0 < args.high:
        raise ValueError(f"--low {args.low:g} and --high {args.high:g} must lie either side of 1")
    if not math.isfinite(args.switch) or args.switch < 0:
        raise ValueError(f"--switch must be zero or more, got {args.switch:g}")
    if args.width < khn_size.MIN_WIDTH:
        raise ValueError(f"rppd width {args.width * 1e6:g} um is below the minimum of 0.5 um")
    if args.switch_fingers < 1:
        raise ValueError(f"--switch-fingers must be at least 1, got {args.switch_fingers}")
    if not math.isfinite(args.offset) or not abs(args.offset) < args.r * args.low:
        raise ValueError(f"--offset of {args.offset:g} Ohm must be finite and smaller than code 0's {args.r * args.low:g} Ohm")
    if args.switch >= args.r * args.low:
        raise ValueError(f"switch of {args.switch:g} Ohm is not below code 0's {args.r * args.low:g} Ohm")


def main(argv=None):
    args = parse(argv)
    try:
        check(args)
        values, lengths, drawn, taps = ladder(args.r, args.low, args.high, args.codes, args.switch, args.width,
                                              args.offset)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    heads = head_resistance(args.width)
    print(f"nominal {args.r:g} Ohm, {args.codes} codes from {args.low:g} to {args.high:g} of it, switch {args.switch:g} Ohm, "
          f"offset {args.offset:g} Ohm, rppd w {args.width * 1e6:g} um, res_typ, 27 C")
    print(f"{'code':>4}{'R / nominal':>13}{'piece l (um)':>14}{'piece (Ohm)':>13}{'heads (%)':>11}{'f0 step (%)':>13}")
    steps = []
    for code, (length, piece, tap) in enumerate(zip(lengths, drawn, taps)):
        step = ""
        if code:
            steps.append(100.0 * (1.0 - (taps[code - 1] - args.offset) / (tap - args.offset)))
            step = f"{steps[-1]:.3f}"
        print(f"{code:>4}{tap / args.r:>13.5f}{length * 1e6:>14.3f}{piece:>13.2f}{100.0 * heads / piece:>11.2f}{step:>13}")

    reset = reset_code([tap / args.r for tap in taps])
    print(f"reset_code = {reset}")
    print(f"reset_error_pct = {100.0 * (taps[reset] / args.r - 1.0):.4f}")
    print(f"f0_step_max_pct = {max(steps):.4f}")
    print(f"head_share_max_pct = {100.0 * heads / min(drawn[1:]):.3f}")
    if args.netlist:
        command = "tools/trim_ladder.py " + " ".join(argv if argv is not None else sys.argv[1:])
        Path(args.netlist).write_text(netlist(lengths, args.width, args.switch_width, args.switch_fingers, command))
    return 0


if __name__ == "__main__":
    sys.exit(main())
