"""Draws bagra_slice_n from kit PCells and the kit's sg13g2_inv_1 into build/gds/bagra_slice_n.gds."""
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import netlist  # noqa: E402
from drawing import (GAP, LABEL_TEXT, M1, M3, M5, NWELL, TM1, TV1, V1, VIA, Group,  # noqa: E402
                     Router, boxes, rect, square, via_column, write_cell)
from slice_p import device_rows, kit_inverter, make_pcells, pcell_name  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
WORK = ROOT / "build/layout/slice_n"
OUT = ROOT / "build/gds/bagra_slice_n.gds"
P_SLICE = ROOT / "build/gds/bagra_slice_p.gds"
CELL = "bagra_slice_n"

SCHEMATIC = netlist.read(CELL)

# End dummies of the pair row, every terminal on vss so that LVS drops them
DUMMIES = [("XD1", "XM1A", "vss"), ("XD2", "XM1A", "vss")]

TRANSISTORS = SCHEMATIC.transistors + [
    (name, *SCHEMATIC.device(model)[1:5], net, net, net, net) for name, model, net in DUMMIES]
PORTS = SCHEMATIC.ports

# Long rppd bars are drawn as equal straight pieces in series, which LVS merges back into
# the schematic's one device. This many pieces keep every bar under the cap.
PIECES = {"XRL1": 2, "XRL2": 2, "XRG": 10}
BAR_PITCH = 1.6

# Each pair's first net sits left of the cell's centre line and its second on the right.
PAIRS = [("dtap", "dvin"), ("xa", "xb"), ("ya", "yb"), ("sa", "sb"), ("ra", "rb"), ("ctap", "cvin")]

# Rows from the bottom up, after the ladder, in the notation of slice_p.py
ROWS = [
    ("hold_n", ["ptap", "XL3", "XL4", "XL10*", "XL9~", "XL8~", "ptap~"]),
    ("hold_p", ["ntap:vdd", "XL1", "XL2", "XL7*", "XL6~", "XL5~", "ntap:vdd~"]),
    ("buffers", ["XB1", "XB3", "XB4~", "XB2~"]),
    ("precharge", ["ntap:vdd", "XP3", "XP1", "XM7", "XM8~", "XP2~", "XP4~", "ntap:vdd~"]),
    ("latch", ["ptap", "XDA", "XM3A", "XM3B", "XM5", "XS0*", "XM6~", "XM4B~", "XM4A~", "XDB~",
               "ptap~"]),
    ("cascode", ["ptap", "XC2", "XC1~", "ptap~"]),
    ("pair", ["ptap", "XD1", "XM1A", "XM2A", "XM2B~", "XM1B~", "XD2~", "ptap~"]),
    ("tail", ["ptap", "XT1", "XMG*", "XT2~", "ptap~"]),
]
PMOS_ROWS = ("hold_p", "precharge")

# Full-width Metal3 straps (y centre and width, um). Those shared with the P slice sit at
# its heights, so the straps run on through the join between slices 15 and 16. nbias takes
# a height at which the P slice ends nothing.
STRAPS = [("vss", 14.40, 1.2), ("en", 18.97, 0.5), ("clkn", 41.59, 0.5), ("clkp", 42.49, 0.5),
          ("vdd", 59.38, 1.2), ("vin", 78.37, 0.5), ("nbias", 87.67, 0.5)]

# What the P slice leaves at its edges: every full-width Metal3 strap, by net
P_EDGE = [("vss", 14.40, 1.2), ("en", 18.97, 0.5), ("clkn", 41.59, 0.5), ("clkp", 42.49, 0.5),
          ("vdd", 59.38, 1.2), ("vin", 78.37, 0.5), ("pbias", 79.27, 0.5), ("vwell", 80.17, 0.5)]
P_SHIELDS = [19.77, 21.87, 28.99, 31.09, 51.11, 53.21, 61.93, 64.03]
SHIELD_INSET = 0.6


