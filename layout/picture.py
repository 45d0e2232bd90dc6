import os
import sys

import klayout.db as db
import klayout.lay as lay

# The drawn leaf cells side by side, coloured by the kit's layer properties
LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
GAP_UM = 20.0


def main(output, paths):
    layout = db.Layout()
    top = layout.create_cell("korbist_core_leaves")
    x = 0.0
    for path in paths:
        part = db.Layout()
        part.read(path)
        source = part.top_cells()[0]
        cell = layout.create_cell(source.name)
        cell.copy_tree(source)
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + GAP_UM

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    scratch = output + ".gds"
    layout.write(scratch)
    view.load_layout(scratch, True)
    os.remove(scratch)
    if os.path.exists(LAYER_PROPERTIES):
        view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.zoom_fit()
    view.save_image(output, 1200, 560)


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit("usage: picture.py PNG GDS ...")
    main(sys.argv[1], sys.argv[2:])
