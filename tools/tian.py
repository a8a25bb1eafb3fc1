#!/usr/bin/env python3
import argparse
import sys

import numpy as np

from wrdata import WaveError, fail, figure, read

DESCRIPTION = """\
Phase margin and unity-gain frequency of a loop broken by a Tian probe,
from two ac runs written with wrdata (set wr_singlescale, set wr_vecnames):

  vprobe a b dc 0 ac 1
  iprobe 0 b dc 0 ac 0
  ac dec 100 1k 10g
  wrdata run1.txt v(a) v(b) i(vprobe)
  alter vprobe ac = 0
  alter iprobe ac = 1
  ac dec 100 1k 10g
  wrdata run2.txt v(a) v(b) i(vprobe)

  tian.py run1.txt run2.txt --node b --other a --current vprobe

--node is the terminal that iprobe feeds. Every other ac source must be 0
in both runs. The phase margin is 180 deg plus the phase of the loop gain
at the first unity-gain crossing, and the gain margin is read where the
phase first reaches -180 deg.

With --crossing highest the margin is read at the last fall through unity
instead, the phase taken between -360 and 0 deg. This is for a loop inside
larger loops, whose return ratio below that crossing belongs to the outer
loops and may start below unity or cross it more than once.
"""


def tian_loop_gain(v1, i1, v2, i2):
    """Loop gain from the fed node voltage and the probe current leaving it, in both runs."""
    return -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))


def find_vector(columns, names, path):
    lowered = {name.lower(): name for name in columns}
    for name in names:
        if name.lower() in lowered:
            return columns[lowered[name.lower()]]
    raise WaveError(f"{path}: no vector {' or '.join(names)} (has {', '.join(columns)})")


def node_names(node):
    return [node] if node.lower().startswith("v(") else [f"v({node})", node]


def current_names(source):
    if source.lower().startswith("i(") or source.lower().endswith("#branch"):
        return [source]
    return [f"i({source})", f"{source}#branch", source]


def load_run(path, node, other, current):
    names, columns = read(path, complex_data=True)
    frequency = columns[names[0]].real
    if len(frequency) < 3:
        raise WaveError(f"{path}: fewer than three frequencies")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise WaveError(f"{path}: frequencies must be positive and rising")
    return (
        frequency,
        find_vector(columns, node_names(node), path),
        find_vector(columns, node_names(other), path),
        find_vector(columns, current_names(current), path),
    )


def probe_gain(run1, run2, paths):
    frequency, node1, other1, current1 = run1
    frequency2, node2, other2, current2 = run2
    if len(frequency) != len(frequency2) or not np.allclose(frequency, frequency2, rtol=1e-6, atol=0):
        raise WaveError(f"{paths[0]} and {paths[1]} do not share one frequency sweep")

    across1 = node1 - other1
    across2 = node2 - other2
    scale1 = np.maximum(np.abs(node1), np.abs(other1))
    scale2 = np.maximum(np.abs(node2), np.abs(other2))
    zero1 = np.all(np.abs(across1) <= 1e-6 * scale1 + 1e-12)
    unit2 = np.all(np.abs(np.abs(across2) - 1) <= 1e-4 + 1e-6 * scale2)
    if zero1 and unit2:
        raise WaveError(
            f"{paths[0]} has 0 V across the probe and {paths[1]} has 1 V, so the runs are swapped"
            " (give the vprobe ac 1 run first)"
        )
    if not np.all(np.abs(across2) <= 1e-6 * scale2 + 1e-12):
        raise WaveError(f"{paths[1]}: the probe voltage must be 0 in run 2 (vprobe ac 0)")

    # run 1 must see exactly +1 V or -1 V from the fed node, which also gives the probe direction
    sign = 1.0 if np.median(across1.real) > 0 else -1.0
    if not np.all(np.abs(across1 - sign) <= 1e-4 + 1e-6 * scale1):
        raise WaveError(f"{paths[0]}: the probe voltage must be exactly 1 V in run 1 (vprobe ac 1)")

    # with the fed node as the minus terminal, the source current leaving it is -i(vprobe)
    return frequency, tian_loop_gain(sign * node1, current1, node2, sign * current2)


