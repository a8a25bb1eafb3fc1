import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from netlist import microns, subcircuits  # noqa: E402

SCHEMATIC = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "cells", "dibiq_shift.sp")

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0),
    "psd": (14, 0), "nwell": (31, 0), "thickox": (44, 0), "metal1_text": (8, 25), "metal2_text": (10, 25),
}

# the switch pitch of the trim string; every rail runs edge to edge at these heights in all three cells
WIDTH = 7.4
HEIGHT = 32.3
RAILS = {
    "dvdd": (0.3, 0.9),
    "vss": (3.1, 3.9),
    "nok": (5.5, 5.9),
    "vcm": (7.65, 8.25),
    "vss2": (9.85, 10.65),
    "vcm2": (16.35, 16.95),
    "vb": (18.45, 18.95),
    "vdd": (30.65, 31.45),
}
NET = {"vss2": "vss", "vcm2": "vcm"}

# wells and thick oxide, edge to edge so that abutted cells merge
DVDD_WELL = (0.1, 2.1)
VCM_WELL = (5.7, 9.4)
VDD_WELL = (18.6, 32.2)
THICK_OX = (3.1, HEIGHT)

# well ties are 1 um squares (NBL.a), with their own metal1 joined to the rail above or below
TIES = {"dvdd": (2.6, 0.35), "vcm": (1.0, 7.75), "vdd": (0.7, 30.55)}

# out on metal2 from edge to edge, over the drains of xnoc and xpoc
OUT = (6.53, 6.91)
IN_PAD = (0.72, 1.99)

# columns: b for the side whose input gate is x, a for the side on y, o for the output stack
COLUMN_B = 0.55
COLUMN_A = 2.25
COLUMN_O = 5.65

# device rows, by the bottom of their active
LV_PMOS_Y = 1.15
LV_NMOS_Y = 2.45
PULL_Y = 4.2
LATCH_Y = 6.6
TAIL_Y = 10.05
INPUT_Y = 11.35
CASCODE_Y = 12.65
OUTPUT_N_Y = 15.05
CLAMP_Y = 17.65
PMOS_CASCODE_Y = 19.45
OUTPUT_CASCODE_Y = 19.65
PMOS_LATCH_Y = 21.4
OUTPUT_P_Y = 25.35

# physical slot of each device, by cell; the two sides of the reset cell swap
SLOTS = {
    "dibiq_shift": {
        "pull_in": "xnlc", "pull_inb": "xnlo", "pull_ok": "xnok", "latch_x": "xplc", "latch_y": "xplo",
        "input_b": "xnib", "input_a": "xnia", "cascode_b": "xncb", "cascode_a": "xnca",
        "pcascode_b": "xpcb", "pcascode_a": "xpca", "platch_b": "xphb", "platch_a": "xpha",
        "clamp_b": "xqb", "clamp_a": "xqa",
    },
    "dibiq_shift_reset": {
        "pull_in": "xnlo", "pull_inb": "xnlc", "pull_ok": "xnok", "latch_x": "xplo", "latch_y": "xplc",
        "input_b": "xnia", "input_a": "xnib", "cascode_b": "xnca", "cascode_a": "xncb",
        "pcascode_b": "xpca", "pcascode_a": "xpcb", "platch_b": "xpha", "platch_a": "xphb",
        "clamp_b": "xqa", "clamp_a": "xqb",
    },
}
COMMON = ["xinp", "xinn", "xpot", "xpoc", "xqo", "xnoc", "xnob"]


def snap(value):
    return round(value / 0.005) * 0.005


