#!/usr/bin/env python3
"""Latch-up and wide-line spacing figures of a layout"""

import math
import os
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db

LU_B_LIMIT_UM = 20.0
DISK_POINTS = 512
SPACE_SEARCH_UM = 2.0
PARALLEL_RUN_UM = 1.0

# Wide-line rules: rule, name, layer, width above which a line is wide, minimum space
WIDE_RULES = [
    ("M1.e", "metal1", "Metal1.drawing", 0.30, 0.22),
    ("M2.e", "metal2", "Metal2.drawing", 0.39, 0.24),
    ("M3.e", "metal3", "Metal3.drawing", 0.39, 0.24),
    ("M4.e", "metal4", "Metal4.drawing", 0.39, 0.24),
    ("M5.e", "metal5", "Metal5.drawing", 0.39, 0.24),
]

FRONT_LAYERS = ["Activ.drawing", "pSD.drawing", "nSD.block", "NWell.drawing", "Cont.drawing"]


class InputError(Exception):
    pass


def progress(text):
    print(text, file=sys.stderr, flush=True)


def kit_layers(names):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise InputError("PDK_ROOT is not set, so the kit's layer table cannot be read")
    path = os.path.join(root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise InputError(f"cannot read the kit's layer table {path}: {error}")

    table = {}
    for entry in tree.getroot().iter("properties"):
        name = entry.findtext("name")
        source = entry.findtext("source") or ""
        layer, _, datatype = source.partition("/")
        if name in names and layer.isdigit() and datatype.isdigit():
            table[name] = (int(layer), int(datatype))
    missing = [name for name in names if name not in table]
    if missing:
        raise InputError(f"{path} has no layer {', '.join(missing)}")
    return table


def read_top(path, top_name):
    if not os.path.isfile(path):
        raise InputError(f"no GDS file at {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise InputError(f"cannot read {path}: {error}")

    if top_name:
        cell = layout.cell(top_name)
        if cell is None:
            raise InputError(f"{path} has no cell {top_name}")
        return layout, cell
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise InputError(f"{path} has {len(tops)} top cells ({names}), so give TOPCELL")
    return layout, tops[0]


def flat_region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def disk(radius, points=DISK_POINTS):
    # Inscribe the polygon in the circle, so a point it misses by rounding
    # counts as farther away and the figure errs on the safe side
    corners = []
    for step in range(points):
        angle = 2 * math.pi * step / points
        corners.append(db.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle))))
    return db.Polygon(corners)


def counted(number, noun):
    return f"{number} {noun}" if number == 1 else f"{number} {noun}s"


def place(box, dbu):
    center = box.center()
    return f"({center.x * dbu:.3f}, {center.y * dbu:.3f}) um"


def measure_latchup(layout, cell, layers):
    dbu = layout.dbu

    # Split active outside N-well into N+ and P+
    region = {name: flat_region(layout, cell, layers[name]) for name in FRONT_LAYERS}
    activ = region["Activ.drawing"]
    nwell = region["NWell.drawing"]
    p_plus = (activ & region["pSD.drawing"]) - nwell
    n_plus = activ - region["pSD.drawing"] - region["nSD.block"] - nwell

    # Count a P+ area as a tie only where a contact lands on it under Metal1
    metal1 = flat_region(layout, cell, layers["Metal1.drawing"])
    landed = region["Cont.drawing"] & metal1 & p_plus
    ties = p_plus.interacting(landed)
    progress(f"LU.b: {counted(n_plus.count(), 'N+ area')} outside N-well, {counted(ties.count(), 'contacted substrate tie')}")
    if n_plus.is_empty():
        raise InputError("no N+ active area outside N-well")
    if ties.is_empty():
        raise InputError("no substrate tie (P+ active outside N-well with a contact under Metal1)")

    # Find the smallest radius around the ties that covers every N+ area
    extent = n_plus.bbox() + ties.bbox()
    low = 0
    high = math.ceil(math.hypot(extent.width(), extent.height())) + 1
    while high - low > 1:
        middle = (low + high) // 2
        if (n_plus - ties.minkowski_sum(disk(middle))).is_empty():
            high = middle
        else:
            low = middle

    farthest = round(high * dbu, 2)
    uncovered = next((n_plus - ties.minkowski_sum(disk(low))).each())
    progress(f"LU.b: farthest N+ point near {place(uncovered.bbox(), dbu)}")
    return farthest


def measure_spacing(layout, cell, layers, rule, name, layer_name, width_um, space_um):
    dbu = layout.dbu
    metal = flat_region(layout, cell, layers[layer_name])

    # Size in and out by half the width to keep the wide parts
    half = int(round(width_um / 2 / dbu))
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return None, f"no line wider than {width_um} um"

    # Find spaces beside them over a parallel run of more than 1 um
    search = int(round(SPACE_SEARCH_UM / dbu))
    run = int(round(PARALLEL_RUN_UM / dbu)) + 1
    pairs = metal.separation_check(wide, search, False, db.Metrics.Projection, None, run, None)
    if pairs.is_empty():
        lines = counted(wide.count(), "line")
        return None, f"{lines} wider than {width_um} um, no neighbour within {SPACE_SEARCH_UM} um over more than {PARALLEL_RUN_UM} um"

    # Report the narrowest space and every one below the limit
    ordered = sorted(pairs.each(), key=lambda pair: pair.distance())
    narrowest = round(ordered[0].distance() * dbu, 3)
    progress(f"{name}: {counted(wide.count(), 'wide line')}, narrowest space beside one at {place(ordered[0].bbox(), dbu)}")
    for pair in ordered:
        if pair.distance() * dbu >= space_um - dbu / 2:
            break
        progress(f"{rule}: space {pair.distance() * dbu:.3f} um below {space_um} um at {place(pair.bbox(), dbu)}")
    return narrowest, None


def main(arguments):
    if len(arguments) not in (1, 2):
        print("usage: measure_rules.py GDS [TOPCELL]", file=sys.stderr)
        return 2
    path = arguments[0]
    top_name = arguments[1] if len(arguments) == 2 else None

    try:
        layers = kit_layers(FRONT_LAYERS + [rule[2] for rule in WIDE_RULES])
        layout, cell = read_top(path, top_name)
        progress(f"measuring {cell.name} of {path}")
        farthest = measure_latchup(layout, cell, layers)
        spaces = [measure_spacing(layout, cell, layers, *rule) for rule in WIDE_RULES]
    except InputError as error:
        print(f"measure_rules: {error}", file=sys.stderr)
        return 2

    # Print the figures, then the violations
    failures = []
    print(f"lu_b_farthest_um = {farthest:.2f}")
    if farthest > LU_B_LIMIT_UM:
        failures.append(f"LU.b: N+ area {farthest:.2f} um from a tie, limit {LU_B_LIMIT_UM} um")
    for (rule, name, _, width_um, space_um), (space, note) in zip(WIDE_RULES, spaces):
        if space is None:
            print(f"{name}: {note}")
            continue
        print(f"{name}_wide_space_um = {space:.3f}")
        if space < space_um:
            failures.append(f"{rule}: {name} space {space:.3f} um beside a line wider than {width_um} um, limit {space_um} um")

    for failure in failures:
        print(f"measure_rules: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
