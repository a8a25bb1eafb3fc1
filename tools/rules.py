#!/usr/bin/env python3
import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
IND = (27, 0)
POLYRES = (128, 0)

TIE_REACH = 20.0
CIRCLE_POINTS = 360

METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal1": (126, 0), "TopMetal2": (134, 0)}

# metal of the parent cell that may not cross a gate or an rppd body of a placed dvcc, so that the four dvccs
# see alike metal over their matched devices
OVER_GATE = ["Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]

# rule, metal, space, line wider than, parallel run above, all in um
WIDE_RULES = [("M1.e", "Metal1", 0.22, 0.3, 1.0), ("M1.f", "Metal1", 0.6, 10.0, 10.0)]
for number in range(2, 6):
    WIDE_RULES += [(f"M{number}.e", f"Metal{number}", 0.24, 0.39, 1.0),
                   (f"M{number}.f", f"Metal{number}", 0.6, 10.0, 10.0)]
WIDE_RULES.append(("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0))


class LayoutError(Exception):
    pass


def load(path, cell_name):
    if not Path(path).is_file():
        raise LayoutError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: unreadable: {str(error).splitlines()[0]}") from None

    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise LayoutError(f"{path}: no cell {cell_name}")
    else:
        tops = layout.top_cells()
        if not tops:
            raise LayoutError(f"{path}: no cells")
        if len(tops) > 1:
            names = ", ".join(top.name for top in tops)
            raise LayoutError(f"{path}: several top cells ({names}), pick one with --cell")
        cell = tops[0]
    if cell.bbox().empty():
        raise LayoutError(f"{path}: cell {cell.name} is empty")
    return layout, cell


def shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def circle(radius):
    # vertices on the circle, so the polygon never reaches past the radius
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                                round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
                       for k in range(CIRCLE_POINTS)])


def latchup(layout, cell):
    activ = shapes(layout, cell, ACTIV)
    psd = shapes(layout, cell, PSD)
    no_pwell = shapes(layout, cell, NWELL) + shapes(layout, cell, PWELL_BLOCK)
    nplus = activ - psd - shapes(layout, cell, NSD_BLOCK) - no_pwell
    ties = (activ & psd) - no_pwell

    reach = ties.minkowski_sum(circle(TIE_REACH / layout.dbu)).merged()
    return [("LU.b", "Activ", marker) for marker in (nplus - reach).each()]


def wide_spacing(layout, cell):
    found = []
    ind = shapes(layout, cell, IND)
    for rule, name, space, width, run in WIDE_RULES:
        metal = shapes(layout, cell, METALS[name])
        if metal.is_empty():
            continue

        # opening by half the width keeps only parts wider than it
        half = round(width / 2 / layout.dbu)
        lines = metal - ind if name == "TopMetal2" else metal
        wide = lines.sized(-half).sized(half)

        # check wide against wide on its own layer: against metal, the wide edges lying on the metal edges
        # shield every pair between two wide lines
        distance = round(space / layout.dbu)
        projection = round(run / layout.dbu) + 1
        pairs = wide.space_check(distance, False, db.Metrics.Projection, None, projection, None)
        pairs += wide.separation_check(metal - wide, distance, False, db.Metrics.Projection, None, projection, None)
        found += [(rule, name, pair) for pair in pairs.each()]
    return found


def metal_over_gate(layout, cell, name):
    """shapes of the cell's own and of its children other than the cell called name, over a gate or an rppd
    body of that cell, each with its metal, its marker, the placement and what it crosses"""
    found = []
    placed = layout.cell(name)
    if placed is None or placed.cell_index() == cell.cell_index():
        return found
    guarded = {"gate": shapes(layout, placed, ACTIV) & shapes(layout, placed, GATPOLY),
               "rppd": shapes(layout, placed, POLYRES)}
    if all(region.is_empty() for region in guarded.values()):
        return found

    own = {}
    for metal in OVER_GATE:
        index = layout.find_layer(*METALS[metal])
        if index is None:
            continue
        shapes_iterator = db.RecursiveShapeIterator(layout, cell, index)
        shapes_iterator.unselect_cells([placed.cell_index()])
        own[metal] = db.Region(shapes_iterator)

    instances = db.RecursiveInstanceIterator(layout, cell)
    instances.targets = [placed.cell_index()]
    placements = 0
    for _ in instances.each():
        placements += 1
        trans = instances.trans() * instances.inst_trans()
        where = trans.disp
        for kind, areas in guarded.items():
            for metal, region in own.items():
                for marker in (region & areas.transformed(trans)).each():
                    found.append((metal, marker, f"{name} at ({where.x * layout.dbu:.3f}, {where.y * layout.dbu:.3f})",
                                  kind))
    if not placements:
        raise LayoutError(f"cell {cell.name} places no {name}")
    return found


def metal_over_gate_if_placed(layout, cell, name):
    placed = layout.cell(name)
    if placed is None or placed.cell_index() not in cell.called_cells():
        return []
    return metal_over_gate(layout, cell, name)


def location(marker, dbu):
    box = marker.bbox()
    return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) to ({box.right * dbu:.3f}, {box.top * dbu:.3f}) um"


def parse(argv):
    parser = argparse.ArgumentParser(
        prog="rules.py",
        description="Check LU.b (every part of N+ Activ in the p-well within 20 um of a pSD tie) and the wide "
        "metal spacing rules M1.e, M1.f, M2.e to M5.f and TM2.bR on the flattened top cell of a GDS, and that "
        "no metal above Metal1 of the cell's own or of its other children crosses a gate or an rppd body "
        "(PolyRes) of a placed dvcc. "
        "Exit 0 without violations, 1 with any, 2 when the layout cannot be read.")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="cell to check (default the only top cell)")
    parser.add_argument("--dvcc", help="cell whose gates and rppd bodies the metal may not cross (default dvcc, if the "
                        "layout has it)")
    return parser.parse_args(argv)


def main(argv=None):
    args = parse(argv)
    try:
        layout, cell = load(args.gds, args.cell)
    except LayoutError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    if args.dvcc and layout.cell(args.dvcc) is None:
        print(f"error: {args.gds}: no cell {args.dvcc}", file=sys.stderr)
        return 2

    latchup_found = latchup(layout, cell)
    spacing_found = wide_spacing(layout, cell)
    try:
        gate_found = metal_over_gate(layout, cell, args.dvcc) if args.dvcc else \
            metal_over_gate_if_placed(layout, cell, "dvcc")
    except LayoutError as error:
        print(f"error: {args.gds}: {error}", file=sys.stderr)
        return 2
    for rule, layer, marker in latchup_found + spacing_found:
        print(f"{rule} {layer} {location(marker, layout.dbu)}")
    for layer, marker, instance, kind in gate_found:
        print(f"metal_over_{kind} {layer} {location(marker, layout.dbu)} over {instance}")
    print(f"lu_b_violations = {len(latchup_found)}")
    print(f"wide_spacing_violations = {len(spacing_found)}")
    for kind in ("gate", "rppd"):
        print(f"metal_over_{kind}_violations = {sum(1 for *_, found in gate_found if found == kind)}")
    return 1 if latchup_found or spacing_found or gate_found else 0


if __name__ == "__main__":
    sys.exit(main())
