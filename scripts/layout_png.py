"""PNG of a GDS with KLayout (batch, no display): the whole top cell, all levels of hierarchy.

usage: $PYTHON_EXE block/gds_png.py IN.gds OUT.png [LAYERS.lyp]
With a .lyp (the kit's libs.tech/klayout/tech/sky130A.lyp) the layers are drawn in its colours.
"""
import sys
import klayout.db as db
import klayout.lay as lay


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: gds_png.py IN.gds OUT.png [LAYERS.lyp]", file=sys.stderr)
        return 2
    gds, png = argv[0], argv[1]
    lyp = argv[2] if len(argv) == 3 and argv[2] else None
    view = lay.LayoutView()
    try:
        view.load_layout(gds, True)
    except Exception as e:  # noqa: BLE001 - report any reader failure with the file
        print(f"gds_png: {gds}: {e}", file=sys.stderr)
        return 2
    if lyp:
        view.load_layer_props(lyp)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    bbox = view.active_cellview().cell.dbbox()
    width = 1200
    height = max(200, int(width * bbox.height() / max(bbox.width(), 1e-9)))
    view.save_image(png, width, height)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
