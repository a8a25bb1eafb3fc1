import pya

LAYERS = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "via1": (19, 0),
          "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0), "via3": (49, 0), "metal4": (50, 0),
          "via4": (66, 0), "metal5": (67, 0), "topvia1": (125, 0), "topmetal1": (126, 0),
          "nwell": (31, 0), "psd": (14, 0), "thickox": (44, 0),
          "metal2_text": (10, 25), "metal3_text": (30, 25)}

WIDTH = 100.0
TRACK = 0.4
PITCH = 0.8
STRIP_GAP = 0.38       # strip pitch minus gate length in the kit's hv mos
UNIT_GAP = 0.42
CENTER_GAP = 1.0       # room for a gate contact between the two middle units
DUMMY_GAP = 0.6
# 0.2 um of salblock around each strip and 0.42 um between (Sal.b)
STRIP_SPACE = 0.84

# gate length and finger width of each device, as in cells/dvcc.sp
MOS = {"tail": (1.0, 10.0), "pair": (0.5, 10.0),
       "mc1": (1.0, 6.0), "mc2": (1.0, 6.0), "m1": (2.8, 11.5), "m2": (2.8, 11.5),
       "nx": (2.0, 6.0), "nxc": (1.0, 5.0), "pxc": (1.0, 8.0), "px": (3.0, 6.0),
       "nz": (2.0, 6.0), "nzc": (1.0, 5.0), "pzc": (1.0, 8.0), "pz": (3.0, 6.0)}

# width and total length of each resistor, drawn as two strips in series
RES = {"ra": (1.0, 16.3), "rm1": (2.0, 32.0), "rm2": (2.0, 32.0),
       "rnx": (2.0, 36.0), "rpx": (2.0, 36.0), "rnz": (2.0, 36.0), "rpz": (2.0, 36.0)}
RZ_STRIPS = 10
RZ_LENGTH = 160.0
XCC = 12.0
XCN = 14.0

# link columns (metal2) at the left edge; x and z run on to the top edge as ports
COLUMN = {"z": 0.5, "nd": 1.3, "n1": 2.1, "x": 2.9}
LEFT = 3.8


