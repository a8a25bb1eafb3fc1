#!/usr/bin/env python3
import argparse
import csv
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import dvcc_params
import wrdata
from wrdata import WaveError

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "budget" / "offset_op.sp"
CELLS = sorted((ROOT / "cells").glob("*.sp"))
CORE = "xcore"
OUTPUT = "v(lp)-v(vin)"

# step sizes, with the geometry steps at one kit sigma each
VTH_STEP_V = 1e-3
BETA_STEP = 0.01
RSH_STEP = 0.01

# the corners' reltol of 1e-4 lets a node at 1.65 V settle anywhere within 0.17 mV, which is the size of
# one step's effect, so these runs tighten it
RELTOL = 1e-7
VNTOL = 1e-10
BASE_AGREEMENT_V = 1e-6
READBACK_TOLERANCE = 1e-6
UNMATCHED_SHARE_LIMIT_PCT = 1.0
TOP = 10

MOS_PARAMS = "sg13g2_mos{family}_mismatch.lib"
MOS_FORMULAS = "sg13g2_mos{family}_mod_mismatch.lib"
RESISTOR_FILE = "resistors_mod_mismatch.lib"
MOS_MODEL = re.compile(r"(sg13g2_(hv|lv)_(nmos|pmos))_psp(_rf)?")
MOS_TYPES = ("psp103va", "pspnqs103va")
RESISTOR_TYPES = ("r3_cmc",)

FAILURES = re.compile(r"transient op|source stepping failed|no convergence|iteration limit|timestep too small"
                      r"|aborted|no such (device|parameter)|^\s*error", re.IGNORECASE | re.MULTILINE)
RUN_LINE = re.compile(r"offset_run (\d+) (\S+)")
CURRENT_LINE = re.compile(r"@(\S+)\[ids\] = (\S+)")

DEVICE_FIELDS = ("device", "kind", "instance", "block", "role", "l_um", "w_um", "m", "id_ua",
                 "vth_sens_mv_per_mv", "vth_sigma_mv", "vth_mv",
                 "beta_sens_mv_per_pct", "beta_sigma_pct", "beta_mv",
                 "rsh_sens_mv_per_pct", "rsh_sigma_pct", "rsh_mv",
                 "l_sigma_nm", "l_mv", "w_sigma_nm", "w_mv", "sigma_mv", "share_pct")
GROUP_FIELDS = ("by", "instance", "block", "role", "devices", "sigma_mv", "share_pct")
CONTRIBUTIONS = ("vth_mv", "beta_mv", "rsh_mv", "l_mv", "w_mv")

DESCRIPTION = f"""\
Expected sigma of the LP offset from VIN under mismatch, from DC sensitivities
at the corner's operating point.

(no action)  the signoff command bench "offset_budget" of sweeps/dibiq_offset.toml:
        composes benches/budget/offset_op.sp with $SIGNOFF_HEADER and
        $SIGNOFF_NETLIST in $SIGNOFF_DIR. A first run finds the operating
        point and lists every MOS (PSP) and r3_cmc resistor; a second run
        starts from that point and, one device at a time, shifts delvto by
        {VTH_STEP_V * 1e3:g} mV, factuo by {BETA_STEP * 100:g} %, l and w by one kit sigma, and for each
        resistor the sheet resistance by {RSH_STEP * 100:g} % and w and l by one kit sigma,
        each through the device's own mismatch parameters and each from its own
        DC solution. Sensitivities times the kit's sigmas, read from the kit's
        mismatch libraries (--models), are summed in squares.
deck    the same on a self-contained deck (title and circuit with its own
        model lines, no control section) and an output expression.

Writes offset_budget.csv (every device), offset_groups.csv (by role and by
instance) and offset_budget.md, and prints offset_expected_mv and its parts.
"""


# spice text

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text, what="value"):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise WaveError(f"{what}: {text!r} is not a number")
    value = float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)
    if not math.isfinite(value):
        raise WaveError(f"{what}: {text!r} is not finite")
    return value


def plain_number(text, what="value"):
    """A number as ngspice prints it, with no scale suffix."""
    try:
        value = float(text)
    except ValueError:
        raise WaveError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise WaveError(f"{what}: {text!r} is not finite")
    return value


