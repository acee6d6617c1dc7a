#!/usr/bin/env python3
"""Measure two IHP SG13G2 rules on a GDS: substrate tie reach (LU.b) and wide-line spacing."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import klayout.db as db

LAYER_DECK = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/layers_def.drc"
TIE_REACH_UM = 20.0
REACH_STEP_UM = 0.01
CIRCLE_SIDES = 64

# name, layers, least space, wider than, run above (um)
WIDE_RULES = [
    ("metal1_wide_space", ["metal1"], 0.22, 0.3, 1.0),
    ("metaln_wide_space", ["metal2", "metal3", "metal4", "metal5"], 0.24, 0.39, 1.0),
    ("metal_10um_space", ["metal1", "metal2", "metal3", "metal4", "metal5"], 0.6, 10.0, 10.0),
    ("topmetal2_wide_space", ["topmetal2"], 5.0, 5.0, 50.0),
]


class Unreadable(Exception):
    pass


def kit_layers(pdk_root=None):
    """Drawing layers by name, from the kit's DRC deck."""
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise Unreadable("PDK_ROOT is not set")
    path = Path(root) / LAYER_DECK
    try:
        text = path.read_text()
    except OSError as error:
        raise Unreadable(f"cannot read the kit's layer list: {error}") from None
    layers = {name: (int(layer), int(datatype))
              for name, layer, datatype in re.findall(r"^(\w+)_drw = get_polygons\((\d+), (\d+)\)", text, re.M)}
    wanted = {"activ", "psd", "nwell", "cont"} | {layer for _, names, *_ in WIDE_RULES for layer in names}
    if missing := wanted - layers.keys():
        raise Unreadable(f"{path} names no drawing layer for {', '.join(sorted(missing))}")
    return layers


def read_top(gds, top=None):
    path = Path(gds)
    if not path.is_file():
        raise Unreadable(f"{gds} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise Unreadable(f"{gds} is not a readable layout: {error}") from None
    if top:
        if not layout.has_cell(top):
            raise Unreadable(f"{gds} has no cell {top}")
        return layout, layout.cell(top)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise Unreadable(f"{gds} has {len(tops)} top cells; name one")
    return layout, tops[0]


def region(cell, layers, name):
    layout = cell.layout()
    index = layout.find_layer(*layers[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def circle(radius):
    """A polygon inside the circle of this radius (dbu), touching it at its corners."""
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_SIDES)),
                       round(radius * math.sin(2 * math.pi * k / CIRCLE_SIDES))) for k in range(CIRCLE_SIDES)]
    return db.Polygon(points)


def reached(ties, area, radius):
    """The part of area that lies farther than radius (dbu) from every tie."""
    if radius <= 0:
        return area - ties
    return area - ties.minkowski_sum(circle(radius)).merged()


def latchup(cell, layers):
    """LU.b: (N+ areas with a part out of reach, farthest distance in um or None, N+ areas, ties)."""
    dbu = cell.layout().dbu
    active, implant, well = (region(cell, layers, name) for name in ("activ", "psd", "nwell"))
    n_plus = (active - implant - well).merged()
    ties = (active & implant).merged() - well
    ties = ties.interacting(region(cell, layers, "cont"))
    far = reached(ties, n_plus, TIE_REACH_UM / dbu)
    untied = n_plus.interacting(far).count() if not far.is_empty() else 0

    # the farthest N+ point, to REACH_STEP_UM
    farthest = None
    if not n_plus.is_empty() and not ties.is_empty():
        low, high = 0.0, 2 * TIE_REACH_UM
        while not reached(ties, n_plus, high / dbu).is_empty():
            high *= 2
            if high > 1e4:
                break
        else:
            while high - low > REACH_STEP_UM:
                middle = (low + high) / 2
                if reached(ties, n_plus, middle / dbu).is_empty():
                    high = middle
                else:
                    low = middle
            farthest = high
    return untied, farthest, n_plus.count(), ties.count()


