import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import dibiq_filter  # noqa: E402
import dibiq_shift  # noqa: E402

LAYERS = {
    "metal1": (8, 0), "metal2": (10, 0), "metal3": (30, 0), "metal4": (50, 0),
    "metal1_text": (8, 25), "metal2_text": (10, 25), "metal3_text": (30, 25),
}

TAPS = 32
RESET_CODE = 15

# tap lines on metal3 from each shifter input to the left edge, tap 31 lowest, so that no rise crosses a line
TAP_BASE = 33.0
TAP_PITCH = 0.9
TAP_WIDTH = 0.4

# rail ends: vss up to the sheet, vcm up from r3's vcm bus, dvdd out to the edge on the left; vdd across to
# the bias block's vdd line on the right
LEFT_END = 4.2
VSS_X = 6.0
VCM_X = 8.0
VDD_OVERHANG = 1.0


def draw(layout):
    top = layout.create_cell("dibiq_core")
    layer = {name: layout.layer(*pair) for name, pair in LAYERS.items()}

    def rect(name, x1, y1, x2, y2):
        top.shapes(layer[name]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def label(name, text, x, y):
        top.shapes(layer[name + "_text"]).insert(pya.DText(text, pya.DTrans(x, y)))

    def place(cell, x, y):
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))

    def stack(x, y, bottom, upper, columns=2, rows=2):
        cell = layout.create_cell("via_stack", "SG13_dev", {"b_layer": bottom, "t_layer": upper,
                                                            "vn_columns": columns, "vn_rows": rows})
        place(cell, x, y)

    def texts(cell):
        found = []
        for name in ("metal2", "metal3"):
            for shape in cell.shapes(layer[name + "_text"]).each():
                found.append((name, shape.text_string, shape.text.trans.disp.to_dtype(layout.dbu)))
        return found

    # the filter, its ports labelled again in this cell, the tap gates now internal
    filter_cell = dibiq_filter.draw(layout)
    place(filter_cell, 0, 0)
    gates = {}
    for name, text, point in texts(filter_cell):
        if text.startswith("g") and text[1:].isdigit():
            gates[int(text[1:])] = point
        else:
            label(name, text, point.x, point.y)

    # shifter row in the gap between the strings, each output on its tap gate
    shifters = {name: dibiq_shift.draw_shifter(layout, name) for name in ("dibiq_shift", "dibiq_shift_reset")}
    detect = dibiq_shift.draw_detect(layout)
    out_x = sum(dibiq_shift.OUT) / 2
    row_y = gates[0].y - dibiq_shift.HEIGHT / 2
    for k in range(TAPS):
        cell = shifters["dibiq_shift_reset" if k == RESET_CODE else "dibiq_shift"]
        place(cell, gates[k].x - out_x, row_y)
    row_left = gates[TAPS - 1].x - out_x
    row_right = gates[0].x - out_x + dibiq_shift.WIDTH
    place(detect, row_right, row_y)

    def rail(net):
        low, high = dibiq_shift.RAILS[net]
        return row_y + low, row_y + high

    # rail ends
    for net in ("vss", "vcm", "vss2", "vcm2"):
        rect("metal1", LEFT_END, rail(net)[0], row_left, rail(net)[1])
    rect("metal1", 0.0, rail("dvdd")[0], row_left, rail("dvdd")[1])
    label("metal1", "dvdd", 0.5, sum(rail("dvdd")) / 2)
    stack(VSS_X, sum(rail("vss")) / 2, "Metal1", "Metal5")
    stack(VSS_X, sum(rail("vss2")) / 2, "Metal1", "Metal5")
    string_vcm = row_y + dibiq_shift.HEIGHT / 2 - dibiq_filter.STRING_GAP / 2 - (
        dibiq_filter.dibiq_trim_string.SWITCH_Y + sum(dibiq_filter.dibiq_trim_string.VCM_BUS) / 2)
    stack(VCM_X, string_vcm, "Metal2", "Metal4")
    stack(VCM_X, sum(rail("vcm")) / 2, "Metal1", "Metal4")
    rect("metal4", VCM_X - 0.3, string_vcm - 0.3, VCM_X + 0.3, sum(rail("vcm")) / 2 + 0.3)
    detect_right = row_right + detect.dbbox().right
    vdd_x = detect_right + VDD_OVERHANG - 0.4
    rect("metal1", detect_right, rail("vdd")[0], detect_right + VDD_OVERHANG, rail("vdd")[1])
    vdd_y = sum(rail("vdd")) / 2
    stack(vdd_x, vdd_y, "Metal1", "Metal3")
    drop_x = (len(dibiq_filter.SLOTS) * dibiq_filter.DVCC_WIDTH + 0.75
              + dibiq_filter.BIAS_DROPS.index("vdd") * dibiq_filter.DROP_PITCH)
    rect("metal3", vdd_x - 0.35, vdd_y - 0.35, drop_x + 0.25, vdd_y + 0.35)
    stack(drop_x, vdd_y, "Metal3", "Metal4", 1, 2)

    # tap inputs up to their lines and out to the left edge
    for k in range(TAPS):
        x = gates[k].x - out_x + dibiq_shift.IN_PAD[0]
        y = row_y + dibiq_shift.IN_PAD[1]
        line_y = row_y + TAP_BASE + (TAPS - 1 - k) * TAP_PITCH
        stack(x, y, "Metal2", "Metal3", 1, 1)
        rect("metal3", x - TAP_WIDTH / 2, y - 0.2, x + TAP_WIDTH / 2, line_y + TAP_WIDTH / 2)
        rect("metal3", 0.0, line_y - TAP_WIDTH / 2, x + TAP_WIDTH / 2, line_y + TAP_WIDTH / 2)
        label("metal3", f"tap{k}", 0.5, line_y)
    return top


# one run writes every cell, so that no parent carries a stale child
if __name__ == "__main__":
    layout = pya.Layout()
    layout.dbu = 0.001
    draw(layout)
    for name in ("dvcc", "dibiq_bias", "dibiq_trim_string", "dibiq_filter", "dibiq_shift", "dibiq_shift_reset",
                 "dibiq_shift_detect", "dibiq_core"):
        options = pya.SaveLayoutOptions()
        options.write_context_info = False
        options.select_cell(layout.cell(name).cell_index())
        layout.write(f"{gds}/{name}.gds", options)  # noqa: F821
    print("dibiq_core", layout.cell("dibiq_core").dbbox())
