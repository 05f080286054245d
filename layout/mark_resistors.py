#!/usr/bin/env python3
# Resistor markers for Magic's GDS

import sys

import klayout.db as db

PSD = (14, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)

# Magic names each generated resistor cell after its device.
MARKS = {"rppd_": [EXTBLOCK], "rhigh_": [EXTBLOCK, NSD]}


def mark(source, target):
    layout = db.Layout()
    layout.read(source)
    psd = layout.find_layer(*PSD)
    marked = 0
    for cell in layout.each_cell():
        prefix = next((name for name in MARKS if cell.name.startswith(name)), None)
        if prefix is None:
            continue
        if psd is None or cell.shapes(psd).is_empty():
            raise SystemExit(f"mark_resistors: {cell.name} has no pSD to copy")

        # copy the resistor's pSD, which already encloses its poly by the 0.18 um that
        # EXTBlock needs (Rppd.d, Rhi.e) and which rhigh's nSD must equal (Rhi.b)
        region = db.Region(cell.shapes(psd))
        for spec in MARKS[prefix]:
            cell.shapes(layout.layer(*spec)).insert(region)
        marked += 1
        print(f"mark_resistors: {cell.name} gets {len(MARKS[prefix])} marker layers")

    if marked == 0:
        raise SystemExit(f"mark_resistors: {source} holds no rppd or rhigh cell")
    layout.write(target)
    print(f"mark_resistors: {marked} resistor cells marked in {target}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: mark_resistors.py MAGIC.gds MARKED.gds")
    mark(sys.argv[1], sys.argv[2])
