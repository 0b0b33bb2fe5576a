"""Renders build/gds/bagra_slice_p.gds to doc/slice_p.png with the kit's layer colours."""
import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[2]
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"


def main():
    source = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/gds/bagra_slice_p.gds"
    target = Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "doc/slice_p.png"

    view = lay.LayoutView()
    view.load_layout(str(source), True)
    view.load_layer_props(str(PDK / "libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")

    # the slice is tall and narrow, so the image follows its aspect
    box = view.cellview(0).layout().top_cell().dbbox()
    height = 900
    width = int(height * box.width() / box.height()) + 1
    view.zoom_box(box.enlarged(0.5, 0.5))
    view.save_image(str(target), width, height)
    print(f"{target.relative_to(ROOT)}: {width} x {height}")


if __name__ == "__main__":
    main()