class PinnedRouter(Router):
    """The slice router with straps pinned at given heights.

    A pinned strap may pass over a device row, which holds no Metal3, and channel tracks
    step over it.
    """

    def __init__(self, axis, pairs):
        super().__init__(axis, pairs)
        self.bands = []

    def pin(self, net, y, width):
        anchor = Group()
        self.place_row(anchor, 0.0, 0.0)
        self.channels.append({"name": f"{net}_strap", "way": "up", "group": anchor, "dx": 0.0,
                              "tracks": [{"net": net, "width": width, "strap": True, "y": y,
                                          "xs": []}]})
        self.bands.append((y - width / 2 - GAP, y + width / 2 + GAP))

    def add_channel(self, name, group, dx, y, straps, below=False):
        super().add_channel(name, group, dx, y, straps, below)

        # Tracks that share a height form one line. A crossed pair moves with the shields
        # around it as one block, so that both of its nets keep the same neighbours.
        lines = {}
        for track in self.channels[-1]["tracks"]:
            lines.setdefault(track["y"], []).append(track)
        lines = [line for _, line in sorted(lines.items())]
        shields = [index for index, line in enumerate(lines) if any(t.get("shield") for t in line)]
        blocks = []
        index = 0
        while index < len(lines):
            end = shields[-1] + 1 if shields and index == shields[0] else index + 1
            blocks.append(lines[index:end])
            index = end

        # First fit: at each height the first block that clears every band goes next.
        cursor = y + GAP
        while blocks:
            for block in blocks:
                widths = [max(track["width"] for track in line) for line in block]
                span = sum(widths) + GAP * (len(block) - 1)
                if self._clash(cursor, cursor + span) is None:
                    break
            else:
                cursor = min(high for low, high in self.bands if high > cursor)
                continue
            blocks.remove(block)
            for line, width in zip(block, widths):
                for track in line:
                    track["y"] = round(cursor + width / 2, 3)
                cursor += width + GAP
        return round(cursor, 3)

    def route(self, top, width):
        super().route(top, width)

        # Shields stop short of the cell edges, where the P slice has straps of its own.
        shields = {track["y"] for channel in self.channels for track in channel["tracks"]
                   if track.get("shield")}
        for polygon in list(top.polygons):
            (x0, y0), (x1, y1) = polygon.bounding_box()
            middle = round((y0 + y1) / 2, 3)
            if (polygon.layer, polygon.datatype) == M3 and middle in shields and \
                    x0 <= 1e-6 and x1 >= width - 1e-6:
                top.remove(polygon)
                top.add(gdstk.rectangle((SHIELD_INSET, y0), (width - SHIELD_INSET, y1),
                                        layer=M3[0], datatype=M3[1]))

    def _clash(self, low, high):
        return next((band for band in self.bands
                     if high > band[0] + 1e-6 and low < band[1] - 1e-6), None)


def check_p_edge():
    """The P slice's full-width Metal3 must still be what P_EDGE and P_SHIELDS say."""
    if not P_SLICE.is_file():
        raise SystemExit(f"{P_SLICE.relative_to(ROOT)} is missing: run slice_p.py first")
    library = gdstk.read_gds(str(P_SLICE))
    top = next(cell for cell in library.top_level() if cell.name == "bagra_slice_p")
    width = top.bounding_box()[1][0]
    drawn = sorted((round((y0 + y1) / 2, 3), round(y1 - y0, 3))
                   for x0, y0, x1, y1 in boxes(top, M3)
                   if x0 <= 1e-3 and x1 >= width - 1e-3)
    expected = sorted([(y, w) for _, y, w in P_EDGE] + [(y, 0.3) for y in P_SHIELDS])
    if drawn != expected:
        raise SystemExit(f"the P slice's straps moved: {drawn}")


def check_join():
    """Every strap of ours either continues one of the P slice's or clears them all."""
    edge = P_EDGE + [("vss", y, 0.3) for y in P_SHIELDS]
    for net, y, width in STRAPS:
        if (net, y, width) in edge:
            continue
        for other, y_other, width_other in edge:
            if abs(y - y_other) < (width + width_other) / 2 + GAP - 1e-6:
                raise SystemExit(f"the {net} strap at {y} um meets the P slice's {other} strap")