def logical_lines(text, comment="$"):
    """Lines with continuations joined and comments removed, in lower case."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(comment, 1)[0].rstrip() if comment else raw.rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise WaveError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return [line.lower() for line in lines]


def assignments(text):
    """Every name=value of a line, with blanks around '=' allowed."""
    return dict(re.findall(r"([a-z_][\w]*)\s*=\s*('[^']*'|[^\s']+)", text.lower()))


# kit coefficients

def read_file(path):
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such file")
    return path.read_text()


def kit_params(path):
    found = {}
    for line in logical_lines(read_file(path), comment=";"):
        if line.startswith(".param"):
            for name, value in assignments(line[len(".param"):]).items():
                found[name] = spice_number(value.strip("'"), f"{path}: {name}")
    return found


def mos_coefficients(models, base):
    """One-sigma delvto (V) and factuo (relative) at 1 um2, and dl and dw (m), of a kit MOS such as
    sg13g2_hv_nmos, with the area law checked in the kit's own instance lines."""
    family = MOS_MODEL.fullmatch(base + "_psp").group(2)
    params = kit_params(Path(models) / MOS_PARAMS.format(family=family))
    formulas = re.sub(r"\s+", "", read_file(Path(models) / MOS_FORMULAS.format(family=family)).lower())
    where = Path(models) / MOS_FORMULAS.format(family=family)
    expected = {
        "delvto": f"delvto='agauss(0,{base}_delvto_mm/sqrt(m*l*w*1e12)",
        "factuo": f"factuo='agauss(1,{base}_factuo_mm/sqrt(m*l*w*1e12)",
        "dl": f"l='agauss(l,{base}_dl_mm,",
        "dw": f"w='agauss(w,{base}_dw_mm,",
    }
    for name, text in expected.items():
        if text not in formulas:
            raise WaveError(f"{where}: no {name} line of the form {text}...; the kit's mismatch law has changed")
    values = {}
    for name in ("delvto", "factuo", "dl", "dw"):
        key = f"{base}_{name}_mm"
        if key not in params:
            raise WaveError(f"{Path(models) / MOS_PARAMS.format(family=family)}: no {key}")
        if not params[key] > 0:
            raise WaveError(f"{key} = {params[key]:g} is not positive")
        values[name] = params[key]
    return values


def resistor_coefficients(models, model):
    """smm_rsh (% um), smm_w and smm_l (um^1.5) of the r3_cmc model of a kit resistor such as res_rppd."""
    path = Path(models) / RESISTOR_FILE
    lines = logical_lines(read_file(path), comment=";")
    for index, line in enumerate(lines):
        words = line.split()
        if words[:3] == [".model", model, "r3_cmc"]:
            values = assignments(line)
            break
    else:
        raise WaveError(f"{path}: no .model {model} r3_cmc")
    subckt = [line for line in lines[:index] if line.startswith(".subckt")]
    draws = re.sub(r"\s+", "", " ".join(lines[lines.index(subckt[-1]) if subckt else 0:index]))
    if "nsmm_rsh='gauss(1,1," not in draws:
        raise WaveError(f"{path}: nsmm_rsh of {model} is not drawn with a unit sigma")
    found = {}
    for name in ("smm_rsh", "smm_w", "smm_l"):
        if name not in values:
            raise WaveError(f"{path}: {model} has no {name}")
        found[name] = spice_number(values[name], f"{path}: {model} {name}")
        if not found[name] > 0:
            raise WaveError(f"{path}: {model} {name} = {found[name]:g} is not positive")
    return found


def models_folder(given):
    if given:
        return Path(given)
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise WaveError("--models is not given and PDK_ROOT is not set")
    return Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"


# devices from ngspice's listing

@dataclass
class Device:
    name: str
    kind: str
    model: str
    nodes: list
    params: dict
    coefficients: dict = field(default_factory=dict)
    instance: str = ""
    block: str = ""
    role: str = ""
    current: float = float("nan")

    @property
    def path(self):
        return ".".join(self.name.split(".")[1:-1])


def read_listing(path):
    """Every PSP and r3_cmc element of a `listing e` file, with its nodes and instance values."""
    models, elements = {}, []
    for line in read_file(path).splitlines():
        number, colon, rest = line.partition(":")
        if not colon or not number.strip().isdigit():
            continue
        words = rest.split()
        if not words:
            continue
        if words[0] == ".model":
            if len(words) < 3:
                raise WaveError(f"{path}: unread model line {line.strip()[:80]!r}")
            models[words[1].lower()] = words[2].lower()
        elif not words[0].startswith("."):
            elements.append(rest.strip())
    devices = []
    for text in elements:
        words = text.lower().split()
        index = next((i for i, word in enumerate(words) if word in models), None)
        if index is None:
            # every osdi element (psp, r3_cmc) starts with n
            if words[0].startswith("n."):
                raise WaveError(f"{path}: no model found for {text[:80]!r}")
            continue
        kind = models[words[index]]
        if kind not in MOS_TYPES + RESISTOR_TYPES:
            continue
        model = words[index].rsplit(":", 1)[-1]
        params = {name: plain_number(value, f"{path}: {words[0]} {name}")
                  for name, value in assignments(" ".join(words[index + 1:])).items()}
        if kind in MOS_TYPES:
            match = MOS_MODEL.fullmatch(model)
            if not match or len(words[1:index]) != 4:
                raise WaveError(f"{path}: unread MOS element {text[:80]!r}")
            for name in ("l", "w", "mult", "delvto", "factuo"):
                if name not in params:
                    raise WaveError(f"{path}: {words[0]} has no {name}")
            devices.append(Device(words[0], match.group(3), match.group(1), words[1:5], params))
        else:
            if len(words[1:index]) < 3:
                raise WaveError(f"{path}: unread resistor element {text[:80]!r}")
            for name in ("l", "w", "m", "sw_mman", "nsmm_rsh", "nsmm_w", "nsmm_l"):
                if name not in params:
                    raise WaveError(f"{path}: {words[0]} has no {name}")
            devices.append(Device(words[0], "resistor", model, words[1:index], params))
    if not devices:
        raise WaveError(f"{path}: no PSP MOS or r3_cmc resistor")
    names = [device.name for device in devices]
    if len(set(names)) != len(names):
        raise WaveError(f"{path}: a device is listed twice")
    return devices