def margins(frequency, gain, crossing="first"):
    """(pm_deg, ugf_hz, gm_db or None) of a loop gain over a sweep."""
    magnitude = np.abs(gain)
    if not np.all(magnitude > 0):
        raise WaveError("loop gain is zero at some frequency")
    if crossing == "highest":
        return highest_margin(frequency, gain)
    decibel = 20 * np.log10(magnitude)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    logf = np.log10(frequency)

    if magnitude[0] < 1:
        raise WaveError(f"loop gain at {frequency[0]:.4g} Hz is {decibel[0]:.3g} dB, below unity")
    if abs(phase[0]) > 90:
        raise WaveError(
            f"loop phase at {frequency[0]:.4g} Hz is {phase[0]:.4g} deg, so the feedback is not negative"
            " there (check the probe)"
        )

    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0:
        raise WaveError(f"loop gain never falls to unity below {frequency[-1]:.4g} Hz")
    index = below[0]
    weight = decibel[index - 1] / (decibel[index - 1] - decibel[index])
    ugf = 10 ** (logf[index - 1] + weight * (logf[index] - logf[index - 1]))
    pm = 180 + phase[index - 1] + weight * (phase[index] - phase[index - 1])

    gm = None
    past = np.nonzero(phase <= -180)[0]
    if len(past) and past[0] > 0:
        index = past[0]
        weight = (phase[index - 1] + 180) / (phase[index - 1] - phase[index])
        gm = -(decibel[index - 1] + weight * (decibel[index] - decibel[index - 1]))
    return pm, ugf, gm


def highest_margin(frequency, gain):
    """(pm_deg, ugf_hz, None) at the last fall of the loop gain through unity."""
    magnitude = np.abs(gain)
    if magnitude[-1] >= 1:
        raise WaveError(f"loop gain is still {20 * np.log10(magnitude[-1]):.3g} dB at {frequency[-1]:.4g} Hz")
    falls = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if len(falls) == 0:
        raise WaveError(f"loop gain stays below unity from {frequency[0]:.4g} Hz")
    index = falls[-1] + 1
    decibel = 20 * np.log10(magnitude[index - 1:index + 1])
    weight = decibel[0] / (decibel[0] - decibel[1])
    logf = np.log10(frequency[index - 1:index + 1])
    ugf = 10 ** (logf[0] + weight * (logf[1] - logf[0]))
    start = np.degrees(np.angle(gain[index - 1]))
    step = (np.degrees(np.angle(gain[index])) - start + 180) % 360 - 180
    phase = -((-(start + weight * step)) % 360)
    return 180 + phase, ugf, None


def main(argv=None):
    parser = argparse.ArgumentParser(
        description=DESCRIPTION, formatter_class=argparse.RawDescriptionHelpFormatter
    )
    parser.add_argument("run1", help="wrdata file of the run with vprobe ac 1")
    parser.add_argument("run2", help="wrdata file of the run with iprobe ac 1")
    parser.add_argument("--node", required=True, help="probe terminal fed by iprobe")
    parser.add_argument("--other", required=True, help="second terminal of vprobe")
    parser.add_argument("--current", required=True, help="probe voltage source (vprobe) or its current vector")
    parser.add_argument("--name", default="pm_deg")
    parser.add_argument("--ugf-name", default="ugf_mhz")
    parser.add_argument("--gm-name", help="also print the gain margin in dB under this name")
    parser.add_argument("--crossing", choices=("first", "highest"), default="first",
                        help="unity-gain crossing that the margin is read at (default first)")
    args = parser.parse_args(argv)
    if args.gm_name and args.crossing == "highest":
        parser.error("the gain margin is read only at the first crossing")

    try:
        runs = [load_run(path, args.node, args.other, args.current) for path in (args.run1, args.run2)]
        frequency, gain = probe_gain(*runs, (args.run1, args.run2))
        pm, ugf, gm = margins(frequency, gain, args.crossing)
        if args.gm_name and gm is None:
            raise WaveError(
                f"loop phase never reaches -180 deg below {frequency[-1]:.4g} Hz, so no gain margin"
            )
        figure(args.name, pm)
        figure(args.ugf_name, ugf / 1e6)
        if args.gm_name:
            figure(args.gm_name, gm)
    except WaveError as error:
        fail(str(error))


if __name__ == "__main__":
    sys.exit(main())