def variants():
    request = {}
    for name, kind, width, length, fingers, *_ in TRANSISTORS:
        request[pcell_name(kind, width, length, fingers)] = (
            kind, {"w": f"{width}u", "l": f"{length}u", "ng": str(fingers)})
    for name, width, length, *_ in SCHEMATIC.resistors:
        piece = piece_length(name, length)
        request[pcell_name("rppd", width, piece)] = (
            "rppd", {"w": f"{width}u", "l": f"{piece}u", "b": "0"})
    for name, width, length, *_ in SCHEMATIC.capacitors:
        request[pcell_name("cmim", width, length)] = (
            "cmim", {"w": f"{width}u", "l": f"{length}u"})
    request["sg13g2_ntap1_1_1"] = ("ntap1", {"w": "1u", "l": "1u"})
    request["sg13g2_ptap1_1_1"] = ("ptap1", {"w": "1u", "l": "1u"})
    return request


def piece_length(name, length):
    value = round(length / PIECES.get(name, 1), 3)
    return int(value) if value == int(value) else value


def bars_and_cap(cells):
    """Preamplifier loads and the cascode gate resistor as bars, with the gate capacitor over them.

    Left to right: XRL2 (dtap), XRG, XRL1 (dvin), every piece a vertical bar. Pieces of one
    device are joined by Metal1 at alternate ends, and every outside end leaves at the
    bottom for the channel below.
    """
    group = Group()
    resistors = {row[0]: row for row in SCHEMATIC.resistors}
    # XRL1 mirrors XRL2, so both have their vdd end outermost
    order = [("XRL2", False), ("XRG", False), ("XRL1", True)]
    bottom = 0.61
    column = 0
    length = None
    for name, turned in order:
        _, width, total, first, second = resistors[name]
        count = PIECES.get(name, 1)
        if count % 2:
            raise SystemExit(f"{name}: an odd number of pieces would end at the top")
        piece = piece_length(name, total)
        cell = cells[pcell_name("rppd", width, piece)]
        length = boxes(cell, (128, 0))[0][3]
        ends = [first, second] if not turned else [second, first]
        for index in range(count):
            x = column * BAR_PITCH
            group.references.append((cell, x, bottom, 0, False))
            middle = x + width / 2
            if index == 0:
                group.shapes.append(square(V1, middle, bottom - 0.28, VIA))
                group.terminals.append((middle, bottom - 0.28, ends[0], "down"))
            if index == count - 1:
                group.shapes.append(square(V1, middle, bottom - 0.28, VIA))
                group.terminals.append((middle, bottom - 0.28, ends[1], "down"))
            if index < count - 1:
                # the first joint at the top, then alternating, so both ends stay low
                low = index % 2 == 1
                y = bottom + (-0.43 if low else length + 0.13)
                group.shapes.append(rect(M1, x + 0.02, y, x + BAR_PITCH + width - 0.02, y + 0.3))
            column += 1
    group.width = (column - 1) * BAR_PITCH + width
    bars_top = bottom + length + 0.61

    # cascode gate capacitor over the bars, top plate cg, bottom plate vdd
    _, cap_width, cap_length, top_net, bottom_net = SCHEMATIC.device("XCG")
    cap = cells[pcell_name("cmim", cap_width, cap_length)]
    _, _, plate, plate_height = boxes(cap, (36, 0))[0]
    left = group.width / 2 - plate / 2
    lift = 2.7
    group.references.append((cap, left, lift, 0, False))

    # bottom plate down a Metal5 tab between two bars left of the middle
    middle = group.width / 2
    tab = round(middle - 2 * BAR_PITCH, 3)
    group.shapes.append(rect(M5, tab - 0.3, 0.3, tab + 0.3, lift))
    group.shapes += via_column(tab, 0.55, 2, 5)
    group.terminals.append((tab, 0.55, bottom_net, "down"))
    group.blockages.append((tab - 0.25, 0.3, tab + 0.25, 0.8))

    # top plate through TopVia1 to a Metal5 island below the plate, right of the middle
    island = round(middle + 2 * BAR_PITCH, 3)
    group.shapes.append(rect(TM1, island - 0.9, 0.3, island + 0.9, lift + 0.9))
    group.shapes.append(square(M5, island, 0.9, 1.2))
    group.shapes.append(square(TV1, island, 1.1, 0.42))
    group.shapes += via_column(island, 0.55, 2, 5)
    group.terminals.append((island, 0.55, top_net, "down"))
    group.blockages.append((island - 0.25, 0.3, island + 0.25, 0.8))
    group.height = max(bars_top, lift + plate_height + 0.6)
    return group