def resistor_model_cards(path, devices):
    """smm_rsh, smm_w and smm_l of each resistor's own model card, which scale its nsmm knobs."""
    cards = {}
    for line in read_file(path).splitlines():
        number, colon, rest = line.partition(":")
        words = rest.split()
        if colon and number.strip().isdigit() and words[:1] == [".model"] and len(words) > 2:
            cards[words[1].lower()] = assignments(rest)
    for device in devices:
        if device.kind != "resistor":
            continue
        key = f"{device.path}:{device.model}"
        if key not in cards:
            raise WaveError(f"{path}: no model card {key} for {device.name}")
        for name in ("smm_rsh", "smm_w", "smm_l"):
            if name not in cards[key]:
                raise WaveError(f"{path}: {key} has no {name}, so the mismatch knobs of {device.name} do nothing")
            value = plain_number(cards[key][name], f"{path}: {key} {name}")
            if not value > 0:
                raise WaveError(f"{path}: {key} has {name} = {value:g}")
            device.params[f"card_{name}"] = value
    return devices


def attach_coefficients(devices, models):
    cache = {}
    for device in devices:
        if device.model not in cache:
            if device.kind == "resistor":
                cache[device.model] = resistor_coefficients(models, device.model)
            else:
                cache[device.model] = mos_coefficients(models, device.model)
        device.coefficients = cache[device.model]
    return devices


# sigmas and steps

def area_um2(device):
    multiplier = device.params["mult"] if device.kind != "resistor" else device.params["m"]
    return multiplier * device.params["l"] * device.params["w"] * 1e12


def sigmas(device):
    """One-sigma size of each mismatch parameter: vth in mV, beta in %, l and w in nm for a MOS;
    rsh in %, w and l in nm for a resistor."""
    area = area_um2(device)
    c = device.coefficients
    if device.kind == "resistor":
        multiplier = device.params["m"]
        length, width = device.params["l"] * 1e6, device.params["w"] * 1e6
        return {"rsh": c["smm_rsh"] / math.sqrt(area),
                "w": 1e3 * c["smm_w"] / math.sqrt(multiplier * length),
                "l": 1e3 * c["smm_l"] / math.sqrt(multiplier * width)}
    return {"vth": 1e3 * c["delvto"] / math.sqrt(area), "beta": 100 * c["factuo"] / math.sqrt(area),
            "l": 1e9 * c["dl"], "w": 1e9 * c["dw"]}


@dataclass
class Step:
    device: Device
    part: str
    settings: list
    check: tuple


def steps(device):
    """The alter lines of each perturbation of one device, and the parameter read back afterwards."""
    p = device.params
    if device.kind == "resistor":
        area = area_um2(device)
        rsh = 100 * math.log(1 + RSH_STEP) * math.sqrt(area) / p["card_smm_rsh"]
        width = device.coefficients["smm_w"] / p["card_smm_w"]
        length = device.coefficients["smm_l"] / p["card_smm_l"]
        plans = (("rsh", rsh, 0.0, 0.0), ("w", 0.0, width, 0.0), ("l", 0.0, 0.0, length))
        return [Step(device, part, [("sw_mman", 1), ("nsmm_rsh", a), ("nsmm_w", b), ("nsmm_l", c)],
                     ("nsmm_rsh" if part == "rsh" else f"nsmm_{part}", {"rsh": a, "w": b, "l": c}[part]))
                for part, a, b, c in plans]
    coefficients = device.coefficients
    values = (("vth", "delvto", p["delvto"] + VTH_STEP_V), ("beta", "factuo", p["factuo"] * (1 + BETA_STEP)),
              ("l", "l", p["l"] + coefficients["dl"]), ("w", "w", p["w"] + coefficients["dw"]))
    return [Step(device, part, [(name, value)], (name, value)) for part, name, value in values]


