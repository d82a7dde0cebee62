"""One cell of a GDS, flattened, alone in a GDS of its own, with KLayout: the layout a lab grades.

usage: $PYTHON_EXE scripts/gds_flatten.py IN.gds OUT.gds TOP CELL
Reads IN.gds, flattens its cell TOP (every cell it places, at every level, merged into it), names it
CELL and writes it alone to OUT.gds. Prints "flat" when TOP placed no cell, else "flattened N
subcells: NAME, ...". When KLayout cannot read IN.gds, IN.gds has no cell TOP, or TOP places a cell
that IN.gds never defines, prints "gds_flatten: IN.gds: WHY" on stderr and exits 2.
"""
import sys
import klayout.db as db


def die(msg):
    print(f"gds_flatten: {msg}", file=sys.stderr)
    sys.exit(2)


def main(argv):
    if len(argv) != 4:
        die("usage: gds_flatten.py IN.gds OUT.gds TOP CELL")
    src, out, top, cell = argv
    lay = db.Layout()
    try:
        lay.read(src)
    except Exception as e:  # noqa: BLE001 - any reader failure is the file's problem, said in KLayout's words
        die(f"{src}: not a readable GDS: {e}")
    c = lay.cell(top)
    if c is None:
        names = sorted(x.name for x in lay.each_cell())
        die(f"{src}: no cell {top} in it (its cells: {', '.join(names) or 'none'})")
    subs = sorted({lay.cell(i).name for i in c.called_cells()})
    ghosts = sorted(lay.cell(i).name for i in c.called_cells() if lay.cell(i).is_ghost_cell())
    if ghosts:
        die(f"{src}: cell {top} places {', '.join(ghosts)}, which the file never defines")
    c.flatten(True)
    for other in [x.cell_index() for x in lay.each_cell() if x.cell_index() != c.cell_index()]:
        lay.delete_cell(other)
    c.name = cell
    lay.write(out)
    print(f"flattened {len(subs)} subcell{'' if len(subs) == 1 else 's'}: {', '.join(subs)}" if subs else "flat")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
