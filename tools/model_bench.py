#!/usr/bin/env python3
import argparse
import json
import math
import os
import subprocess
import sys
from pathlib import Path

import acread
import dvcc_params
import tranread
import wrdata
from wrdata import WaveError

ROOT = Path(__file__).resolve().parents[1]
MODEL_SOURCE = ROOT / "models" / "dvcc.va"
MODEL_NETWORK = ROOT / "models" / "dibiq_model.sp"
MODEL_DECK = ROOT / "benches" / "model" / "model_ac.sp"
TRANSISTOR_DECK = ROOT / "benches" / "ac.sp"
MODEL_THD_DECK = ROOT / "benches" / "model" / "model_thd.sp"
TRANSISTOR_THD_DECK = ROOT / "benches" / "model" / "transistor_thd.sp"

# both thd decks measure the last five periods; harmonics 2 to 10 of lp
THD_F_HZ = 100e3
THD_VPP = 0.8
PERIODS = 5
HARMONICS = 10
SIGNAL = "v(lp)"
REFERENCE = "v(vin)"

# a gain outside this at the fundamental means a stuck or railed output, not distortion
GAIN_SPAN_DB = (-20.0, 6.0)

DESCRIPTION = f"""\
The model bench, run by signoff at each corner: fits the dvcc parameters from
block runs (tools/dvcc_params.py), compiles models/dvcc.va with OpenVAF, runs
the model filter's ac and the transistor filter's ac, and prints the model's
f0 and Q, the transistors' f0 and Q, and their differences in percent. Then
runs both filters at {THD_F_HZ / 1e3:g} kHz, {THD_VPP:g} Vpp about vcm, and prints the THD
(harmonics 2 to {HARMONICS} of {SIGNAL} over the last {PERIODS} periods), HD2 and HD3 of each in dBc
and thd_error_db, the THD of the model less that of the transistors in magnitude.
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


def read_thd(path, frequency):
    """THD, HD2 and HD3 of lp in dBc and its gain from vin in dB, over the last periods of a wave."""
    found = tranread.distortion(path, frequency, PERIODS, HARMONICS, SIGNAL, REFERENCE)
    for name, value in found.items():
        if not math.isfinite(value):
            raise WaveError(f"{path}: {name} is not finite ({value})")
    if not GAIN_SPAN_DB[0] <= found["gain_db"] <= GAIN_SPAN_DB[1]:
        raise WaveError(f"{path}: gain {found['gain_db']:.3g} dB at {frequency:g} Hz is outside {GAIN_SPAN_DB[0]:g} "
                        f"to {GAIN_SPAN_DB[1]:g} dB, so the output is stuck or railed")
    return found


def run_thd(deck, wave, name, directory, header, netlist, vpp, frequency, osdi=None, extra=""):
    """Compose one thd deck at vpp and frequency, run it, and read its own copy of the wave."""
    directory = Path(directory)
    result = directory / wave
    result.unlink(missing_ok=True)
    params = f".param amp={vpp / 2:.10g} freq={frequency:.10g}\n"
    text = dvcc_params.compose(deck, header, netlist, osdi=osdi, extra=params + extra)
    dvcc_params.run_deck(text, name, directory)
    if not result.is_file():
        raise WaveError(f"{name}: ngspice wrote no {wave}")
    kept = directory / f"{name}.txt"
    os.replace(result, kept)
    return read_thd(kept, frequency)


def run(directory, header, netlist, vdd, vcm, corner):
    directory = Path(directory)
    text, record = dvcc_params.run(directory, header, netlist, vdd, vcm, corner)
    (directory / "dvcc_params.sp").write_text(text)
    (directory / "dvcc_params.json").write_text(json.dumps(record, indent=1, default=float))
    osdi = compile_model(directory)

    # the model filter takes the extracted trim strings from the netlist, and nothing else of it
    deck = dvcc_params.compose(MODEL_DECK, header, netlist, osdi=osdi, extra=model_extra(directory))
    dvcc_params.run_deck(deck, "model_ac", directory)
    deck = dvcc_params.compose(TRANSISTOR_DECK, header, netlist)
    dvcc_params.run_deck(deck, "ac", directory)
    model_f0, model_q = response(directory / "model_ac.txt")
    f0, q = response(directory / "ac.txt")

    model = run_thd(MODEL_THD_DECK, "model_thd.txt", "model_thd_run", directory, header, netlist, THD_VPP, THD_F_HZ,
                    osdi=osdi, extra=model_extra(directory))
    transistors = run_thd(TRANSISTOR_THD_DECK, "transistor_thd.txt", "transistor_thd_run", directory, header,
                          netlist, THD_VPP, THD_F_HZ)

    wrdata.figure("model_f0_mhz", model_f0 / 1e6)
    wrdata.figure("model_q", model_q)
    wrdata.figure("transistor_f0_mhz", f0 / 1e6)
    wrdata.figure("transistor_q", q)
    wrdata.figure("f0_error_pct", 100 * abs(model_f0 - f0) / f0)
    wrdata.figure("q_error_pct", 100 * abs(model_q - q) / q)
    for kind, found in (("model", model), ("transistor", transistors)):
        wrdata.figure(f"{kind}_thd_dbc", found["thd_dbc"])
        wrdata.figure(f"{kind}_hd2_dbc", found["hd2_dbc"])
        wrdata.figure(f"{kind}_hd3_dbc", found["hd3_dbc"])
    wrdata.figure("thd_error_db", abs(model["thd_dbc"] - transistors["thd_dbc"]))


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
