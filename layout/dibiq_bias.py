import pya

WIDTH = 115.5
HEIGHT = 24.0

STRAPS = {
    "vss": (0.0, 4.0),
    "vbnc": (5.6, 7.6),
    "vbp": (9.2, 11.2),
    "vbt": (12.8, 14.8),
    "vbpc": (16.4, 18.4),
    "vdd": (20.0, 24.0),
}

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "metal1": (8, 0),
    "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
    "metal5": (67, 0), "topvia1": (125, 0), "topmetal1": (126, 0),
    "nwell": (31, 0), "thickox": (44, 0),
    "metal2_text": (10, 25), "metal3_text": (30, 25),
}

# strips closer than 1.84 um put their SalBlock under the 0.42 um spacing (Sal.b)
RES_PITCH = 1.84
RES_BOTTOM = 2.0


def center(strap):
    low, high = STRAPS[strap]
    return (low + high) / 2


def draw(layout):
    top = layout.create_cell("dibiq_bias")
    layer = {name: layout.layer(*pair) for name, pair in LAYERS.items()}

    def rect(name, x1, y1, x2, y2):
        top.shapes(layer[name]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(name, x, y, size):
        rect(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def pcell(name, x, y, **params):
        cell = layout.create_cell(name, "SG13_dev", params)
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))

    def via1(x, y):
        square("via1", x, y, 0.19)
        square("metal2", x, y, 0.4)

    def via2(x, y):
        square("via2", x, y, 0.19)
        square("metal2", x, y, 0.4)

    def stack(x, y):
        # a 0.16 um device stripe is widened to hold the vias
        for dy in (-0.21, 0.21):
            square("via1", x, y + dy, 0.19)
            square("via2", x, y + dy, 0.19)
        rect("metal1", x - 0.15, y - 0.37, x + 0.15, y + 0.37)
        rect("metal2", x - 0.2, y - 0.37, x + 0.2, y + 0.37)

    def riser(x, y1, y2):
        via1(x, y1)
        via2(x, y2)
        rect("metal2", x - 0.2, y1 - 0.2, x + 0.2, y2 + 0.2)

    def gate_contact(x, y):
        square("cont", x, y, 0.16)

    # metal3 straps
    for name, (low, high) in STRAPS.items():
        rect("metal3", 0, low, WIDTH, high)
        top.shapes(layer["metal3_text"]).insert(pya.DText(name, pya.DTrans(1.0, (low + high) / 2)))

    # pmos loads, gate bars below since the hv pcells draw no gate contact
    well_bottom = 7.7
    rect("nwell", 0.38, well_bottom, 15.2, 21.4)
    rect("thickox", 0.38, well_bottom, 15.2, 19.62)
    loads = [
        (1.0, 15.0, 4.0, 1, 1.0, 4.0, None),
        (3.56, 9.0, 14.8, 2, 1.0, 7.4, "vbt"),
        (7.5, 9.0, 16.0, 2, 3.0, 8.0, "vbp"),
    ]
    for x, y, width, fingers, length, height, strap in loads:
        pcell("pmosHV", x, y, w=f"{width:g}u", l=f"{length:g}u", ng=str(fingers))
        finger = length + 0.38
        sources = [x + 0.15 + 2 * i * finger for i in range(fingers // 2 + 1)]
        drain = x + 0.15 + finger
        gates = [x + 0.34 + i * finger + length / 2 for i in range(fingers)]
        bar = y - 1.0
        rect("poly", gates[0] - length / 2, bar, gates[-1] + length / 2, y - 0.18)
        for gate in gates:
            gate_contact(gate, bar + 0.2)
        rect("metal1", min(gates[0], drain) - 0.25, bar, max(gates[-1], drain) + 0.25, bar + 0.4)
        rect("metal1", drain - 0.08, bar, drain + 0.08, y + height if strap else 22.43)
        if strap:
            stack(drain, center(strap))
        else:
            pc4 = drain
        # the load diode's sources go to its source resistor (sp2), the others to vdd
        if strap == "vbp":
            sp2 = sources
            for source in sources:
                rect("metal1", source - 0.08, y + height, source + 0.08, RES_BOTTOM + 18.43)
            continue
        for source in sources:
            rect("metal1", source - 0.08, y + height, source + 0.08, 21.0)
            stack(source, 20.6)
    pcell("ntap1", 4.59, 20.0, w="1u", l="1u")
    stack(5.09, 20.5)

    # resistor strips joined in series by metal1 at alternate ends, each top link between strips of one length
    def strips(x0, lengths, first_link_top):
        heads = []
        for i, length in enumerate(lengths):
            x = x0 + i * RES_PITCH
            pcell("rppd", x, RES_BOTTOM, w="1u", l=f"{length:g}u", b="0")
            heads.append((x + 0.5, RES_BOTTOM - 0.28, RES_BOTTOM + length + 0.28))
        for i in range(len(lengths) - 1):
            at_top = (i % 2 == 0) == first_link_top
            y = RES_BOTTOM + lengths[i] + 0.13 if at_top else RES_BOTTOM - 0.43
            x = x0 + i * RES_PITCH
            rect("metal1", x + 0.02, y, x + RES_PITCH + 0.98, y + 0.3)
        return heads

    # xrp2 from sp2 to vdd, both ends at the top
    xrp2 = strips(16.4, [18.0] * 6, False)
    rect("metal1", sp2[0] - 0.08, RES_BOTTOM + 18.13, xrp2[0][0] + 0.48, RES_BOTTOM + 18.43)
    stack(xrp2[-1][0], 20.6)

    # xr4 from pc4 to vbpc; its short strip comes first, where pc4 drops onto it
    xr4 = strips(16.4 + 6 * RES_PITCH, [10.0] + [20.0] * 16, False)
    rect("metal1", pc4 - 0.08, 22.13, xr4[0][0] + 0.48, 22.43)
    rect("metal1", xr4[0][0] - 0.15, xr4[0][2], xr4[0][0] + 0.15, 22.43)
    riser(xr4[-1][0], xr4[-1][1], center("vbpc"))

    # xrn runs left to right from gn at the bottom, so that its iref end meets xrnc at the top
    xrn_left = xr4[-1][0] - 0.5 + RES_PITCH
    xrn = strips(xrn_left, [19.0] * 15, True)
    xrnc_x, xrnc_bottom, _ = strips(xrn_left + 15 * RES_PITCH, [20.0], True)[0]
    riser(xrnc_x, xrnc_bottom, center("vbnc"))

    # nmos sinks with the diode inside the row, cascodes above
    origin = xrnc_x + 4.12
    pitch = 3.5
    sink_y = 1.4
    cascode_y = 4.4
    order = ["dummy", "xn2", "xn3", "xn0", "xn4", "dummy"]
    cascode_strap = {"xn2": "vbp", "xn3": "vbt", "xn4": "vbpc"}
    rect("thickox", origin - 0.27, 0.88, origin + 5 * pitch + 2.95, cascode_y + 2.52)
    gate_bar = 0.4
    rect("poly", origin + pitch + 0.34, gate_bar, origin + 4 * pitch + 2.34, gate_bar + 0.4)
    rect("metal1", xrn_left + 0.02, gate_bar, origin + 4 * pitch + 2.0, gate_bar + 0.4)
    iref_x = origin + 13.9
    cascode_bar = cascode_y + 2.6
    rect("poly", origin + pitch + 2.72, cascode_bar, origin + 4 * pitch + 3.72, cascode_bar + 0.4)
    for k, name in enumerate(order):
        x = origin + k * pitch
        pcell("nmosHV", x, sink_y, w="2u", l="2u", ng="1")
        stack(x + 0.15, 2.4)
        if name == "dummy":
            rect("poly", x + 0.34, sink_y + 2.18, x + 2.34, sink_y + 2.6)
            gate_contact(x + 1.34, sink_y + 2.4)
            rect("metal1", x + 0.07, sink_y + 2.0, x + 0.23, sink_y + 2.6)
            rect("metal1", x + 2.45, sink_y + 2.0, x + 2.61, sink_y + 2.6)
            rect("metal1", x + 0.07, sink_y + 2.2, x + 2.61, sink_y + 2.6)
            continue
        rect("poly", x + 0.34, gate_bar + 0.4, x + 2.34, sink_y - 0.18)
        gate_contact(x + 1.34, gate_bar + 0.2)
        if name == "xn0":
            rect("metal1", x + 2.45, gate_bar, x + 2.61, sink_y)
            continue
        cascode = x + 2.38
        pcell("nmosHV", cascode, cascode_y, w="2u", l="1u", ng="1")
        rect("metal1", x + 2.45, sink_y + 2.0, x + 2.61, cascode_y)
        rect("poly", cascode + 0.34, cascode_y + 2.18, cascode + 1.34, cascode_bar)
        drain = cascode + 1.53
        riser(drain, cascode_y + 1.0, center(cascode_strap[name]))
        rect("metal1", drain - 0.15, cascode_y + 0.8, drain + 0.15, cascode_y + 1.2)

    # substrate ties at the row ends
    for x in (origin - 2.2, origin + 5 * pitch + 3.98):
        pcell("ptap1", x, 1.9, w="1u", l="1u")
        stack(x + 0.5, 2.4)

    # gn from the xrn end down to the sink gates
    rect("metal1", xrn_left + 0.02, gate_bar, xrn_left + 0.98, xrn[0][1] + 0.15)

    # iref: wide metal2 from the top edge to the cascode gates
    rect("metal2", iref_x - 0.6, cascode_bar, iref_x + 0.6, HEIGHT)
    gate_contact(iref_x, cascode_bar + 0.2)
    rect("metal1", iref_x - 0.3, cascode_bar, iref_x + 0.3, cascode_bar + 0.4)
    square("via1", iref_x, cascode_bar + 0.2, 0.19)
    rect("metal1", xrn[-1][0] - 0.48, xrn[-1][2] - 0.15, iref_x + 0.5, 22.5)
    for dx in (-0.21, 0.21):
        square("via1", iref_x + dx, 22.32, 0.19)
    top.shapes(layer["metal2_text"]).insert(pya.DText("iref", pya.DTrans(iref_x, HEIGHT - 0.5)))

    # decoupling capacitors over the devices, plates dropped to the straps
    caps = [("vbt", "vdd"), ("vbp", "vdd"), ("vbpc", "vdd"), ("vbnc", "vss")]
    for i, (plate, bottom) in enumerate(caps):
        x = 0.5 + i * 23.6
        pcell("cmim", x + 0.6, 2.0, w="20u", l="20u")
        y = 21.2 if bottom == "vdd" else 2.6
        pcell("via_stack", x + 10.6, y, b_layer="Metal3", t_layer="Metal5", vn_columns=12, vn_rows=2)
        # the top plate leaves by a topmetal1 tab to a metal5 island in the gap
        island = x + 22.4
        y = center(plate)
        rect("metal5", island - 0.6, y - 0.82, island + 0.6, y + 0.82)
        pcell("via_stack", island, y, b_layer="Metal3", t_layer="Metal5", vn_columns=2, vn_rows=2)
        square("topvia1", island, y, 0.42)
        rect("topmetal1", x + 20.0, y - 0.82, island + 0.63, y + 0.82)

    return top
