#!/usr/bin/env python3
# Kit rules on drawn GDS

import math
import re
import sys
from pathlib import Path

import klayout.db as db

# SG13G2 layers (layer, datatype)
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

TIE_REACH_UM = 20.0
REACH_SIDES = 128
WORST_RESOLUTION_UM = 0.005

# wide-line space: (width exceeded, run exceeded, space) in um
WIDE_METAL2_TO_5 = [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]
WIDE_RULES = [
    ("metal1", (8, 0), [(0.3, 1.0, 0.22), (10.0, 10.0, 0.6)]),
    ("metal2", (10, 0), WIDE_METAL2_TO_5),
    ("metal3", (30, 0), WIDE_METAL2_TO_5),
    ("metal4", (50, 0), WIDE_METAL2_TO_5),
    ("metal5", (67, 0), WIDE_METAL2_TO_5),
    ("topmetal2", (134, 0), [(5.0, 50.0, 5.0)]),
]


class MeasureError(Exception):
    pass


def open_top(path):
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise MeasureError(f"{path}: unreadable ({str(error).splitlines()[0]})")
    tops = layout.top_cells()
    if not tops:
        raise MeasureError(f"{path}: no top cell")
    if len(tops) > 1:
        names = ", ".join(cell.name for cell in tops[:4])
        raise MeasureError(f"{path}: {len(tops)} top cells ({names}), expected one")
    return layout, tops[0]


def flat(layout, top, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    region = db.Region(top.begin_shapes_rec(index))
    region.merge()
    return region


# Inscribe the disc in the polygon, so that a point passed as reached is never beyond the radius.
def disc(radius):
    points = []
    for step in range(REACH_SIDES):
        angle = 2.0 * math.pi * step / REACH_SIDES
        points.append(db.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))))
    return db.Polygon(points)


def latchup(layout, top):
    dbu = layout.dbu

    # Derive N+ as Activ outside pSD and nSD:block, as the kit's deck does. Drawn nSD and
    # ThickGateOx do not change the implant, so neither is read.
    activ = flat(layout, top, ACTIV)
    wells = flat(layout, top, NWELL) + flat(layout, top, PWELL_BLOCK)
    p_plus = activ & flat(layout, top, PSD)
    n_plus = activ - p_plus - flat(layout, top, NSD_BLOCK)
    areas = (n_plus - wells).merged()
    ties = (p_plus - wells).merged()
    result = {"areas": areas.count(), "ties": ties.count()}

    if areas.is_empty():
        result.update(violations=0, worst=0.0)
        return result
    if ties.is_empty():
        result.update(violations=areas.count(), worst=math.inf)
        return result

    # flag every area with a part beyond the reach
    beyond = areas - ties.minkowski_sum(disc(round(TIE_REACH_UM / dbu)))
    result["violations"] = areas.interacting(beyond).count()

    # bisect for the farthest point from a tie
    box = (areas + ties).bbox()
    low, high = 0, int(math.hypot(box.width(), box.height())) + 1
    while (high - low) * dbu > WORST_RESOLUTION_UM:
        middle = (low + high) // 2
        if (areas - ties.minkowski_sum(disc(middle))).is_empty():
            high = middle
        else:
            low = middle
    result["worst"] = high * dbu
    return result


def wide_space(layout, top):
    dbu = layout.dbu
    layers = {}
    for name, spec, rules in WIDE_RULES:
        metal = flat(layout, top, spec)
        markers = db.Region()
        wide_lines = 0
        for width, run, space in rules:
            half = round(width / 2 / dbu)
            wide = metal.sized(-half).sized(half)
            wide_lines = max(wide_lines, wide.count())
            if wide.is_empty():
                continue
            # Check unshielded, because a wide line's own edges in metal shield it from a wide
            # neighbour. The extra markers seen through a shield overlap real ones and merge.
            pairs = metal.separation_check(
                wide, round(space / dbu), False, db.Region.Euclidian, None, round(run / dbu) + 1, None,
                False)
            markers += pairs.polygons()
        layers[name] = {"violations": markers.merged().count(), "wide": wide_lines, "shapes": metal.count()}
    return layers


def measure(path):
    layout, top = open_top(path)
    latch = latchup(layout, top)
    layers = wide_space(layout, top)
    metal_shapes = sum(layer["shapes"] for layer in layers.values())
    if latch["areas"] + latch["ties"] + metal_shapes == 0:
        raise MeasureError(f"{path}: top cell {top.name} holds nothing on Activ or the metals")

    figures = {
        "lu_b_violations": latch["violations"],
        "lu_b_worst_um": latch["worst"],
        "lu_b_areas": latch["areas"],
        "lu_b_ties": latch["ties"],
    }
    for name, layer in layers.items():
        figures["wide_space_" + name] = layer["violations"]
    figures["wide_space_violations"] = sum(layer["violations"] for layer in layers.values())
    for name, layer in layers.items():
        figures["wide_lines_" + name] = layer["wide"]
    note = (f"{path.name}, top cell {top.name} flattened, with {latch['areas']} N+ areas in the substrate,"
            f" {latch['ties']} ties, {metal_shapes} metal shapes and"
            f" {sum(layer['wide'] for layer in layers.values())} wide lines")
    return figures, note


def show(value):
    if isinstance(value, float):
        return "inf" if math.isinf(value) else f"{value:.3f}"
    return str(value)


def main(arguments):
    if not arguments:
        print("usage: kit_rules.py FILE.gds ...", file=sys.stderr)
        return 2

    # measure every file before printing, so that a failure prints no figure
    results = []
    prefixes = set()
    try:
        for argument in arguments:
            path = Path(argument)
            print(f"kit_rules: reading {path}", file=sys.stderr, flush=True)
            figures, note = measure(path)
            prefix = re.sub(r"\W", "_", path.stem.lower())
            while prefix in prefixes:
                prefix += "_"
            prefixes.add(prefix)
            results.append((prefix, figures, note))
    except MeasureError as error:
        print(f"kit_rules: {error}; no figures", file=sys.stderr)
        return 1

    print(f"kit_rules: LU.b (N+ outside NWell within {TIE_REACH_UM:g} um of a substrate tie)"
          " and wide-line space on Metal1 to Metal5 and TopMetal2")
    for prefix, figures, note in results:
        print(f"kit_rules: {note}")
        for name, value in figures.items():
            print(f"{prefix}_{name} = {show(value)}")

    # add up the files
    totals = {}
    for _, figures, _ in results:
        for name, value in figures.items():
            if name == "lu_b_worst_um":
                totals[name] = max(totals.get(name, 0.0), value)
            else:
                totals[name] = totals.get(name, 0) + value
    for name, value in totals.items():
        print(f"{name} = {show(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
