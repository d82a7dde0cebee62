"""PNG of a GDS with KLayout (batch, no display): the whole top cell, all levels of hierarchy,
white background, no grid, optionally with markers drawn over it.

usage: $PYTHON_EXE scripts/layout_png.py IN.gds OUT.png [--lyp LAYERS.lyp] [--markers BOXES.txt]
                                         [--width PIXELS]
  --lyp      layer properties (the kit's libs.tech/klayout/tech/sky130A.lyp): its colours
  --markers  one marker a line, "x1 y1 x2 y2 LABEL..." in um, top-cell coordinates
             (# lines and blank lines are skipped); the checks write both DRC tools' error
             areas so (scripts/checks.tcl: ox_drc_markers)
  --width    picture width in pixels (default 1200); the height follows the cell's aspect
Markers are drawn in one colour no kit layer uses, a thick frame with a hatch, on a layer added
to the layout in memory only (the GDS is never written); a marker smaller than MIN_MARKER of
the cell's width is drawn that big, centred on it.
Prints "layout_png: OUT.png WxH, N markers"; on bad input "layout_png: FILE: why" on stderr, exit 2.
"""
import argparse
import math
import re
import sys
import klayout.db as db
import klayout.lay as lay

MARKER_COLOUR = 0xFF0040   # no layer of the kit's sky130A.lyp uses it
MARKER_LAYER = db.LayerInfo("oxrail_markers")   # a name only: no GDS layer number can clash
MARKER_FRAME_PX = 3
MARKER_HATCH = 15          # KLayout's built-in pattern index: a cross-hatch (poly has a one-way hatch)
MIN_MARKER = 0.02          # of the cell's width, in each direction
MAX_SIDE = 8000            # pixels, either side
LABEL_FONT_SIZE = "4"      # KLayout's screen font, larger than its default 0: pin names readable


class BadInput(Exception):
    """Input that stops the picture: the file and the reason."""

    def __init__(self, path, reason):
        super().__init__(f"{path}: {reason}")


def reason(error):
    """The message of a reader's exception, without KLayout's trailing "in Class.method"."""
    if isinstance(error, OSError) and error.strerror:
        return error.strerror
    return re.sub(r"\s+in \w+\.\w+$", "", str(error).strip())


def parse_args(argv):
    p = argparse.ArgumentParser(prog="layout_png.py", description="PNG of a GDS with KLayout")
    p.add_argument("gds", metavar="IN.gds")
    p.add_argument("png", metavar="OUT.png")
    p.add_argument("--lyp", metavar="LAYERS.lyp")
    p.add_argument("--markers", metavar="BOXES.txt")
    p.add_argument("--width", metavar="PIXELS", type=int, default=1200)
    args = p.parse_args(argv)
    if not 100 <= args.width <= MAX_SIDE:
        p.error(f"--width {args.width}: not between 100 and {MAX_SIDE} pixels")
    return args


def load_view(gds, lyp):
    """A LayoutView of GDS drawn white, no grid, every level, in LYP's colours; its top cell."""
    view = lay.LayoutView()
    try:
        view.load_layout(gds, True)
    except Exception as e:  # noqa: BLE001 - KLayout's reader message is the reason
        raise BadInput(gds, reason(e)) from e
    layout = view.active_cellview().layout()
    tops = layout.top_cells()
    if not tops:
        raise BadInput(gds, "no top cell (the file holds no cell)")
    if len(tops) > 1:
        raise BadInput(gds, f"{len(tops)} top cells ({', '.join(c.name for c in tops)}), not one")
    if tops[0].dbbox().empty():
        raise BadInput(gds, f"top cell {tops[0].name} is empty: nothing to draw")
    if lyp:
        try:
            view.load_layer_props(lyp)
        except Exception as e:  # noqa: BLE001 - KLayout's reader message is the reason
            raise BadInput(lyp, reason(e)) from e
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("default-font-size", LABEL_FONT_SIZE)
    view.max_hier()
    return view, tops[0]


def marker_of_words(words):
    """(DBox, label) of a marker line's words; None when they are not 'x1 y1 x2 y2 LABEL...'."""
    try:
        coords = [float(w) for w in words[:4]]
    except ValueError:
        return None
    if len(coords) < 4 or not all(math.isfinite(v) for v in coords):
        return None
    return db.DBox(*coords), " ".join(words[4:])


def read_marker_boxes(path):
    """Markers of a box file: list of (DBox, label)."""
    try:
        with open(path, encoding="utf-8") as f:
            lines = f.read().splitlines()
    except (OSError, UnicodeDecodeError) as e:
        raise BadInput(path, reason(e)) from e
    markers = []
    for n, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        marker = marker_of_words(words)
        if marker is None:
            raise BadInput(path, f"line {n}: not 'x1 y1 x2 y2 LABEL...' (um): {line.strip()}")
        markers.append(marker)
    return markers


def at_least(box, size):
    """BOX grown, about its centre, to at least SIZE in each direction."""
    w, h = max(box.width(), size), max(box.height(), size)
    c = box.center()
    return db.DBox(c.x - w / 2, c.y - h / 2, c.x + w / 2, c.y + h / 2)


def draw_markers(cell, markers, min_size):
    """Markers as shapes of a new layer of CELL's layout (in memory); their label at the corner."""
    layout = cell.layout()
    shapes = cell.shapes(layout.layer(MARKER_LAYER))
    for box, label in markers:
        box = at_least(box, min_size)
        shapes.insert(box)
        if label:
            shapes.insert(db.DText(label, db.DTrans(box.left, box.top)))
    return len(markers)


def show_marker_layer(view):
    """The marker layer drawn last (over every kit layer) in the marker colour and hatch."""
    props = lay.LayerPropertiesNode()
    props.source = f"{MARKER_LAYER.name}@1"
    props.name = "markers"
    props.fill_color = props.frame_color = MARKER_COLOUR
    props.dither_pattern = MARKER_HATCH
    props.width = MARKER_FRAME_PX
    props.transparent = False
    view.insert_layer(view.end_layers(), props)


def picture(args):
    """Draw the picture; returns the stdout line."""
    view, top = load_view(args.gds, args.lyp)
    bbox = top.dbbox()
    markers = read_marker_boxes(args.markers) if args.markers else []
    count = draw_markers(top, markers, MIN_MARKER * bbox.width())
    show_marker_layer(view)
    view.zoom_fit()
    bbox = top.dbbox()
    width = args.width
    height = min(MAX_SIDE, max(200, round(width * bbox.height() / max(bbox.width(), bbox.height() / MAX_SIDE))))
    try:
        view.save_image(args.png, width, height)
    except Exception as e:  # noqa: BLE001
        raise BadInput(args.png, reason(e)) from e
    return f"layout_png: {args.png} {width}x{height}, {count} markers"


def main(argv):
    args = parse_args(argv)
    try:
        print(picture(args))
    except BadInput as e:
        print(f"layout_png: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
