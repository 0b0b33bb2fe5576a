"""Kit PCells to GDS, one flat device a file (KLayout Python: pcells.py REQUEST.json FOLDER)."""
import json
import os
import sys
from pathlib import Path

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
KLAYOUT_PYTHON = PDK / "libs.tech/klayout/python"
sys.path[:0] = [str(KLAYOUT_PYTHON), str(KLAYOUT_PYTHON / "pycell4klayout-api/source/python")]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library


def write_variant(name, pcell, params, folder):
    layout = pya.Layout()
    layout.dbu = 0.001
    device = layout.create_cell(pcell, "SG13_dev", params)
    if device is None:
        raise SystemExit(f"{name}: the kit has no PCell {pcell}")
    top = layout.create_cell(name)
    top.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
    top.flatten(-1, True)

    # Text shapes become net names in Magic, so the device keeps none.
    for index in layout.layer_indexes():
        texts = [shape for shape in top.shapes(index).each() if shape.is_text()]
        for shape in texts:
            top.shapes(index).erase(shape)

    options = pya.SaveLayoutOptions()
    options.format = "GDS2"
    options.select_cell(top.cell_index())
    layout.write(str(folder / f"{name}.gds"), options)


def main():
    request = json.loads(Path(sys.argv[1]).read_text())
    folder = Path(sys.argv[2])
    folder.mkdir(parents=True, exist_ok=True)
    for item in request:
        write_variant(item["name"], item["pcell"], item["params"], folder)
        print(f"{item['name']}: {item['pcell']} {item['params']}")


if __name__ == "__main__":
    main()
