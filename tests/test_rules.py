import klayout.db as db
import pytest

import toolrun

ACTIV = (1, 0)
GATPOLY = (5, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)
POLYRES = (128, 0)
METALS = {"Metal1": METAL1, "Metal2": METAL2, "Metal3": METAL3, "Metal4": METAL4, "Metal5": METAL5,
          "TopMetal2": TOPMETAL2}
SIDES = ("right", "left", "above", "below")


def run_tool(*args):
    return toolrun.run("rules.py", *args)


figures = toolrun.figures


def violations(stdout):
    return [line for line in stdout.splitlines() if " = " not in line]


def write_layout(path, boxes, cells=("TOP",)):
    layout = db.Layout()
    layout.dbu = 0.001
    for name in cells:
        layout.create_cell(name)
    top = layout.cell(cells[0])
    for layer, x1, y1, x2, y2 in boxes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def check(tmp_path, boxes, lu_b, wide_spacing):
    result = run_tool(write_layout(tmp_path / "case.gds", boxes))
    assert result.returncode == (1 if lu_b or wide_spacing else 0), result.stdout + result.stderr
    found = figures(result.stdout)
    assert found == {"lu_b_violations": lu_b, "wide_spacing_violations": wide_spacing,
                     "metal_over_gate_violations": 0, "metal_over_rppd_violations": 0}, result.stdout
    assert len(violations(result.stdout)) == lu_b + wide_spacing
    return result


# lu.b
def tie(x, y):
    return [(ACTIV, x, y, x + 1, y + 1), (PSD, x - 0.2, y - 0.2, x + 1.2, y + 1.2)]


def nplus(x, y, length=1.0):
    return [(ACTIV, x, y, x + length, y + 1)]


@pytest.mark.parametrize("near, count", [(18.0, 0), (21.0, 1)])
@pytest.mark.parametrize("side", [1, -1])
def test_lu_b_distance(tmp_path, near, count, side):
    # the n+ area spans near to near + 1 um from the tie
    x = 1 + near if side > 0 else -near - 1
    check(tmp_path, tie(0, 0) + nplus(x, 0), count, 0)


@pytest.mark.parametrize("dx, dy, count", [
    (14.0, 14.0, 0), (15.0, 15.0, 1), (18.0, 7.5, 0), (19.0, 7.75, 1), (19.4, 3.8, 0), (20.2, 3.9, 1)])
def test_lu_b_is_euclidean(tmp_path, dx, dy, count):
    # far corner 19.8, 21.2, 19.5, 20.5, 19.8 and 20.6 um from the tie corner, off the axes
    check(tmp_path, tie(0, 0) + nplus(dx, dy), count, 0)


def test_lu_b_long_strip_fails_at_its_far_part(tmp_path):
    result = check(tmp_path, tie(0, 0) + nplus(6, 0, length=20), 1, 0)
    assert violations(result.stdout) == ["LU.b Activ (21.000, 0.000) to (26.000, 1.000) um"]


@pytest.mark.parametrize("well, count", [(True, 0), (False, 1)])
def test_lu_b_nplus_in_nwell(tmp_path, well, count):
    boxes = tie(0, 0) + nplus(31, 0)
    if well:
        boxes.append((NWELL, 28, -3, 36, 4))
    check(tmp_path, boxes, count, 0)


def test_lu_b_tie_in_nwell_does_not_count(tmp_path):
    check(tmp_path, tie(0, 0) + nplus(6, 0) + [(NWELL, -3, -3, 4, 4)], 1, 0)


# wide spacing
def place(box, side, origin):
    x1, y1, x2, y2 = box
    turned = {"right": (x1, y1, x2, y2), "left": (-x2, y1, -x1, y2),
              "above": (y1, x1, y2, x2), "below": (y1, -x2, y2, -x1)}[side]
    return (turned[0] + origin, turned[1] + origin, turned[2] + origin, turned[3] + origin)


def beside(layer, wide, narrow, space, run, sides=SIDES):
    """The wide line and a narrow line of the given run beside it, once for each side, far apart."""
    boxes = []
    for index, side in enumerate(sides):
        origin = index * (run + 50)
        boxes.append((layer, *place((0, 0, wide, run + 10), side, origin)))
        boxes.append((layer, *place((wide + space, 5, wide + space + narrow, 5 + run), side, origin)))
    return boxes


WIDE_CASES = [
    ("Metal1", 0.5, 0.16, 0.22, 5),
    ("Metal2", 0.5, 0.2, 0.24, 5),
    ("Metal3", 0.5, 0.2, 0.24, 5),
    ("Metal4", 0.5, 0.2, 0.24, 5),
    ("Metal5", 0.5, 0.2, 0.24, 5),
    ("Metal1", 12, 0.16, 0.6, 15),
    ("Metal4", 12, 0.2, 0.6, 15),
    ("TopMetal2", 6, 2, 5, 60),
]


