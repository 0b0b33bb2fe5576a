"""Draws bagra_slice_p from kit PCells and the kit's sg13g2_inv_1 into build/gds/bagra_slice_p.gds."""
import json
import os
import subprocess
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import netlist  # noqa: E402
from drawing import LABEL_TEXT, M2, TRACK, Group, Router, rect, write_cell  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
WORK = ROOT / "build/layout/slice_p"
OUT = ROOT / "build/gds/bagra_slice_p.gds"
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
KLAYOUT_PYTHON = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
CELL = "bagra_slice_p"

SCHEMATIC = netlist.read(CELL)

# End dummies of the pair row are copies of its device with every terminal on vwell, so
# that LVS drops them.
DUMMIES = [("XD1", "XM1A", "vwell"), ("XD2", "XM1A", "vwell")]

# load bars drawn with their second end at the top
TURNED = {"XLA2", "XLA4", "XLB2", "XLB4"}

TRANSISTORS = SCHEMATIC.transistors + [
    (name, *SCHEMATIC.device(model)[1:5], net, net, net, net) for name, model, net in DUMMIES]
RESISTORS = [(name, w, l, second, first) if name in TURNED else (name, w, l, first, second)
             for name, w, l, first, second in SCHEMATIC.resistors]
CAPACITORS = SCHEMATIC.capacitors
INVERTERS = SCHEMATIC.inverters
PORTS = SCHEMATIC.ports

# Each pair's first net sits left of the cell's centre line and its second on the right.
PAIRS = [("pa", "pb"), ("la1", "lb1"), ("la2", "lb2"), ("la3", "lb3"), ("dp", "dm"),
         ("yp", "ym"), ("sp", "sm"), ("rp", "rm")]

# Rows from the bottom up, after the ladder, each centred on the cell. "~" mirrors a device,
# "*" gives it a gate contact on both sides, "ntap:NET" and "ptap" are well and substrate
# ties, and "|" starts a new well.
ROWS = [
    ("hold_n", ["ptap", "XL3", "XL4", "XL8", "XL9", "XL10", "ptap~"]),
    ("hold_p", ["ntap:vdd", "XL1", "XL2", "XL7", "XL6~", "XL5~", "ntap:vdd~"]),
    ("buffers", ["XB1", "XB3", "XB4~", "XB2~"]),
    ("reset", ["ptap", "XR6", "XR4", "XM7", "XM8~", "XR5~", "XR7~", "ptap~"]),
    ("latch", ["ntap:vdd", "XC3", "XM3", "XM5", "XS0*", "XM6~", "XM4~", "XC4~", "ntap:vdd~"]),
    ("tail", ["ntap:da", "XK1", "|", "ntap:vdd", "XT1", "XT2~", "ntap:vdd~", "|",
              "XK2~", "ntap:db~"]),
    ("pair", ["ntap:vwell", "XQ1", "XD1", "XM1A", "XM2A", "XM2B~", "XM1B~", "XD2~", "XQ2~",
              "ntap:vwell~"]),
]
PMOS_ROWS = ("hold_p", "latch", "tail", "pair")

# Straps run across the whole cell on Metal3, so abutted slices join them. Each sits in the
# channel above the named row (the ladder's for vss), with its width in um.
STRAPS = {
    "ladder": [("vss", 1.2)],
    "hold_n": [("en", 0.5)],
    "buffers": [("clkn", 0.5), ("clkp", 0.5)],
    "latch": [("vdd", 1.2)],
    "pair": [("vin", 0.5), ("pbias", 0.5), ("vwell", 0.5)],
}

# The latch nodes set the decision time, so their trunks keep the next columns free.
QUIET = ("yp", "ym")

# Tracks that trade heights after a channel is stacked, so that the nodes that carry the
# decision sit next to their own row
SWAPS = {"hold_n": [("rp", "q"), ("rm", "qb")],
         "hold_p": [("rp", "q"), ("rm", "qb")],
         "latch": [("pa", "ls")]}

# Nets joined inside the buffer row on Metal2, with no track of their own
LINKS = ("sp", "sm")

# Empty height at the top of a channel. The links free one track of the buffer channel, and
# the rows above must stay at their straps.
SPARE = {"buffers": 0.7}


