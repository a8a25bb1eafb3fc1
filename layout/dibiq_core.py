import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import dibiq_bias  # noqa: E402
import dvcc  # noqa: E402

LAYERS = {
    "metal1": (8, 0), "metal2": (10, 0), "metal3": (30, 0), "metal4": (50, 0),
    "metal5": (67, 0), "topvia1": (125, 0), "topmetal1": (126, 0),
    "metal2_text": (10, 25), "metal3_text": (30, 25),
}

# dvcc slots from left to right, so that dvcc1 with the smallest x cap has the shortest x wire
SLOTS = ["xdvcc2", "xdvcc3", "xdvcc4", "xdvcc1"]
DVCC_WIDTH = 100.0
PINS = {"xdvcc1": {"y1": "vin", "y2": "lp", "x": "x1", "xs": "x1", "z": "hp", "ref": "vcm"},
        "xdvcc2": {"y1": "hp", "y2": "vcm", "x": "x2", "xs": "x2", "z": "bp", "ref": "vcm"},
        "xdvcc3": {"y1": "bp", "y2": "vcm", "x": "x3", "xs": "x3", "z": "lp", "ref": "vcm"},
        "xdvcc4": {"y1": "vcm", "y2": "bp", "x": "x4", "xs": "x4", "z": "hp", "ref": "vcm"}}

# channel of metal3 tracks above the dvcc row
TRACK_BOTTOM = 88.0
TRACK_PITCH = 1.6
TRACK_WIDTH = 0.8
TRACKS = ["vcm", "hp", "bp", "lp", "vin", "x1", "x2", "x3", "x4"]

# capacitor array: c1 (bp) and c2 (lp) units interleaved in two rows, common centroid
UNIT = 56.0
ARRAY_PITCH = 60.0
ARRAY_LEFT = 1.0
ARRAY_BOTTOM = 110.0
ARRAY = [["bp", "lp", "lp", "bp"], ["lp", "bp", "bp", "lp"]]
EXTRA = (239.8, 110.0, 21.3)

# x caps in one column, each with its wire to the channel
X_CAPS = [("x2", 14.5, 110.0, 264.8), ("x3", 14.5, 130.0, 266.4), ("x4", 14.5, 150.0, 268.0),
          ("x1", 3.0, 170.0, 269.6)]
X_CAP_LEFT = 272.0

# r1 to r5 in one row with a dummy at each end
RES_LEFT = 295.0
RES_PITCH = 3.0
RES_BOTTOM = 105.0
RESISTORS = [("dummy", 30.7), ("x2", 30.7), ("x4", 30.7), ("x1", 43.53), ("hp", 43.53),
             ("x3", 30.7), ("dummy", 30.7)]

# bias block, its straps dropped on metal4 to the dvcc straps through a gap in its own metal4
BIAS_ORIGIN = (303.0, 200.0)
BIAS_DROPS = [("vss", 61.4, 0.8), ("vbnc", 62.6, 0.5), ("vbp", 63.8, 0.5), ("vbt", 65.0, 0.5),
              ("vbpc", 66.2, 0.5), ("vdd", 67.6, 0.8)]
SHEET_DROPS = [50.0, 170.0]


