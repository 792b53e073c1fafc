"""Add EXTBlock to every rppd that Magic wrote into a GDS."""

import sys

import klayout.db as db

POLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
MARGIN_UM = 0.18


def add_extblock(path):
    layout = db.Layout()
    layout.read(path)
    margin = int(round(MARGIN_UM / layout.dbu))
    count = 0

    # Draw it in the cell that holds the resistor, because a reader
    # recognises the device from layers of one cell.
    for cell in layout.each_cell():
        bodies = db.Region(cell.shapes(layout.layer(*POLYRES))).merged()
        if bodies.is_empty():
            continue
        poly = db.Region(cell.shapes(layout.layer(*POLY))).merged()
        heads = poly.interacting(bodies.sized(1))
        block = (bodies + heads).merged().sized(margin).merged()
        cell.shapes(layout.layer(*EXTBLOCK)).insert(block)
        count += block.count()

    if count == 0:
        raise SystemExit(f"{path}: no resistor body (128/0) found")
    layout.write(path)
    print(f"{path}: EXTBlock on {count} resistor(s)")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: add_extblock.py GDS")
    add_extblock(sys.argv[1])
