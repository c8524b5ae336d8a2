"""Render build/layout/CELL.gds to doc/CELL.png for each cell named on the command line."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 800
PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
# wells, diffusion, poly, wiring and the vias above met1; contacts, implants and markers stay off to keep the file small
SHOWN = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (68, 44), (69, 20), (69, 44),
         (70, 20), (70, 44), (71, 20), (89, 44), (125, 44)}
TITLE = (255, 0)


def render(cell, folder="build/layout", output="doc"):
    layout = db.Layout()
    layout.read(os.path.join(folder, f"{cell}.gds"))
    top = layout.cell(cell)
    box = top.dbbox()

    # the cell name above the drawing, on a layer of its own
    height = box.height() * 0.05
    title = layout.layer(*TITLE)
    text = db.DText(cell, db.DTrans(box.center().x, box.top + 0.4 * height), height, -1)
    text.halign = db.HAlign.HAlignCenter
    text.valign = db.VAlign.VAlignBottom
    top.shapes(title).insert(text)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("apply-text-trans", "true")
    view.set_config("text-color", "#000000")
    index = view.show_layout(layout, False)
    view.max_hier()
    if os.path.exists(PROPERTIES):
        view.load_layer_props(PROPERTIES)
    for node in view.each_layer():
        info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
        node.visible = info is not None and (info.layer, info.datatype) in SHOWN
    node = lay.LayerPropertiesNode()
    node.source = f"{TITLE[0]}/{TITLE[1]}@{index + 1}"
    node.fill_color = node.frame_color = 0x000000
    node.visible = True
    view.insert_layer(view.end_layers(), node)

    margin = box.width() * 0.03
    view.zoom_box(db.DBox(box.left - margin, box.bottom - margin, box.right + margin, box.top + 2 * height))
    ratio = (box.height() + 2 * height + margin) / (box.width() + 2 * margin)
    os.makedirs(output, exist_ok=True)
    path = os.path.join(output, f"{cell}.png")
    view.save_image(path, WIDTH, int(WIDTH * ratio))
    return path


if __name__ == "__main__":
    for name in sys.argv[1:]:
        print(render(name))