def widened_well(group):
    """An NWell over 3 um tall grows a buried layer, which must swallow the ties' own.

    The kit's DRC derives nBuLay from NWell shrunk by 1.5 um and grown by 0.5 um. Where that
    strip stops short of an ntap1's nBuLay (0.24 um around the tie), their union has a step
    narrower than NBL.a, so we widen the well by 1.24 um past the ties at the sides and below.
    """
    shapes = []
    for layer, x0, y0, x1, y1 in group.shapes:
        if layer == NWELL and y1 - y0 > 3.0:
            reach = 1.24 - 0.31
            layer, x0, y0, x1, y1 = rect(NWELL, x0 - reach, y0 - reach, x1 + reach, y1)
        shapes.append((layer, x0, y0, x1, y1))
    group.shapes = shapes
    return group


def main():
    check_p_edge()
    check_join()
    cells = make_pcells(variants(), WORK)
    inverter = kit_inverter()

    transistors = {row[0]: row for row in TRANSISTORS}
    inverters = {row[0]: row for row in SCHEMATIC.inverters}
    resistors = {row[0]: row for row in SCHEMATIC.resistors}
    capacitors = {row[0]: row for row in SCHEMATIC.capacitors}

    rows = [(name, widened_well(group)) for name, group in
            device_rows(ROWS, transistors, inverters, cells, inverter, PMOS_ROWS)]
    loads = bars_and_cap(cells)

    # same outline as the P slice
    library = gdstk.read_gds(str(P_SLICE))
    (_, _), (width, height) = next(cell for cell in library.top_level()
                                   if cell.name == "bagra_slice_p").bounding_box()
    width, height = round(width, 3), round(height, 3)
    axis = width / 2
    margin = 1.5
    for row_name, group in rows + [("loads", loads)]:
        if group.width > width - 2 * margin:
            raise SystemExit(f"row {row_name} is {group.width:.2f} um wide, more than the slice")

    def centred(group):
        return round(round((axis - group.width / 2) / 0.005) * 0.005, 3)

    ladder = Group.ladder(cells[pcell_name("rppd", 10, 1)], width,
                          [resistors[name][3:] for name in ("XR1", "XR2", "XR3")],
                          cells[pcell_name("cmim", *capacitors["XCT"][1:3])], STRAPS[0][2])

    router = PinnedRouter(axis, PAIRS)
    for net, y_strap, strap_width in STRAPS[1:]:
        router.pin(net, y_strap, strap_width)

    top = gdstk.Cell(CELL)
    router.place_row(ladder, 0.0, 0.0)
    y = router.add_channel("ladder", ladder, 0.0, ladder.height, [STRAPS[0][::2]])
    if abs(router.channels[-1]["tracks"][0]["y"] - STRAPS[0][1]) > 1e-6:
        raise SystemExit("the ladder's vss strap left its height")
    for row_name, group in rows:
        router.place_row(group, centred(group), y + 0.8)
        y = router.add_channel(row_name, group, centred(group), y + 0.8 + group.height, [])
    y = router.add_channel("loads_below", loads, centred(loads), y + 0.4, [], below=True)
    router.place_row(loads, centred(loads), y + 1.2)
    top_edge = y + 1.2 + loads.height
    if top_edge > height - 0.6:
        raise SystemExit(f"the stack reaches {top_edge:.2f} um, above the slice's {height} um")

    router.route(top, width)
    top.add(gdstk.rectangle((0, 0), (width, height), layer=189, datatype=4))

    for net, (layer, x, y_label) in router.port_places(width, PORTS).items():
        top.add(gdstk.Label(net, (x, y_label), layer=layer, texttype=LABEL_TEXT))

    write_cell(top, OUT)
    print(f"{CELL}: {width:.2f} x {height:.2f} um, stack to {top_edge:.2f} um, "
          f"written to {OUT.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