class SliceRouter(Router):
    """The slice router with some tracks of a channel exchanged.

    Only tracks of equal width change places, so the full-width straps and shields keep the
    heights at which the N slice and the array meet them.
    """

    def add_channel(self, name, group, dx, y, straps, below=False):
        end = super().add_channel(name, group, dx, y, straps, below)
        tracks = [track for track in self.channels[-1]["tracks"] if not track["strap"]]
        for first, second in SWAPS.get(name, []):
            height = {track["net"]: track["y"] for track in reversed(tracks)}
            low, high = height[first], height[second]
            lines = ([t for t in tracks if t["y"] == low], [t for t in tracks if t["y"] == high])
            if {track["width"] for track in lines[0] + lines[1]} != {TRACK}:
                raise SystemExit(f"{first} and {second} are not both plain tracks")
            for track in lines[0]:
                track["y"] = high
            for track in lines[1]:
                track["y"] = low
        return end


def pcell_name(kind, *values):
    text = "_".join(f"{value:g}".replace(".", "p") for value in values)
    return f"sg13g2_{kind}_{text}"


def variants():
    request = {}
    for name, kind, width, length, fingers, *_ in TRANSISTORS:
        request[pcell_name(kind, width, length, fingers)] = (
            kind, {"w": f"{width}u", "l": f"{length}u", "ng": str(fingers)})
    for name, width, length, *_ in RESISTORS:
        request[pcell_name("rppd", width, length)] = (
            "rppd", {"w": f"{width}u", "l": f"{length}u", "b": "0"})
    for name, width, length, *_ in CAPACITORS:
        request[pcell_name("cmim", width, length)] = (
            "cmim", {"w": f"{width}u", "l": f"{length}u"})
    # NBL.a wants the tie 1 um wide
    request["sg13g2_ntap1_1_1"] = ("ntap1", {"w": "1u", "l": "1u"})
    request["sg13g2_ptap1_1_1"] = ("ptap1", {"w": "1u", "l": "1u"})
    return request


def make_pcells(request, work=WORK):
    """Kit PCells by name, each made alone in KLayout; request maps name to (pcell, params)."""
    folder = work / "pcells"
    folder.mkdir(parents=True, exist_ok=True)
    listing = work / "pcells.json"
    listing.write_text(json.dumps(
        [{"name": name, "pcell": pcell, "params": params}
         for name, (pcell, params) in request.items()], indent=1))
    subprocess.run([KLAYOUT_PYTHON, str(Path(__file__).resolve().parent / "pcells.py"),
                    str(listing), str(folder)], check=True)
    cells = {}
    for name in request:
        library = gdstk.read_gds(str(folder / f"{name}.gds"))
        cells[name] = next(cell for cell in library.top_level() if cell.name == name)
    return cells


def kit_inverter():
    library = gdstk.read_gds(str(PDK / "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"))
    source = next(cell for cell in library.cells if cell.name == "sg13g2_inv_1")
    # Its pin labels stay out, so that only the top cell names nets.
    inverter = gdstk.Cell("sg13g2_inv_1")
    inverter.add(*[polygon.copy() for polygon in source.polygons])
    return inverter


def device_rows(rows, transistors, inverters, cells, inverter, pmos_rows):
    """Rows of device groups from a row table, each row split into wells at "|"."""
    def device_group(item):
        name = item.rstrip("~*")
        if name in transistors:
            _, kind, width, length, fingers, drain, gate, source, bulk = transistors[name]
            group = Group.mos(cells[pcell_name(kind, width, length, fingers)],
                              drain, gate, source, both=item.endswith("*"))
        elif name in inverters:
            _, net_in, net_out = inverters[name]
            group = Group.inverter(inverter, net_in, net_out)
        elif name.startswith("ntap:"):
            group = Group.tie(cells["sg13g2_ntap1_1_1"], name.split(":")[1])
        elif name == "ptap":
            group = Group.tie(cells["sg13g2_ptap1_1_1"], "vss")
        else:
            raise KeyError(name)
        return group.mirrored() if item.endswith("~") else group

    built = []
    for row_name, members in rows:
        wells = [[]]
        for member in members:
            if member == "|":
                wells.append([])
            else:
                wells[-1].append(device_group(member))
        built.append((row_name, Group.row(wells, is_inverter_row=row_name == "buffers",
                                          pmos=row_name in pmos_rows)))
    return built


