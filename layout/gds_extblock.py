#!/usr/bin/env python3
# EXTBlock over Magic's rppd resistors
import sys
from pathlib import Path

import klayout.db as db

SALBLOCK = (28, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)


def add_extblock(layout):
    """Copy each resistor's SalBlock to EXTBlock in the cell that draws it; returns the cells changed.

    Magic writes rppd without EXTBlock, and the kit's own rppd cell draws EXTBlock exactly over its
    SalBlock, so the copy is placed cell by cell, beside the resistor body that it marks.
    """
    salblock = layout.find_layer(*SALBLOCK)
    polyres = layout.find_layer(*POLYRES)
    if salblock is None or polyres is None:
        return []
    extblock = layout.layer(*EXTBLOCK)
    changed = []
    for cell in layout.each_cell():
        body = db.Region(cell.shapes(polyres))
        if body.is_empty():
            continue
        block = db.Region(cell.shapes(salblock)).interacting(body)
        if block.is_empty():
            raise ValueError(f"cell {cell.name} has a resistor body with no SalBlock over it")
        marked = db.Region(cell.shapes(extblock))
        missing = block - marked
        if not missing.is_empty():
            cell.shapes(extblock).insert(missing.merged())
            changed.append(cell.name)
    return changed


def main(argv):
    if len(argv) != 2:
        print("usage: gds_extblock.py LAYOUT.gds", file=sys.stderr)
        return 2
    gds = Path(argv[1])
    if not gds.is_file():
        print(f"gds_extblock.py: missing {gds}", file=sys.stderr)
        return 1
    layout = db.Layout()
    try:
        layout.read(str(gds))
        changed = add_extblock(layout)
    except (ValueError, RuntimeError) as error:
        print(f"gds_extblock.py: {gds}: {error}", file=sys.stderr)
        return 1
    if changed:
        layout.write(str(gds))
    print(f"gds_extblock.py: EXTBlock added in {len(changed)} resistor cells of {gds}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