def shadow(part, other):
    """The strip between part and other where they face each other, or None."""
    dx, dy = other.dx(), other.dy()
    length = math.hypot(dx, dy)
    if not length:
        return None

    def along(point):
        return ((point.x - other.p1.x) * dx + (point.y - other.p1.y) * dy) / length

    first, last = along(part.p1), along(part.p2)
    start, end = max(min(first, last), 0.0), min(max(first, last), length)
    if end <= start:
        return None

    def on_part(distance):
        share = (distance - first) / (last - first)
        return db.Point(round(part.p1.x + part.dx() * share), round(part.p1.y + part.dy() * share))

    def on_other(distance):
        share = distance / length
        return db.Point(round(other.p1.x + dx * share), round(other.p1.y + dy * share))

    return db.Polygon([on_part(start), on_part(end), on_other(end), on_other(start)])


def wide_space(cell, layers, names, space, width, run):
    """Runs closer than space beside a part wider than width and longer than run (um), one count each.
    Pieces of a run that touch are measured as one, so a jog in either edge does not split it."""
    dbu = cell.layout().dbu
    half = round(width / dbu / 2)
    reach = round(run / dbu)
    count = 0
    for name in names:
        metal = region(cell, layers, name)
        wide = metal.sized(-half).sized(half) & metal
        if wide.is_empty():
            continue
        wide_edges = wide.edges()

        # space_check sees notches too, which a check between two layers would not
        pairs = metal.space_check(round(space / dbu), False, db.Metrics.Projection, None, None, None)
        strips = db.Region()
        for pair in pairs.each():
            for edge, other in ((pair.first, pair.second), (pair.second, pair.first)):
                for part in (db.Edges([edge]) & wide_edges).each():
                    strip = shadow(part, other)
                    if strip is not None:
                        strips.insert(strip)

        for piece in strips.merged().each():
            box = piece.bbox()
            if max(box.width(), box.height()) > reach:
                count += 1
    return count


def netlist_ports(path, name):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise Unreadable(f"cannot read the netlist: {error}") from None
    text = re.sub(r"\n\+", " ", text)
    found = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*)$", text, re.M | re.I)
    if not found:
        raise Unreadable(f"{path} holds no subcircuit {name}")
    return {port for port in found.group(1).split() if "=" not in port}


def check_ports(cell, netlist):
    """The layout must be the netlist's circuit: its top-cell labels are the subcircuit's ports."""
    labels = {shape.text_string for index in cell.layout().layer_indexes()
              for shape in cell.shapes(index).each(db.Shapes.STexts)}
    ports = netlist_ports(netlist, cell.name)
    if labels != ports:
        missing, extra = sorted(ports - labels), sorted(labels - ports)
        raise Unreadable(f"the labels of {cell.name} are not the ports of {netlist}: "
                         f"missing {' '.join(missing) or 'none'}, extra {' '.join(extra) or 'none'}")


def measure(gds, top=None, pdk_root=None, netlist=None):
    layers = kit_layers(pdk_root)
    layout, cell = read_top(gds, top)
    if netlist:
        check_ports(cell, netlist)
    untied, farthest, areas, ties = latchup(cell, layers)
    figures = {"lu_b_untied": untied, "n_plus_areas": areas, "substrate_ties": ties}
    if farthest is not None:
        figures["lu_b_farthest_um"] = round(farthest, 2)
    for name, names, space, width, run in WIDE_RULES:
        figures[name] = wide_space(cell, layers, names, space, width, run)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--top", help="cell to measure (default: the only top cell)")
    parser.add_argument("--netlist", help="extracted netlist whose subcircuit ports the top cell's labels must equal")
    options = parser.parse_args(argv)
    try:
        figures = measure(options.gds, options.top, netlist=options.netlist)
    except Unreadable as error:
        print(f"kit_rules: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
