# ----------------------------------------------------------------------------
# picture.py
# PNG pictures of the drawn cells for the documents
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LAYERS = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
WIDTH = 1200

# Fill and marker layers only hide the devices at this scale.
HIDDEN = {(0, 0), (1, 22), (6, 0), (19, 0), (29, 0), (49, 0), (66, 0), (129, 0), (160, 0), (189, 4)}


def picture(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYERS))
    for layer in view.each_layer():
        info = layer.source_layer, layer.source_datatype
        layer.visible = info not in HIDDEN and layer.source_layer >= 0
    box = view.active_cellview().cell.dbbox().enlarged(1.0, 1.0)
    height = max(100, round(WIDTH * box.height() / box.width()))
    view.max_hier()
    view.zoom_box(box)
    view.save_image_with_options(str(png), WIDTH, height, 0, 2, 0, box, False)
    print(f"{png}: {png.stat().st_size // 1024} kB")


if __name__ == "__main__":
    for path in map(Path, sys.argv[1:]):
        picture(path, Path("doc") / (path.stem + ".png"))
