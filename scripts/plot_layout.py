"""Render a GDS to a small PNG with KLayout's Python module."""
import sys

import klayout.db as db
import klayout.lay as lay


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py LAYOUT.gds OUT.png")
    gds, png = sys.argv[1], sys.argv[2]
    print(f"rendering {gds}")
    view = lay.LayoutView()
    view.load_layout(gds, 0)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 900, 600)
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    box = top.dbbox()
    print(f"{top.name}: {box.width():.1f} x {box.height():.1f} um -> {png}")


if __name__ == "__main__":
    main()
