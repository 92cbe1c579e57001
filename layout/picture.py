import os
import sys

import klayout.db as db
import klayout.lay as lay

BANKS = ["bank180", "bank90", "bank45", "bank22", "bank11"]
GAP_UM = 6.0


def main(folder, path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("core")

    # BANKS IN A ROW
    x = 0.0
    for bank in BANKS:
        source = db.Layout()
        source.read(os.path.join(folder, f"{bank}.gds"))
        cell = source.top_cell()
        box = cell.dbbox()
        target = layout.create_cell(bank)
        target.copy_tree(cell)
        top.insert(db.DCellInstArray(target.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + GAP_UM

    view = lay.LayoutView()
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.show_layout(layout, False)
    view.active_cellview().cell = top
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    view.save_image(path, 1600, 320)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