def restore(device):
    p = device.params
    if device.kind == "resistor":
        return [(name, p[name]) for name in ("sw_mman", "nsmm_rsh", "nsmm_w", "nsmm_l")]
    return [(name, p[name]) for name in ("delvto", "factuo", "l", "w")]


# decks

def circuit_body(deck):
    """Circuit lines of a bench deck: no title, no include of the project's cells, no .end."""
    lines = read_file(deck).splitlines()
    body = [line for line in lines[1:] if not line.lower().startswith(".include cells/")
            and line.strip().lower() != ".end"]
    if any(line.strip().lower().startswith(".control") for line in body):
        raise WaveError(f"{deck}: a circuit for this tool has no control section")
    return lines[0], body


def compose_bench(header, netlist):
    title, body = circuit_body(DECK)
    return [title, f".include {header}", f".include {netlist}", dvcc_params.loads()] + body


def compose_deck(path):
    title, body = circuit_body(path)
    return [title] + body


def options_lines():
    return ["set numdgt=12", f"option reltol={RELTOL:g} vntol={VNTOL:g}"]


def operating_deck(circuit, output):
    control = [".control"] + options_lines() + [
        "op", f"let r0 = {output}", "let p0 = 0", "echo offset_run 0 $curplot", "print r0 p0",
        "listing e > devices.lst", "set wr_vecnames", "wrdata operating.txt all", ".endc", ".end"]
    return "\n".join(circuit + control) + "\n"


def node_values(path):
    """Circuit node voltages of a one-point wrdata file of the op, without devices' internal nodes."""
    lines = [line for line in read_file(path).splitlines() if line.strip()]
    if len(lines) != 2:
        raise WaveError(f"{path}: expected a header and one row of the operating point")
    names, values = lines[0].split(), lines[1].split()
    if len(names) != len(values):
        raise WaveError(f"{path}: {len(names)} names and {len(values)} values")
    found = {}
    for name, value in zip(names, values):
        if "#" in name or "(" in name:
            continue
        found[name] = plain_number(value, f"{path}: {name}")
    if not found:
        raise WaveError(f"{path}: no node voltages")
    return found


def alter(device, settings):
    return [f"alter @{device.name}[{name}] = {value:.15g}" for name, value in settings]


def sensitivity_deck(circuit, nodes, plan, output):
    lines = list(circuit)
    lines += [f".nodeset v({name})={value:.12g}" for name, value in nodes.items()]
    control = [".control"] + options_lines()
    control += ["op", f"let r0 = {output}", "let p0 = 0", "echo offset_run 0 $curplot", "print r0 p0"]
    control += [f"print @{device.name}[ids]" for device in {step.device.name: step.device for step in plan}.values()
                if device.kind != "resistor"]
    control += ["destroy all"]
    for index, step in enumerate(plan, start=1):
        name, _ = step.check
        control += alter(step.device, step.settings)
        control += ["op", f"let r{index} = {output}", f"let p{index} = @{step.device.name}[{name}]",
                    f"echo offset_run {index} $curplot", f"print r{index} p{index}", "destroy all"]
        control += alter(step.device, restore(step.device))
    last = len(plan) + 1
    control += ["op", f"let r{last} = {output}", f"let p{last} = 0", f"echo offset_run {last} $curplot",
                f"print r{last} p{last}", ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def check_log(log, name):
    failed = FAILURES.search(log)
    if failed:
        raise WaveError(f"{name}: ngspice failed or fell back ({failed.group(0).strip()})")


def run_ngspice(text, name, directory):
    """Run one deck in directory, its output and its messages kept apart so no line is split."""
    directory = Path(directory)
    deck = directory / f"{name}.sp"
    deck.write_text(text)
    output, messages = directory / f"{name}.log", directory / f"{name}.err"
    with open(output, "w") as out, open(messages, "w") as err:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=directory, stdout=out, stderr=err)
    log = output.read_text()
    check_log(log + "\n" + messages.read_text(), f"{name} (see {output} and {messages})")
    if result.returncode != 0:
        raise WaveError(f"{name}: ngspice exit {result.returncode}; see {output} and {messages}")
    return log


# results

