"""Abuts the ladder ends, the dummy slices and the 31 slices into build/gds/bagra_slice_array.gds."""
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import netlist  # noqa: E402
from drawing import LABEL_TEXT, M1, M2, M3, V1, V2, rect, write_cell  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
GDS = ROOT / "build/gds"
CELL = "bagra_slice_array"
DUMMY = "bagra_slice_dummy"
SLICES = 31
FIRST_N = 16

# ladder row of a slice, as Group.ladder draws it
LADDER_BOTTOM = 0.8
LADDER_LOW, LADDER_HIGH = LADDER_BOTTOM + 0.02, LADDER_BOTTOM + 9.98
HEAD_INNER, HEAD_OUTER = 0.63, 0.93
STRAP_Y = 14.4
STRAP_WIDTH = 1.2
UNIT = "sg13g2_rppd_10_1"

# Slice ports that become the array's own. The rest are shared straps, labelled once.
RENAMED = {"bagra_slice_p": {"pbias": "ptail"}, "bagra_slice_n": {"nbias": "ntail"}}
INNER = {"tap_lo", "tap_hi", "tap0", "tap31"}


class Cells:
    """Cells read from the drawn GDS files, each name once, the top cells without labels."""

    def __init__(self):
        self.by_name = {}

    def read(self, name):
        library = gdstk.read_gds(str(GDS / f"{name}.gds"))
        top = next(cell for cell in library.top_level() if cell.name == name)
        labels = [(label.text, label.layer, *label.origin) for label in top.labels]
        for cell in [top] + top.dependencies(True):
            self.adopt(cell)
        # the array names every net in its own top cell
        top.remove(*top.labels)
        return top, labels

    def adopt(self, cell):
        known = self.by_name.get(cell.name)
        if known is None:
            self.by_name[cell.name] = cell
        elif known is not cell and not same(known, cell):
            raise SystemExit(f"two different cells are named {cell.name}")
        for reference in cell.references:
            if reference.cell.name in self.by_name:
                reference.cell = self.by_name[reference.cell.name]


def same(first, second):
    def shapes(cell):
        return sorted((polygon.layer, polygon.datatype, tuple(map(tuple, polygon.bounding_box())))
                      for polygon in cell.polygons)
    return shapes(first) == shapes(second) and \
        sorted(ref.cell.name for ref in first.references) == sorted(ref.cell.name for ref in second.references)