@pytest.mark.parametrize("name, wide, narrow, limit, run", WIDE_CASES)
@pytest.mark.parametrize("under", [True, False])
def test_wide_spacing_limit(tmp_path, name, wide, narrow, limit, run, under):
    space = limit - 0.005 if under else limit
    check(tmp_path, beside(METALS[name], wide, narrow, space, run), 0, 4 if under else 0)


def test_wide_spacing_location(tmp_path):
    result = check(tmp_path, beside(METAL1, 0.5, 0.16, 0.2, 5, sides=["right"]), 0, 1)
    assert violations(result.stdout) == ["M1.e Metal1 (0.500, 5.000) to (0.700, 10.000) um"]


@pytest.mark.parametrize("name, wide, narrow, space, run", [
    ("Metal1", 0.5, 0.16, 0.2, 1.0),
    ("Metal2", 0.5, 0.2, 0.22, 1.0),
    ("Metal1", 12, 0.16, 0.3, 10.0),
    ("TopMetal2", 6, 2, 3, 50.0),
])
@pytest.mark.parametrize("longer", [False, True])
def test_wide_spacing_run(tmp_path, name, wide, narrow, space, run, longer):
    length = run + 0.005 if longer else run
    check(tmp_path, beside(METALS[name], wide, narrow, space, length), 0, 4 if longer else 0)


@pytest.mark.parametrize("name, width, space, run", [
    ("Metal1", 0.3, 0.2, 5),
    ("Metal3", 0.39, 0.22, 5),
    ("Metal1", 10, 0.3, 15),
    ("TopMetal2", 5, 3, 60),
])
@pytest.mark.parametrize("wider", [False, True])
def test_wide_spacing_width(tmp_path, name, width, space, run, wider):
    line = width + 0.005 if wider else width
    check(tmp_path, beside(METALS[name], line, 0.2 if name != "TopMetal2" else 2, space, run), 0, 4 if wider else 0)


def test_narrow_lines_at_minimum_space(tmp_path):
    boxes = beside(METAL1, 0.3, 0.3, 0.18, 30) + beside((10, 0), 0.39, 0.39, 0.21, 30)
    boxes += beside(TOPMETAL2, 5, 5, 2, 100)
    check(tmp_path, boxes, 0, 0)


@pytest.mark.parametrize("space, count", [(0.215, 1), (0.22, 0)])
def test_two_wide_lines(tmp_path, space, count):
    check(tmp_path, beside(METAL1, 1, 1, space, 20, sides=["right"]), 0, count)


# metal over the gates of a placed dvcc
def write_placed(path, top_boxes, dvcc_boxes=(), bias_boxes=(), dvcc_at=(100, 0)):
    """A parent cell with one dvcc, a gate in it, placed at dvcc_at, and a bias cell beside it."""
    layout = db.Layout()
    layout.dbu = 0.001
    top, dvcc, bias = (layout.create_cell(name) for name in ("CORE", "dvcc", "bias"))
    gate = [(ACTIV, 0, 0, 4, 2), (GATPOLY, 1.5, -0.2, 2.5, 2.2)] + tie(6, 0)
    for cell, boxes in ((top, top_boxes), (dvcc, gate + list(dvcc_boxes)), (bias, bias_boxes)):
        for layer, x1, y1, x2, y2 in boxes:
            cell.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))
    top.insert(db.DCellInstArray(dvcc.cell_index(), db.DTrans(db.DVector(*dvcc_at))))
    top.insert(db.DCellInstArray(bias.cell_index(), db.DTrans(db.DVector(300, 0))))
    layout.write(str(path))
    return path


def over_gate(path, kind="gate"):
    result = run_tool(path, "--cell", "CORE")
    return result, figures(result.stdout)[f"metal_over_{kind}_violations"]


def test_metal_over_gate_crossing(tmp_path):
    # a metal3 line of the parent across the dvcc's gate, which lies at 101.5 to 102.5 um
    path = write_placed(tmp_path / "case.gds", [(METAL3, 101.8, -5, 102.2, 10)])
    result, count = over_gate(path)
    assert result.returncode == 1 and count == 1, result.stdout
    assert violations(result.stdout) == [
        "metal_over_gate Metal3 (101.800, 0.000) to (102.200, 2.000) um over dvcc at (100.000, 0.000)"]


def test_metal_over_gate_clear(tmp_path):
    # the parent's metal3 passes beside the gate, its metal1 crosses it, and the dvcc's own metal2 covers it
    path = write_placed(tmp_path / "case.gds", [(METAL3, 102.6, -5, 103.0, 10), (METAL1, 101.0, 1.0, 103.0, 1.4)],
                        dvcc_boxes=[(METAL2, 0, 0, 4, 2)])
    result, count = over_gate(path)
    assert result.returncode == 0 and count == 0, result.stdout


def test_metal_over_gate_from_a_child(tmp_path):
    # a child other than the dvcc is the parent's own metal too
    path = write_placed(tmp_path / "case.gds", [], bias_boxes=[(METAL2, -198.0, 0.5, -197.8, 1.5)])
    result, count = over_gate(path)
    assert result.returncode == 1 and count == 1, result.stdout


