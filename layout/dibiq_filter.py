import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import dibiq_bias  # noqa: E402
import dibiq_trim_string  # noqa: E402
import dvcc  # noqa: E402
from netlist import microns, subcircuits  # noqa: E402

SCHEMATIC = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "cells", "dibiq_filter.sp")

LAYERS = {
    "metal1": (8, 0), "metal2": (10, 0), "metal3": (30, 0), "metal4": (50, 0),
    "metal5": (67, 0), "topvia1": (125, 0), "topmetal1": (126, 0),
    "metal2_text": (10, 25), "metal3_text": (30, 25),
}

# dvcc slots from left to right, so that dvcc1 with the smallest x cap has the shortest x wire
SLOTS = ["xdvcc2", "xdvcc3", "xdvcc4", "xdvcc1"]
DVCC_WIDTH = 100.0
PINS = {"xdvcc1": {"y1": "vin", "y2": "lp", "x": "x1", "xs": "xs1", "z": "hp", "ref": "vcm"},
        "xdvcc2": {"y1": "hp", "y2": "vcm", "x": "x2", "xs": "xs2", "z": "bp", "ref": "vcm"},
        "xdvcc3": {"y1": "bp", "y2": "vcm", "x": "x3", "xs": "xs3", "z": "lp", "ref": "vcm"},
        "xdvcc4": {"y1": "vcm", "y2": "bp", "x": "x4", "xs": "xs4", "z": "hp", "ref": "vcm"}}

# load subcircuit of each x node, as placed in cells/dibiq_filter.sp; sizes are read from there
LOADS = {"x1": "dibiq_x1load", "x2": "dibiq_xtrim", "x3": "dibiq_xtrim", "x4": "dibiq_xload"}

# channel of metal3 tracks above the dvcc row; the x and xs wires of a dvcc run side by side
TRACK_GAP = 1.5
TRACK_PITCH = 1.4
TRACK_WIDTH = 0.62
TRACKS = ["vcm", "vin", "hp", "bp", "lp", "x2", "xs2", "x3", "xs3", "x4", "xs4", "x1", "xs1"]

# capacitor array: c1 (bp) and c2 (lp) units interleaved in two rows, common centroid
UNIT = 56.0
ARRAY_PITCH = 60.0
ARRAY_LEFT = 1.0
ARRAY = [["bp", "lp", "lp", "bp"], ["lp", "bp", "bp", "lp"]]
EXTRA_LEFT = 239.8

# x caps in one column, each with its wire to the channel
X_CAPS = [("x2", 0.0, 264.8), ("x3", 20.0, 266.4), ("x4", 40.0, 268.0), ("x1", 60.0, 269.6)]
X_CAP_LEFT = 272.0

# series resistors of the x2 to x4 caps, where their load subcircuits have one, right of the resistor row with
# their signal ends down to the channel; each plate climbs on metal4 from its exit and runs across above the
# row to its resistor, x2 highest, so that no run crosses a climb
SERIES = ["x4", "x3", "x2"]
SERIES_LEFT = 320.0
RUN_PITCH = 1.4

# r1, r4 and r5 in one row between dummies in the places of the former r2 and r3, signal ends down, vcm ends up to one bus
RES_LEFT = 295.0
RES_PITCH = 3.0
RESISTORS = ["dummy", "dummy", "x4", "x1", "hp", "dummy", "dummy"]

# tapped r2 and r3 under the array, r3 mirrored below with its tap gates facing those of r2 across the
# shifter row of the core; the x and xs wires climb on metal4 at the left edge, r3's nearest the strings
STRING_LEFT = 4.0
STRING_GAP = 48.0
STRINGS = {"x3": "below", "x2": "above"}
STRING_WIRES = {"x2": (0.4, 1.4), "x3": (2.4, 3.4)}
STRING_VCM_X = 243.0
# as the shifter outputs that the core lays over these lines
GATE_WIDTH = 0.38

# bias block at the top right; its lines come down past the right end of the dvcc row
BIAS_DROPS = ["vss", "vbnc", "vbpc", "vdd", "vbp", "vbt"]
DROP_PITCH = 0.9
DROP_WIDTH = 0.5

# vss sheet of the array down to the dvcc row, on the boundaries between dvcc slots
SHEET_DROPS = [100.0, 200.0]


