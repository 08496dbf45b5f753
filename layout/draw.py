# Igula's drawn blocks from the IHP SG13G2 PCells, written to build/layout/; run with $PYTHON_EXE
import argparse
import os
import sys

kit_python = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [kit_python, kit_python + "/pycell4klayout-api/source/python", os.path.dirname(__file__)]
import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

import mdac  # noqa: E402
import ota  # noqa: E402


def write_png(gds, cell_name, path, size=900):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds)
    view.load_layer_props(os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view.select_cell(view.cellview(0).layout().cell(cell_name).cell_index(), 0)
    view.max_hier()
    view.zoom_fit()
    view.save_image(path, size, size)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/layout")
    parser.add_argument("--png", help="also draw each block into a PNG in this folder")
    args = parser.parse_args()
    os.makedirs(args.out, exist_ok=True)

    # one layout a block, so that each GDS holds its block alone
    for name, draw in (("ota", ota.draw_ota), ("mdac", mdac.draw_mdac)):
        layout = db.Layout()
        layout.dbu = 0.001
        cell = draw(layout)
        gds = os.path.join(args.out, name + ".gds")
        cell.write(gds)
        box = cell.dbbox()
        print(f"{name}: {box.width():.1f} x {box.height():.1f} um")
        # doc/ota_layout.png and doc/mdac_layout.png come from --png doc
        if args.png:
            write_png(gds, name, os.path.join(args.png, name + "_layout.png"))


if __name__ == "__main__":
    main()