def read_results(stdout, runs):
    """The output value and the read-back parameter of runs 0 to runs - 1, each from a new DC solution."""
    plots, values, checks = {}, {}, {}
    for line in stdout.splitlines():
        text = line.strip()
        if text.startswith("offset_run"):
            match = RUN_LINE.fullmatch(text)
            if not match:
                raise WaveError(f"unread line {text!r}")
            run = int(match.group(1))
            if run in plots:
                raise WaveError(f"run {run} reported twice")
            plots[run] = match.group(2)
            continue
        match = re.fullmatch(r"([rp])(\d+) = (.*)", text)
        if match:
            target = values if match.group(1) == "r" else checks
            run = int(match.group(2))
            if run in target:
                raise WaveError(f"{match.group(1)}{run} printed twice")
            target[run] = plain_number(match.group(3), f"line {text!r}")
    for run in range(runs):
        if run not in plots or run not in values or run not in checks:
            raise WaveError(f"run {run} of {runs} has no result, so its DC solution failed")
    extra = set(plots) | set(values) | set(checks)
    if extra - set(range(runs)):
        raise WaveError(f"results of unknown runs {sorted(extra - set(range(runs)))}")
    for run in range(runs):
        if not re.fullmatch(r"op\d+", plots[run]):
            raise WaveError(f"run {run} reports plot {plots[run]}, not an operating point, so its DC solution failed")
    return [values[run] for run in range(runs)], [checks[run] for run in range(runs)]


def read_currents(stdout):
    return {match.group(1): plain_number(match.group(2), f"ids of {match.group(1)}")
            for match in (CURRENT_LINE.fullmatch(line.strip()) for line in stdout.splitlines()) if match}


def sensitivities(plan, values, checks, base_end_limit=BASE_AGREEMENT_V):
    """Output change (V) of each step against the first base run, after checking the read-backs."""
    base = values[0]
    if abs(values[-1] - base) > base_end_limit:
        raise WaveError(f"the base run moved from {base:.9g} to {values[-1]:.9g} V after the steps, "
                        "so a device was not restored")
    changes = []
    for index, step in enumerate(plan, start=1):
        name, expected = step.check
        if abs(checks[index] - expected) > READBACK_TOLERANCE * max(abs(expected), 1e-9):
            raise WaveError(f"{step.device.name}[{name}] reads {checks[index]:.9g}, not {expected:.9g}")
        changes.append(values[index] - base)
    for part in sorted({step.part for step in plan}):
        moved = [change for step, change in zip(plan, changes) if step.part == part]
        if not any(change != 0 for change in moved):
            raise WaveError(f"no device's {part} step moved the output, so the steps did not reach the devices")
    return changes


def budget(devices, plan, changes):
    """Rows of every device with sensitivities, sigmas, contributions (mV) and share of the variance."""
    rows = {device.name: {"device": device.name, "kind": device.kind, "instance": device.instance,
                          "block": device.block, "role": device.role, "l_um": device.params["l"] * 1e6,
                          "w_um": device.params["w"] * 1e6,
                          "m": device.params["m" if device.kind == "resistor" else "mult"],
                          "id_ua": device.current * 1e6} for device in devices}
    for step, change in zip(plan, changes):
        row = rows[step.device.name]
        sigma = sigmas(step.device)[step.part]
        millivolts = change * 1e3
        if step.part == "vth":
            row["vth_sens_mv_per_mv"] = millivolts / (VTH_STEP_V * 1e3)
            row["vth_sigma_mv"] = sigma
            row["vth_mv"] = row["vth_sens_mv_per_mv"] * sigma
        elif step.part in ("beta", "rsh"):
            per_pct = millivolts / ((BETA_STEP if step.part == "beta" else RSH_STEP) * 100)
            row[f"{step.part}_sens_mv_per_pct"] = per_pct
            row[f"{step.part}_sigma_pct"] = sigma
            row[f"{step.part}_mv"] = per_pct * sigma
        else:
            row[f"{step.part}_sigma_nm"] = sigma
            row[f"{step.part}_mv"] = millivolts
    for row in rows.values():
        row["sigma_mv"] = root_sum_square(row.get(name, 0.0) for name in CONTRIBUTIONS)
    return share(list(rows.values()))


def root_sum_square(values):
    return math.sqrt(sum(value * value for value in values))


def share(rows):
    total = sum(row["sigma_mv"] ** 2 for row in rows)
    if not total > 0:
        raise WaveError("every device's contribution is zero")
    for row in rows:
        row["share_pct"] = 100 * row["sigma_mv"] ** 2 / total
    return rows


def largest(rows, key="share_pct"):
    if not rows:
        raise WaveError("no rows to pick the largest from")
    return max(rows, key=lambda row: row[key])


def figures(rows):
    """The expected sigma and its parts, in mV; pelgrom is delvto, factuo and sheet resistance alone."""
    mos = [row for row in rows if row["kind"] != "resistor"]
    resistors = [row for row in rows if row["kind"] == "resistor"]

    def part(chosen, *names):
        return root_sum_square(row.get(name, 0.0) for row in chosen for name in names)

    found = {"offset_expected_mv": part(rows, "sigma_mv"),
             "offset_pelgrom_mv": part(rows, "vth_mv", "beta_mv", "rsh_mv"),
             "offset_vth_mv": part(mos, "vth_mv"),
             "offset_beta_mv": part(mos, "beta_mv"),
             "offset_rsh_mv": part(resistors, "rsh_mv"),
             "offset_mos_geometry_mv": part(mos, "l_mv", "w_mv"),
             "offset_resistor_geometry_mv": part(resistors, "l_mv", "w_mv")}
    return found


