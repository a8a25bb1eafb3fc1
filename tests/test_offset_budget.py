import csv
import math
import os
import shutil
import sys
from pathlib import Path

import pytest

import toolrun

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
KIT = CASES / "offset_kit"
sys.path.insert(0, str(ROOT / "tools"))

import offset_budget  # noqa: E402
from wrdata import WaveError  # noqa: E402

figures = toolrun.figures


def run_tool(*args):
    return toolrun.run("offset_budget.py", *args)


assert_fails = toolrun.assert_fails


def read_rows(path):
    with open(path, newline="") as handle:
        return {row["device"]: row for row in csv.DictReader(handle)}


@pytest.fixture
def kit_dir(tmp_path, monkeypatch):
    """A run folder with the kit's ngspice start-up file, as the kit's decks expect."""
    assert shutil.which("ngspice"), "ngspice is needed for this check"
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT is needed for this check"
    spiceinit = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    assert spiceinit.is_file(), f"{spiceinit}: no such file"
    folder = tmp_path / "run"
    folder.mkdir()
    shutil.copy(spiceinit, folder / ".spiceinit")
    monkeypatch.setenv("PDK", "ihp-sg13g2")
    return folder


def copy_kit(tmp_path):
    folder = tmp_path / "kit"
    shutil.copytree(KIT, folder)
    return folder


# kit coefficients

def test_mos_coefficients_come_from_the_files():
    nmos = offset_budget.mos_coefficients(KIT, "sg13g2_hv_nmos")
    pmos = offset_budget.mos_coefficients(KIT, "sg13g2_hv_pmos")
    assert nmos == pytest.approx({"delvto": 0.010, "factuo": 0.008, "dl": 4e-9, "dw": 2e-9})
    assert pmos == pytest.approx({"delvto": 0.006, "factuo": 0.005, "dl": 4e-9, "dw": 2e-9})


def test_resistor_coefficients_come_from_the_file():
    found = offset_budget.resistor_coefficients(KIT, "res_rppd")
    assert found == pytest.approx({"smm_rsh": 2.0, "smm_w": 0.02, "smm_l": 0.01})


def test_sigmas_follow_the_area_law():
    device = offset_budget.Device("n.xm.nsg13_hv_nmos", "nmos", "sg13g2_hv_nmos", ["d", "g", "s", "b"],
                                  {"l": 4e-6, "w": 12e-6, "mult": 1.0})
    device.coefficients = offset_budget.mos_coefficients(KIT, "sg13g2_hv_nmos")
    sigma = offset_budget.sigmas(device)
    assert sigma["vth"] == pytest.approx(10 / math.sqrt(48))
    assert sigma["beta"] == pytest.approx(0.8 / math.sqrt(48))
    assert sigma["l"] == pytest.approx(4.0) and sigma["w"] == pytest.approx(2.0)
    device.params["mult"] = 4.0
    assert offset_budget.sigmas(device)["vth"] == pytest.approx(10 / math.sqrt(192))


def test_missing_coefficient_fails(tmp_path):
    kit = copy_kit(tmp_path)
    path = kit / "sg13g2_moshv_mismatch.lib"
    path.write_text(path.read_text().replace(".param sg13g2_hv_nmos_factuo_mm  = 0.008\n", ""))
    with pytest.raises(WaveError, match="no sg13g2_hv_nmos_factuo_mm"):
        offset_budget.mos_coefficients(kit, "sg13g2_hv_nmos")


def test_missing_kit_file_fails(tmp_path):
    kit = copy_kit(tmp_path)
    (kit / "resistors_mod_mismatch.lib").unlink()
    with pytest.raises(WaveError, match="no such file"):
        offset_budget.resistor_coefficients(kit, "res_rppd")
    with pytest.raises(WaveError, match="no such file"):
        offset_budget.mos_coefficients(tmp_path / "nowhere", "sg13g2_hv_nmos")


def test_changed_area_law_fails(tmp_path):
    kit = copy_kit(tmp_path)
    path = kit / "sg13g2_moshv_mod_mismatch.lib"
    path.write_text(path.read_text().replace("sg13g2_hv_nmos_delvto_mm/sqrt(m*l*w*1e12)", "sg13g2_hv_nmos_delvto_mm"))
    with pytest.raises(WaveError, match="mismatch law has changed"):
        offset_budget.mos_coefficients(kit, "sg13g2_hv_nmos")