def draw(layout):
    top = layout.create_cell("dibiq_core")
    layer = {name: layout.layer(*pair) for name, pair in LAYERS.items()}

    def rect(name, x1, y1, x2, y2):
        top.shapes(layer[name]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def label(name, text, x, y):
        top.shapes(layer[name + "_text"]).insert(pya.DText(text, pya.DTrans(x, y)))

    def place(cell, x, y):
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))

    def pcell(name, x, y, **params):
        place(layout.create_cell(name, "SG13_dev", params), x, y)

    def stack(x, y, bottom, upper, columns=2, rows=2):
        pcell("via_stack", x, y, b_layer=bottom, t_layer=upper, vn_columns=columns, vn_rows=rows)

    def ports(cell):
        found = {}
        for name in ("metal2", "metal3"):
            for shape in cell.shapes(layer[name + "_text"]).each():
                found[shape.text_string] = shape.text.trans.disp.to_dtype(layout.dbu)
        return found

    def track(net):
        return TRACK_BOTTOM + TRACK_PITCH * TRACKS.index(net)

    taps = {net: [] for net in TRACKS}

    def drop(x, y_from, net, width=0.6):
        # metal4 from above onto a channel track
        y = track(net)
        rect("metal4", x - width / 2, y - 0.4, x + width / 2, y_from)
        stack(x, y, "Metal3", "Metal4")
        taps[net].append(x)

    def plate_exit(x, y, net):
        # top plate down to a track through a metal5 island outside the plate
        rect("metal5", x - 0.6, y - 0.82, x + 0.6, y + 0.82)
        rect("topvia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
        stack(x, y, "Metal4", "Metal5")
        drop(x, y, net)

    # dvcc row, pins up to their tracks on metal2
    dvcc_cell = dvcc.draw(layout)
    dvcc_pins = ports(dvcc_cell)
    dvcc_height = dvcc_cell.dbbox().top
    for slot, name in enumerate(SLOTS):
        left = slot * DVCC_WIDTH
        place(dvcc_cell, left, 0)
        for pin, net in PINS[name].items():
            x = left + dvcc_pins[pin].x
            y = track(net)
            rect("metal2", x - 0.5, dvcc_height - 0.5, x + 0.5, y + 0.45)
            stack(x, y, "Metal2", "Metal3")
            taps[net].append(x)

    # capacitor array with one vss sheet under the plates
    for row, nets in enumerate(ARRAY):
        for column, net in enumerate(nets):
            x = ARRAY_LEFT + column * ARRAY_PITCH
            y = ARRAY_BOTTOM + row * ARRAY_PITCH
            pcell("cmim", x, y, w=f"{UNIT:g}u", l=f"{UNIT:g}u")
            if row == 0:
                exit_x, exit_y = x + 20.0, y - 3.2
                rect("topmetal1", exit_x - 0.82, exit_y - 0.82, exit_x + 0.82, y + 1.0)
            else:
                exit_x, exit_y = x + 36.0, y + UNIT + 2.3
                rect("topmetal1", exit_x - 0.82, y + UNIT - 1.0, exit_x + 0.82, exit_y + 0.82)
            plate_exit(exit_x, exit_y, net)
    sheet_right = ARRAY_LEFT + 3 * ARRAY_PITCH + UNIT + 0.6
    sheet_top = ARRAY_BOTTOM + ARRAY_PITCH + UNIT + 0.6
    rect("metal5", ARRAY_LEFT - 0.6, ARRAY_BOTTOM - 0.6, sheet_right, sheet_top)

    # the 1 pf difference on c1, beside the array
    x, y, size = EXTRA
    pcell("cmim", x, y, w=f"{size:g}u", l=f"{size:g}u")
    rect("metal5", sheet_right - 1.0, y + 2.0, x, y + size - 2.0)
    exit_x, exit_y = x + size / 2, y - 3.2
    rect("topmetal1", exit_x - 0.82, exit_y - 0.82, exit_x + 0.82, y + 1.0)
    plate_exit(exit_x, exit_y, "bp")

    # sheet to the vss strap of the dvcc row
    gap_y = ARRAY_BOTTOM + UNIT + (ARRAY_PITCH - UNIT) / 2
    for x in SHEET_DROPS:
        stack(x, gap_y, "Metal4", "Metal5")
        rect("metal4", x - 0.5, 1.0, x + 0.5, gap_y + 0.3)
        stack(x, 2.0, "Metal3", "Metal4")

    # x caps, plates joined to the sheet on metal5
    for net, size, y, exit_x in X_CAPS:
        pcell("cmim", X_CAP_LEFT, y, w=f"{size:g}u", l=f"{size:g}u")
        exit_y = y + size / 2
        rect("topmetal1", exit_x - 0.82, exit_y - 0.82, X_CAP_LEFT + 1.0, exit_y + 0.82)
        plate_exit(exit_x, exit_y, net)
    column_top = X_CAPS[-1][2] + X_CAPS[-1][1] + 0.6
    rect("metal5", X_CAP_LEFT - 0.6, ARRAY_BOTTOM - 0.6, X_CAP_LEFT + 2.0, column_top + 3.0)
    rect("metal5", sheet_right - 1.0, column_top + 1.0, X_CAP_LEFT + 2.0, column_top + 3.0)

    # resistor row, signal ends down, vcm ends on a second wire beside each strip
    for k, (net, length) in enumerate(RESISTORS):
        x = RES_LEFT + k * RES_PITCH
        pcell("rppd", x, RES_BOTTOM, w="1u", l=f"{length:g}u", b="0")
        low, high = RES_BOTTOM - 1.1, RES_BOTTOM + length + 1.1
        rect("metal1", x + 0.02, low - 0.45, x + 0.98, RES_BOTTOM - 0.03)
        rect("metal1", x + 0.02, RES_BOTTOM + length + 0.03, x + 0.98, high + 0.45)
        for y in (low, high):
            stack(x + 0.5, y, "Metal1", "Metal4", 1, 2)
            # the one-column stack leaves its middle metals under the minimum area
            rect("metal2", x + 0.2, y - 0.4, x + 0.8, y + 0.4)
            rect("metal3", x + 0.2, y - 0.4, x + 0.8, y + 0.4)
        side = x + 2.0
        rect("metal4", x + 0.3, high - 0.3, side + 0.25, high + 0.3)
        if net == "dummy":
            rect("metal4", x + 0.3, low - 0.3, side + 0.25, low + 0.3)
        else:
            drop(x + 0.5, low, net, 0.5)
        drop(side, high + 0.3, "vcm", 0.5)

    # bias block and its lines down to the dvcc straps
    bias_cell = dibiq_bias.draw(layout)
    bias_x, bias_y = BIAS_ORIGIN
    place(bias_cell, bias_x, bias_y)
    bias_pins = ports(bias_cell)
    for net, offset, width in BIAS_DROPS:
        x = bias_x + offset
        y_top = bias_y + bias_pins[net].y
        y_bottom = dvcc_pins[net].y
        rect("metal4", x - width / 2, y_bottom - 0.3, x + width / 2, y_top + 0.3)
        stack(x, y_top, "Metal3", "Metal4", 1, 2)
        stack(x, y_bottom, "Metal3", "Metal4", 1, 2)

    # channel tracks between their outermost taps, and the ports
    for net, xs in taps.items():
        y = track(net)
        left = 0.0 if net == "vcm" else min(xs) - 0.6
        rect("metal3", left, y - TRACK_WIDTH / 2, max(xs) + 0.6, y + TRACK_WIDTH / 2)
    for net in ("vin", "lp", "bp", "hp", "vcm"):
        x = min(taps[net]) if net != "vcm" else 0.5
        label("metal3", net, x, track(net))
    for net in ("vdd", "vss"):
        y = dvcc_pins[net].y
        rect("metal3", 0.2, y - 0.5, 2.2, y + 0.5)
        label("metal3", net, 1.2, y)
    iref = bias_pins["iref"]
    rect("metal2", bias_x + iref.x - 0.6, bias_y + iref.y - 1.0, bias_x + iref.x + 0.6, bias_y + iref.y + 0.5)
    label("metal2", "iref", bias_x + iref.x, bias_y + iref.y)
    return top


# one run writes every cell, so that no parent carries a stale child
if __name__ == "__main__":
    layout = pya.Layout()
    layout.dbu = 0.001
    draw(layout)
    for name in ("dvcc", "dibiq_bias", "dibiq_core"):
        options = pya.SaveLayoutOptions()
        options.write_context_info = False
        options.select_cell(layout.cell(name).cell_index())
        layout.write(f"{gds}/{name}.gds", options)  # noqa: F821
