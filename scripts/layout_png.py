"""Draw a cell's GDS into a small PNG with the kit's layer colours."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

HIDDEN = {"areaid", "text", "pin", "label", "nwell", "pwell", "nsdm", "psdm", "hvtp", "lvtn", "npc"}


def main(gds, png, size=900):
    layout = db.Layout()
    layout.read(gds)
    if layout.top_cell() is None:
        sys.exit(f"{gds}: no top cell")

    # the longer side of the cell gets the full size
    box = layout.top_cell().dbbox()
    if box.height() > box.width():
        width, height = max(200, round(size * box.width() / box.height())), size
    else:
        width, height = size, max(200, round(size * box.height() / box.width()))

    view = lay.LayoutView()
    view.load_layout(gds, True)
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.exists(lyp):
        view.load_layer_props(lyp)
    view.max_hier()

    # hide marker and implant layers, which cover the devices
    it = view.begin_layers()
    while not it.at_end():
        props = it.current()
        name = (props.name or "").lower()
        if any(word in name for word in HIDDEN):
            props.visible = False
            view.set_layer_properties(it, props)
        it.next()

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: layout_png.py CELL.gds OUT.png")
    main(sys.argv[1], sys.argv[2])
