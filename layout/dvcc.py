import pya

LAY = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "M1": (8, 0), "V1": (19, 0),
       "M2": (10, 0), "V2": (29, 0), "M3": (30, 0), "V3": (49, 0), "M4": (50, 0),
       "V4": (66, 0), "M5": (67, 0), "TV1": (125, 0), "TM1": (126, 0), "NWell": (31, 0),
       "pSD": (14, 0), "TGO": (44, 0), "M2T": (10, 25), "M3T": (30, 25)}

W = 100.0      # cell width
TW = 0.4       # track width
HV = 0.38      # strip pitch minus gate length in the kit's HV MOS


class Cell:
    def __init__(self, ly):
        self.ly = ly
        self.c = ly.create_cell("dvcc")
        self.li = {k: ly.layer(*v) for k, v in LAY.items()}

    def box(self, lay, x1, y1, x2, y2):
        self.c.shapes(self.li[lay]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def text(self, lay, s, x, y):
        self.c.shapes(self.li[lay]).insert(pya.DText(s, x, y))

    def pcell(self, name, params, x, y, rot=0):
        pc = self.ly.create_cell(name, "SG13_dev", params)
        self.c.insert(pya.DCellInstArray(pc.cell_index(), pya.DTrans(rot, False, x, y)))
        return pc

    # wiring helpers
    def via(self, n, x, y):
        """one via n (1: M1-M2, 2: M2-M3, 3: M3-M4, 4: M4-M5) with pads on both metals"""
        self.box("V%d" % n, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        for m in (n, n + 1):
            self.box("M%d" % m, x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def stack(self, x, y, lo=1, hi=3):
        for n in range(lo, hi):
            self.via(n, x, y)

    def vline(self, lay, x, y1, y2, w=0.3):
        self.box(lay, x - w / 2, y1, x + w / 2, y2)

    def hline(self, lay, y, x1, x2, w=TW):
        self.box(lay, x1, y - w / 2, x2, y + w / 2)


def mos(cl, kind, x0, y0, l, wf, ng):
    """one HV MOS PCell with its Activ lower left at (x0, y0); returns the strip centres"""
    cl.pcell(kind, {"w": "%gu" % (wf * ng), "l": "%gu" % l, "ng": "%d" % ng}, x0, y0)
    return [x0 + 0.15 + i * (l + HV) for i in range(ng + 1)]


def width(l, ng):
    return ng * (l + HV) + 0.3


def polybar(cl, x1, x2, y0, wf, top):
    """poly bar joining the gate fingers above (top) or below the Activ y0..y0+wf; returns its contact y"""
    if top:
        yb = y0 + wf + 0.15
        cl.box("GatPoly", x1, yb, x2, yb + 0.43)
        return yb + 0.215
    yb = y0 - 0.15
    cl.box("GatPoly", x1, yb - 0.43, x2, yb)
    return yb - 0.215


def gatecont(cl, x, y):
    cl.box("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    cl.box("M1", x - 0.15, y - 0.15, x + 0.15, y + 0.15)


class Row:
    """Device groups side by side along one row; strips are joined to tracks by the caller."""

    def __init__(self, cl, kind, y0):
        self.cl, self.kind, self.y0 = cl, kind, y0
        self.pins = []   # (x, net, side) strip ends: side +1 up, -1 down

    def group(self, x0, l, wf, units, gate, up, down, gate_side, gate_x=None):
        """units: list of strip-net lists, each one PCell (shared diffusion), placed from x0 with 0.42 gaps.
        Strips whose net is in up go up, in down go down. The poly bar is on gate_side (+1 top, -1 bottom)
        across all units; one gate contact at gate_x (index into all strips) unless gate is None.
        Returns (x_end, strip xs, gate contact (x, y))."""
        cl, y0 = self.cl, self.y0
        xs_all, x = [], x0
        first = None
        for strips in units:
            xs = mos(cl, self.kind, x, y0, l, wf, len(strips) - 1)
            for sx, n in zip(xs, strips):
                xs_all.append((sx, n))
                self.pins.append((sx, n, +1 if n in up else -1, wf))
            if first is None:
                first = x
            x += width(l, len(strips) - 1) + 0.42
        x_end = x - 0.42
        gy = polybar(cl, first, x_end, y0, wf, gate_side > 0)
        g = None
        if gate_x is not None:
            gx = xs_all[gate_x][0]
            gatecont(cl, gx, gy)
            g = (gx, gy)
        return x_end, xs_all, g

    def dummy(self, x0, l, wf, rail, rail_side):
        """one-finger dummy, all terminals to the rail on rail_side; returns x_end"""
        cl, y0 = self.cl, self.y0
        xs = mos(cl, self.kind, x0, y0, l, wf, 1)
        gy = polybar(cl, x0, x0 + width(l, 1), y0, wf, rail_side > 0)
        gx = (xs[0] + xs[1]) / 2
        gatecont(cl, gx, gy)
        cl.hline("M1", gy, xs[0] - 0.15, xs[1] + 0.15, 0.3)
        for sx in xs + [gx]:
            self.pins.append((sx, rail, rail_side, wf))
        return x0 + width(l, 1)


def draw(layout):
    cl = Cell(layout)
    ext = {}   # net -> list of (x, y) points joined on Metal3 tracks

    # straps (Metal3, whole width)
    def strap(net, y1, y2):
        cl.box("M3", 0, y1, W, y2)
        cl.text("M3T", net, 1.0, (y1 + y2) / 2)
        return (y1 + y2) / 2

    y_vss = strap("vss", 0.0, 4.0)
    y_vbnc = strap("vbnc", 4.6, 6.1)
    # ptap strip under vss, joined to the strap
    cl.pcell("ptap1", {"w": "%gu" % (W - 1.0), "l": "0.5u"}, 0.5, 1.75)
    cl.box("M1", 0.5, 1.5, W - 0.5, 2.5)
    for i in range(int((W - 2) / 3) + 1):
        cl.stack(1.5 + 3 * i, 2.0)

    # channel below N1: tracks
    tB = {"x": 6.9, "z": 7.7, "n1": 8.5, "nd": 9.3}
    yN1 = 10.5
    tT = {"md": yN1 + 6.8, "mo": yN1 + 7.6, "nx": yN1 + 6.8, "nz": yN1 + 7.6}

    # left margin link columns (Metal2)
    col = {"nd": 0.6, "n1": 1.4, "px": 2.2, "pz": 3.0, "z": 4.2, "x": 5.6}
    x0 = 6.4

    # row N1 (NMOS)
    n1r = Row(cl, "nmosHV", yN1)
    x = x0
    x = n1r.dummy(x, 4, 4, "vss", -1) + 0.6
    xe, s_m, g_m = n1r.group(x, 4, 4, [["md", "vss", "mo", "vss", "md"]], "nd",
                              up={"md", "mo"}, down={"vss"}, gate_side=-1, gate_x=2)
    x = n1r.dummy(xe + 0.6, 4, 4, "vss", -1) + 1.0
    x = n1r.dummy(x, 1, 4, "vss", -1) + 0.42
    xe, s_mc, g_mc = n1r.group(x, 1, 4, [["nd", "md"], ["n1", "mo"], ["nd", "md"], ["n1", "mo"]], "vbnc",
                               up={"md", "mo"}, down={"nd", "n1"}, gate_side=-1, gate_x=1)
    x = n1r.dummy(xe + 0.42, 1, 4, "vss", -1) + 1.0
    x = n1r.dummy(x, 1, 6, "vss", -1) + 0.42
    xe, s_nxc, g_nxc = n1r.group(x, 1, 6, [["x", "nx"], ["z", "nz"], ["x", "nx"], ["z", "nz"]], "vbnc",
                                 up={"nx", "nz"}, down={"x", "z"}, gate_side=-1, gate_x=1)
    x = n1r.dummy(xe + 0.42, 1, 6, "vss", -1) + 1.0
    x = n1r.dummy(x, 4, 6, "vss", -1) + 0.6
    xe, s_nx, g_nx = n1r.group(x, 4, 6, [["nx", "vss", "nz", "vss", "nx"]], "n1",
                               up={"nx", "nz"}, down={"vss"}, gate_side=-1, gate_x=2)
    xN1 = n1r.dummy(xe + 0.6, 4, 6, "vss", -1)
    cl.box("TGO", x0 - 0.6, yN1 - 1.0, xN1 + 0.6, yN1 + 6.6)

    # N1 wiring: drains/sources up to tT tracks, down to tB tracks or vss
    for sx, n, side, wf in n1r.pins:
        if side > 0:
            cl.vline("M1", sx, yN1 + wf - 0.3, tT[n] + 0.2)
            cl.stack(sx, tT[n])
            ext.setdefault(("T", n), []).append(sx)
        elif n == "vss":
            cl.vline("M1", sx, 2.0, yN1 + 0.3)
        else:
            cl.vline("M1", sx, tB[n] - 0.2, yN1 + 0.3)
            cl.stack(sx, tB[n])
            ext.setdefault(("B", n), []).append(sx)
    # gates
    for (gx, gy), net in ((g_m, "nd"), (g_nx, "n1")):
        cl.vline("M1", gx, tB[net] - 0.2, gy)
        cl.stack(gx, tB[net])
        ext.setdefault(("B", net), []).append(gx)
    for gx, gy in (g_mc, g_nxc):
        cl.vline("M1", gx, y_vbnc - 0.2, gy)
        cl.stack(gx, y_vbnc)

    # row P1 (PMOS): loads half 1 and cascodes, poly bars on top
    tP = {"px": yN1 + 9.0, "pz": yN1 + 9.8}
    yP1 = yN1 + 11.0
    p1 = Row(cl, "pmosHV", yP1)
    x = x0
    x = p1.dummy(x, 4, 6, "vdd", +1) + 0.6
    xe, s_l1, g_l1 = p1.group(x, 4, 6, [["vdd", "px", "vdd", "pz"] * 3 + ["vdd"]], "vbp",
                              up={"vdd"}, down={"px", "pz"}, gate_side=+1, gate_x=1)
    x = p1.dummy(xe + 0.6, 4, 6, "vdd", +1) + 1.0
    x = p1.dummy(x, 1, 8, "vdd", +1) + 0.42
    xe, s_c, g_c = p1.group(x, 1, 8, [["px", "x"], ["pz", "z"]] * 3, "vbpc",
                            up={"x", "z"}, down={"px", "pz"}, gate_side=+1, gate_x=2)
    xP1 = p1.dummy(xe + 0.42, 1, 8, "vdd", +1)
    # channel above P1
    tU = {"x": yP1 + 9.1, "z": yP1 + 9.9}
    y_vbpc = strap("vbpc", yP1 + 10.6, yP1 + 12.1)
    yV = yP1 + 12.7               # vdd strap bottom
    y_vdd = strap("vdd", yV, yV + 4.0)
    y_vbp = strap("vbp", yV + 4.6, yV + 6.1)
    y_vbt = strap("vbt", yV + 6.7, yV + 8.2)
    yP2 = yV + 9.2
    # ntap strip under vdd, joined to the strap
    cl.pcell("ntap1", {"w": "%gu" % (W - 2.0), "l": "1u"}, 1.0, yV + 1.5)
    cl.box("M1", 1.0, yV + 0.4, W - 1.0, yV + 3.6)
    for sx, n, side, wf in p1.pins:
        if side > 0:
            if n == "vdd":
                cl.vline("M1", sx, yP1 + wf - 0.3, yV + 1.0)
            else:
                cl.vline("M1", sx, yP1 + wf - 0.3, tU[n] + 0.2)
                cl.stack(sx, tU[n])
                ext.setdefault(("U", n), []).append(sx)
        else:
            cl.vline("M1", sx, tP[n] - 0.2, yP1 + 0.3)
            cl.stack(sx, tP[n])
            ext.setdefault(("P", n), []).append(sx)
    # loads half 1 gate: Metal2 up to vbp over the vdd strap
    cl.via(1, g_l1[0], g_l1[1] + 0.1)
    cl.vline("M2", g_l1[0], g_l1[1], y_vbp + 0.2)
    cl.via(2, g_l1[0], y_vbp)
    cl.vline("M1", g_c[0], g_c[1], y_vbpc + 0.2)
    cl.stack(g_c[0], y_vbpc)

    # row P2: loads half 2 and tails, poly bars below
    p2 = Row(cl, "pmosHV", yP2)
    x = x0
    x = p2.dummy(x, 4, 6, "vdd", -1) + 0.6
    xe, s_l2, g_l2 = p2.group(x, 4, 6, [["vdd", "pz", "vdd", "px"] * 3 + ["vdd"]], "vbp",
                              up={"px", "pz"}, down={"vdd"}, gate_side=-1, gate_x=1)
    x = p2.dummy(xe + 0.6, 4, 6, "vdd", -1) + 1.0
    x = p2.dummy(x, 1, 10, "vdd", -1) + 0.42
    xe, s_t, g_t = p2.group(x, 1, 10, [["vdd", "ta", "vdd", "tb"] * 4 + ["vdd"]], "vbt",
                            up={"ta", "tb"}, down={"vdd"}, gate_side=-1, gate_x=1)
    xP2 = p2.dummy(xe + 0.42, 1, 10, "vdd", -1)
    tH = {"px": yP2 + 11.0, "pz": yP2 + 11.8, "ta": yP2 + 11.0, "tb": yP2 + 11.8,
          "n1": yP2 + 13.0, "nd": yP2 + 13.8}
    for sx, n, side, wf in p2.pins:
        if side < 0:
            cl.vline("M1", sx, yV + 3.0, yP2 + 0.3)
        else:
            cl.vline("M1", sx, yP2 + wf - 0.3, tH[n] + 0.2)
            cl.stack(sx, tH[n])
            ext.setdefault(("H", n), []).append(sx)
    cl.vline("M1", g_l2[0], y_vbp - 0.2, g_l2[1])
    cl.stack(g_l2[0], y_vbp)
    cl.vline("M1", g_t[0], y_vbt - 0.2, g_t[1])
    cl.stack(g_t[0], y_vbt)
    # vdd strap vias, away from the Metal2 of the loads' gate
    for i in range(int((W - 9) / 3) + 1):
        vx = 7.5 + 3 * i
        if abs(vx - g_l1[0]) > 0.8:
            cl.stack(vx, y_vdd)
    cl.box("NWell", x0 - 1.2, yP1 - 2.0, max(xP1, xP2) + 1.2, yP2 + 10.8)
    cl.box("pSD", x0 - 0.3, yP1 - 0.4, xP1 + 0.3, yP1 + 8.7)
    cl.box("pSD", x0 - 0.3, yP2 - 0.7, xP2 + 0.3, yP2 + 10.4)
    cl.box("TGO", x0 - 1.2, yP1 - 1.0, max(xP1, xP2) + 1.2, yP2 + 10.62)

    # top band
    yT = yP2 + 15.0           # pair Activ bottom
    # resistors ra1 ra2 rb1 rb2 above the tails, between tail drain strips
    drains_t = [sx for sx, n in s_t if n in ("ta", "tb")]
    rx = [(drains_t[i] + drains_t[i + 1]) / 2 for i in (3, 4, 5, 6)]
    y_r = yP2 + 12.6           # resistor body bottom (head below it)
    l_r = 22.0
    for (cx, bot, top) in zip(rx, ("ta", "ta", "tb", "tb"), ("sa1", "sa2", "sb1", "sb2")):
        cl.pcell("rppd", {"w": "1u", "l": "22u", "b": "0"}, cx - 0.5, y_r)
        cl.vline("M1", cx, tH[bot] - 0.2, y_r - 0.13, 0.4)
        cl.stack(cx, tH[bot])
        ext.setdefault(("H", bot), []).append(cx)
        ext.setdefault(("S", top), []).append(cx)
    ytop_r = y_r + l_r + 0.43
    tS = {"sa1": ytop_r + 0.8, "sa2": ytop_r + 1.6, "sb1": ytop_r + 2.4, "sb2": ytop_r + 3.2}
    tG = {"y1": ytop_r + 4.0, "y2": ytop_r + 4.8, "xs": ytop_r + 5.6, "ref": ytop_r + 6.4}
    H = round(ytop_r + 8.25, 1)
    for cx, (bot, top) in zip(rx, (("ta", "sa1"), ("ta", "sa2"), ("tb", "sb1"), ("tb", "sb2"))):
        cl.vline("M1", cx, y_r + l_r + 0.13, tS[top] + 0.2, 0.4)
        cl.stack(cx, tS[top])

    # pairs: eight halves, each in its own n-well with an ntap to its source
    halves = [("n1", "y1", "sa1"), ("nd", "y2", "sa2"), ("nd", "y2", "sa2"), ("n1", "y1", "sa1"),
              ("nd", "xs", "sb1"), ("n1", "ref", "sb2"), ("n1", "ref", "sb2"), ("nd", "xs", "sb1")]
    xp = 34.0
    port_x = {}
    for i, (d, g, s) in enumerate(halves):
        px0 = xp + i * 5.2
        xs = mos(cl, "pmosHV", px0, yT, 0.5, 10, 2)
        gy = polybar(cl, px0 + 0.34, px0 + 1.72, yT, 10, True)
        gatecont(cl, xs[1], gy)
        # drain down to its track
        cl.vline("M1", xs[1], tH[d] - 0.2, yT + 0.3)
        cl.stack(xs[1], tH[d])
        ext.setdefault(("H", d), []).append(xs[1])
        # sources: bar above the poly, ntap above it
        yb = gy + 0.6
        for sx in (xs[0], xs[2]):
            cl.vline("M1", sx, yT + 9.7, yb + 0.3)
        cl.box("M1", xs[0] - 0.15, yb, xs[2] + 0.15, yb + 0.3)
        cl.pcell("ntap1", {"w": "1u", "l": "1u"}, px0 + 0.53, yb + 0.6)
        cl.box("M1", px0 + 0.6, yb, px0 + 1.46, yb + 1.0)
        cl.box("NWell", px0 - 0.62, yT - 0.62, px0 + 2.68, yb + 2.25)
        cl.vline("M1", xs[2], yb, tS[s] + 0.2)
        cl.stack(xs[2], tS[s])
        ext.setdefault(("S", s), []).append(xs[2])
        # gate up on Metal2 to its gate track
        cl.via(1, xs[1], gy + 0.1)
        cl.vline("M2", xs[1], gy, tG[g] + 0.2)
        cl.via(2, xs[1], tG[g])
        ext.setdefault(("G", g), []).append(xs[1])
        if g not in port_x:
            port_x[g] = xs[1]
    cl.box("TGO", xp - 1.0, yT - 1.0, xp + 7 * 5.2 + 3.1, yT + 13.0)
    # ports of the pairs: widen above the gate tracks and run to the top edge
    for g, gx in port_x.items():
        cl.vline("M2", gx, tG[g], H, 0.3)
        cl.vline("M2", gx, tG[g] - 0.2, H, 1.0)

    # Rz: four series pieces of 17.5 um, x at piece 1 bottom, cz at piece 4 bottom
    zx = [7.6 + 2.0 * i for i in range(4)]
    y_zx = yP2 + 14.8
    y_z = y_zx + 1.28
    for cx in zx:
        cl.pcell("rppd", {"w": "1u", "l": "17.5u", "b": "0"}, cx - 0.5, y_z)
    yzt, yzb = y_z + 17.5 + 0.28, y_z - 0.28
    cl.box("M1", zx[0] - 0.48, yzt - 0.15, zx[1] + 0.48, yzt + 0.15)
    cl.box("M1", zx[1] - 0.48, yzb - 0.15, zx[2] + 0.48, yzb + 0.15)
    cl.box("M1", zx[2] - 0.48, yzt - 0.15, zx[3] + 0.48, yzt + 0.15)
    # x: from its column on Metal3 to piece 1
    cl.vline("M1", zx[0], y_zx - 0.2, yzb)
    cl.stack(zx[0], y_zx)
    cl.hline("M3", y_zx, col["x"] - 0.2, zx[0] + 0.2)
    cl.via(2, col["x"], y_zx)
    # cz: piece 4 bottom down to Metal3, over to the capacitor's island
    cl.vline("M1", zx[3], y_zx - 0.2, yzb)
    cl.stack(zx[3], y_zx)

    # xcc: cmim 12 x 12, Metal5 plate (n1) down to the n1 track, top plate (cz) out to an island
    cx0, cy0 = 18.0, yT + 1.0
    cl.pcell("cmim", {"w": "12u", "l": "12u"}, cx0, cy0)
    # Metal5 plate grows down over the n1 track for its via stack
    cl.box("M5", cx0 - 0.6, tH["n1"] - 0.4, cx0 + 12.6, cy0)
    for vx in (cx0 + 2.0, cx0 + 6.0, cx0 + 10.0):
        cl.via(3, vx, tH["n1"])
        cl.via(4, vx, tH["n1"])
    ext.setdefault(("H", "n1"), []).extend([cx0 + 2.0, cx0 + 10.0])
    # top plate out on TopMetal1 to the left, down to Metal3 on an island
    ix, iy = cx0 - 2.2, cy0 + 6.0
    cl.box("TM1", ix - 1.0, iy - 1.0, cx0 + 1.0, iy + 1.0)
    cl.box("TV1", ix - 0.21, iy - 0.21, ix + 0.21, iy + 0.21)
    cl.box("M5", ix - 0.5, iy - 0.5, ix + 0.5, iy + 0.5)
    cl.via(4, ix, iy)
    cl.via(3, ix, iy)
    cl.vline("M3", ix, y_zx - 0.2, iy + 0.2, 0.4)
    cl.hline("M3", y_zx, zx[3] - 0.2, ix + 0.2)

    # tracks and links
    chan_y = {"B": tB, "T": tT, "P": tP, "U": tU, "H": tH, "S": tS, "G": tG}
    linked = {("B", "nd"): "nd", ("H", "nd"): "nd", ("B", "n1"): "n1", ("H", "n1"): "n1",
              ("P", "px"): "px", ("H", "px"): "px", ("P", "pz"): "pz", ("H", "pz"): "pz",
              ("B", "x"): "x", ("U", "x"): "x", ("B", "z"): "z", ("U", "z"): "z"}
    span = {}
    for (ch, n), xs in ext.items():
        y = chan_y[ch][n]
        lo, hi = min(xs), max(xs)
        if (ch, n) in linked:
            cx = col[linked[(ch, n)]]
            lo = min(lo, cx)
            cl.via(2, cx, y)
            s = span.setdefault(n, [y, y])
            s[0], s[1] = min(s[0], y), max(s[1], y)
        cl.hline("M3", y, lo - 0.2, hi + 0.2)
    for n, (y1, y2) in span.items():
        cl.vline("M2", col[n], y1 - 0.2, y2 + 0.2, 0.4)
    # x and z run on to the top edge as ports
    for n in ("x", "z"):
        cl.vline("M2", col[n], tB[n], H, 0.4 if n != "x" else 1.0)
    cl.vline("M2", col["z"], tS["sa1"], H, 1.0)
    cl.via(2, col["x"], y_zx)

    # port labels on Metal2 near the top
    for n, px_ in list(port_x.items()) + [("x", col["x"]), ("z", col["z"])]:
        cl.text("M2T", n, px_, H - 0.5)
    return cl.c
