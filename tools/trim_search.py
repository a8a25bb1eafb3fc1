#!/usr/bin/env python3
import argparse
import math
import re
import sys
from pathlib import Path

import acread
import dvcc_params
import wrdata
from wrdata import WaveError

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "trim_ac.sp"
CODES = 32
TARGET_HZ = 1e6
TRIM_TEMP = 27.0
# 0.1 of the lowest and 3 times the highest f0 of the ladder over the corners, the fit window of tools/acread.py
SWEEP = "ac dec 15 50k 6meg"

DESCRIPTION = f"""\
The trim search, run by signoff at each corner as a command bench on
benches/trim_ac.sp and the extracted filter. A first ngspice run takes the
operating point at the reset code and {TRIM_TEMP:g} C; its node voltages become the
nodesets of the later runs, so that no operating point needs gmin stepping. A
second run sweeps LP at every code at {TRIM_TEMP:g} C, as at final test, and the code
whose f0 lies nearest {TARGET_HZ / 1e6:g} MHz on a log scale is chosen, the lower code on a
tie. Every code of that sweep is fitted at one order of the pole fit of
tools/acread.py, the lowest that meets its residual limit at every code, and
trim_fit_order prints it. A third run sweeps LP at that code at the corner's
own temperature (the .temp of the header). Prints trim_codes_lost, trim_code,
trim_code_margin (steps to the nearer end of the ladder), untrimmed_f0_mhz and trim_f0_mhz (the
reset code and the chosen code at {TRIM_TEMP:g} C), trimmed_f0_mhz and trimmed_q (the
chosen code at the corner's temperature), and trim_step_max_pct and
trim_step_min_pct, the largest and smallest fall of f0 from one code to the next
at {TRIM_TEMP:g} C, in percent of the next code's f0. A code whose response has no pole
pair (an open string, say) is a lost code: trim_codes_lost counts them, and the
steps run across the gap.
"""


def header_temperature(path):
    found = re.findall(r"^\.temp\s+(\S+)", Path(path).read_text(), flags=re.M | re.I)
    if len(found) != 1:
        raise WaveError(f"{path}: needs exactly one .temp line, has {len(found)}")
    return float(found[0])


def start_control(vdd, reset):
    return ["set wr_singlescale", "set wr_vecnames", f"option temp={TRIM_TEMP:g}", f"alter vg{reset} = {vdd:g}",
            "op", "wrdata op.txt all"]


def nodesets(path):
    """.nodeset lines for every node voltage of a wrdata file of one operating point."""
    lines = Path(path).read_text().split("\n")
    if len(lines) < 2:
        raise WaveError(f"{path}: no operating point")
    names, values = lines[0].split(), lines[1].split()
    if not names or len(names) != len(values):
        raise WaveError(f"{path}: {len(names)} names and {len(values)} values")
    found = []
    for name, value in zip(names, values):
        if "#" in name or "(" in name or "[" in name or name.startswith("@"):
            continue
        try:
            found.append(f".nodeset v({name})={float(value):.6g}")
        except ValueError:
            raise WaveError(f"{path}: unreadable value {value} of {name}") from None
    if not found:
        raise WaveError(f"{path}: no node voltage")
    return found


def control(vdd, label, temp, codes):
    """Control lines that sweep LP at each code in turn at one temperature."""
    lines = ["set wr_singlescale", "set wr_vecnames", "save v(vin) v(lp)", f"option temp={temp:g}"]
    previous = None
    for code in codes:
        if previous is not None:
            lines.append(f"alter vg{previous} = 0")
        lines += [f"alter vg{code} = {vdd:g}", SWEEP, f"wrdata ac_{label}_code{code}.txt v(vin) v(lp)"]
        previous = code
    return lines


def compose(header, netlist, lines_of_control, extra=()):
    lines = DECK.read_text().splitlines()
    body = [line for line in lines[1:] if not line.lower().startswith(".include cells/")]
    marks = [index for index, line in enumerate(body) if line.strip().lower() in (".control", ".endc")]
    if len(marks) != 2:
        raise WaveError(f"{DECK}: needs one .control section")
    head = [lines[0], f".include {header}", f".include {netlist}", dvcc_params.loads(), *extra]
    return "\n".join(head + body[:marks[0] + 1] + lines_of_control + body[marks[1]:]) + "\n"


def response(path):
    frequency, (lp, vin) = acread.load(path, ["v(lp)", "v(vin)"])
    return frequency, acread.ratio(lp, vin, "v(vin)")


