"""Renders the drawn slice and the array from build/gds into doc/ with the kit's layer colours."""
import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[2]
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"

# Only Activ, GatPoly, Metal1 to Metal3, NWell, MIM and the outline show on the array. The rest
# would turn 1.4 mm of row into one grey band at this scale.
ARRAY_LAYERS = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (31, 0), (36, 0), (189, 4)}

# cell: image, pixels along the long side, layers shown (None for all), labels shown
PLOTS = {
    "bagra_slice_p": ("doc/slice_p.png", 900, None, True),
    "bagra_slice_array": ("doc/slice_array.png", 2400, ARRAY_LAYERS, False),
}


def plot(cell, target, pixels, layers, labels):
    view = lay.LayoutView()
    view.load_layout(str(ROOT / f"build/gds/{cell}.gds"), True)
    view.load_layer_props(str(PDK / "libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true" if labels else "false")
    if layers is not None:
        for layer in view.each_layer():
            layer.visible = (layer.source_layer, layer.source_datatype) in layers

    # the image follows the cell's aspect
    box = view.cellview(0).layout().top_cell().dbbox()
    scale = pixels / max(box.width(), box.height())
    width, height = int(box.width() * scale) + 1, int(box.height() * scale) + 1
    view.zoom_box(box.enlarged(0.005 * max(box.width(), box.height()), 0.5))
    view.save_image(str(ROOT / target), width, height)
    print(f"{target}: {width} x {height}")


if __name__ == "__main__":
    for cell in sys.argv[1:] or PLOTS:
        plot(cell, *PLOTS[cell])