def draw(layout):
    top = layout.create_cell("dibiq_filter")
    layer = {name: layout.layer(*pair) for name, pair in LAYERS.items()}
    loads = subcircuits(SCHEMATIC)

    def x_cap(net):
        return microns(loads[LOADS[net]]["xcx"]["w"])

    def x_length(net):
        return microns(loads[LOADS[net]]["xr"]["l"])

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

    dvcc_cell = dvcc.draw(layout)
    dvcc_pins = ports(dvcc_cell)
    dvcc_height = dvcc_cell.dbbox().top
    track_bottom = dvcc_height + TRACK_GAP

    def track(net):
        return track_bottom + TRACK_PITCH * TRACKS.index(net)

    array_bottom = track(TRACKS[-1]) + 4.8
    taps = {net: [] for net in TRACKS}

    def drop(x, y_from, net, width=0.6):
        # metal4 from above onto a channel track
        y = track(net)
        rect("metal4", x - width / 2, y - 0.4, x + width / 2, y_from)
        stack(x, y, "Metal3", "Metal4")
        taps[net].append(x)

    def island(x, y):
        # top plate to metal4 through a metal5 island outside the plate
        rect("metal5", x - 0.6, y - 0.82, x + 0.6, y + 0.82)
        rect("topvia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
        stack(x, y, "Metal4", "Metal5")

    def plate_exit(x, y, net):
        island(x, y)
        drop(x, y, net)

    # dvcc row, pins up to their tracks on metal2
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
            y = array_bottom + row * ARRAY_PITCH
            pcell("cmim", x, y, w=f"{UNIT:g}u", l=f"{UNIT:g}u")
            if row == 0:
                exit_x, exit_y = x + 24.0, y - 3.2
                rect("topmetal1", exit_x - 0.82, exit_y - 0.82, exit_x + 0.82, y + 1.0)
            else:
                exit_x, exit_y = x + 36.0, y + UNIT + 2.3
                rect("topmetal1", exit_x - 0.82, y + UNIT - 1.0, exit_x + 0.82, exit_y + 0.82)
            plate_exit(exit_x, exit_y, net)
    sheet_right = ARRAY_LEFT + 3 * ARRAY_PITCH + UNIT + 0.6
    sheet_top = array_bottom + ARRAY_PITCH + UNIT + 0.6
    rect("metal5", ARRAY_LEFT - 0.6, array_bottom - 0.6, sheet_right, sheet_top)

    # c1's extra unit beside the array, its size from the schematic
    extra = loads["dibiq_c1"]["xe"]
    x, width, height = EXTRA_LEFT, microns(extra["w"]), microns(extra["l"])
    y = array_bottom
    pcell("cmim", x, y, w=f"{width:g}u", l=f"{height:g}u")
    rect("metal5", sheet_right - 1.0, y + 2.0, x, y + height - 2.0)
    exit_x, exit_y = x + width / 2, y - 3.2
    rect("topmetal1", exit_x - 0.82, exit_y - 0.82, exit_x + 0.82, y + 1.0)
    plate_exit(exit_x, exit_y, "bp")

    # sheet to the vss strap of the dvcc row
    gap_y = array_bottom + UNIT + (ARRAY_PITCH - UNIT) / 2
    for x in SHEET_DROPS:
        stack(x, gap_y, "Metal4", "Metal5")
        rect("metal4", x - 0.5, 1.0, x + 0.5, gap_y + 0.3)
        stack(x, 2.0, "Metal3", "Metal4")

    # x caps, plates joined to the sheet on metal5, those of x2 to x4 through their series resistors
    series = {net: loads[LOADS[net]]["xrs"] for net in SERIES if "xrs" in loads[LOADS[net]]}
    column_top = array_bottom + X_CAPS[-1][1] + x_cap(X_CAPS[-1][0]) + 0.6
    series_top = array_bottom + max((microns(device["l"]) for device in series.values()), default=0.0) + 1.1
    run_base = max(series_top, column_top + 3.0) + 1.5
    for net, offset, exit_x in X_CAPS:
        size = x_cap(net)
        y = array_bottom + offset
        pcell("cmim", X_CAP_LEFT, y, w=f"{size:g}u", l=f"{size:g}u")
        exit_y = y + size / 2
        rect("topmetal1", exit_x - 0.82, exit_y - 0.82, X_CAP_LEFT + 1.0, exit_y + 0.82)
        if net not in series:
            plate_exit(exit_x, exit_y, net)
            continue
        island(exit_x, exit_y)
        k = SERIES.index(net)
        x = SERIES_LEFT + k * RES_PITCH
        width, length = microns(series[net]["w"]), microns(series[net]["l"])
        center = x + width / 2
        pcell("rppd", x, array_bottom, w=f"{width:g}u", l=f"{length:g}u", b="0")
        low, high = array_bottom - 1.1, array_bottom + length + 1.1
        rect("metal1", center - 0.35, low - 0.45, center + 0.35, array_bottom - 0.03)
        rect("metal1", center - 0.35, array_bottom + length + 0.03, center + 0.35, high + 0.45)
        stack(center, low, "Metal1", "Metal4")
        drop(center, low, net, 0.5)
        stack(center, high, "Metal1", "Metal4")
        run_y = run_base + k * RUN_PITCH
        rect("metal4", exit_x - 0.3, exit_y - 0.4, exit_x + 0.3, run_y + 0.3)
        rect("metal4", exit_x - 0.3, run_y - 0.3, center + 0.3, run_y + 0.3)
        rect("metal4", center - 0.3, high - 0.4, center + 0.3, run_y + 0.3)
    rect("metal5", X_CAP_LEFT - 0.6, array_bottom - 0.6, X_CAP_LEFT + 2.0, column_top + 3.0)
    rect("metal5", sheet_right - 1.0, column_top + 1.0, X_CAP_LEFT + 2.0, column_top + 3.0)

    # resistor row; x and xs come up separately and join at the signal end, vcm ends go up to the bus
    length = {net: x_length(net) for net in ("x1", "x4")}
    length["hp"] = microns(loads["dibiq_hpload"]["xr5"]["l"])
    length["dummy"] = x_length("x4")
    res_bottom = array_bottom
    bus_y = res_bottom + max(length.values()) + 2.6
    for k, net in enumerate(RESISTORS):
        x = RES_LEFT + k * RES_PITCH
        center = x + 0.5
        pcell("rppd", x, res_bottom, w="1u", l=f"{length[net]:g}u", b="0")
        low, high = res_bottom - 1.1, res_bottom + length[net] + 1.1
        rect("metal1", x + 0.02, low - 0.45, x + 0.98, res_bottom - 0.03)
        rect("metal1", x + 0.02, res_bottom + length[net] + 0.03, x + 0.98, high + 0.45)
        stack(center, high, "Metal1", "Metal3")
        rect("metal3", center - 0.35, high, center + 0.35, bus_y)
        if net == "dummy":
            stack(center, low, "Metal1", "Metal3")
            rect("metal3", center - 0.35, low, center + 0.35, high)
            continue
        stack(center, low, "Metal1", "Metal4")
        if net == "hp":
            drop(center, low, "hp", 0.5)
            continue
        rect("metal4", center - 1.05, low - 0.35, center + 1.05, low + 0.35)
        for side, wire in ((-0.8, net), (0.8, "xs" + net[1:])):
            drop(center + side, low, wire, 0.5)

    # vcm port on the bus over the resistor row, and one wire down to the dvcc inputs
    bus_left, bus_right = RES_LEFT - 1.5, RES_LEFT + (len(RESISTORS) - 1) * RES_PITCH + 2.5
    rect("metal3", bus_left, bus_y - 1.0, bus_right, bus_y + 1.0)
    label("metal3", "vcm", (bus_left + bus_right) / 2, bus_y)
    stack(bus_left + 0.5, bus_y, "Metal3", "Metal4")
    drop(bus_left + 0.5, bus_y, "vcm", 0.5)

    # tapped r2 and r3 under the array
    string_cell = dibiq_trim_string.draw(layout)
    string_pins = ports(string_cell)
    string_height = string_cell.dbbox().top
    below_y = array_bottom
    above_y = below_y + string_height + STRING_GAP

    def string_y(net, y):
        if STRINGS[net] == "below":
            return below_y + string_height - y
        return above_y + y

    vcm_x = STRING_LEFT + STRING_VCM_X
    vcm_y = [string_y(net, dibiq_trim_string.SWITCH_Y + sum(dibiq_trim_string.VCM_BUS) / 2) for net in STRINGS]
    for net, side in STRINGS.items():
        if side == "below":
            mirror = pya.DTrans(pya.DTrans.M0, pya.DVector(STRING_LEFT, below_y + string_height))
            top.insert(pya.DCellInstArray(string_cell.cell_index(), mirror))
        else:
            place(string_cell, STRING_LEFT, above_y)

        # x and xs join on the head of the string
        head_y = string_y(net, string_pins["x"].y)
        rect("metal2", min(STRING_WIRES[net]) - 0.4, head_y - 1.5, STRING_LEFT + 0.5, head_y + 1.5)
        for wire, x in zip((net, "xs" + net[1:]), STRING_WIRES[net]):
            drop(x, head_y + 0.3, wire, 0.5)
            stack(x, head_y, "Metal2", "Metal4")


    # substrate ties joined across the gap on metal2, and up to the vss sheet from the lower one, so that
    # the tap lines of the core pass over the upper one
    tie = string_pins["vss"]
    tie_x = STRING_LEFT + tie.x + 0.7
    tie_y = sorted(string_y(net, tie.y) for net in STRINGS)
    rect("metal2", tie_x - 0.2, tie_y[0], tie_x + 0.2, tie_y[1])
    stack(tie_x, tie_y[0], "Metal2", "Metal5")

    # vcm ends of both strings to the bus over the resistor row
    for y in vcm_y:
        stack(vcm_x, y, "Metal2", "Metal3")
    rect("metal3", vcm_x - 0.35, min(vcm_y) - 0.35, vcm_x + 0.35, max(vcm_y) + 0.35)
    rect("metal3", vcm_x - 0.35, bus_y - 1.0, bus_left + 0.5, bus_y + 1.0)

    # tap gates across the gap, one port each
    gate_low, gate_high = below_y + string_height, above_y
    for k in range(dibiq_trim_string.TAPS):
        x = STRING_LEFT + string_pins[f"t{k}"].x
        rect("metal2", x - GATE_WIDTH / 2, gate_low - 0.2, x + GATE_WIDTH / 2, gate_high + 0.2)
        label("metal2", f"g{k}", x, (gate_low + gate_high) / 2)

    # bias block at the top right, its lines down past the right end of the row
    bias_cell = dibiq_bias.draw(layout)
    bias_pins = ports(bias_cell)
    bias_height = bias_cell.dbbox().top
    bias_width = bias_cell.dbbox().right
    bias_x = len(SLOTS) * DVCC_WIDTH - bias_width
    bias_y = array_bottom + ARRAY_PITCH + UNIT + 3.12 - bias_height
    place(bias_cell, bias_x, bias_y)
    row_end = len(SLOTS) * DVCC_WIDTH
    for k, net in enumerate(BIAS_DROPS):
        x = row_end + 0.75 + k * DROP_PITCH
        y_top = bias_y + bias_pins[net].y
        y_bottom = dvcc_pins[net].y
        rect("metal4", x - DROP_WIDTH / 2, y_bottom - 0.3, x + DROP_WIDTH / 2, y_top + 0.3)
        for y in (y_top, y_bottom):
            rect("metal3", row_end - 0.5, y - 0.4, x + DROP_WIDTH / 2, y + 0.4)
            stack(x, y, "Metal3", "Metal4", 1, 2)

    # channel tracks between their outermost taps, and the ports
    for net, xs in taps.items():
        y = track(net)
        rect("metal3", max(min(xs) - 0.6, 0.0), y - TRACK_WIDTH / 2, max(xs) + 0.6, y + TRACK_WIDTH / 2)
    for net in ("vin", "lp", "bp", "hp"):
        label("metal3", net, min(taps[net]), track(net))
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
    for name in ("dvcc", "dibiq_bias", "dibiq_trim_string", "dibiq_filter"):
        options = pya.SaveLayoutOptions()
        options.write_context_info = False
        options.select_cell(layout.cell(name).cell_index())
        layout.write(f"{gds}/{name}.gds", options)  # noqa: F821
