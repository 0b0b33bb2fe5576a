"""Renders build/gds/bagra_slice_array.gds to doc/slice_array.png with the kit's layer colours."""
import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[2]
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"

# Layers shown: Activ, GatPoly, Metal1 to Metal3, NWell, MIM and the cell outline. The rest
# would turn 1.4 mm of row into one grey band at this scale.
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (31, 0), (36, 0), (189, 4)}


def main():
    source = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/gds/bagra_slice_array.gds"
    target = Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "doc/slice_array.png"

    view = lay.LayoutView()
    view.load_layout(str(source), True)
    view.load_layer_props(str(PDK / "libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN

    # the row is long and low, so the image follows its aspect
    box = view.cellview(0).layout().top_cell().dbbox()
    width = 2400
    height = int(width * box.height() / box.width()) + 1
    view.zoom_box(box.enlarged(2.0, 2.0))
    view.save_image(str(target.resolve()), width, height)
    print(f"{target}: {width} x {height}, {target.stat().st_size // 1024} kB")


if __name__ == "__main__":
    main()