def groups(rows):
    """Sigma and share of every role (block and name inside it) and of every instance, largest first."""
    total = sum(row["sigma_mv"] ** 2 for row in rows)
    found = {}
    for row in rows:
        for by, key in (("role", (row["block"], row["role"])), ("instance", (row["instance"],))):
            entry = found.setdefault((by, key), {"by": by, "instance": row["instance"] if by == "instance" else "",
                                                 "block": row["block"],
                                                 "role": row["role"] if by == "role" else "",
                                                 "devices": 0, "variance": 0.0})
            entry["devices"] += 1
            entry["variance"] += row["sigma_mv"] ** 2
    result = []
    for entry in found.values():
        variance = entry.pop("variance")
        entry["sigma_mv"] = math.sqrt(variance)
        entry["share_pct"] = 100 * variance / total
        result.append(entry)
    return sorted(result, key=lambda entry: (entry["by"] != "role", -entry["share_pct"]))


# roles from the schematic

@dataclass
class Leaf:
    path: str
    model: str
    nodes: list
    params: dict
    instance: str
    block: str
    role: str


def subcircuits(text):
    found = {}
    current = None
    top = []
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            current = words[1]
            found[current] = {"ports": [word for word in words[2:] if "=" not in word], "lines": []}
        elif words[0] == ".ends":
            current = None
        elif current:
            found[current]["lines"].append(line)
        else:
            top.append(line)
    return found, top


def instance_words(line):
    words = re.sub(r"\s*=\s*", "=", line).split()
    nodes = [word for word in words[1:] if "=" not in word]
    params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
    return words[0], nodes[:-1], nodes[-1], params


def flatten(text, core=None):
    """Every leaf instance (a subcircuit not defined here, such as sg13_hv_nmos) of a netlist's top level,
    with its path, flat nodes, instance and role, and the block (subcircuit) of its instance."""
    blocks, top = subcircuits(text)
    leaves = []

    def expand(lines, prefix, ports, chain):
        for line in lines:
            if not line.startswith("x"):
                continue
            name, nodes, model, params = instance_words(line)
            path = f"{prefix}.{name}" if prefix else name
            flat = [ports.get(node, f"{prefix}.{node}" if prefix and node != "0" else node) for node in nodes]
            if model in blocks:
                if len(blocks[model]["ports"]) != len(flat):
                    raise WaveError(f"{path}: {len(flat)} nodes for the {len(blocks[model]['ports'])} ports of {model}")
                expand(blocks[model]["lines"], path, dict(zip(blocks[model]["ports"], flat)), chain + [(name, model)])
            else:
                inner = chain + [(name, model)]
                if core is not None and inner[0][0] == core:
                    inner = inner[1:]
                instance, block = (inner[0][0], inner[0][1]) if len(inner) > 1 else ("", "")
                role = ".".join(step[0] for step in (inner[1:] if len(inner) > 1 else inner))
                leaves.append(Leaf(path, model, flat, params, instance, block, role))

    expand(top, "", {}, [])
    return leaves


def normal(net, core):
    """A flat net name as the extraction spells it: xdvcc3_nd for the schematic's xcore.xdvcc3.nd."""
    if core and net.startswith(core + "."):
        net = net[len(core) + 1:]
    return net.replace(".", "_")


def polarity(model):
    match = re.search(r"(hv|lv)_(nmos|pmos)", model)
    return match.groups() if match else None


def mos_options(device, leaf, domains, core):
    """The ways (as drawn or with drain and source swapped) in which a drawn MOS can be a schematic MOS:
    a net the schematic knows must be the same, and a net it does not know must lie in its domain."""
    if polarity(leaf.model) != polarity(device.model) or len(leaf.nodes) != 4 or "l" not in leaf.params:
        return []
    length = spice_number(leaf.params["l"], f"{leaf.path} l")
    if abs(length - device.params["l"]) > 1e-3 * length:
        return []
    nets = [normal(net, core) for net in device.nodes]
    d, g, s, b = (normal(net, core) for net in leaf.nodes)
    options = []
    for option in ((d, g, s, b), (s, g, d, b)):
        if all(net == wanted if net not in domains else (not domains[net] or wanted in domains[net])
               for net, wanted in zip(nets, option)):
            options.append(option)
    return options


def spans(first, second, ends):
    """Whether a schematic resistor from first to second fits exactly two ends, each a set of allowed nets."""
    if len(ends) != 2:
        return False
    one, other = ends
    return first != second and ((first in one and second in other) or (first in other and second in one))