class Drawing:
    def __init__(self, layout):
        self.layout = layout
        self.cell = layout.create_cell("dvcc")
        self.layer = {name: layout.layer(*pair) for name, pair in LAYERS.items()}
        self.channel = {}
        self.taps = {}

    def box(self, name, x1, y1, x2, y2):
        self.cell.shapes(self.layer[name]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def text(self, name, string, x, y):
        self.cell.shapes(self.layer[name]).insert(pya.DText(string, x, y))

    def pcell(self, name, x, y, **params):
        device = self.layout.create_cell(name, "SG13_dev", params)
        self.cell.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans(x, y)))

    def via(self, number, x, y):
        self.box(f"via{number}", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        for metal in (number, number + 1):
            self.box(f"metal{metal}", x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def stack(self, x, y, low=1, high=3):
        for number in range(low, high):
            self.via(number, x, y)

    def vline(self, name, x, y1, y2, width=0.3):
        self.box(name, x - width / 2, y1, x + width / 2, y2)

    def hline(self, name, y, x1, x2, width=TRACK):
        self.box(name, x1, y - width / 2, x2, y + width / 2)

    def contact(self, x, y):
        self.box("cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        self.box("metal1", x - 0.15, y - 0.15, x + 0.15, y + 0.15)

    def tracks(self, name, nets, bottom):
        self.channel[name] = {net: bottom + PITCH * index for index, net in enumerate(nets)}
        return bottom + PITCH * (len(nets) - 1)

    def track(self, name, net):
        return self.channel[name][net]

    def tap(self, name, net, x, y_from):
        # metal1 from a strip end or contact to its track, then up to metal3
        y = self.track(name, net)
        self.vline("metal1", x, min(y - 0.2, y_from), max(y + 0.2, y_from))
        self.stack(x, y)
        self.taps.setdefault((name, net), []).append(x)

    def strap(self, net, y1, y2):
        self.box("metal3", 0, y1, WIDTH, y2)
        self.text("metal3_text", net, 1.0, (y1 + y2) / 2)
        return (y1 + y2) / 2


def span(length, fingers):
    return fingers * (length + STRIP_GAP) + 0.3


class Group:
    """Units of one row side by side, each unit one PCell, joined by one poly bar.

    units: (device, strip nets) from left to right. Units are aligned on the side of the bar, so a unit
    with wider fingers grows away from it.
    """

    def __init__(self, drawing, kind, x, y, units, bar_top, center=CENTER_GAP):
        self.strips = []
        self.units = []
        height = max(MOS[device][1] for device, _ in units)
        self.y = y
        self.bar_top = bar_top
        self.x = x
        middle = len(units) // 2
        for index, (device, nets) in enumerate(units):
            length, finger = MOS[device]
            bottom = y + height - finger if bar_top else y
            fingers = len(nets) - 1
            drawing.pcell(kind, x, bottom, w=f"{finger * fingers:g}u", l=f"{length:g}u", ng=str(fingers))
            for k, net in enumerate(nets):
                self.strips.append((x + 0.15 + k * (length + STRIP_GAP), net, bottom, bottom + finger))
            self.units.append((x, x + span(length, fingers)))
            x += span(length, fingers)
            if index < len(units) - 1:
                x += center if index == middle - 1 else UNIT_GAP
        self.end = x
        self.top = y + height
        if bar_top:
            self.bar = self.top + 0.15 + 0.215
            drawing.box("poly", self.x + 0.2, self.top + 0.15, self.end - 0.2, self.top + 0.58)
        else:
            self.bar = y - 0.15 - 0.215
            drawing.box("poly", self.x + 0.2, y - 0.58, self.end - 0.2, y - 0.15)

    def middle(self):
        half = len(self.units) // 2
        return (self.units[half - 1][1] + self.units[half][0]) / 2


def dummy(drawing, kind, x, y, device, bar_top):
    """one-finger dummy with its own bar; returns (x end, strip xs, bar y)"""
    length, finger = MOS[device]
    drawing.pcell(kind, x, y, w=f"{finger:g}u", l=f"{length:g}u", ng="1")
    strips = [x + 0.15, x + 0.15 + length + STRIP_GAP]
    end = x + span(length, 1)
    if bar_top:
        bar = y + finger + 0.365
        drawing.box("poly", x + 0.2, y + finger + 0.15, end - 0.2, y + finger + 0.58)
    else:
        bar = y - 0.365
        drawing.box("poly", x + 0.2, y - 0.58, end - 0.2, y - 0.15)
    drawing.contact((strips[0] + strips[1]) / 2, bar)
    drawing.hline("metal1", bar, strips[0] - 0.15, strips[1] + 0.15, 0.3)
    for strip in strips:
        drawing.vline("metal1", strip, min(bar, y + 0.3), max(bar, y + finger - 0.3))
    return end, strips, bar


def rppd(drawing, x, y, width, length):
    drawing.pcell("rppd", x, y, w=f"{width:g}u", l=f"{length:g}u", b="0")
    return x + width / 2, y - 0.28, y + length + 0.28


def link(drawing, heads, y, level, up):
    """nested metal1 arch joining two strip heads, level 0 at the heads"""
    (x1, w1), (x2, w2) = heads
    if level == 0:
        drawing.box("metal1", x1 - w1 / 2 + 0.02, y - 0.15, x2 + w2 / 2 - 0.02, y + 0.15)
        return
    rise = 0.8 * level if up else -0.8 * level
    for x in (x1, x2):
        drawing.vline("metal1", x, min(y, y + rise), max(y, y + rise), 0.4)
    drawing.hline("metal1", y + rise, x1 - 0.2, x2 + 0.2, 0.3)


def draw(layout):
    drawing = Drawing(layout)
    box, vline, hline, stack, via = drawing.box, drawing.vline, drawing.hline, drawing.stack, drawing.via

    # vss strap with the substrate tie under it
    y_vss = drawing.strap("vss", 0.0, 4.0)
    drawing.pcell("ptap1", 0.5, 1.75, w=f"{WIDTH - 1.0:g}u", l="0.5u")
    box("metal1", 0.5, 1.5, WIDTH - 0.5, 2.5)
    for i in range(int((WIDTH - 2) / 3) + 1):
        stack(1.5 + 3 * i, 2.0)

    # nmos rows: the mirror beside its cascodes, and above them the x and z stages beside theirs
    drawing.tracks("b", ["sm1", "sm2"], 4.8)
    low = 6.8
    mirror_height = max(MOS[name][1] for name in ("m1", "m2"))
    y_vbnc = drawing.strap("vbnc", low + mirror_height + 1.2, low + mirror_height + 2.7)
    top_m = drawing.tracks("m", ["md", "mo", "nd", "n1", "snx", "snz"], y_vbnc + 1.55)
    high = top_m + 1.1

    lower_dummies = []
    end, strips, bar = dummy(drawing, "nmosHV", LEFT, low, "mc1", False)
    lower_dummies.append((strips, bar))
    mirror_cascodes = Group(drawing, "nmosHV", end + UNIT_GAP, low,
                            [("mc1", ["md", "nd", "md"]), ("mc2", ["mo", "n1", "mo"]),
                             ("mc2", ["mo", "n1", "mo"]), ("mc1", ["md", "nd", "md"])], True)
    end, strips, bar = dummy(drawing, "nmosHV", mirror_cascodes.end + UNIT_GAP, low, "mc1", False)
    lower_dummies.append((strips, bar))
    split = end + 0.8

    end, strips, bar = dummy(drawing, "nmosHV", split + 0.8, low, "m1", False)
    lower_dummies.append((strips, bar))
    mirror = Group(drawing, "nmosHV", end + DUMMY_GAP, low,
                   [("m1", ["sm1", "md"]), ("m2", ["sm2", "mo"]), ("m2", ["mo", "sm2"]), ("m1", ["md", "sm1"])],
                   True, UNIT_GAP)
    end, strips, bar = dummy(drawing, "nmosHV", mirror.end + DUMMY_GAP, low, "m1", False)
    lower_dummies.append((strips, bar))
    for strips, bar in lower_dummies:
        vline("metal1", strips[0], 2.0, bar)

    for group, up in ((mirror_cascodes, {"md", "mo", "nd", "n1"}), (mirror, {"md", "mo"})):
        for x, net, bottom, top in group.strips:
            if net in up:
                drawing.tap("m", net, x, top - 0.3)
            else:
                drawing.tap("b", net, x, bottom + 0.3)
    # mirror gate from a source strip, cascode gates from between the middle units
    gate = mirror.strips[2][0]
    drawing.contact(gate, mirror.bar)
    drawing.tap("m", "nd", gate, mirror.bar)
    gate = mirror_cascodes.middle()
    drawing.contact(gate, mirror_cascodes.bar)

    upper_dummies = []
    end, strips, upper_bar = dummy(drawing, "nmosHV", LEFT, high, "nxc", False)
    upper_dummies.append(strips)
    stage_cascodes = Group(drawing, "nmosHV", end + UNIT_GAP, high,
                           [("nxc", ["nx", "x", "nx"]), ("nzc", ["nz", "z", "nz"]),
                            ("nzc", ["nz", "z", "nz"]), ("nxc", ["nx", "x", "nx"])], False)
    end, strips, _ = dummy(drawing, "nmosHV", stage_cascodes.end + UNIT_GAP, high, "nxc", False)
    upper_dummies.append(strips)
    end, strips, _ = dummy(drawing, "nmosHV", split + 0.8, high, "nx", False)
    upper_dummies.append(strips)
    stages = Group(drawing, "nmosHV", end + DUMMY_GAP, high,
                   [("nx", ["snx", "nx", "snx"]), ("nz", ["snz", "nz", "snz"]),
                    ("nz", ["snz", "nz", "snz"]), ("nx", ["snx", "nx", "snx"])], False, UNIT_GAP)
    end_high, right_dummy, right_bar = dummy(drawing, "nmosHV", stages.end + DUMMY_GAP, high, "nx", False)
    top_high = max(stage_cascodes.top, stages.top)

    # the upper dummies drop to the vss pins of the dummies below them, which share their left strip
    for strips in upper_dummies:
        vline("metal1", strips[0], low + 1.0, high + 0.3)

    # substrate ties of the upper row: one in the gap between its groups, one at its right end
    tie_x = split
    drawing.pcell("ptap1", tie_x - 0.25, high + 1.0, w="0.5u", l="3u")
    vline("metal1", tie_x, 2.0, high + 3.8)
    hline("metal1", upper_bar, stage_cascodes.end, split + 1.6, 0.3)
    right_tie = end_high + 0.8
    drawing.pcell("ptap1", right_tie - 0.25, high + 1.0, w="0.5u", l="3u")
    vline("metal1", right_tie, 2.0, high + 3.8)
    hline("metal1", right_bar, right_dummy[1], right_tie + 0.15, 0.3)

    top_t = drawing.tracks("t", ["nx", "nz", "x", "z"], top_high + 0.8)
    for x, net, bottom, top in stage_cascodes.strips:
        drawing.tap("t", net, x, top - 0.3)
    for x, net, bottom, top in stages.strips:
        if net in ("nx", "nz"):
            drawing.tap("t", net, x, top - 0.3)
        else:
            drawing.tap("m", net, x, bottom + 0.3)
    gate = stages.strips[1][0]
    drawing.contact(gate, stages.bar)
    drawing.tap("m", "n1", gate, stages.bar)
    # both cascode gates meet on the vbnc strap
    gate = stage_cascodes.middle()
    drawing.contact(gate, stage_cascodes.bar)
    vline("metal1", gate, mirror_cascodes.bar, stage_cascodes.bar)
    stack(gate, y_vbnc)

    box("thickox", LEFT - 0.6, low - 1.0, right_tie + 0.6, top_high + 0.62)

    # source resistors of the mirror and the stages, each pair ABBA between dummies
    strips = [("dummy", RES["rm1"][0], RES["rm1"][1] / 2)]
    for group in (("rm1", "rm2", "rm2", "rm1"), ("rnx", "rnz", "rnz", "rnx"), ("rpx", "rpz", "rpz", "rpx")):
        strips += [(name, RES[name][0], RES[name][1] / 2) for name in group]
        strips.append(("dummy", RES[group[0]][0], RES[group[-1]][1] / 2))
    x = right_tie + 1.2
    y_res = low + 0.2
    heads = []
    for name, width, length in strips:
        center, bottom, top = rppd(drawing, x, y_res, width, length)
        heads.append((center, width, bottom, top))
        x += width + STRIP_SPACE

    def heads_of(left, right):
        return [heads[left][:2], heads[right][:2]]

    # terminals: mirror and nmos resistors at the bottom, pmos resistors at the top
    for k in (0, 5, 10, 15):
        center, width, low_end, high_end = heads[k]
        vline("metal1", center, 2.0, low_end, 0.4)
        via(1, center, low_end)
        via(1, center, high_end)
        vline("metal2", center, low_end, high_end, 0.4)
    for k in (3, 4, 8, 9):
        center, width, low_end, _ = heads[k]
        vline("metal1", center, 2.0, low_end, 0.4)
    for k, net in ((1, "sm1"), (2, "sm2")):
        center, width, low_end, _ = heads[k]
        drawing.tap("b", net, center, low_end)
    for k, net in ((6, "snx"), (7, "snz")):
        center, width, low_end, _ = heads[k]
        via(1, center, low_end)
        y = drawing.track("m", net)
        vline("metal2", center, low_end, y + 0.2, 0.4)
        via(2, center, y)
        drawing.taps.setdefault(("m", net), []).append(center)
    for outer, inner in ((1, 2), (6, 7)):
        link(drawing, heads_of(inner, inner + 1), heads[inner][3], 0, True)
        link(drawing, heads_of(outer, outer + 3), heads[outer][3], 1, True)
    link(drawing, heads_of(12, 13), heads[12][2], 0, False)
    link(drawing, heads_of(11, 14), heads[11][2], 1, False)
    link(drawing, heads_of(11, 12), heads[11][3], 0, True)

    # p band: load and cascode row, straps, load and tail row
    y_p1 = top_t + 0.9
    load_height = max(MOS[name][1] for name in ("px", "pz"))
    cascode_height = max(MOS[name][1] for name in ("pxc", "pzc"))
    top_u = drawing.tracks("u", ["spx", "spz", "px", "pz"], y_p1 + max(load_height, cascode_height) + 1.4)
    y_vbpc = drawing.strap("vbpc", top_u + 0.7, top_u + 2.2)
    y_vdd = drawing.strap("vdd", top_u + 2.8, top_u + 6.8)
    y_vbp = drawing.strap("vbp", top_u + 7.4, top_u + 8.9)
    y_vbt = drawing.strap("vbt", top_u + 9.5, top_u + 11.0)
    y_p2 = top_u + 12.0

    vdd_pins = []
    end, strips, bar = dummy(drawing, "pmosHV", LEFT, y_p1, "px", True)
    vdd_pins.append((strips[0], bar))
    loads_low = Group(drawing, "pmosHV", end + DUMMY_GAP, y_p1,
                      [("px", ["spx", "px"] * 4 + ["spx"]), ("pz", ["spz", "pz"] * 4 + ["spz"])], True)
    end, strips, bar = dummy(drawing, "pmosHV", loads_low.end + DUMMY_GAP, y_p1, "px", True)
    vdd_pins.append((strips[1], bar))
    end, strips, bar = dummy(drawing, "pmosHV", end + 1.0, y_p1, "pxc", True)
    vdd_pins.append((strips[0], bar))
    cascodes = Group(drawing, "pmosHV", end + UNIT_GAP, y_p1,
                     [("pxc", ["px", "x", "px"]), ("pzc", ["pz", "z", "pz"]),
                      ("pzc", ["pz", "z", "pz"]), ("pxc", ["px", "x", "px"])], True, UNIT_GAP)
    end_p1, strips, bar = dummy(drawing, "pmosHV", cascodes.end + UNIT_GAP, y_p1, "pxc", True)
    vdd_pins.append((strips[1], bar))
    for x, net, bottom, top in loads_low.strips:
        drawing.tap("u", net, x, top - 0.3)
    for x, net, bottom, top in cascodes.strips:
        if net in ("x", "z"):
            drawing.tap("t", net, x, bottom + 0.3)
        else:
            drawing.tap("u", net, x, top - 0.3)
    gate = loads_low.middle()
    drawing.contact(gate, loads_low.bar)
    gate_loads = gate
    gate = cascodes.strips[1][0]
    drawing.contact(gate, cascodes.bar)
    vline("metal1", gate, cascodes.bar, y_vbpc + 0.2)
    stack(gate, y_vbpc)

    # the upper loads sit 2 um over, so their strips pass clear of the lower row's strips and gate line
    shift = 2.0
    end, strips, bar = dummy(drawing, "pmosHV", LEFT + shift, y_p2, "px", False)
    vdd_pins.append((strips[0], bar))
    loads_high = Group(drawing, "pmosHV", end + DUMMY_GAP, y_p2,
                       [("pz", ["spz", "pz"] * 4 + ["spz"]), ("px", ["spx", "px"] * 4 + ["spx"])], False)
    end, strips, bar = dummy(drawing, "pmosHV", loads_high.end + DUMMY_GAP, y_p2, "px", False)
    vdd_pins.append((strips[1], bar))
    end, strips, bar = dummy(drawing, "pmosHV", end + 1.0, y_p2, "tail", False)
    vdd_pins.append((strips[0], bar))
    # drains in the order ta tb tb ta tb ta ta tb: same centroid and one edge finger each
    order = ["ta", "tb", "tb", "ta", "tb", "ta", "ta", "tb"]
    tail_strips = ["vdd"]
    for net in order:
        tail_strips += [net, "vdd"]
    tails = Group(drawing, "pmosHV", end + UNIT_GAP, y_p2, [("tail", tail_strips)], False)
    end_p2, strips, bar = dummy(drawing, "pmosHV", tails.end + UNIT_GAP, y_p2, "tail", False)
    vdd_pins.append((strips[1], bar))
    top_p2 = max(loads_high.top, tails.top)
    for x, net, bottom, top in loads_high.strips:
        drawing.tap("u", net, x, bottom + 0.3)
    vline("metal1", gate_loads, loads_low.bar, y_vbp + 0.2)
    stack(gate_loads, y_vbp)
    gate = loads_high.middle()
    drawing.contact(gate, loads_high.bar)
    vline("metal1", gate, y_vbp - 0.2, loads_high.bar)
    stack(gate, y_vbp)
    gate = tails.strips[1][0]
    drawing.contact(gate, tails.bar)
    vline("metal1", gate, y_vbt - 0.2, tails.bar)
    stack(gate, y_vbt)

    top_h = drawing.tracks("h", ["ta", "tb", "n1", "nd"], top_p2 + 0.8)
    vdd_sources = []
    for x, net, bottom, top in tails.strips:
        if net == "vdd":
            vline("metal1", x, y_vdd - 0.2, bottom + 0.3)
            vdd_sources.append(x)
        else:
            drawing.tap("h", net, x, top - 0.3)
    for x, bar in vdd_pins:
        vline("metal1", x, min(bar, y_vdd - 0.2), max(bar, y_vdd + 0.2))

    # well ties under the vdd strap, over lower load strips (which end below it) and on tail sources
    lower = [x for x, _, _, _ in loads_low.strips]
    ties = [lower[2], lower[7], lower[-8], lower[-3], vdd_sources[2], vdd_sources[-3]]
    for x in ties:
        drawing.pcell("ntap1", x - 0.5, y_vdd - 0.5, w="1u", l="1u")
    # pins closer than a via pitch share one stack
    pins = sorted(set([x for x, _ in vdd_pins] + vdd_sources + ties))
    first = pins[0]
    for x, following in zip(pins, pins[1:] + [None]):
        if following is not None and following - x < 0.8:
            continue
        hline("metal1", y_vdd, first - 0.15, x + 0.15, 0.4)
        stack(first, y_vdd)
        first = following

    right_p = max(end_p1, end_p2)
    box("nwell", LEFT - 1.2, y_p1 - 2.0, right_p + 1.2, top_p2 + 0.8)
    box("psd", LEFT - 0.3, y_p1 - 0.4, end_p1 + 0.3, y_p1 + max(load_height, cascode_height) + 0.4)
    box("psd", LEFT - 0.3, y_p2 - 0.4, end_p2 + 0.3, top_p2 + 0.4)
    box("thickox", LEFT - 1.2, y_p1 - 1.0, right_p + 1.2, top_p2 + 0.62)

    # pmos source resistors: vdd and their sources up on metal2 columns past the p rows; the vdd column
    # lands low on its strap, clear of the tail stacks on the strap's centre line
    for net, k in (("spz", 13), ("spx", 14), ("vdd", 12)):
        center, width, _, high_end = heads[k]
        via(1, center, high_end)
        if net == "vdd":
            vline("metal2", center, high_end, y_vdd - 1.0, 0.4)
            via(2, center, y_vdd - 1.2)
        else:
            y = drawing.track("u", net)
            vline("metal2", center, high_end, y + 0.2, 0.4)
            via(2, center, y)
            drawing.taps.setdefault(("u", net), []).append(center)

    # pairs: eight halves, each in its own n-well tied to its source, 1.8 um clear of the load well (NW.b1)
    y_pair = max(top_h + 0.1, top_p2 + 0.8 + 1.8 + 0.62)
    pair_top = y_pair + MOS["pair"][1]
    gate_bar = pair_top + 0.365
    source_bar = gate_bar + 0.6
    well_top = source_bar + 2.25
    top_s = drawing.tracks("s", ["sa1", "sa2", "sb1", "sb2"], well_top + 0.8)
    top_g = drawing.tracks("g", ["a1", "a2"], top_s + PITCH)
    gate_track = {"y1": "a1", "xs": "a1", "y2": "a2", "ref": "a2"}

    rz_left = LEFT
    rz_pitch = 1.0 + STRIP_SPACE
    pair_left = rz_left + (RZ_STRIPS - 1) * rz_pitch + 1.0 + 0.2 + 1.04
    halves = [("n1", "y1", "sa1"), ("nd", "y2", "sa2"), ("nd", "y2", "sa2"), ("n1", "y1", "sa1"),
              ("nd", "xs", "sb1"), ("n1", "ref", "sb2"), ("n1", "ref", "sb2"), ("nd", "xs", "sb1")]
    length, finger = MOS["pair"]
    half_width = span(length, 4)
    well_pitch = half_width + 1.24 + 1.8
    ports = {}
    gates = {}
    for i, (drain, gate, source) in enumerate(halves):
        x = pair_left + 0.62 + i * well_pitch
        drawing.pcell("pmosHV", x, y_pair, w=f"{4 * finger:g}u", l=f"{length:g}u", ng="4")
        strips = [x + 0.15 + k * (length + STRIP_GAP) for k in range(5)]
        box("poly", x + 0.34, pair_top + 0.15, x + half_width - 0.34, pair_top + 0.58)
        drawing.contact(strips[1], gate_bar)
        for strip in (strips[1], strips[3]):
            drawing.tap("h", drain, strip, y_pair + 0.3)
        for strip in (strips[0], strips[2], strips[4]):
            vline("metal1", strip, pair_top - 0.3, source_bar + 0.3)
        box("metal1", strips[0] - 0.15, source_bar, strips[4] + 0.15, source_bar + 0.3)
        tie = x + half_width / 2 - 0.5
        drawing.pcell("ntap1", tie, source_bar + 0.6, w="1u", l="1u")
        box("metal1", tie, source_bar, tie + 1.0, source_bar + 1.0)
        box("nwell", x - 0.62, y_pair - 0.62, x + half_width + 0.62, well_top)
        drawing.tap("s", source, strips[4], source_bar)
        # gate up on metal2 to its gate track
        via(1, strips[1], gate_bar + 0.1)
        y = drawing.track("g", gate_track[gate])
        vline("metal2", strips[1], gate_bar, y + 0.2)
        via(2, strips[1], y)
        gates.setdefault(gate, []).append(strips[1])
        ports.setdefault(gate, strips[1])
    last = pair_left + 0.62 + 7 * well_pitch + half_width
    box("thickox", pair_left - 0.4, y_pair - 1.0, last + 1.0, well_top + 0.3)

    # degeneration strips of the pairs, each resistor two halves about the row's centre between dummies;
    # the halves are joined at the bottom, so the tail and source ends leave at the top, clear of the tail drains
    row = ["dummy", "a1", "a2", "b1", "b2", "b2", "b1", "a2", "a1", "dummy"]
    width, length = RES["ra"][0], RES["ra"][1] / 2
    x = last + 0.62 + 1.02
    y_ra = y_pair + 2.5
    pair_heads = []
    for name in row:
        pair_heads.append(rppd(drawing, x, y_ra, width, length))
        x += width + STRIP_SPACE
    drawing.tracks("r", ["ta", "tb"], pair_heads[0][2] + 0.9)
    ends = ["ta", "ta", "ta", "tb", "tb", "sb2", "sb1", "sa2", "sa1", "tb"]
    for k, net in enumerate(ends):
        center, low_end, high_end = pair_heads[k]
        drawing.tap("r" if net in ("ta", "tb") else "s", net, center, high_end)
    for k in (0, 9):
        center, low_end, high_end = pair_heads[k]
        via(1, center, high_end)
        via(1, center, low_end)
        vline("metal2", center, low_end, high_end, 0.4)
    for level, (left, right) in enumerate(((4, 5), (3, 6), (2, 7), (1, 8))):
        link(drawing, [(pair_heads[left][0], width), (pair_heads[right][0], width)], pair_heads[left][1], level, False)
    # tail lines up to the strips on metal2 at the row ends
    for net, x in (("ta", pair_heads[0][0] - width / 2 - 0.5), ("tb", pair_heads[-1][0] + width / 2 + 0.6)):
        low_y, high_y = drawing.track("h", net), drawing.track("r", net)
        via(2, x, low_y)
        via(2, x, high_y)
        vline("metal2", x, low_y, high_y, 0.4)
        drawing.taps.setdefault(("h", net), []).append(x)
        drawing.taps.setdefault(("r", net), []).append(x)

    # nulling resistor rz folded into strips, x at the top of the first, cz at the top of the last
    y_rz = y_pair + 0.9
    rz_heads = []
    for k in range(RZ_STRIPS):
        rz_heads.append(rppd(drawing, rz_left + k * rz_pitch, y_rz, 1.0, RZ_LENGTH / RZ_STRIPS))
    for k in range(RZ_STRIPS - 1):
        end = 1 if k % 2 == 0 else 2
        y = rz_heads[k][end]
        box("metal1", rz_heads[k][0] - 0.48, y - 0.15, rz_heads[k + 1][0] + 0.48, y + 0.15)
    x_head = rz_heads[0]
    via(1, x_head[0], x_head[2])
    hline("metal2", x_head[2], COLUMN["x"] - 0.2, x_head[0] + 0.2)

    # xcc over rz: metal5 plate (n1) down to the n1 track, top plate (cz) out to an island over the last strip
    cap_x = (rz_heads[0][0] + rz_heads[-1][0]) / 2 - XCC / 2
    cap_y = y_rz + RZ_LENGTH / RZ_STRIPS / 2 - XCC / 2
    drawing.pcell("cmim", cap_x, cap_y, w=f"{XCC:g}u", l=f"{XCC:g}u")
    drop = cap_x + 2.0
    y = drawing.track("h", "n1")
    box("metal5", drop - 0.6, y - 0.4, drop + 0.6, cap_y)
    drawing.pcell("via_stack", drop, y, b_layer="Metal3", t_layer="Metal5", vn_columns=2, vn_rows=2)
    drawing.taps.setdefault(("h", "n1"), []).append(drop)
    island_x, island_y = rz_heads[-1][0], rz_heads[-1][2] + 1.3
    box("metal5", island_x - 0.6, island_y - 0.82, island_x + 0.6, island_y + 0.82)
    box("topvia1", island_x - 0.21, island_y - 0.21, island_x + 0.21, island_y + 0.21)
    box("topmetal1", cap_x + XCC - 2.0, cap_y + XCC - 2.0, island_x + 0.82, island_y + 0.82)
    drawing.pcell("via_stack", island_x, island_y, b_layer="Metal1", t_layer="Metal5", vn_columns=2, vn_rows=2)
    vline("metal1", island_x, rz_heads[-1][2], island_y, 0.6)

    # xcn over the mirror's source resistors: top plate (n1) up to the n1 track, metal5 plate down to vss
    center = (heads[1][0] + heads[4][0]) / 2
    cap_x = center - XCN / 2
    cap_y = y_res + RES["rm1"][1] / 4 - XCN / 2
    drawing.pcell("cmim", cap_x, cap_y, w=f"{XCN:g}u", l=f"{XCN:g}u")
    y = drawing.track("m", "n1")
    box("metal5", center - 0.6, y - 0.82, center + 0.6, y + 0.82)
    box("topvia1", center - 0.21, y - 0.21, center + 0.21, y + 0.21)
    box("topmetal1", center - 0.82, cap_y + XCN - 1.0, center + 0.82, y + 0.82)
    drawing.pcell("via_stack", center, y, b_layer="Metal3", t_layer="Metal5", vn_columns=2, vn_rows=2)
    drawing.taps.setdefault(("m", "n1"), []).append(center)
    drop = cap_x + 2.0
    box("metal5", drop - 0.6, y_vss - 1.0, drop + 0.6, cap_y)
    drawing.pcell("via_stack", drop, y_vss, b_layer="Metal3", t_layer="Metal5", vn_columns=2, vn_rows=2)

    height = round(max(top_g + 1.9, island_y + 1.3), 1)

    # tracks, link columns and ports
    linked = {("m", "nd"): "nd", ("h", "nd"): "nd", ("m", "n1"): "n1", ("h", "n1"): "n1",
              ("t", "x"): "x", ("t", "z"): "z"}
    for (name, net), xs in drawing.taps.items():
        y = drawing.track(name, net)
        low_x, high_x = min(xs), max(xs)
        if (name, net) in linked:
            column = COLUMN[linked[(name, net)]]
            low_x = min(low_x, column)
            via(2, column, y)
        hline("metal3", y, low_x - 0.2, high_x + 0.2)
    for net in ("nd", "n1"):
        vline("metal2", COLUMN[net], drawing.track("m", net) - 0.2, drawing.track("h", net) + 0.2, 0.4)
    for net in ("x", "z"):
        vline("metal2", COLUMN[net], drawing.track("t", net) - 0.2, height, 0.4)
        vline("metal2", COLUMN[net], top_h + 0.6, height, 1.0)
    for gate, xs in gates.items():
        y = drawing.track("g", gate_track[gate])
        hline("metal3", y, min(xs) - 0.2, max(xs) + 0.2)
    for gate, x in ports.items():
        y = drawing.track("g", gate_track[gate])
        vline("metal2", x, y - 0.2, height, 1.0)

    for net, x in list(ports.items()) + [("x", COLUMN["x"]), ("z", COLUMN["z"])]:
        drawing.text("metal2_text", net, x, height - 0.5)
    return drawing.cell