def dummy_slice(unit, width, height):
    """Three ladder units shorted to vss, with the tap carried over them on Metal2.

    Every head of the three units is joined on Metal1 and tied up into the vss strap, so the
    units are shorted dummies. The tap that enters at one edge leaves at the other on a
    Metal2 sheet over the units, held under 10 um so that no wide-metal rule applies.
    """
    cell = gdstk.Cell(DUMMY)
    shapes = []
    middles = [width * (2 * index + 1) / 6 for index in range(3)]
    for middle in middles:
        cell.add(gdstk.Reference(unit, (middle + 0.5, LADDER_BOTTOM), rotation=1.5707963267948966))
        shapes.append(rect(M1, middle - HEAD_OUTER, LADDER_LOW, middle - HEAD_INNER, LADDER_HIGH))
        shapes.append(rect(M1, middle + HEAD_INNER, LADDER_LOW, middle + HEAD_OUTER, LADDER_HIGH))
        shapes.append(rect(M1, middle - HEAD_OUTER, LADDER_HIGH - 0.5, middle + HEAD_OUTER, LADDER_HIGH))
    for left, right in zip(middles, middles[1:]):
        shapes.append(rect(M1, left + HEAD_INNER, LADDER_LOW, right - HEAD_INNER, LADDER_HIGH))

    # vss tie from the first link into the strap
    tie = (middles[0] + middles[1]) / 2
    shapes.append(rect(M1, tie - 0.5, LADDER_HIGH - 0.5, tie + 0.5, STRAP_Y + 0.5))
    shapes.append(rect(M2, tie - 0.5, STRAP_Y - 0.5, tie + 0.5, STRAP_Y + 0.5))
    for dx in (-0.25, 0.25):
        for dy in (-0.25, 0.25):
            for via in (V1, V2):
                shapes.append(rect(via, tie + dx - 0.095, STRAP_Y + dy - 0.095,
                                   tie + dx + 0.095, STRAP_Y + dy + 0.095))
    shapes.append(rect(M3, 0.0, STRAP_Y - STRAP_WIDTH / 2, width, STRAP_Y + STRAP_WIDTH / 2))

    # tap through, Metal1 stubs at both edges and a Metal2 sheet between them
    low, high = LADDER_BOTTOM + 0.2, LADDER_BOTTOM + 9.8
    reach = middles[0] - HEAD_OUTER - 0.5
    for x0, x1 in ((0.0, reach), (width - reach, width)):
        shapes.append(rect(M1, x0, LADDER_LOW, x1, LADDER_HIGH))
        for column in range(int((x1 - x0 - 0.4) // 0.5) + 1):
            x = x0 + 0.3 + column * 0.5
            for row in range(int((high - low - 0.4) // 0.5) + 1):
                y = low + 0.3 + row * 0.5
                shapes.append(rect(V1, x - 0.095, y - 0.095, x + 0.095, y + 0.095))
    shapes.append(rect(M2, 0.1, low, width - 0.1, high))

    for layer, x0, y0, x1, y1 in shapes:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
    cell.add(gdstk.rectangle((0, 0), (width, height), layer=189, datatype=4))
    return cell


def main():
    cells = Cells()
    tail, _ = cells.read("bagra_ladder_tail")
    top_end, top_labels = cells.read("bagra_ladder_top")
    slice_p, labels_p = cells.read("bagra_slice_p")
    slice_n, labels_n = cells.read("bagra_slice_n")

    def size(cell):
        (x0, y0), (x1, y1) = cell.bounding_box()
        return round(x1 - x0, 3), round(y1 - y0, 3)

    width, height = size(slice_p)
    if size(slice_n) != (width, height):
        raise SystemExit(f"the N slice is {size(slice_n)} um and the P slice {(width, height)} um")
    dummy = dummy_slice(cells.by_name[UNIT], width, height)

    order = [tail, dummy] + [slice_p] * (FIRST_N - 1) + [slice_n] * (SLICES - FIRST_N + 1) + \
        [dummy, top_end]
    array = gdstk.Cell(CELL)
    places = []
    x = 0.0
    for cell in order:
        array.add(gdstk.Reference(cell, (x, 0.0)))
        places.append((cell, x))
        x = round(x + size(cell)[0], 3)

    # ports, each on its own metal in the top cell
    ports = netlist.ports(CELL)
    labels = []
    shared = set()
    for number, (cell, origin) in enumerate(places[2:2 + SLICES], start=1):
        own = labels_p if cell is slice_p else labels_n
        for text, layer, lx, ly in own:
            if text in INNER:
                continue
            net = f"q{number}" if text == "q" else RENAMED[cell.name].get(text, text)
            if net in shared:
                continue
            if text != "q":
                shared.add(net)
            labels.append((net, layer, origin + lx, ly))
    cell, origin = places[-1]
    labels += [(text, layer, origin + lx, ly) for text, layer, lx, ly in top_labels if text not in INNER]

    missing = set(ports) - {net for net, *_ in labels}
    extra = {net for net, *_ in labels} - set(ports)
    if missing or extra:
        raise SystemExit(f"array ports: missing {sorted(missing)}, not ports {sorted(extra)}")
    for net, layer, lx, ly in labels:
        array.add(gdstk.Label(net, (lx, ly), layer=layer, texttype=LABEL_TEXT))
    array.add(gdstk.rectangle((0, 0), (x, height), layer=189, datatype=4))

    target = GDS / f"{CELL}.gds"
    write_cell(array, target)
    print(f"{CELL}: {x:.2f} x {height:.2f} um, {len(order)} cells, {len(labels)} labelled ports, "
          f"written to {target.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
