#!/usr/bin/env python3
import argparse
import re
import sys

import numpy as np

import wrdata
from wrdata import WaveError

GROUND = {"0", "gnd"}
DEFAULT_MODEL = r"sg13g2_(hv|lv)_[np]mos_psp"

DESCRIPTION = """\
Largest |Vgs|, |Vds| and |Vgd| of any MOS over a transient. The device list is
ngspice's `listing e` of the run (flat element lines: name, drain, gate,
source, bulk, model); the waves are a wrdata file of every node (`save all`,
`wrdata FILE all`). Prints the largest of the three over all devices and times
as one figure in volts; the device and the terminal pair go to stderr.
"""


def devices(path, model):
    pattern = re.compile(model)
    found = []
    try:
        text = open(path).read()
    except OSError as error:
        raise WaveError(f"{path}: {error.strerror}") from None
    for line in text.splitlines():
        number, colon, element = line.partition(":")
        if not colon or not number.strip().isdigit():
            continue
        words = element.split()
        if len(words) < 6 or words[0].startswith("."):
            continue
        if pattern.fullmatch(words[5].rsplit(":", 1)[-1]):
            found.append((words[0], words[1:5]))
    if not found:
        raise WaveError(f"{path}: no device of model {model}")
    return found


def voltage(columns, node, path):
    if node.lower() in GROUND:
        return 0.0
    return wrdata.column(columns, node, path)


def worst(device_list, columns, path):
    result = (-1.0, "", "")
    for name, (drain, gate, source, _) in device_list:
        d, g, s = (voltage(columns, node, path) for node in (drain, gate, source))
        for pair, difference in (("vgs", g - s), ("vds", d - s), ("vgd", g - d)):
            largest = float(np.max(np.abs(difference)))
            if largest > result[0]:
                result = (largest, name, pair)
    return result


def parse(argv):
    parser = argparse.ArgumentParser(prog="devvolt.py", description=DESCRIPTION,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("listing", help="ngspice listing e of the run")
    parser.add_argument("waves", help="wrdata file of every node")
    parser.add_argument("--model", default=DEFAULT_MODEL, help=f"device model regex (default {DEFAULT_MODEL})")
    parser.add_argument("--name", default="device_v_max", help="figure name, V")
    parser.set_defaults(run=report)
    return parser.parse_args(argv)


def report(args):
    device_list = devices(args.listing, args.model)
    names, columns = wrdata.read(args.waves)
    if names[0] != "time":
        raise WaveError(f"{args.waves}: scale is {names[0]}, not time")
    largest, device, pair = worst(device_list, columns, args.waves)
    print(f"worst device: {device} {pair}", file=sys.stderr)
    wrdata.figure(args.name, largest)


def main(argv=None):
    return wrdata.run_command(parse, argv)


if __name__ == "__main__":
    sys.exit(main())
