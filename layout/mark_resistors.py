"""Add the EXTBlock layer that Magic leaves out of its GDS around every rppd."""

import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
ENCLOSURE_UM = 0.18


def mark(path):
    layout = db.Layout()
    layout.read(path)
    gatpoly = layout.layer(*GATPOLY)
    polyres = layout.layer(*POLYRES)
    extblock = layout.layer(*EXTBLOCK)
    grow = int(round(ENCLOSURE_UM / layout.dbu))
    marked = 0
    for cell in layout.each_cell():
        if not cell.name.startswith("rppd"):
            continue
        body = db.Region(cell.shapes(polyres))
        if body.is_empty():
            raise SystemExit(f"{path}: resistor cell {cell.name} has no PolyRes (128/0) shape")
        poly = db.Region(cell.shapes(gatpoly)) + body
        cell.shapes(extblock).insert(poly.merged().sized(grow))
        marked += 1
    layout.write(path)
    return marked


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: mark_resistors.py LAYOUT.gds")
    print(f"EXTBlock added to {mark(sys.argv[1])} rppd cells")
