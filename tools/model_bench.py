#!/usr/bin/env python3
import argparse
import json
import subprocess
import sys
from pathlib import Path

import acread
import dvcc_params
import wrdata
from wrdata import WaveError

ROOT = Path(__file__).resolve().parents[1]
MODEL_SOURCE = ROOT / "models" / "dvcc.va"
MODEL_NETWORK = ROOT / "models" / "dibiq_model.sp"
MODEL_DECK = ROOT / "benches" / "model" / "model_ac.sp"
TRANSISTOR_DECK = ROOT / "benches" / "ac.sp"

DESCRIPTION = """\
The model bench, run by signoff at each corner: fits the dvcc parameters from
block runs (tools/dvcc_params.py), compiles models/dvcc.va with OpenVAF, runs
the model filter's ac and the transistor filter's ac, and prints the model's
f0 and Q, the transistors' f0 and Q, and their differences in percent.
"""


def compile_model(directory):
    target = Path(directory) / "dvcc.osdi"
    result = subprocess.run(["openvaf", str(MODEL_SOURCE), "-o", str(target)], capture_output=True, text=True,
                            timeout=300)
    if result.returncode != 0 or not target.is_file():
        raise WaveError(f"openvaf failed on {MODEL_SOURCE}: {(result.stdout + result.stderr).strip()[-400:]}")
    return target


def model_extra(directory):
    return (Path(directory) / "dvcc_params.sp").read_text() + MODEL_NETWORK.read_text()


def response(path, out="v(lp)", reference="v(vin)"):
    frequency, (lp, vin) = acread.load(path, [out, reference])
    return acread.pole_pair(frequency, acread.ratio(lp, vin, reference))


def run(directory, header, netlist, vdd, vcm, corner):
    directory = Path(directory)
    text, record = dvcc_params.run(directory, header, netlist, vdd, vcm, corner)
    (directory / "dvcc_params.sp").write_text(text)
    (directory / "dvcc_params.json").write_text(json.dumps(record, indent=1, default=float))
    osdi = compile_model(directory)

    deck = dvcc_params.compose(MODEL_DECK, header, None, osdi=osdi, extra=model_extra(directory))
    dvcc_params.run_deck(deck, "model_ac", directory)
    deck = dvcc_params.compose(TRANSISTOR_DECK, header, netlist)
    dvcc_params.run_deck(deck, "ac", directory)

    model_f0, model_q = response(directory / "model_ac.txt")
    f0, q = response(directory / "ac.txt")
    wrdata.figure("model_f0_mhz", model_f0 / 1e6)
    wrdata.figure("model_q", model_q)
    wrdata.figure("transistor_f0_mhz", f0 / 1e6)
    wrdata.figure("transistor_q", q)
    wrdata.figure("f0_error_pct", 100 * abs(model_f0 - f0) / f0)
    wrdata.figure("q_error_pct", 100 * abs(model_q - q) / q)


def parse(argv):
    parser = argparse.ArgumentParser(description=DESCRIPTION, formatter_class=argparse.RawDescriptionHelpFormatter)
    dvcc_params.corner_arguments(parser)
    return parser.parse_args(argv)


def main(argv=None):
    args = parse(sys.argv[1:] if argv is None else argv)
    try:
        for name in ("dir", "header", "netlist", "vdd", "vcm"):
            if getattr(args, name) is None:
                raise WaveError(f"--{name} is not given and its SIGNOFF variable is not set")
        run(args.dir, args.header, args.netlist, args.vdd, args.vcm, args.corner)
    except WaveError as error:
        wrdata.fail(str(error))
    return 0


if __name__ == "__main__":
    sys.exit(main())
