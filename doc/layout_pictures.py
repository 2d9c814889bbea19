import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"

# cell: (picture, width in pixels); the height follows the cell's aspect ratio, within 1000 pixels
PICTURES = {"tultank_core": ("core_layout.png", 520), "tultank_sense": ("sense_layout.png", 520),
            "tultank_divider": ("divider_layout.png", 520)}

# Marker and pin layers clutter a picture this small, so only these are shown.
SHOWN = {(1, 0), (5, 0), (31, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (36, 0), (128, 0)}


def picture(cell, name, width):
    gds = ROOT / "build" / "layout" / f"{cell}.gds"
    if not gds.is_file():
        sys.exit(f"{gds} not found, run make layout first")
    layout = db.Layout()
    layout.read(str(gds))
    box = layout.top_cell().dbbox()
    height = min(1000, max(120, round(width * box.height() / box.width())))
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    if PROPERTIES.is_file():
        view.load_layer_props(str(PROPERTIES))
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        layers.next()
    view.max_hier()
    view.zoom_fit()
    path = ROOT / "doc" / name
    view.save_image(str(path), width, height)
    print(f"wrote {path.relative_to(ROOT)}")


def main():
    for cell, (name, width) in PICTURES.items():
        picture(cell, name, width)


if __name__ == "__main__":
    main()
