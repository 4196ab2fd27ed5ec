"""Add EXTBlock over the rppd resistors of a GDS written by Magic."""
import sys

import klayout.db as db


def main(path):
    layout = db.Layout()
    layout.read(path)
    poly = layout.layer(5, 0)
    marker = layout.layer(128, 0)
    extblock = layout.layer(111, 0)
    # Follow Magic's own rule for the layer: the resistor's poly grown by 0.18 um, gaps merged.
    count = 0
    for cell in layout.each_cell():
        bodies = db.Region(cell.shapes(marker))
        if bodies.is_empty():
            continue
        region = (db.Region(cell.shapes(poly)).interacting(bodies) + bodies).merged()
        region = region.sized(int(round(0.18 / layout.dbu)))
        gap = int(round(0.155 / layout.dbu))
        region = region.sized(gap).sized(-gap).merged()
        cell.shapes(extblock).insert(region)
        count += 1
    layout.write(path)
    print(f"extblock: {count} resistor cells marked in {path}")
    if count == 0:
        sys.exit("extblock: no rppd found")


if __name__ == "__main__":
    main(sys.argv[1])
