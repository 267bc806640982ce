"""Add EXTBlock (111/0) over every rppd of a GDS written by Magic, which leaves that layer out.

The block covers the resistor's poly, ends included, grown by 0.18 um as Magic's own output
rule would draw it.
"""
import sys

import klayout.db as db

POLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)


def main():
    path = sys.argv[1]
    layout = db.Layout()
    layout.read(path)
    for cell in layout.each_cell():
        poly = db.Region(cell.shapes(layout.layer(*POLY)))
        marker = db.Region(cell.shapes(layout.layer(*POLYRES)))
        if marker.is_empty():
            continue
        block = (poly.interacting(marker) + marker).merged().sized(int(round(0.18 / layout.dbu))).merged()
        cell.shapes(layout.layer(*EXTBLOCK)).insert(block)
    layout.write(path)


if __name__ == "__main__":
    main()
