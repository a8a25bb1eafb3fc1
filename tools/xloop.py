#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import dvcc_params
import tian
import wrdata
from wrdata import WaveError

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "stab.sp"
CELL = "dibiq_filter"
OPENED = "dibiq_filter_open"
LOOPS = (1, 2, 3, 4)
MOS = ("sg13_hv_pmos", "sg13_hv_nmos")

DESCRIPTION = f"""\
X-loop phase margins of the four DVCCs inside the closed filter, run by
signoff at each corner as the command bench stab on benches/stab.sp. The
filter's subcircuit is copied from the netlist as {OPENED}, with the gate of
every MOS on X1 to X4 (pair B's input, XS in the DVCC) moved to a node of its
own, XS1 to XS4, and both nodes brought out as ports. In the extracted
netlist these are the fingers of xpb1; in the schematic, the XS pin of each
dvcc instance is moved instead. The bench closes each break with a Tian probe
and drives one loop at a time, with every other loop of the filter closed.
Below about 10 MHz the return ratio there belongs to the filter's outer
loops, so each margin is read at the last fall of the return ratio through
unity, where the X loop's own gain falls through 1 (tools/tian.py,
--crossing highest). Prints pm_x1_deg to pm_x4_deg and ugf_x1_mhz to
ugf_x4_mhz.
"""


def logical_lines(text):
    """Netlist lines with their + continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def open_loops(text, cell=CELL, loops=LOOPS):
    """The cell's subcircuit as OPENED, each X loop broken between xN and xsN, both made ports."""
    lines = logical_lines(text)
    starts = [index for index, line in enumerate(lines)
              if line.split()[:2] and [word.lower() for word in line.split()[:2]] == [".subckt", cell]]
    if len(starts) != 1:
        raise WaveError(f"netlist has {len(starts)} subcircuits {cell}, not one")
    start = starts[0]
    end = next((index for index in range(start + 1, len(lines))
                if lines[index].split()[:1] and lines[index].split()[0].lower() == ".ends"), None)
    if end is None:
        raise WaveError(f"subcircuit {cell} has no .ends")

    header = lines[start].split()
    ports = [word.lower() for word in header[2:]]
    breaks = {f"x{loop}": f"xs{loop}" for loop in loops}
    taken = [node for node in list(breaks) + list(breaks.values()) if node in ports]
    if taken:
        raise WaveError(f"subcircuit {cell} has {', '.join(taken)} as ports already")
    moved = {node: 0 for node in breaks}
    body = []
    for line in lines[start + 1:end]:
        words = line.split()
        if words and words[0][0].lower() == "x":
            model = [index for index, word in enumerate(words) if "=" not in word][-1]
            name = words[model].lower()
            pin = 2 if name in MOS else 4 if name == "dvcc" else None
            if pin is not None and pin < model and words[pin].lower() in breaks:
                moved[words[pin].lower()] += 1
                words[pin] = breaks[words[pin].lower()]
                line = " ".join(words)
        body.append(line)
    missing = [node for node, count in moved.items() if count == 0]
    if missing:
        raise WaveError(f"subcircuit {cell} has no pair-B gate on {', '.join(missing)}")

    opened = [".subckt", OPENED, *header[2:], *breaks, *breaks.values()]
    return "\n".join([" ".join(opened), *body, f".ends {OPENED}"]) + "\n", moved


def run(directory, header, netlist):
    directory = Path(directory)
    opened, moved = open_loops(Path(netlist).read_text())
    counts = ", ".join(f"{node} {count}" for node, count in moved.items())
    (directory / "opened.spice").write_text(f"* gates moved to xs: {counts}\n{opened}")
    deck = dvcc_params.compose(DECK, header, netlist, extra=f".include {directory / 'opened.spice'}")
    dvcc_params.run_deck(deck, "stab", directory)

    for loop in LOOPS:
        runs = [tian.load_run(directory / f"stab{kind}{loop}", f"xs{loop}", f"x{loop}", f"vprobe{loop}")
                for kind in ("v", "i")]
        frequency, gain = tian.probe_gain(*runs, (f"stabv{loop}", f"stabi{loop}"))
        margin, ugf, _ = tian.margins(frequency, gain, "highest")
        wrdata.figure(f"pm_x{loop}_deg", margin)
        wrdata.figure(f"ugf_x{loop}_mhz", ugf / 1e6)


def parse(argv):
    parser = argparse.ArgumentParser(prog="xloop.py", description=DESCRIPTION,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    dvcc_params.corner_arguments(parser)
    return parser.parse_args(argv)


def main(argv=None):
    args = parse(sys.argv[1:] if argv is None else argv)
    try:
        for name in ("dir", "header", "netlist"):
            if getattr(args, name) in (None, ""):
                raise WaveError(f"--{name} is not given and its SIGNOFF variable is not set")
        run(args.dir, args.header, args.netlist)
    except WaveError as error:
        wrdata.fail(str(error))
    return 0


if __name__ == "__main__":
    sys.exit(main())
