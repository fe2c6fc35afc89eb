#!/usr/bin/env python3
# ==============================================================================
# layout_rules.py  Latch-up tie and wide-metal spacing margins
# ==============================================================================
"""Usage: $PYTHON_EXE tools/layout_rules.py CELL.gds CELL [--netlist CELL.spice]
                                              [--layer-map FILE.lyp]

Prints "name = number" figures for one flattened cell. These are margins for the
datasheet, and the kit's DRC deck stays the judge of the layout. --netlist names
the netlist extracted from the same layout, which must define CELL.
"""

import argparse
import math
import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

# ---- kit rules ---------------------------------------------------------------------
LU_B_UM = 20.0                   # N+ Activ in the substrate to a substrate tie

# Layer, figure prefix, then rows of (width above, parallel run above, space), all um
WIDE_RULES = [
    ("Metal1",    "m1",  [(0.30, 1.0, 0.22), (10.0, 10.0, 0.60)]),
    ("Metal2",    "m2",  [(0.39, 1.0, 0.24), (10.0, 10.0, 0.60)]),
    ("Metal3",    "m3",  [(0.39, 1.0, 0.24), (10.0, 10.0, 0.60)]),
    ("Metal4",    "m4",  [(0.39, 1.0, 0.24), (10.0, 10.0, 0.60)]),
    ("Metal5",    "m5",  [(0.39, 1.0, 0.24), (10.0, 10.0, 0.60)]),
    ("TopMetal2", "tm2", [(5.00, 50.0, 5.00)]),
]

# A wide line with no neighbour closer than this is given this space, so its
# margin is a lower bound and never an invented pass.
SEARCH_UM = {"TopMetal2": 50.0}
SEARCH_DEFAULT_UM = 10.0

# The disc used to grow the ties is a polygon inscribed in the circle, so a
# distance can read high by at most r * (1 - cos(pi / N)), 1.9 nm at 100 um.
DISC_POINTS = 512

LAYER_NAMES = ["Activ.drawing", "pSD.drawing", "nSD.block", "NWell.drawing", "PWell.block",
               "Cont.drawing"] + [f"{name}.drawing" for name, _, _ in WIDE_RULES]


class RuleError(Exception):
    pass


# ---- input ---------------------------------------------------------------------------

def default_layer_map():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RuleError("PDK_ROOT is not set")
    return Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"


def read_layer_map(path):
    """GDS layer and datatype of every needed layer, from the kit's KLayout layer properties."""
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such layer map")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise RuleError(f"{path}: {error}") from None

    sources = {}
    for entry in root.iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if name and source and "/" in source:
            layer, datatype = source.split("@")[0].strip().split("/")
            sources.setdefault(name.strip(), (int(layer), int(datatype)))

    missing = [name for name in LAYER_NAMES if name not in sources]
    if missing:
        raise RuleError(f"{path}: no entry for {', '.join(missing)}")
    return {name: sources[name] for name in LAYER_NAMES}


def read_cell(gds, cell_name):
    gds = Path(gds)
    if not gds.is_file():
        raise RuleError(f"{gds}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise RuleError(f"{gds}: {error}") from None

    if not layout.top_cells():
        raise RuleError(f"{gds}: no top cell")
    cell = layout.cell(cell_name)
    if cell is None:
        names = ", ".join(top.name for top in layout.top_cells())
        raise RuleError(f"{gds}: no cell {cell_name} (top cells: {names})")
    if cell.bbox().empty():
        raise RuleError(f"{gds}: cell {cell_name} is empty")
    return layout, cell


def check_netlist(path, cell_name):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such netlist")
    for line in path.read_text(errors="replace").splitlines():
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt" \
                and fields[1].lower() == cell_name.lower():
            return
    raise RuleError(f"{path}: no subcircuit {cell_name}")


def flat_regions(layout, cell, layer_map):
    """Merged, flattened shapes of each needed layer, in database units."""
    regions = {}
    for name, (layer, datatype) in layer_map.items():
        index = layout.find_layer(layer, datatype)
        region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
        regions[name] = region.merged()
    return regions


# ---- LU.b ----------------------------------------------------------------------------

def disc(radius):
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / DISC_POINTS)),
                       round(radius * math.sin(2 * math.pi * k / DISC_POINTS)))
              for k in range(DISC_POINTS)]
    return db.Polygon(points)


def covered(nplus, ties, tie_edges, radius):
    """True when every point of nplus lies within radius (dbu) of a tie."""
    grown = ties.dup()
    if radius > 0:
        shape = disc(radius)
        for edge in tie_edges:
            grown.insert(shape.minkowski_sum(edge, False))
    return (nplus - grown).is_empty()


