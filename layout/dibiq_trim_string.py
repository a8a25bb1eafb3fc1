import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from netlist import microns, subcircuits  # noqa: E402

SCHEMATIC = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "cells", "dibiq_trim_string.sp")

LAYERS = {
    "poly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0),
    "thickox": (44, 0), "metal2_text": (10, 25),
}

TAPS = 32
# switch pitch; every short piece is centred between the two junctions that it joins
PITCH = 7.4
STRIP_LEFT = 1.0
TIE_Y = 0.6
SWITCH_Y = 3.0
SHORT_Y = 10.0
LONG_Y = 21.0

# hv nmos strips and gates, from the pcell's origin
STRIP_STEP = 0.83
SWITCH_SPAN = 6.94
SWITCH_CENTER = SWITCH_SPAN / 2
VCM_BUS = (1.5, 3.5)
DRAIN_BAR = (5.4, 5.8)
HEAD = 0.43


def snap(value):
    return round(value / 0.005) * 0.005


def draw(layout):
    top = layout.create_cell("dibiq_trim_string")
    layer = {name: layout.layer(*pair) for name, pair in LAYERS.items()}
    devices = subcircuits(SCHEMATIC)["dibiq_trim_string"]
    width = microns(devices["xp0"]["w"])
    lengths = [microns(devices[f"xp{k}"]["l"]) for k in range(TAPS)]
    switch = devices["xs0"]

    def rect(name, x1, y1, x2, y2):
        top.shapes(layer[name]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(name, x, y, size):
        rect(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(text, x, y):
        top.shapes(layer["metal2_text"]).insert(pya.DText(text, pya.DTrans(x, y)))

    def pcell(name, trans, **params):
        cell = layout.create_cell(name, "SG13_dev", params)
        top.insert(pya.DCellInstArray(cell.cell_index(), trans))

    def via1(x, y):
        square("via1", x, y, 0.19)
        square("metal2", x, y, 0.4)

    # rppd turned so that its length runs along x; returns the x spans of its two metal1 heads
    def piece(x, y, length):
        pcell("rppd", pya.DTrans(pya.DTrans.R270, pya.DVector(x, y + width)),
              w=f"{width:g}u", l=f"{length:g}u", b="0")
        return (x - HEAD, x - 0.13), (x + length + 0.13, x + length + HEAD)

    # xp0 along the top row, x at its left end and n0 at its right end
    x_head, n0_head = piece(STRIP_LEFT, LONG_Y, lengths[0])
    junction = [n0_head[0] + 0.15 - k * PITCH for k in range(TAPS)]

    # xp1 ... xp31 back from right to left in the row below, centred between their junctions
    heads = []
    for k in range(1, TAPS):
        middle = (junction[k - 1] + junction[k]) / 2
        heads.append(piece(snap(middle - lengths[k] / 2), SHORT_Y, lengths[k]))
    low, high = SHORT_Y + 0.02, SHORT_Y + width - 0.02
    rect("metal1", heads[0][1][0], low, n0_head[1], high)
    rect("metal1", n0_head[0], low, n0_head[1], LONG_Y + width - 0.02)
    for k in range(1, TAPS - 1):
        rect("metal1", heads[k][1][0], low, heads[k - 1][0][1], high)
    rect("metal1", junction[-1] - 0.4, low, heads[-1][0][1], high)

    # tap switches under the short row, each drain bar straight below its junction
    left = junction[-1] - SWITCH_CENTER
    right = junction[0] + SWITCH_CENTER
    finger = microns(switch["w"]) / int(switch["ng"])
    rect("thickox", left - 0.6, SWITCH_Y - 1.0, right + 0.6, SWITCH_Y + finger + 0.62)
    gate_length = microns(switch["l"])
    for k in range(TAPS):
        x = junction[k] - SWITCH_CENTER
        pcell("nmosHV", pya.DTrans(x, SWITCH_Y), w=switch["w"], l=switch["l"], ng=switch["ng"])
        strips = [x + 0.15 + i * STRIP_STEP for i in range(int(switch["ng"]) + 1)]
        gates = [x + 0.34 + gate_length / 2 + i * STRIP_STEP for i in range(int(switch["ng"]))]

        # sources up to the vcm bus
        for strip in strips[0::2]:
            rect("metal1", strip - 0.15, SWITCH_Y + VCM_BUS[0] + 0.05, strip + 0.15, SWITCH_Y + VCM_BUS[1] - 0.05)
            for i in range(4):
                square("via1", strip, SWITCH_Y + VCM_BUS[0] + 0.25 + 0.5 * i, 0.19)

        # drains over the top of the device to the junction
        for strip in strips[1::2]:
            rect("metal1", strip - 0.08, SWITCH_Y + finger - 0.3, strip + 0.08, SWITCH_Y + DRAIN_BAR[1])
        rect("metal1", strips[1] - 0.08, SWITCH_Y + DRAIN_BAR[0], strips[-2] + 0.08, SWITCH_Y + DRAIN_BAR[1])
        rect("metal1", junction[k] - 0.4, SWITCH_Y + DRAIN_BAR[0], junction[k] + 0.4, SHORT_Y + 0.5)

        # gate bar below, contacted on every finger, down to the t port on metal2
        bar = SWITCH_Y - 0.365
        rect("poly", gates[0] - gate_length / 2, SWITCH_Y - 0.58, gates[-1] + gate_length / 2, SWITCH_Y - 0.15)
        for gate in gates:
            square("cont", gate, bar, 0.16)
        rect("metal1", gates[0] - 0.15, bar - 0.15, gates[-1] + 0.15, bar + 0.15)
        via1(junction[k], bar)
        rect("metal2", junction[k] - 0.2, 0.0, junction[k] + 0.2, bar + 0.2)
        label(f"t{k}", junction[k], 0.3)

    # vcm bus over the switch row, out to the left edge
    rect("metal2", 0.0, SWITCH_Y + VCM_BUS[0], right, SWITCH_Y + VCM_BUS[1])
    label("vcm", 0.5, SWITCH_Y + sum(VCM_BUS) / 2)

    # substrate tie along the bottom, vss out at the left edge
    pcell("ptap1", pya.DTrans(0.6, TIE_Y), w=f"{snap(right - 0.6):g}u", l="1u")
    rect("metal2", 0.0, TIE_Y + 0.1, 2.0, TIE_Y + 0.9)
    for x in (1.2, 1.7):
        square("via1", x, TIE_Y + 0.5, 0.19)
    label("vss", 0.5, TIE_Y + 0.5)

    # x on metal2 over the left head of xp0
    middle = sum(x_head) / 2
    rect("metal2", 0.0, LONG_Y + 0.5, x_head[1] + 0.1, LONG_Y + width - 0.5)
    for i in range(18):
        square("via1", middle, LONG_Y + 0.75 + 0.5 * i, 0.19)
    label("x", 0.3, LONG_Y + width / 2)
    return top


if __name__ == "__main__":
    layout = pya.Layout()
    layout.dbu = 0.001
    cell = draw(layout)
    options = pya.SaveLayoutOptions()
    options.write_context_info = False
    options.select_cell(cell.cell_index())
    layout.write(f"{gds}/dibiq_trim_string.gds", options)  # noqa: F821
    print("dibiq_trim_string", cell.dbbox())