def test_garbled_coefficient_fails(tmp_path):
    kit = copy_kit(tmp_path)
    path = kit / "resistors_mod_mismatch.lib"
    path.write_text(path.read_text().replace("smm_rsh=2.0", "smm_rsh=two"))
    with pytest.raises(WaveError, match="not a number"):
        offset_budget.resistor_coefficients(kit, "res_rppd")


def test_no_models_folder_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    result = run_tool("deck", CASES / "offset_diode.sp", "--output", "v(d)", "--dir", tmp_path / "run")
    assert_fails(result, "PDK_ROOT")


# sums and shares

def rows_of(*sigmas):
    return [{"device": f"d{index}", "kind": "nmos", "instance": "x1", "block": "dvcc", "role": f"r{index % 2}",
             "vth_mv": value, "sigma_mv": value} for index, value in enumerate(sigmas)]


def test_sum_of_squares():
    rows = [{"kind": "nmos", "vth_mv": 3.0, "beta_mv": -4.0, "l_mv": 0.0, "w_mv": 0.0, "sigma_mv": 5.0},
            {"kind": "resistor", "rsh_mv": 12.0, "l_mv": 0.0, "w_mv": 0.0, "sigma_mv": 12.0}]
    found = offset_budget.figures(rows)
    assert found["offset_expected_mv"] == pytest.approx(13.0)
    assert found["offset_vth_mv"] == pytest.approx(3.0)
    assert found["offset_beta_mv"] == pytest.approx(4.0)
    assert found["offset_pelgrom_mv"] == pytest.approx(13.0)
    assert found["offset_mos_geometry_mv"] == 0.0


@pytest.mark.parametrize("order", [(1.0, 3.0), (3.0, 1.0)])
def test_largest_share_in_either_order(order):
    rows = offset_budget.share(rows_of(*order))
    top = offset_budget.largest(rows)
    assert top["sigma_mv"] == 3.0
    assert top["share_pct"] == pytest.approx(90.0)
    assert sum(row["share_pct"] for row in rows) == pytest.approx(100.0)


def test_groups_add_variances():
    rows = offset_budget.share(rows_of(1.0, 2.0, 2.0))
    grouped = offset_budget.groups(rows)
    roles = {entry["role"]: entry for entry in grouped if entry["by"] == "role"}
    assert roles["r0"]["sigma_mv"] == pytest.approx(math.sqrt(5.0))
    assert roles["r0"]["devices"] == 2
    assert roles["r0"]["share_pct"] == pytest.approx(100 * 5 / 9)
    assert grouped[0]["role"] == "r0"
    instances = [entry for entry in grouped if entry["by"] == "instance"]
    assert len(instances) == 1 and instances[0]["sigma_mv"] == pytest.approx(3.0)


def test_all_zero_fails():
    with pytest.raises(WaveError, match="zero"):
        offset_budget.share(rows_of(0.0, 0.0))


# reading the runs

def results(values, plots=None, checks=None):
    lines = ["Circuit: test", "Doing analysis at TEMP = 27.000000"]
    for run, value in enumerate(values):
        lines += [f"offset_run {run} {plots[run] if plots else 'op1'}", f"r{run} = {value:.12e}",
                  f"p{run} = {checks[run] if checks else 0:.12e}"]
    return "\n".join(lines) + "\n"


def test_results_are_read():
    values, checks = offset_budget.read_results(results([1e-3, 2e-3, 1e-3], checks=[0, 1e-3, 0]), 3)
    assert values == pytest.approx([1e-3, 2e-3, 1e-3])
    assert checks == pytest.approx([0, 1e-3, 0])


def test_missing_run_fails():
    with pytest.raises(WaveError, match="run 2 of 3 has no result"):
        offset_budget.read_results(results([1e-3, 2e-3]), 3)


def test_failed_solution_fails():
    with pytest.raises(WaveError, match="not an operating point"):
        offset_budget.read_results(results([1e-3, 2e-3], plots=["op1", "const"]), 2)