def substrate_areas(layers, extent):
    """N+ Activ in the substrate and the contacted substrate ties."""
    # The layers are derived as in the kit's deck, but a tie must also carry a
    # contact under Metal1. The deck flags an N+ area only when no part of it
    # is within reach, whereas every point of the area is measured here.
    pwell = extent - layers["NWell.drawing"] - layers["PWell.block"]
    activ = layers["Activ.drawing"]
    nplus = (activ - (layers["pSD.drawing"] + layers["nSD.block"])) & pwell
    pplus = (activ & layers["pSD.drawing"]) & pwell
    contacted = layers["Cont.drawing"] & layers["Metal1.drawing"]
    ties = pplus.merged().interacting(contacted)
    return nplus.merged(), ties


def lub_distance(nplus, ties):
    """Largest distance (dbu) from a point of nplus to the nearest tie, by bisection."""
    tie_edges = list(ties.edges().each())
    box = nplus.bbox() + ties.bbox()
    low, high = 0, math.ceil(math.hypot(box.width(), box.height())) + 1
    if not covered(nplus, ties, tie_edges, high):
        raise RuleError("N+ area beyond reach of every tie")
    if covered(nplus, ties, tie_edges, 0):
        return 0
    while high - low > 1:
        middle = (low + high) // 2
        if covered(nplus, ties, tie_edges, middle):
            high = middle
        else:
            low = middle
    return high


# ---- wide-line spacing -------------------------------------------------------------

def wide_lines(metal, width):
    """Parts of metal wider than width (dbu), opened as the kit's deck does."""
    half = width // 2
    return metal.sized(-half).sized(half)


def smallest_space(metal, wide, run, search):
    """Smallest space (dbu) from wide to any metal over a parallel run above run, or None."""
    # Shielding is off because the wide parts lie on the metal's own edges,
    # which would otherwise hide every neighbour.
    pairs = metal.separation_check(wide, search, False, db.Region.Euclidian, None, run + 1,
                                   None, False)
    distances = [pair.distance() for pair in pairs.each()]
    return min(distances) if distances else None


def wide_margin(metal, rules, search, dbu):
    """Count of wide lines and the smallest space margin (um) over every class of the layer."""
    count, margin = 0, None
    for width, run, space in rules:
        wide = wide_lines(metal, round(width / dbu))
        if wide.is_empty():
            continue
        count = max(count, wide.count())
        measured = smallest_space(metal, wide, round(run / dbu), round(search / dbu))
        measured_um = search if measured is None else measured * dbu
        value = measured_um - space
        margin = value if margin is None else min(margin, value)
    return count, margin


# ---- report ----------------------------------------------------------------------------

def figures(gds, cell_name, layer_map_path, netlist=None):
    layer_map = read_layer_map(layer_map_path)
    if netlist:
        check_netlist(netlist, cell_name)
    layout, cell = read_cell(gds, cell_name)
    dbu = layout.dbu
    layers = flat_regions(layout, cell, layer_map)

    extent = db.Region(cell.bbox().enlarged(1, 1))
    nplus, ties = substrate_areas(layers, extent)
    rows = [("lub_nplus_areas", nplus.count()), ("lub_ties", ties.count())]
    if not nplus.is_empty():
        if ties.is_empty():
            raise RuleError(f"{cell_name}: N+ Activ in the substrate and no substrate tie")
        distance = lub_distance(nplus, ties) * dbu
        rows += [("lub_distance_um", distance), ("lub_margin_um", LU_B_UM - distance)]

    # A layer with no wide line prints its count of 0 and no margin, so a
    # margin row on it fails as unmeasured.
    total = 0
    for layer, prefix, rules in WIDE_RULES:
        search = SEARCH_UM.get(layer, SEARCH_DEFAULT_UM)
        count, margin = wide_margin(layers[f"{layer}.drawing"], rules, search, dbu)
        total += count
        rows.append((f"{prefix}_wide_lines", count))
        if margin is not None:
            rows.append((f"{prefix}_wide_space_margin_um", margin))
    rows.append(("wide_lines", total))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="Latch-up tie and wide-metal spacing margins")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("--netlist", help="netlist extracted from the layout, checked for CELL")
    parser.add_argument("--layer-map", help="KLayout layer properties (default: the kit's)")
    args = parser.parse_args(argv)

    try:
        layer_map = args.layer_map or default_layer_map()
        rows = figures(args.gds, args.cell, layer_map, args.netlist)
    except RuleError as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return 1

    for name, value in rows:
        text = str(value) if isinstance(value, int) else f"{value:.4f}"
        print(f"{name} = {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