def linked(group, nets):
    """The row with the two terminals of each of nets joined by a Metal2 dogleg, in place of a track."""
    for net in nets:
        ends = sorted((y, x) for x, y, name, _ in group.terminals if name == net)
        if len(ends) != 2:
            raise SystemExit(f"{net} has {len(ends)} terminals in its row, not two")
        (y_low, x_low), (y_high, x_high) = ends
        group.shapes.append(rect(M2, min(x_low, x_high) - 0.15, y_high - 0.1,
                                 max(x_low, x_high) + 0.15, y_high + 0.1))
        group.shapes.append(rect(M2, x_low - 0.1, y_low - 0.145, x_low + 0.1, y_high + 0.1))
    group.terminals = [terminal for terminal in group.terminals if terminal[2] not in nets]
    return group


def main():
    cells = make_pcells(variants())
    inverter = kit_inverter()

    transistors = {row[0]: row for row in TRANSISTORS}
    inverters = {row[0]: row for row in INVERTERS}
    resistors = {row[0]: row for row in RESISTORS}
    capacitors = {row[0]: row for row in CAPACITORS}

    rows = device_rows(ROWS, transistors, inverters, cells, inverter, PMOS_ROWS)
    rows = [(name, linked(group, LINKS) if name == "buffers" else group) for name, group in rows]

    def half(names, capacitor):
        bars = [(cells[pcell_name("rppd", *resistors[name][1:3])], *resistors[name][3:])
                for name in names]
        return Group.loads_half(bars, (cells[pcell_name("cmim", *capacitors[capacitor][1:3])],
                                       *capacitors[capacitor][3:]))

    left = half(["XLA4", "XLA3", "XLA2", "XLA1"], "XFA")
    right = half(["XLB4", "XLB3", "XLB2", "XLB1"], "XFB").mirrored()
    loads = Group()
    loads.add(left, 0.0, 0.0)
    loads.add(right, left.width + 1.2, 0.0)
    loads.width = 2 * left.width + 1.2
    loads.height = left.height

    margin = 1.5
    width = max(group.width for _, group in rows + [("loads", loads)]) + 2 * margin
    width = round(-(-width // 0.6) * 0.6, 3)
    axis = width / 2

    def centred(group):
        return round(round((axis - group.width / 2) / 0.005) * 0.005, 3)

    ladder = Group.ladder(cells[pcell_name("rppd", 10, 1)], width,
                          [resistors[name][3:] for name in ("XR1", "XR2", "XR3")],
                          cells[pcell_name("cmim", *capacitors["XCT"][1:3])], STRAPS["ladder"][0][1])

    router = SliceRouter(axis, PAIRS, QUIET)
    top = gdstk.Cell(CELL)
    router.place_row(ladder, 0.0, 0.0)
    y = router.add_channel("ladder", ladder, 0.0, ladder.height, STRAPS["ladder"])
    for row_name, group in rows:
        router.place_row(group, centred(group), y + 0.8)
        y = router.add_channel(row_name, group, centred(group), y + 0.8 + group.height,
                               STRAPS.get(row_name, [])) + SPARE.get(row_name, 0.0)
    y = router.add_channel("loads_below", loads, centred(loads), y + 0.4, [], below=True)
    router.place_row(loads, centred(loads), y + 1.2)
    y = router.add_channel("loads", loads, centred(loads), y + 1.2 + loads.height, [])
    height = round(-(-(y + 0.6) // 0.6) * 0.6, 3)

    router.route(top, width)
    top.add(gdstk.rectangle((0, 0), (width, height), layer=189, datatype=4))

    # ports
    for net, (layer, x, y_label) in router.port_places(width, PORTS).items():
        top.add(gdstk.Label(net, (x, y_label), layer=layer, texttype=LABEL_TEXT))

    write_cell(top, OUT)
    print(f"{CELL}: {width:.2f} x {height:.2f} um, written to {OUT.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