@pytest.mark.parametrize("line, message", [("offset_run 1", "unread line"), ("offset_run x op1", "unread line"),
                                           ("r1 = 1.0e-3abc", "not a number"), ("r1 = nan", "not finite")])
def test_unparsed_line_fails(line, message):
    text = results([1e-3, 2e-3]).replace("r1 = 2.000000000000e-03", line)
    with pytest.raises(WaveError, match=message):
        offset_budget.read_results(text, 2)


def test_run_reported_twice_fails():
    text = results([1e-3, 2e-3]) + "offset_run 1 op1\n"
    with pytest.raises(WaveError, match="twice"):
        offset_budget.read_results(text, 2)


@pytest.mark.parametrize("message", ["Note: Transient op started", "Warning: source stepping failed",
                                     "Error: no such device or model name n.xm.nsg13_hv_nmos",
                                     "doAnalyses: iteration limit reached"])
def test_fallback_or_error_in_the_log_fails(message):
    with pytest.raises(WaveError, match="failed or fell back"):
        offset_budget.check_log(f"Note: Starting dynamic gmin stepping\n{message}\n", "deck")


def test_converged_log_passes():
    offset_budget.check_log("Warning: singular matrix: check node a\nNote: Starting dynamic gmin stepping\n"
                            "Note: Dynamic gmin stepping completed\n", "deck")


def plan_of(*devices):
    return [step for device in devices for step in offset_budget.steps(device)]


def mos(name="n.xm.nsg13_hv_nmos"):
    device = offset_budget.Device(name, "nmos", "sg13g2_hv_nmos", ["d", "g", "s", "b"],
                                  {"l": 4e-6, "w": 12e-6, "mult": 1.0, "delvto": 0.0, "factuo": 1.0})
    device.coefficients = offset_budget.mos_coefficients(KIT, "sg13g2_hv_nmos")
    return device


def test_read_back_mismatch_fails():
    plan = plan_of(mos())
    values = [0.0] + [1e-4] * len(plan) + [0.0]
    checks = [0.0] + [step.check[1] for step in plan] + [0.0]
    assert offset_budget.sensitivities(plan, values, checks) == pytest.approx([1e-4] * len(plan))
    checks[1] = 0.0
    with pytest.raises(WaveError, match="reads"):
        offset_budget.sensitivities(plan, values, checks)


def test_steps_that_move_nothing_fail():
    plan = plan_of(mos(), mos("n.xq.nsg13_hv_nmos"))
    checks = [0.0] + [step.check[1] for step in plan] + [0.0]
    with pytest.raises(WaveError, match="did not reach the devices"):
        offset_budget.sensitivities(plan, [0.0] * (len(plan) + 2), checks)


def test_unrestored_device_fails():
    plan = plan_of(mos())
    checks = [0.0] + [step.check[1] for step in plan] + [0.0]
    with pytest.raises(WaveError, match="not restored"):
        offset_budget.sensitivities(plan, [0.0] + [1e-4] * len(plan) + [1e-4], checks)


# the device listing

LISTING = """\
  953 : .model xcore.x1:sg13g2_hv_pmos_psp psp103va type=-1 level=103.60 tr=27.0
  953 : n.xcore.x1.nsg13_hv_pmos xcore.xdvcc3_nd xcore.x3 xcore.xdvcc3_sb1 xcore.xdvcc3_sb1 \
xcore.x1:sg13g2_hv_pmos_psp w=    9.999999999999999e-06     l=    5.000000000000000e-07     nf=    1.0e+00 \
    mult=    1.000000000000000e+00     ngcon=2 delvto=0 factuo=1
  1202 : .model xcore.x9:res_rppd r3_cmc rsh=    2.6e+02     ecrit=1000 smm_rsh=1.5 smm_w=0.01 smm_l=0.01
  1201 : n.xcore.x9.nr1 xcore.xdvcc2_sb1 vss xcore.xdvcc2_tb xcore.x9.dt xcore.x9:res_rppd \
l=    2.200000000000000e-05     w=    1.006000000000000e-06     m=    1.0e+00     sw_mman=0 nsmm_rsh=1 nsmm_w=1 \
nsmm_l=1
  40 : .model xcore.x3:cap_cmim c
  41 : c.xcore.x3.c1 xcore.xdvcc4_cz xcore.xdvcc4_n1 xcore.x3:cap_cmim c=1e-13
"""