def assign_roles(devices, leaves, core=None, passes=4):
    """Instance, block and role of each device. Where the netlist is the schematic, the path gives them.
    A drawn device with both ends of its channel or body on one net is a dummy. Any other drawn device
    is matched by its nets. A net the schematic does not know (an unlabelled net, or one
    between resistor strips) takes, over a fixed number of passes, the schematic nets that every MOS on
    it allows. A resistor strip is followed through nets with no MOS to its ends, and takes the role of a
    schematic resistor whose two nets lie one at each end: the end's own net where it is named, or a net
    of its domain where MOS sit on it. A device whose matches
    share one role but not one instance (parallel copies in different instances) keeps the role and
    lists the instances."""
    by_path = {leaf.path: leaf for leaf in leaves}
    known = {normal(net, core) for leaf in leaves for net in leaf.nodes}
    drawn = [device for device in devices if device.path not in by_path]
    terminals = {}
    for device in drawn:
        ends = device.nodes[:1] + device.nodes[2:3] if device.kind == "resistor" else device.nodes
        for net in ends:
            terminals.setdefault(normal(net, core), []).append(device)

    transistors = [leaf for leaf in leaves if polarity(leaf.model)]
    domains = {net: set() for net in terminals if net not in known}
    matches = {}
    for _ in range(passes):
        matches = {device.name: [(leaf, option) for leaf in transistors
                                 for option in mos_options(device, leaf, domains, core)]
                   for device in drawn if device.kind != "resistor"}
        narrowed = {}
        for net in domains:
            allowed = None
            for device in terminals[net]:
                if device.kind == "resistor" or not matches[device.name]:
                    continue
                nets = [normal(node, core) for node in device.nodes]
                here = {option[index] for _, option in matches[device.name]
                        for index, node in enumerate(nets) if node == net}
                allowed = here if allowed is None else allowed & here
            narrowed[net] = allowed or set()
        if narrowed == domains:
            break
        domains = narrowed

    def follow(device):
        ends, seen, queue = set(), {device.name}, [device]
        while queue:
            current = queue.pop()
            for net in (normal(current.nodes[0], core), normal(current.nodes[2], core)):
                if net in known:
                    ends.add(frozenset([net]))
                    continue
                if domains.get(net):
                    ends.add(frozenset(domains[net]))
                    continue
                for other in terminals.get(net, []):
                    if other.kind == "resistor" and other.name not in seen:
                        seen.add(other.name)
                        queue.append(other)
        return ends

    for device in devices:
        leaf = by_path.get(device.path)
        if leaf is not None:
            device.instance, device.block, device.role = leaf.instance, leaf.block, leaf.role
            continue
        if device.nodes[0] == device.nodes[2]:
            device.instance, device.block, device.role = "", "", "dummy"
            continue
        if device.kind == "resistor":
            ends = follow(device)
            model = device.model[4:] if device.model.startswith("res_") else device.model
            candidates = [leaf for leaf in leaves if leaf.model == model and len(leaf.nodes) >= 2
                          and spans(normal(leaf.nodes[0], core), normal(leaf.nodes[1], core), ends)]
        else:
            candidates = [leaf for leaf, _ in matches[device.name]]
        labels = {(leaf.block, leaf.role) for leaf in candidates}
        if len(labels) != 1:
            device.instance, device.block, device.role = "", "", "unmatched"
            continue
        device.block, device.role = labels.pop()
        device.instance = "|".join(sorted({leaf.instance for leaf in candidates}))
    return devices


# outputs

def cell(value):
    if isinstance(value, float):
        return "" if math.isnan(value) else f"{value:.6g}"
    return value


def write_csv(path, fields, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=fields, lineterminator="\n")
        writer.writeheader()
        for row in rows:
            writer.writerow({name: cell(row.get(name, "")) for name in fields})


