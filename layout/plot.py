"""Render a GDS to PNG with KLayout (writes the picture of the drawn core under doc/)."""
import sys

import klayout.lay as lay


def main():
    gds, png = sys.argv[1], sys.argv[2]
    width = int(sys.argv[3]) if len(sys.argv) > 3 else 1200
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.max_hier()
    view.add_missing_layers()
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")
    if len(sys.argv) > 7:
        import klayout.db as db
        view.zoom_box(db.DBox(*[float(v) for v in sys.argv[4:8]]))
    else:
        view.zoom_fit()
    box = view.box()
    height = int(width * box.height() / box.width())
    view.save_image(png, width, height)


if __name__ == "__main__":
    main()