def test_listing_is_read(tmp_path):
    path = tmp_path / "devices.lst"
    path.write_text(LISTING)
    devices = offset_budget.read_listing(path)
    offset_budget.resistor_model_cards(path, devices)
    assert [device.name for device in devices] == ["n.xcore.x1.nsg13_hv_pmos", "n.xcore.x9.nr1"]
    pmos, resistor = devices
    assert pmos.kind == "pmos" and pmos.model == "sg13g2_hv_pmos"
    assert pmos.params["l"] == pytest.approx(0.5e-6) and pmos.params["w"] == pytest.approx(10e-6)
    assert pmos.nodes == ["xcore.xdvcc3_nd", "xcore.x3", "xcore.xdvcc3_sb1", "xcore.xdvcc3_sb1"]
    assert resistor.kind == "resistor" and resistor.model == "res_rppd" and resistor.path == "xcore.x9"
    assert resistor.params["card_smm_rsh"] == pytest.approx(1.5)


@pytest.mark.parametrize("old, new, message", [
    ("xcore.xdvcc3_sb1 xcore.xdvcc3_sb1 xcore.x1", "xcore.xdvcc3_sb1 xcore.x1", "unread MOS element"),
    ("l=    5.000000000000000e-07", "l=    5.0e-07x", "not a number"),
    ("delvto=0 ", "", "has no delvto"),
    ("sw_mman=0 ", "", "has no sw_mman"),
])
def test_garbled_listing_fails(tmp_path, old, new, message):
    path = tmp_path / "devices.lst"
    assert old in LISTING
    path.write_text(LISTING.replace(old, new))
    with pytest.raises(WaveError, match=message):
        offset_budget.read_listing(path)


def test_listing_without_devices_fails(tmp_path):
    path = tmp_path / "devices.lst"
    path.write_text("  40 : .model xcore.x3:cap_cmim c\n  41 : c.xcore.x3.c1 a b xcore.x3:cap_cmim c=1e-13\n")
    with pytest.raises(WaveError, match="no PSP MOS"):
        offset_budget.read_listing(path)


def test_resistor_without_mismatch_knobs_fails(tmp_path):
    path = tmp_path / "devices.lst"
    path.write_text(LISTING.replace(" smm_rsh=1.5", ""))
    devices = offset_budget.read_listing(path)
    with pytest.raises(WaveError, match="has no smm_rsh"):
        offset_budget.resistor_model_cards(path, devices)


# roles of drawn devices

SCHEMATIC = """\
.subckt pair a b tail out1 out2 vdd
xp1 out1 a s1 s1 sg13_hv_pmos w=10u l=1u ng=1 $ first half
xp2 out2 b s2 s2 sg13_hv_pmos w=10u l=1u ng=1
xr1 tail s1 vdd rppd w=1u l=40u b=0
xr2 tail s2 vdd rppd w=1u l=40u b=0
.ends pair
.subckt core in1 in2 t o1 o2 vdd
xa in1 in2 t o1 o2 vdd pair
xload o1 o2 0 0 sg13_hv_nmos
+ w=4u l=2u ng=1
.ends core
xcore in1 in2 t o1 o2 vdd core
"""


def drawn(name, kind, model, nodes, length=1e-6):
    return offset_budget.Device(name, kind, model, nodes, {"l": length, "w": 5e-6})


def roles(devices):
    offset_budget.assign_roles(devices, offset_budget.flatten(SCHEMATIC, core="xcore"), core="xcore")
    return [(device.instance, device.block, device.role) for device in devices]