class Drawing:
    def __init__(self, layout, name):
        self.layout = layout
        self.top = layout.create_cell(name)
        self.layer = {key: layout.layer(*pair) for key, pair in LAYERS.items()}

    def rect(self, name, x1, y1, x2, y2):
        box = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.top.shapes(self.layer[name]).insert(box)

    def square(self, name, x, y, size):
        self.rect(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        self.top.shapes(self.layer[layer + "_text"]).insert(pya.DText(text, pya.DTrans(snap(x), snap(y))))

    def pcell(self, name, trans, **params):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        self.top.insert(pya.DCellInstArray(cell.cell_index(), trans))

    # via1 with a metal1 pad on a device stripe or rail (a gate pad has its own); metal2 long along its wire
    def via(self, x, y, along="v", pad=True):
        self.square("via1", x, y, 0.19)
        if pad:
            self.square("metal1", x, y, 0.3)
        if along == "v":
            self.rect("metal2", x - 0.1, y - 0.15, x + 0.1, y + 0.15)
        else:
            self.rect("metal2", x - 0.15, y - 0.1, x + 0.15, y + 0.1)

    def wire(self, points, width=0.2, layer="metal2"):
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            half = width / 2
            self.rect(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

    # hv or lv mos from the kit with a gate contact above or below; returns its stripes and pad
    def mos(self, kind, x, y, device, pad="top"):
        w, length = microns(device["w"]), microns(device["l"])
        self.pcell(kind, pya.DTrans(x, y), w=device["w"], l=device["l"], ng="1")
        hv = kind.endswith("HV")
        gate_left = x + (0.34 if hv or kind == "pmos" else 0.37)
        gate = gate_left + length / 2
        right = gate_left + length + 0.19
        found = {"left": x + 0.15, "right": right, "gate": gate, "bottom": y, "top": y + w, "pad": None}
        if pad and hv:
            edge, step = (y + w, 1) if pad == "top" else (y, -1)
            self.rect("poly", gate_left, edge, gate_left + length, edge + step * 0.52)
            centre = edge + step * 0.35
            self.square("cont", gate, centre, 0.16)
            self.rect("metal1", gate - 0.15, centre - 0.15, gate + 0.15, centre + 0.15)
            found["pad"] = centre
        return found

    # a stripe from the device edge to a rail edge
    def stripe(self, x, y1, y2):
        self.rect("metal1", x - 0.08, y1, x + 0.08, y2)


def sizes(cell):
    devices = subcircuits(SCHEMATIC)[cell]
    if cell == "dibiq_shift_detect":
        return devices
    found = {slot: devices[name] for slot, name in SLOTS[cell].items()}
    found.update({name: devices[name] for name in COMMON})
    return found


def wells(d, width):
    d.rect("nwell", 0, DVDD_WELL[0], width, DVDD_WELL[1])
    d.rect("nwell", 0, VCM_WELL[0], width, VCM_WELL[1])
    d.rect("nwell", 0, VDD_WELL[0], width, VDD_WELL[1])
    d.rect("thickox", 0, THICK_OX[0], width, THICK_OX[1])


def rails(d, width):
    for name, (low, high) in RAILS.items():
        d.rect("metal1", 0, low, width, high)
        d.label("metal1", NET.get(name, name), 0.3, (low + high) / 2)


# well ties, and the substrate under both vss rails
def ties(d, left, right):
    for name, (x, y) in TIES.items():
        d.pcell("ntap1", pya.DTrans(x, y), w="1u", l="1u")
    span = f"{snap(right - left):g}u"
    d.pcell("ptap1", pya.DTrans(left, 3.4), w=span, l="0.3u")
    d.pcell("ptap1", pya.DTrans(left, RAILS["vss2"][0] + 0.25), w=f"{snap(COLUMN_O - 0.45 - left):g}u", l="0.3u")


def draw_shifter(layout, cell):
    d = Drawing(layout, cell)
    s = sizes(cell)
    reset = cell == "dibiq_shift_reset"
    wells(d, WIDTH)
    rails(d, WIDTH)
    ties(d, 0.5, 6.9)

    # input complement on dvdd, one poly gate for both with its contact to the left
    p = d.mos("pmos", 1.03, LV_PMOS_Y, s["xinp"], pad=None)
    n = d.mos("nmos", 1.0, LV_NMOS_Y, s["xinn"], pad=None)
    d.rect("poly", 1.37, LV_PMOS_Y + 0.48, 1.50, LV_NMOS_Y - 0.105)
    d.rect("poly", 0.55, 1.84, 1.50, 2.14)
    d.square("cont", *IN_PAD, 0.16)
    d.rect("metal1", IN_PAD[0] - 0.15, IN_PAD[1] - 0.15, IN_PAD[0] + 0.15, IN_PAD[1] + 0.15)
    d.stripe(p["left"], RAILS["dvdd"][1], LV_PMOS_Y)
    d.stripe(n["left"], LV_NMOS_Y + 0.02, RAILS["vss"][0])
    d.rect("metal1", 1.61, LV_PMOS_Y, 1.80, LV_NMOS_Y + 0.28)
    d.square("via1", *IN_PAD, 0.19)
    d.rect("metal2", IN_PAD[0] - 0.3, IN_PAD[1] - 0.3, IN_PAD[0] + 0.3, IN_PAD[1] + 0.3)
    d.label("metal2", "in", *IN_PAD)
    d.via(1.705, 1.99)

    # pull-downs of the low-side latch, sources down to vss, x and y up on metal2
    pull_in = d.mos("nmosHV", 0.4, PULL_Y, s["pull_in"])
    pull_inb = d.mos("nmosHV", 1.9, PULL_Y, s["pull_inb"])
    pull_ok = d.mos("nmosHV", 3.4, PULL_Y, s["pull_ok"])
    for device in (pull_in, pull_inb, pull_ok):
        d.stripe(device["left"], RAILS["vss"][1], PULL_Y)
    d.rect("metal1", pull_ok["gate"] - 0.15, pull_ok["pad"], pull_ok["gate"] + 0.15, RAILS["nok"][0])
    mid = PULL_Y + 0.3
    d.via(pull_in["right"], mid)
    d.via(pull_inb["right"], mid)
    d.via(pull_ok["right"], mid)
    d.via(pull_in["gate"], pull_in["pad"], pad=False)
    d.via(pull_inb["gate"], pull_inb["pad"], pad=False)
    d.wire([(0.9, 1.99), (0.9, pull_in["pad"]), (pull_in["gate"], pull_in["pad"])])
    d.wire([(1.705, 1.99), (1.705, 3.85), (pull_inb["gate"], 3.85), (pull_inb["gate"], pull_inb["pad"])])

    # low-side latch in the vcm well: x on the left stripe of latch_x, y on the right stripe of latch_y
    latch_x = d.mos("pmosHV", 1.23, LATCH_Y, s["latch_x"], pad="bottom")
    latch_y = d.mos("pmosHV", 3.62, LATCH_Y, s["latch_y"], pad="top")
    d.stripe(latch_x["right"], LATCH_Y + 0.3, RAILS["vcm"][0])
    d.stripe(latch_y["left"], LATCH_Y + 0.3, RAILS["vcm"][0])
    x_track = pull_in["right"]
    y_track = latch_y["right"]
    d.via(x_track, LATCH_Y + 0.15)
    d.via(y_track, LATCH_Y + 0.15)
    d.via(latch_x["gate"], latch_x["pad"], pad=False)
    d.via(latch_y["gate"], latch_y["pad"], pad=False)
    top_x = INPUT_Y - 0.35
    d.wire([(x_track, mid), (x_track, top_x)])
    d.wire([(x_track, latch_y["pad"]), (latch_y["gate"], latch_y["pad"])])
    d.wire([(pull_inb["right"], mid), (y_track, mid), (y_track, top_x)])
    d.wire([(pull_inb["right"], mid), (pull_inb["right"], latch_x["pad"]), (latch_x["gate"], latch_x["pad"])])

    # the gate line of the output pull-down, from x in the normal cell and from y in the reset cell
    line = 6.2
    if reset:
        d.wire([(y_track, latch_y["pad"]), (line, latch_y["pad"])])
    else:
        d.rect("metal1", latch_y["gate"] - 0.15, latch_y["pad"] - 0.15, line + 0.13, latch_y["pad"] + 0.15)
        d.via(line, latch_y["pad"])

    # vss and vcm rails joined on metal2 at the left edge
    d.wire([(0.2, sum(RAILS["vss"]) / 2), (0.2, sum(RAILS["vss2"]) / 2)])
    d.via(0.2, sum(RAILS["vss"]) / 2)
    d.via(0.2, sum(RAILS["vss2"]) / 2)
    d.wire([(0.61, sum(RAILS["vcm"]) / 2), (0.61, sum(RAILS["vcm2"]) / 2)])
    d.via(0.61, sum(RAILS["vcm"]) / 2)
    d.via(0.61, sum(RAILS["vcm2"]) / 2)

    # input pairs under their nmos cascodes, one stripe shared on metal1
    input_b = d.mos("nmosHV", COLUMN_B, INPUT_Y, s["input_b"], pad="bottom")
    input_a = d.mos("nmosHV", COLUMN_A, INPUT_Y, s["input_a"], pad="bottom")
    cascode_b = d.mos("nmosHV", COLUMN_B + 0.83, CASCODE_Y, s["cascode_b"])
    cascode_a = d.mos("nmosHV", COLUMN_A + 0.83, CASCODE_Y, s["cascode_a"])
    for low, high in ((input_b, cascode_b), (input_a, cascode_a)):
        d.stripe(low["left"], RAILS["vss2"][1], INPUT_Y)
        d.stripe(low["right"], low["top"], CASCODE_Y)
        d.rect("metal1", high["gate"] - 0.15, high["pad"], high["gate"] + 0.15, RAILS["vcm2"][0])
        d.via(low["gate"], low["pad"], along="h", pad=False)
    d.wire([(x_track, top_x), (input_b["gate"], top_x)])
    d.wire([(y_track, top_x), (input_a["gate"], top_x)])

    # output pull-down turned upright under its cascode, gate contact to the left
    tail = s["xnob"]
    tail_length = microns(tail["l"])
    d.pcell("nmosHV", pya.DTrans(pya.DTrans.R90, pya.DVector(COLUMN_O + 0.3, TAIL_Y)),
            w=tail["w"], l=tail["l"], ng="1")
    tail_gate = TAIL_Y + 0.34 + tail_length / 2
    d.rect("poly", COLUMN_O - 0.68, tail_gate - 0.2, COLUMN_O - 0.1, tail_gate + 0.2)
    d.square("cont", COLUMN_O - 0.52, tail_gate, 0.16)
    d.rect("metal1", COLUMN_O - 0.67, tail_gate - 0.15, COLUMN_O - 0.37, tail_gate + 0.15)
    d.via(COLUMN_O - 0.52, tail_gate, along="h", pad=False)
    d.wire([(line, latch_y["pad"]), (line, tail_gate), (COLUMN_O - 0.52, tail_gate)])
    tail_top = TAIL_Y + tail_length + 0.68
    output_n = d.mos("nmosHV", COLUMN_O, OUTPUT_N_Y, s["xnoc"])
    d.rect("metal1", COLUMN_O + 0.07, tail_top - 0.23, COLUMN_O + 0.23, OUTPUT_N_Y)
    d.rect("metal1", output_n["gate"] - 0.15, output_n["pad"], output_n["gate"] + 0.15, RAILS["vcm2"][0])
    d.via(output_n["right"], OUTPUT_N_Y + 0.3)

    # clamps above vcm2: gate and drain down to it, source up to its node
    clamp_b = d.mos("nmosHV", 1.0, CLAMP_Y, s["clamp_b"], pad="bottom")
    clamp_a = d.mos("nmosHV", 2.95, CLAMP_Y, s["clamp_a"], pad="bottom")
    clamp_o = d.mos("nmosHV", 4.85, CLAMP_Y, s["xqo"], pad="bottom")
    for clamp in (clamp_b, clamp_a, clamp_o):
        d.rect("metal1", clamp["gate"] - 0.15, RAILS["vcm2"][1], clamp["gate"] + 0.15, clamp["pad"])
        d.stripe(clamp["right"], RAILS["vcm2"][1], CLAMP_Y)
        d.via(clamp["left"], CLAMP_Y + 0.15)

    # pmos cascodes and latch, stacked on the nmos cascodes' drains
    pcascode_b = d.mos("pmosHV", COLUMN_B + 0.83, PMOS_CASCODE_Y, s["pcascode_b"], pad="bottom")
    pcascode_a = d.mos("pmosHV", COLUMN_A + 0.83, PMOS_CASCODE_Y, s["pcascode_a"], pad="bottom")
    platch_b = d.mos("pmosHV", COLUMN_B + 0.83, PMOS_LATCH_Y, s["platch_b"], pad="bottom")
    platch_a = d.mos("pmosHV", COLUMN_A + 0.83, PMOS_LATCH_Y, s["platch_a"], pad="bottom")
    output_c = d.mos("pmosHV", COLUMN_O, OUTPUT_CASCODE_Y, s["xpoc"], pad="bottom")
    output_p = d.mos("pmosHV", COLUMN_O - 0.83, OUTPUT_P_Y, s["xpot"], pad="bottom")
    # one pSD over both cascodes, whose implants would stand 0.21 um apart (pSD.b)
    d.rect("psd", COLUMN_B + 0.65, PMOS_CASCODE_Y - 0.4, COLUMN_A + 2.49, PMOS_LATCH_Y + 0.7)
    for cascode in (pcascode_b, pcascode_a):
        d.rect("metal1", cascode["gate"] - 0.15, RAILS["vb"][1], cascode["gate"] + 0.15, cascode["pad"])
    for nmos, pmos in ((cascode_b, pcascode_b), (cascode_a, pcascode_a), (output_n, output_c)):
        d.via(nmos["right"], CASCODE_Y + 0.5 if nmos is not output_n else OUTPUT_N_Y + 0.3)
        d.via(pmos["right"], PMOS_CASCODE_Y + 0.5)
    d.wire([(cascode_b["right"], CASCODE_Y + 0.5), (pcascode_b["right"], PMOS_CASCODE_Y + 0.5)])
    d.wire([(cascode_a["right"], CASCODE_Y + 0.5), (pcascode_a["right"], PMOS_CASCODE_Y + 0.5)])
    d.rect("metal2", OUT[0], 0, OUT[1], HEIGHT)
    d.label("metal2", "out", sum(OUT) / 2, HEIGHT / 2)

    # h nodes: cascode source up to latch drain, and each clamp's source onto it
    h_b, h_a = pcascode_b["left"], pcascode_a["left"]
    d.stripe(h_b, PMOS_CASCODE_Y + 1.0, PMOS_LATCH_Y)
    d.stripe(h_a, PMOS_CASCODE_Y + 1.0, PMOS_LATCH_Y)
    land = PMOS_CASCODE_Y + 0.3
    d.via(h_b, land)
    d.via(h_a, land)
    d.wire([(clamp_b["left"], CLAMP_Y + 0.15), (clamp_b["left"], land - 0.4), (h_b, land - 0.4), (h_b, land)])
    d.wire([(clamp_a["left"], CLAMP_Y + 0.15), (clamp_a["left"], land - 0.4), (h_a, land - 0.4), (h_a, land)])

    # po: output pmos drain down to its cascode's source, and the clamp onto it
    d.stripe(output_c["left"], OUTPUT_CASCODE_Y + 5.0, OUTPUT_P_Y)
    d.via(output_c["left"], OUTPUT_CASCODE_Y + 0.3)
    d.wire([(clamp_o["left"], CLAMP_Y + 0.15), (clamp_o["left"], land - 0.4),
            (output_c["left"], land - 0.4), (output_c["left"], OUTPUT_CASCODE_Y + 0.3)])
    d.via(output_c["gate"], output_c["pad"], pad=False)
    d.wire([(output_c["gate"], output_c["pad"]), (output_c["gate"], sum(RAILS["vcm2"]) / 2)])
    d.via(output_c["gate"], sum(RAILS["vcm2"]) / 2)

    # cross-coupled latch: h_a on metal1 to the b latch gate, h_b on metal2 to the a latch gate
    pad = platch_b["pad"]
    d.rect("metal1", platch_b["gate"] - 0.15, pad - 0.15, h_a + 0.08, pad + 0.15)
    d.via(h_b, pad, along="h")
    d.via(platch_a["gate"], pad, along="h", pad=False)
    d.wire([(h_b, pad), (platch_a["gate"], pad)])

    # sources of the pmos latch and of the output pmos up to vdd
    for device in (platch_b, platch_a):
        d.stripe(device["right"], PMOS_LATCH_Y + 0.3, RAILS["vdd"][0])
    d.stripe(output_p["left"], OUTPUT_P_Y + 5.0, RAILS["vdd"][0])

    # gate of the output pmos from the h node of the side that closes the tap
    drive = h_b if reset else h_a
    d.via(drive, PMOS_LATCH_Y + 0.15)
    d.via(output_p["gate"], output_p["pad"], along="h", pad=False)
    d.wire([(drive, PMOS_LATCH_Y + 0.15), (drive, output_p["pad"]), (output_p["gate"], output_p["pad"])])
    return d.top


# detector rows: the reference pmos in a vcm well that reaches down to the vss rail, nmos above vss2
DETECT_WIDTH = 16.3
DETECT_WELL = (4.35, 9.55)
REFERENCE_Y = (4.97, 6.6, 8.6)
SINK_Y = 11.0
DETECT_VCM_TIE = (12.5, 7.45)


def draw_detect(layout):
    d = Drawing(layout, "dibiq_shift_detect")
    s = sizes("dibiq_shift_detect")
    width = DETECT_WIDTH
    # below the shifters' vcm well the detector's stands back from both edges, clear of a pull-down beside it
    d.rect("nwell", 0.25, DETECT_WELL[0], width - 0.25, VCM_WELL[0])
    d.rect("nwell", 0, VCM_WELL[0], width, DETECT_WELL[1])
    d.rect("nwell", 0, VDD_WELL[0], width, VDD_WELL[1])
    d.rect("thickox", 0, THICK_OX[0], width, THICK_OX[1])
    rails(d, width)
    d.pcell("ntap1", pya.DTrans(*DETECT_VCM_TIE), w="1u", l="1u")
    d.pcell("ntap1", pya.DTrans(*TIES["vdd"]), w="1u", l="1u")
    d.pcell("ptap1", pya.DTrans(0.5, 3.4), w=f"{width - 1.0:g}u", l="0.3u")
    d.pcell("ptap1", pya.DTrans(0.5, RAILS["vss2"][0] + 0.35), w=f"{width - 1.0:g}u", l="0.3u")

    # 30 um of reference pmos in three rows between the rails, gates on vss
    first = d.mos("pmosHV", 1.0, REFERENCE_Y[0], s["xps1"], pad="bottom")
    second = d.mos("pmosHV", 1.0, REFERENCE_Y[1], s["xps2"], pad="bottom")
    third = d.mos("pmosHV", 1.0, REFERENCE_Y[2], s["xps3"], pad="top")
    pull_up = d.mos("pmosHV", 11.9, REFERENCE_Y[0], s["xpl"], pad="bottom")
    d.rect("metal1", first["gate"] - 0.15, RAILS["vss"][1], first["gate"] + 0.15, first["pad"])
    d.rect("metal1", third["gate"] - 0.15, third["pad"], third["gate"] + 0.15, RAILS["vss2"][0])
    d.via(first["gate"], first["pad"], pad=False)
    d.via(second["gate"], second["pad"], pad=False)
    d.wire([(first["gate"], first["pad"]), (second["gate"], second["pad"])])

    # vcm into the first, through xpl's source; g1 and g2 across the rails on metal2
    middle = [y + 0.15 for y in REFERENCE_Y]
    d.rect("metal1", first["right"] - 0.08, middle[0] - 0.08, pull_up["left"] + 0.08, middle[0] + 0.08)
    d.via(pull_up["left"], middle[0])
    d.via(pull_up["left"], sum(RAILS["vcm"]) / 2)
    d.wire([(pull_up["left"], middle[0]), (pull_up["left"], sum(RAILS["vcm"]) / 2)])
    d.via(first["left"], middle[0])
    d.via(second["left"], middle[1])
    d.wire([(first["left"], middle[0]), (second["left"], middle[1])])
    d.via(second["right"], middle[1])
    d.via(third["right"], middle[2])
    d.wire([(second["right"], middle[1]), (third["right"], middle[2])])

    # xpl: drain up to nok, gate down to dvdd on metal2
    d.stripe(pull_up["right"], REFERENCE_Y[0] + 0.3, RAILS["nok"][0])
    d.via(pull_up["gate"], pull_up["pad"], pad=False)
    d.via(pull_up["gate"], sum(RAILS["dvdd"]) / 2)
    d.wire([(pull_up["gate"], pull_up["pad"]), (pull_up["gate"], sum(RAILS["dvdd"]) / 2)])

    # reference diode, vb sink and the dvdd pull-down over vss2
    diode = d.mos("nmosHV", 0.8, SINK_Y, s["xng"])
    sink = d.mos("nmosHV", 5.8, SINK_Y, s["xnb"])
    detect = d.mos("nmosHV", 14.8, SINK_Y, s["xdn"])
    for device in (diode, sink, detect):
        d.stripe(device["left"], RAILS["vss2"][1], SINK_Y)
    d.via(diode["gate"], diode["pad"], along="h", pad=False)
    d.via(sink["gate"], sink["pad"], along="h", pad=False)
    d.via(diode["right"], SINK_Y + 0.3)
    d.wire([(diode["gate"], diode["pad"]), (sink["gate"], sink["pad"])])
    d.wire([(diode["right"], SINK_Y + 0.3), (diode["right"], diode["pad"])])
    d.via(third["left"], middle[2])
    d.wire([(third["left"], middle[2]), (third["left"], diode["pad"]), (diode["gate"], diode["pad"])])

    # nok and dvdd of the pull-down down on metal2
    d.via(detect["right"], SINK_Y + 0.3)
    d.via(detect["right"], sum(RAILS["nok"]) / 2)
    d.wire([(detect["right"], SINK_Y + 0.3), (detect["right"], sum(RAILS["nok"]) / 2)])
    d.via(detect["gate"], detect["pad"], pad=False)
    d.via(detect["gate"], sum(RAILS["dvdd"]) / 2)
    d.wire([(detect["gate"], detect["pad"]), (detect["gate"], sum(RAILS["dvdd"]) / 2)])

    # vb: diode-connected pmos with its gate and drain down to the vb rail, sink's drain up to it
    diode_p = d.mos("pmosHV", 2.0, PMOS_CASCODE_Y, s["xpb"], pad="bottom")
    d.rect("metal1", diode_p["gate"] - 0.15, RAILS["vb"][1], diode_p["gate"] + 0.15, diode_p["pad"])
    d.stripe(diode_p["right"], RAILS["vb"][1], PMOS_CASCODE_Y)
    d.via(sink["right"], SINK_Y + 0.15)
    d.via(sink["right"], sum(RAILS["vb"]) / 2)
    d.wire([(sink["right"], SINK_Y + 0.15), (sink["right"], sum(RAILS["vb"]) / 2)])
    d.via(diode_p["left"], PMOS_CASCODE_Y + 0.3)
    d.via(diode_p["left"], sum(RAILS["vcm2"]) / 2)
    d.wire([(diode_p["left"], PMOS_CASCODE_Y + 0.3), (diode_p["left"], sum(RAILS["vcm2"]) / 2)])

    # both vcm rails and both vss rails joined
    d.via(0.3, sum(RAILS["vcm"]) / 2)
    d.via(0.3, sum(RAILS["vcm2"]) / 2)
    d.wire([(0.3, sum(RAILS["vcm"]) / 2), (0.3, sum(RAILS["vcm2"]) / 2)])
    d.via(7.5, sum(RAILS["vss"]) / 2)
    d.via(7.5, sum(RAILS["vss2"]) / 2)
    d.wire([(7.5, sum(RAILS["vss"]) / 2), (7.5, sum(RAILS["vss2"]) / 2)])
    return d.top


if __name__ == "__main__":
    layout = pya.Layout()
    layout.dbu = 0.001
    cells = [draw_shifter(layout, "dibiq_shift"), draw_shifter(layout, "dibiq_shift_reset"), draw_detect(layout)]
    for cell in cells:
        options = pya.SaveLayoutOptions()
        options.write_context_info = False
        options.select_cell(cell.cell_index())
        layout.write(f"{gds}/{cell.name}.gds", options)  # noqa: F821
        print(cell.name, cell.dbbox())
