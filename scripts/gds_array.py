"""Assemble an abutted arrangement of cell GDS files with KLayout (no tool fills gaps between
cells, as a third-party merge would not): the KLayout DRC context of the cells.

usage: $PYTHON_EXE scripts/gds_array.py OUT.gds TOP "R0 cell cell ...;MX cell ..." CELL.gds ...
Rows bottom-up; MX rows are mirrored about their horizontal centre line; an R0+MX row is a band
two rows high in which each single-height cell stands R0 with itself mirrored on top and each
double-height cell stands R0 across both rows (as scripts/oxrail.tcl's ox_array_mag). Widths and
heights come from each cell's boundary (235/4).
"""
import sys
import klayout.db as db


def die(msg):
    print(f"gds_array: {msg}", file=sys.stderr)
    sys.exit(2)


def main(argv):
    if len(argv) < 4:
        die("usage: gds_array.py OUT.gds TOP ROWS CELL.gds ...")
    out, top, rows, gdss = argv[0], argv[1], argv[2], argv[3:]
    lay = db.Layout()
    lay.dbu = 0.001
    for g in gdss:
        try:
            lay.read(g)
        except Exception as e:  # noqa: BLE001 - report any reader failure with the file
            die(f"{g}: {e}")
    bnd = lay.find_layer(235, 4)
    if bnd is None:
        die("no cell boundary layer 235/4 in " + " ".join(gdss))
    top_cell = lay.create_cell(top)
    y = 0
    for row in rows.split(";"):
        words = row.split()
        orient, names = words[0], words[1:]
        if orient not in ("R0", "MX", "R0+MX"):
            die(f"orientation {orient} (R0, MX or R0+MX)")
        cells = []
        for n in names:
            c = lay.cell(n)
            if c is None:
                die(f"no cell {n} in " + " ".join(gdss))
            box = c.bbox_per_layer(bnd)
            if box.empty():
                die(f"cell {n} has no boundary (235/4)")
            cells.append((n, c, box))
        if not cells:
            die(f"empty row: {row}")
        # the row height: one row of an R0 or MX row; an R0+MX band is two rows high, its single
        # cells half the height of its double cells
        h1 = min(b.height() for _, _, b in cells)
        for n, _, b in cells:
            if b.height() != h1 and (orient != "R0+MX" or b.height() != 2 * h1):
                die(f"cell {n} is {b.height()} high in an {orient} row of {h1}-high cells")
        x = 0
        for n, c, box in cells:
            if orient == "MX":
                places = [db.Trans(db.Trans.M0, x - box.left, y + box.top)]
            elif orient == "R0" or box.height() == 2 * h1:
                places = [db.Trans(db.Trans.R0, x - box.left, y - box.bottom)]
            else:
                # a single cell in a band: R0 below, mirrored on top of it
                places = [db.Trans(db.Trans.R0, x - box.left, y - box.bottom),
                          db.Trans(db.Trans.M0, x - box.left, y + h1 + box.top)]
            for t in places:
                top_cell.insert(db.CellInstArray(c.cell_index(), t))
            x += box.width()
        y += 2 * h1 if orient == "R0+MX" else h1
    lay.write(out)


if __name__ == "__main__":
    main(sys.argv[1:])