def test_drawn_devices_take_their_schematic_roles():
    devices = [
        drawn("n.xcore.x1.nsg13_hv_pmos", "pmos", "sg13g2_hv_pmos", ["o1", "in1", "xcore.net_7", "xcore.net_7"]),
        drawn("n.xcore.x2.nsg13_hv_pmos", "pmos", "sg13g2_hv_pmos", ["xcore.xa_s2", "in2", "o2", "xcore.xa_s2"]),
        drawn("n.xcore.x3.nr1", "resistor", "res_rppd", ["t", "vdd", "xcore.net_1", "xcore.x3.dt"], 20e-6),
        drawn("n.xcore.x4.nr1", "resistor", "res_rppd", ["xcore.net_1", "vdd", "xcore.xa_s2", "xcore.x4.dt"], 20e-6),
        drawn("n.xcore.x5.nsg13_hv_pmos", "pmos", "sg13g2_hv_pmos", ["vdd", "vdd", "vdd", "vdd"]),
        drawn("n.xcore.x6.nsg13_hv_nmos", "nmos", "sg13g2_hv_nmos", ["0", "o2", "o1", "0"], 2e-6),
        drawn("n.xcore.x7.nsg13_hv_nmos", "nmos", "sg13g2_hv_nmos", ["o1", "o2", "0", "0"], 1e-6),
        drawn("n.xcore.x8.nr1", "resistor", "res_rppd", ["t", "vdd", "t", "xcore.x8.dt"], 20e-6),
    ]
    assert roles(devices) == [
        ("xa", "pair", "xp1"), ("xa", "pair", "xp2"), ("xa", "pair", "xr2"), ("xa", "pair", "xr2"),
        ("", "", "dummy"), ("", "", "xload"), ("", "", "unmatched"), ("", "", "dummy")]


def test_resistor_on_an_unlabelled_mos_net_takes_its_role():
    devices = [
        drawn("n.xcore.x1.nsg13_hv_pmos", "pmos", "sg13g2_hv_pmos", ["o1", "in1", "xcore.net_7", "xcore.net_7"]),
        drawn("n.xcore.x2.nr1", "resistor", "res_rppd", ["xcore.net_7", "vdd", "xcore.net_8", "xcore.x2.dt"], 20e-6),
        drawn("n.xcore.x3.nr1", "resistor", "res_rppd", ["xcore.net_8", "vdd", "t", "xcore.x3.dt"], 20e-6),
        drawn("n.xcore.x4.nr1", "resistor", "res_rppd", ["xcore.net_7", "vdd", "o2", "xcore.x4.dt"], 20e-6),
    ]
    assert roles(devices) == [
        ("xa", "pair", "xp1"), ("xa", "pair", "xr1"), ("xa", "pair", "xr1"), ("", "", "unmatched")]


@pytest.mark.parametrize("first, second, ends, fits", [
    ("a", "b", {frozenset("a"), frozenset("b")}, True),
    ("b", "a", {frozenset("a"), frozenset("b")}, True),
    ("a", "b", {frozenset("a"), frozenset("bc")}, True),
    ("a", "b", {frozenset("a"), frozenset("c")}, False),
    ("a", "b", {frozenset("ab")}, False),
    ("a", "b", {frozenset("a"), frozenset("b"), frozenset("c")}, False),
    ("a", "a", {frozenset("a"), frozenset("ab")}, False),
])
def test_resistor_spans_its_two_ends(first, second, ends, fits):
    assert offset_budget.spans(first, second, ends) is fits


def test_schematic_devices_keep_their_paths():
    devices = [drawn("n.xcore.xa.xp1.nsg13_hv_pmos", "pmos", "sg13g2_hv_pmos", ["a", "b", "c", "d"]),
               drawn("n.xcore.xa.xr2.nr1", "resistor", "res_rppd", ["a", "vdd", "b", "xcore.xa.xr2.dt"], 40e-6)]
    assert roles(devices) == [("xa", "pair", "xp1"), ("xa", "pair", "xr2")]


# known answers in ngspice

def budget_of(folder, deck, output, *extra):
    result = run_tool("deck", deck, "--output", output, "--dir", folder, *extra)
    assert result.returncode == 0, result.stderr
    return figures(result.stdout), read_rows(folder / "offset_budget.csv")