def response_poles(path):
    return acread.pole_pair(*response(path))


def ladder_f0(paths):
    """(f0 of each code, fit order), None for a code whose response is read but has no pole pair.

    Every code is read at one fit order, the lowest that meets the residual limit at every code that is
    not lost, because the pole pair of one response moves by a few tenths of a percent from one order
    to the next and a change of order between two codes would read as part of their step.
    """
    fits = []
    for code, path in enumerate(paths):
        frequency, lp = response(path)
        row = []
        for order in acread.ORDERS:
            try:
                row.append(acread.pole_pair(frequency, lp, (order,))[0])
            except WaveError as error:
                row.append(None)
                reason = error
        if all(f0 is None for f0 in row):
            print(f"code {code} lost: {reason}", file=sys.stderr)
        fits.append(row)
    kept = [row for row in fits if any(f0 is not None for f0 in row)]
    for index, order in enumerate(acread.ORDERS):
        if all(row[index] is not None for row in kept):
            return [row[index] for row in fits], order
    raise WaveError(f"no fit order of {acread.ORDERS} meets the residual limit at every code that is not lost")


def choose(f0s, target=TARGET_HZ):
    """The code whose f0 is nearest the target on a log scale, the lower code on a tie; None marks a lost code."""
    if len(f0s) != CODES or any(f0 is not None and not f0 > 0 for f0 in f0s):
        raise WaveError(f"needs {CODES} f0 values, positive or lost")
    kept = [code for code in range(CODES) if f0s[code] is not None]
    if not kept:
        raise WaveError("every code is lost")
    return min(kept, key=lambda code: (abs(math.log(f0s[code] / target)), code))


def steps(f0s):
    """Fall of f0 from each kept code to the next kept one, in percent of the latter's f0; None marks a lost code."""
    kept = [f0 for f0 in f0s if f0 is not None]
    if len(kept) < 2:
        raise WaveError("needs at least two codes that are not lost")
    return [100.0 * (lower / upper - 1.0) for lower, upper in zip(kept, kept[1:])]


def run(directory, header, netlist, vdd, reset):
    directory = Path(directory)
    own = header_temperature(header)
    dvcc_params.run_deck(compose(header, netlist, start_control(vdd, reset)), "trim_op", directory)
    start = nodesets(directory / "op.txt")
    deck = compose(header, netlist, control(vdd, "trim", TRIM_TEMP, range(CODES)), start)
    dvcc_params.run_deck(deck, "trim_ac", directory)
    f0s, order = ladder_f0([directory / f"ac_trim_code{code}.txt" for code in range(CODES)])
    if f0s[reset] is None:
        raise WaveError(f"the reset code {reset} is lost")
    code = choose(f0s)
    dvcc_params.run_deck(compose(header, netlist, control(vdd, "own", own, [code]), start), "own_ac", directory)
    trimmed_f0, trimmed_q = response_poles(directory / f"ac_own_code{code}.txt")
    falls = steps(f0s)
    wrdata.figure("trim_codes_lost", sum(f0 is None for f0 in f0s))
    wrdata.figure("trim_fit_order", order)
    wrdata.figure("trim_code", code)
    wrdata.figure("trim_code_margin", min(code, CODES - 1 - code))
    wrdata.figure("untrimmed_f0_mhz", f0s[reset] / 1e6)
    wrdata.figure("trim_f0_mhz", f0s[code] / 1e6)
    wrdata.figure("trimmed_f0_mhz", trimmed_f0 / 1e6)
    wrdata.figure("trimmed_q", trimmed_q)
    wrdata.figure("trim_step_max_pct", max(falls))
    wrdata.figure("trim_step_min_pct", min(falls))


def parse(argv):
    parser = argparse.ArgumentParser(prog="trim_search.py", description=DESCRIPTION,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    dvcc_params.corner_arguments(parser)
    parser.add_argument("--reset", type=int, default=15, help="reset code (default 15)")
    return parser.parse_args(argv)


def main(argv=None):
    args = parse(sys.argv[1:] if argv is None else argv)
    try:
        for name in ("dir", "header", "netlist", "vdd"):
            if getattr(args, name) in (None, ""):
                raise WaveError(f"--{name} is not given and its SIGNOFF variable is not set")
        run(args.dir, args.header, args.netlist, args.vdd, args.reset)
    except WaveError as error:
        wrdata.fail(str(error))
    return 0


if __name__ == "__main__":
    sys.exit(main())
