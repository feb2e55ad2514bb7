# ------------------------------------------------------------------------------
# capm_check.py    Rule capm.10 on drawn GDS files
# ------------------------------------------------------------------------------
import os
import sys

import klayout.db as db

# ------------------------------------------------------------------------------
# Layers, read as the kit's full KLayout deck reads them
# ------------------------------------------------------------------------------
# li and m1 take every datatype but labels (5) and cuts (44), so pins count too.
CAPM    = (89, 44)
GUARDED = {
    "nwell": lambda number, datatype: (number, datatype) == (64, 20),
    "diff":  lambda number, datatype: (number, datatype) == (65, 20),
    "tap":   lambda number, datatype: (number, datatype) == (65, 44),
    "poly":  lambda number, datatype: (number, datatype) == (66, 20),
    "li":    lambda number, datatype: number == 67 and datatype not in (5, 44),
    "m1":    lambda number, datatype: number == 68 and datatype not in (5, 44),
}


class CheckError(Exception):
    pass


def region(layout, cell, wanted):
    shapes = db.Region()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if wanted(info.layer, info.datatype):
            shapes.insert(cell.begin_shapes_rec(index))
    return shapes


def violations(path):
    """Each edge of a guarded layer inside a MIM tile, as the deck's form finds
    them, so a shape wholly under a tile fails as well as one across its edge.
    A shape that covers a whole tile has no such edge, so it is added apart.
    Returns (layer, cell, what, box or edge in um) for each."""
    if not os.path.isfile(path):
        raise CheckError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError(f"{path}: cannot be read ({error})")
    cells = list(layout.top_cells())
    if not cells:
        raise CheckError(f"{path}: no top cell")

    found = []
    for cell in cells:
        capm = region(layout, cell, lambda number, datatype: (number, datatype) == CAPM)
        for name, wanted in GUARDED.items():
            overlap = capm & region(layout, cell, wanted)
            edges = overlap.edges() - capm.edges()
            for edge in edges.each():
                found.append((name, cell.name, "straddles or lies under", edge.to_dtype(layout.dbu)))
            for polygon in overlap.not_interacting(edges).each():
                found.append((name, cell.name, "covers", polygon.bbox().to_dtype(layout.dbu)))
    return found


def main(paths):
    if not paths:
        print("capm_check: no GDS file given", file=sys.stderr)
        return 2

    status = 0
    for path in paths:
        try:
            found = violations(path)
        except CheckError as error:
            print(f"capm_check: {error}", file=sys.stderr)
            status = 2
            continue
        for name, cell, what, shape in found:
            print(f"{path}: {cell}: capm.10 {name} {what} capm at {shape}")
        if found:
            status = max(status, 1)
        print(f"{path}: {len(found)} capm.10 violation(s)")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