def operating_point(folder, deck, name):
    """gm and drain current of one device, from a plain operating point of the same deck."""
    text = (CASES / deck).read_text().replace(".end\n", "")
    text += (f".control\nset numdgt=12\nop\nprint @n.{name}.nsg13_hv_nmos[gm] @n.{name}.nsg13_hv_nmos[ids]\n"
             ".endc\n.end\n")
    stdout = offset_budget.run_ngspice(text, "gm", folder)
    found = {}
    for line in stdout.splitlines():
        for quantity in ("gm", "ids"):
            if line.startswith(f"@n.{name}.nsg13_hv_nmos[{quantity}] = "):
                found[quantity] = float(line.split("=")[1])
    assert set(found) == {"gm", "ids"}, stdout
    return found


def test_diode_and_resistor(kit_dir):
    found, rows = budget_of(kit_dir, CASES / "offset_diode.sp", "v(d)+v(a)")
    diode, resistor = rows["n.xm.nsg13_hv_nmos"], rows["n.xr.nr1"]

    # a threshold shift moves a diode's gate one for one; 1 % more current factor lowers it by id/gm 1 %
    assert float(diode["vth_sens_mv_per_mv"]) == pytest.approx(1.0, rel=0.01)
    point = operating_point(kit_dir, "offset_diode.sp", "xm")
    assert float(diode["id_ua"]) == pytest.approx(60.0, rel=1e-3)
    assert float(diode["beta_sens_mv_per_pct"]) == pytest.approx(-10 * point["ids"] / point["gm"], rel=0.03)
    assert float(diode["l_mv"]) > 0 > float(diode["w_mv"])

    # 1 % more sheet resistance raises the body's i r by 1 %; the contacts are under 2 % of r
    assert float(resistor["rsh_sens_mv_per_pct"]) == pytest.approx(10 * 50e-6 * 260 * 20 / 1.006, rel=0.03)
    assert float(resistor["rsh_sigma_pct"]) == pytest.approx(1.5 / math.sqrt(20 * 1.006), rel=1e-3)

    assert found["offset_expected_mv"] == pytest.approx(
        math.sqrt(float(diode["sigma_mv"]) ** 2 + float(resistor["sigma_mv"]) ** 2), rel=1e-4)
    assert float(diode["share_pct"]) + float(resistor["share_pct"]) == pytest.approx(100.0, abs=1e-3)


def test_follower_moves_the_other_way(kit_dir):
    found, rows = budget_of(kit_dir, CASES / "offset_follower.sp", "v(s)-v(g)")
    follower = rows["n.xm.nsg13_hv_nmos"]
    assert float(follower["vth_sens_mv_per_mv"]) == pytest.approx(-1.0, rel=0.01)
    point = operating_point(kit_dir, "offset_follower.sp", "xm")
    assert float(follower["beta_sens_mv_per_pct"]) == pytest.approx(10 * point["ids"] / point["gm"], rel=0.03)
    assert float(follower["share_pct"]) == pytest.approx(100.0)
    assert found["offset_expected_mv"] == pytest.approx(float(follower["sigma_mv"]), rel=1e-4)


def test_fixture_coefficients_reach_the_sigmas(kit_dir):
    _, rows = budget_of(kit_dir, CASES / "offset_diode.sp", "v(d)+v(a)", "--models", KIT)
    diode, resistor = rows["n.xm.nsg13_hv_nmos"], rows["n.xr.nr1"]
    assert float(diode["vth_sigma_mv"]) == pytest.approx(10 / math.sqrt(48), rel=1e-4)
    assert float(diode["beta_sigma_pct"]) == pytest.approx(0.8 / math.sqrt(48), rel=1e-4)
    assert float(diode["l_sigma_nm"]) == pytest.approx(4.0)
    assert float(resistor["rsh_sigma_pct"]) == pytest.approx(2.0 / math.sqrt(20 * 1.006), rel=1e-3)
    assert float(resistor["w_sigma_nm"]) == pytest.approx(1e3 * 0.02 / math.sqrt(20), rel=1e-3)


def test_failed_operating_point_fails(kit_dir):
    deck = kit_dir / "broken.sp"
    deck.write_text((CASES / "offset_follower.sp").read_text().replace("isink s 0 dc 60u", "isink s 0 dc 60u\n"
                                                                        "vshort s 0 dc 1\nvclash s 0 dc 2"))
    result = run_tool("deck", deck, "--output", "v(s)-v(g)", "--dir", kit_dir)
    assert_fails(result)
    assert not (kit_dir / "offset_budget.csv").exists()