def test_metal_over_gate_names_its_dvcc(tmp_path):
    path = write_placed(tmp_path / "case.gds", [(METAL2, 1.0, 0, 5.0, 2)], dvcc_at=(0, 0))
    result, count = over_gate(path)
    assert count == 1 and violations(result.stdout)[0].endswith("over dvcc at (0.000, 0.000)"), result.stdout


# two rppd bodies in the dvcc, at 110 to 112 um and at 120 to 122 um of the parent once placed
RPPD_BODIES = [(POLYRES, 10, 0, 12, 16), (GATPOLY, 10, 0, 12, 16), (POLYRES, 20, 0, 22, 16), (GATPOLY, 20, 0, 22, 16)]


def test_metal_over_rppd_crossing_one_of_two(tmp_path):
    # a metal4 line of the parent across the first body, and a metal3 line between the two bodies
    path = write_placed(tmp_path / "case.gds", [(METAL4, 105, 7.8, 115, 8.2), (METAL3, 115, -5, 117, 20)],
                        dvcc_boxes=RPPD_BODIES)
    result, count = over_gate(path, "rppd")
    assert result.returncode == 1 and count == 1, result.stdout
    assert figures(result.stdout)["metal_over_gate_violations"] == 0, result.stdout
    assert violations(result.stdout) == [
        "metal_over_rppd Metal4 (110.000, 7.800) to (112.000, 8.200) um over dvcc at (100.000, 0.000)"]


def test_metal_over_rppd_clear(tmp_path):
    # the parent's metal1 and the dvcc's own metal3 cross both bodies, and the parent's metal2 passes beside
    path = write_placed(tmp_path / "case.gds", [(METAL1, 105, 3, 125, 4), (METAL2, 112.3, -5, 119.7, 20)],
                        dvcc_boxes=RPPD_BODIES + [(METAL3, 8, 10, 24, 11)])
    result, count = over_gate(path, "rppd")
    assert result.returncode == 0 and count == 0, result.stdout


def test_metal_over_rppd_of_a_child(tmp_path):
    # the bias cell's metal5 across the second body counts as the parent's own
    path = write_placed(tmp_path / "case.gds", [], dvcc_boxes=RPPD_BODIES,
                        bias_boxes=[(METAL5, -181.0, 5.0, -177.0, 6.0)])
    result, count = over_gate(path, "rppd")
    assert result.returncode == 1 and count == 1, result.stdout
    assert violations(result.stdout) == [
        "metal_over_rppd Metal5 (120.000, 5.000) to (122.000, 6.000) um over dvcc at (100.000, 0.000)"]


def test_metal_over_gate_missing_dvcc(tmp_path):
    path = write_placed(tmp_path / "case.gds", [(METAL3, 101.8, -5, 102.2, 10)])
    assert_unreadable(run_tool(path, "--cell", "CORE", "--dvcc", "dvcc_x"), "no cell dvcc_x")


def test_metal_over_gate_dvcc_never_placed(tmp_path):
    # the dvcc cell is in the file but the checked cell, the bias cell, does not place it
    path = write_placed(tmp_path / "case.gds", [(METAL3, 101.8, 0, 102.2, 2)], bias_boxes=[(METAL3, 0, 0, 4, 2)])
    assert_unreadable(run_tool(path, "--cell", "bias", "--dvcc", "dvcc"), "places no dvcc")


def test_metal_over_gate_garbled(tmp_path):
    path = write_placed(tmp_path / "case.gds", [(METAL3, 101.8, -5, 102.2, 10)])
    path.write_bytes(path.read_bytes()[:200])
    assert_unreadable(run_tool(path, "--cell", "CORE"), "unreadable")


# bad input
def assert_unreadable(result, *words):
    assert result.returncode == 2
    assert result.stdout == ""
    assert result.stderr.startswith("error:")
    for word in words:
        assert word in result.stderr, result.stderr


def test_missing_file(tmp_path):
    assert_unreadable(run_tool(tmp_path / "none.gds"), "no such file")


def test_garbage_file(tmp_path):
    path = tmp_path / "garbage.gds"
    path.write_bytes(bytes(range(256)) * 8)
    assert_unreadable(run_tool(path), "unreadable")


def test_empty_layout(tmp_path):
    assert_unreadable(run_tool(write_layout(tmp_path / "empty.gds", [])), "empty")


def test_no_such_cell(tmp_path):
    path = write_layout(tmp_path / "case.gds", tie(0, 0))
    assert_unreadable(run_tool(path, "--cell", "OTHER"), "no cell OTHER")


def test_named_cell(tmp_path):
    path = write_layout(tmp_path / "case.gds", tie(0, 0) + nplus(25, 0), cells=("TOP", "SPARE"))
    assert_unreadable(run_tool(path), "several top cells")
    result = run_tool(path, "--cell", "TOP")
    assert result.returncode == 1
    assert figures(result.stdout) == {"lu_b_violations": 1, "wide_spacing_violations": 0,
                                      "metal_over_gate_violations": 0, "metal_over_rppd_violations": 0}
