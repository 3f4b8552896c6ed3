# Layout picture of a drawn block
import os
import sys

import klayout.db as db
import klayout.lay as lay

# Layers shown, bottom first, with their fill colours
SHOWN = [
    ((31, 0), "NWell", 0x9fb8d8), ((1, 0), "Activ", 0x3fae3f), ((14, 0), "pSD", 0xc8a060),
    ((5, 0), "GatPoly", 0xd03030), ((6, 0), "Cont", 0x202020), ((8, 0), "Metal1", 0x3050e0),
    ((19, 0), "Via1", 0x101060), ((10, 0), "Metal2", 0xd0a000), ((29, 0), "Via2", 0x604000),
    ((30, 0), "Metal3", 0x20b0b0), ((49, 0), "Via3", 0x005050), ((50, 0), "Metal4", 0xb040c0),
]
LABELS = [(8, 25), (10, 25), (30, 25), (50, 25)]


def main(gds, png, caption):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-color", "#000000")
    view.set_config("text-font", "0")
    view.set_config("apply-text-trans", "true")
    view.load_layout(gds, False)
    view.clear_layers()

    # Add the layers by hand so the colours stay fixed without a layer properties file
    for (number, datatype), name, colour in SHOWN:
        node = lay.LayerPropertiesNode()
        node.source = f"{number}/{datatype}@1"
        node.name = name
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 2 if number in (31, 14) else 5
        view.insert_layer(view.end_layers(), node)
    for number, datatype in LABELS:
        node = lay.LayerPropertiesNode()
        node.source = f"{number}/{datatype}@1"
        node.frame_color = 0x000000
        view.insert_layer(view.end_layers(), node)

    # Write the caption as a text below the block, on a layer of its own
    layout = view.cellview(0).layout()
    top = layout.top_cell()
    box = top.dbbox()
    words = f"{caption} ({box.width():.1f} x {box.height():.1f} um)"
    caption_layer = layout.layer(255, 0)
    size = box.width() / 90
    top.shapes(caption_layer).insert(db.DText(words, db.DTrans(db.DVector(box.left, box.bottom - 2 * size)), size, 0))
    node = lay.LayerPropertiesNode()
    node.source = "255/0@1"
    node.frame_color = 0x000000
    view.insert_layer(view.end_layers(), node)

    view.max_hier()
    view.zoom_box(db.DBox(box.left - 1, box.bottom - 3 * size, box.right + 1, box.top + 1))
    width = 1200
    height = int(width * (box.height() + 3 * size + 1) / (box.width() + 2))
    folder = os.path.dirname(png)
    if folder:
        os.makedirs(folder, exist_ok=True)
    view.save_image_with_options(png, width, height, 1, 1, 0, db.DBox(box.left - 1, box.bottom - 3 * size, box.right + 1, box.top + 1), False)
    print(f"plot_layout: wrote {png}")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: plot_layout.py GDS PNG CAPTION")
    main(*sys.argv[1:])
