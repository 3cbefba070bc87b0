# Layout plots of the drawn blocks

import argparse
import os
import sys

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                "sky130A/libs.tech/klayout/tech/sky130A.lyp")
WIDTH = 900


def plot(cell):
    gds = os.path.join(ROOT, "build", "gds", cell + ".gds")
    png = os.path.join(ROOT, "doc", cell + "_layout.png")
    if not os.path.isfile(gds):
        sys.exit(f"layout_plot: {gds} is missing, run make layout first")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()

    # Size the image to the cell's aspect ratio
    top = view.active_cellview().layout().top_cell()
    box = top.dbbox()
    height = max(200, round(WIDTH * box.height() / box.width()))
    view.zoom_box(box.enlarged(0.02 * box.width(), 0.02 * box.height()))
    view.save_image(png, WIDTH, height)
    print(f"layout_plot: {cell} {box.width():.2f} x {box.height():.2f} um -> {png}")


def main():
    parser = argparse.ArgumentParser(description="Draw a PNG of each drawn cell into doc/.")
    parser.add_argument("cells", nargs="+", help="drawn cells, as in build/gds/CELL.gds")
    for cell in parser.parse_args().cells:
        plot(cell)


if __name__ == "__main__":
    main()