def report(found, rows, grouped, title):
    lines = [f"# {title}", "", "| figure | value |", "|---|---|"]
    lines += [f"| {name} | {value:.3f} |" for name, value in found.items()]
    for by, heading in (("role", "By role"), ("instance", "By instance")):
        lines += ["", f"## {heading}", "", "| block | name | devices | sigma (mV) | share (%) |", "|---|---|---|---|---|"]
        for entry in grouped:
            if entry["by"] == by:
                name = entry["role"] if by == "role" else (entry["instance"] or "(none)")
                lines.append(f"| {entry['block']} | {name} | {entry['devices']} | {entry['sigma_mv']:.3f} "
                             f"| {entry['share_pct']:.1f} |")
    lines += ["", f"## Largest {TOP} devices", "",
              "| device | instance | role | vth (mV) | beta (mV) | rsh (mV) | l (mV) | w (mV) | sigma (mV) | share (%) |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    for row in sorted(rows, key=lambda row: -row["share_pct"])[:TOP]:
        parts = " | ".join(f"{row[name]:+.3f}" if name in row else "" for name in CONTRIBUTIONS)
        lines.append(f"| {row['device']} | {row['instance']} | {row['role']} | {parts} | {row['sigma_mv']:.3f} "
                     f"| {row['share_pct']:.1f} |")
    return "\n".join(lines) + "\n"


# the run

def run(directory, circuit, output, models, leaves, core, title):
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    for name in ("devices.lst", "operating.txt"):
        (directory / name).unlink(missing_ok=True)

    cold, _ = read_results(run_ngspice(operating_deck(circuit, output), "offset_op", directory), 1)
    devices = read_listing(directory / "devices.lst")
    resistor_model_cards(directory / "devices.lst", devices)
    attach_coefficients(devices, models)
    assign_roles(devices, leaves, core)
    nodes = node_values(directory / "operating.txt")

    plan = [step for device in devices for step in steps(device)]
    stdout = run_ngspice(sensitivity_deck(circuit, nodes, plan, output), "offset_sens", directory)
    values, checks = read_results(stdout, len(plan) + 2)
    currents = read_currents(stdout)
    for device in devices:
        if device.kind != "resistor":
            if device.name not in currents:
                raise WaveError(f"no drain current printed for {device.name}")
            device.current = currents[device.name]
    if abs(values[0] - cold[0]) > BASE_AGREEMENT_V:
        raise WaveError(f"the operating point from the node set reads {values[0]:.9g} V, the first one "
                        f"{cold[0]:.9g} V, so they are not one solution")
    changes = sensitivities(plan, values, checks)

    rows = budget(devices, plan, changes)
    grouped = groups(rows)
    found = figures(rows)
    found["offset_nominal_mv"] = values[0] * 1e3
    unmatched = sum(row["share_pct"] for row in rows if row["role"] == "unmatched")
    found["offset_unmatched_share_pct"] = unmatched

    ordered = sorted(rows, key=lambda row: -row["share_pct"])
    write_csv(directory / "offset_budget.csv", DEVICE_FIELDS, ordered)
    write_csv(directory / "offset_groups.csv", GROUP_FIELDS, grouped)
    (directory / "offset_budget.md").write_text(report(found, ordered, grouped, title))
    if unmatched > UNMATCHED_SHARE_LIMIT_PCT:
        raise WaveError(f"devices without a schematic role carry {unmatched:.2g} % of the variance, so the "
                        f"summary by role is incomplete; see {directory / 'offset_budget.csv'}")
    top = largest(rows)
    print(f"largest device: {top['device']} ({top['instance']} {top['role']}), {top['share_pct']:.1f} %",
          file=sys.stderr)
    print(f"{len(devices)} devices, {len(plan) + 2} DC solutions", file=sys.stderr)
    for name, value in found.items():
        wrdata.figure(name, value)
    return found, rows, grouped


def bench_action(args):
    for name in ("dir", "header", "netlist"):
        if getattr(args, name) is None:
            raise WaveError(f"--{name} is not given and its SIGNOFF variable is not set")
    circuit = compose_bench(args.header, args.netlist)
    reference = "\n".join(read_file(path) for path in CELLS) + "\n" + "\n".join(circuit_body(DECK)[1])
    leaves = flatten(reference, core=CORE)
    run(args.dir, circuit, OUTPUT, models_folder(args.models), leaves, CORE,
        f"DIBIQ LP offset budget at {args.corner}")


def deck_action(args):
    circuit = compose_deck(args.deck)
    leaves = flatten("\n".join(circuit[1:]))
    run(args.dir, circuit, args.output, models_folder(args.models), leaves, None, f"offset budget of {args.deck}")


def parse(argv):
    parser = argparse.ArgumentParser(prog="offset_budget.py", description=DESCRIPTION,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    dvcc_params.corner_arguments(parser)
    parser.add_argument("--models", help="the kit's ngspice models folder (default under $PDK_ROOT)")
    parser.set_defaults(run=bench_action)
    commands = parser.add_subparsers(dest="command")
    deck = commands.add_parser("deck", help="the budget of a self-contained deck")
    deck.add_argument("deck")
    deck.add_argument("--output", required=True, help="ngspice expression of the output, such as 'v(out)-v(in)'")
    deck.add_argument("--dir", required=True, help="run folder")
    deck.add_argument("--models", help="the kit's ngspice models folder (default under $PDK_ROOT)")
    deck.set_defaults(run=deck_action)
    return parser.parse_args(argv)


def main(argv=None):
    return wrdata.run_command(parse, argv)


if __name__ == "__main__":
    sys.exit(main())
