#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

DESCRIPTION = """\
Merges the fingers of each MOS in a netlist that Magic extracted: devices of one
model, gate, bulk, length and finger width whose drain and source join the same
two nets become one device with w the sum, ng the count, and each side's area and
perimeter the sums of the fingers' diffusions on that net. Magic writes one
device a finger, so a multi-finger device costs ngspice one evaluation a finger;
the merged device is the schematic's own form. Every other line is kept as it is.
Prints the device counts before and after to stderr.
"""

MOS = re.compile(r"sg13_(hv|lv)_[np]mos")
SIDES = {"d": ("ad", "pd"), "s": ("as", "ps")}


class NetlistError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    scale = {"": 1.0, "u": 1e-6, "p": 1e-12, "n": 1e-9, "f": 1e-15, "m": 1e-3}
    if not match or match.group(2).lower() not in scale:
        raise NetlistError(f"unreadable value {text}")
    return float(match.group(1)) * scale[match.group(2).lower()]


def device(words):
    """(name, nets d g s b, model, parameters) of a MOS line, or None for any other line."""
    if len(words) < 6 or not words[0].lower().startswith("x") or not MOS.fullmatch(words[5]):
        return None
    parameters = {}
    for word in words[6:]:
        key, equals, value = word.partition("=")
        if not equals:
            raise NetlistError(f"{words[0]}: unreadable parameter {word}")
        parameters[key.lower()] = value
    for key in ("w", "l", "ad", "as", "pd", "ps"):
        if key not in parameters:
            raise NetlistError(f"{words[0]}: no {key}")
    if parameters.get("ng", "1") != "1" or "m" in parameters:
        raise NetlistError(f"{words[0]}: already carries ng or m")
    return words[0], words[1:5], words[5], parameters


def merge(lines):
    out, groups, order = [], {}, []
    before = 0
    for line in lines:
        found = device(line.split())
        if found is None:
            out.append(line)
            continue
        before += 1
        name, (drain, gate, source, bulk), model, parameters = found
        key = (model, gate, bulk, frozenset((drain, source)), parameters["l"], parameters["w"],
               parameters.get("pre_layout"))
        if key not in groups:
            groups[key] = {"name": name, "d": drain, "s": source, "count": 0,
                           "ad": 0.0, "pd": 0.0, "as": 0.0, "ps": 0.0, "parameters": parameters}
            order.append(key)
            out.append(key)
        group = groups[key]
        group["count"] += 1
        for side, net in (("d", drain), ("s", source)):
            into = "d" if net == group["d"] else "s"
            if group["d"] == group["s"]:
                into = side
            area, perimeter = SIDES[side]
            group[SIDES[into][0]] += number(parameters[area])
            group[SIDES[into][1]] += number(parameters[perimeter])

    def written(key):
        group = groups[key]
        model, gate, bulk = key[0], key[1], key[2]
        width = number(group["parameters"]["w"]) * group["count"]
        words = [group["name"], group["d"], gate, group["s"], bulk, model,
                 f"ad={group['ad']:.6g}", f"pd={group['pd']:.6g}", f"as={group['as']:.6g}", f"ps={group['ps']:.6g}",
                 f"w={width:.6g}", f"l={group['parameters']['l']}", f"ng={group['count']}"]
        if group["parameters"].get("pre_layout") is not None:
            words.append(f"pre_layout={group['parameters']['pre_layout']}")
        return " ".join(words)

    return [written(line) if isinstance(line, tuple) else line for line in out], before, len(order)


def parse(argv):
    parser = argparse.ArgumentParser(prog="merge_fingers.py", description=DESCRIPTION,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("netlist", help="netlist from Magic")
    parser.add_argument("out", help="merged netlist")
    return parser.parse_args(argv)


def main(argv=None):
    args = parse(sys.argv[1:] if argv is None else argv)
    try:
        try:
            lines = Path(args.netlist).read_text().splitlines()
        except OSError as error:
            raise NetlistError(f"{args.netlist}: {error.strerror}") from None
        if any(line.startswith("+") for line in lines):
            raise NetlistError(f"{args.netlist}: continuation lines are not read")
        merged, before, after = merge(lines)
        if before == 0:
            raise NetlistError(f"{args.netlist}: no MOS device")
    except NetlistError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text("\n".join(merged) + "\n")
    print(f"{args.netlist}: {before} MOS fingers merged into {after} devices", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
