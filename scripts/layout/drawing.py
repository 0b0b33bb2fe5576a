"""Placement and channel routing shared by the slice layout scripts."""
import math

import gdstk

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
M1 = (8, 0)
V1 = (19, 0)
M2 = (10, 0)
V2 = (29, 0)
M3 = (30, 0)
V3 = (49, 0)
M4 = (50, 0)
V4 = (66, 0)
M5 = (67, 0)
TV1 = (125, 0)
TM1 = (126, 0)
NWELL = (31, 0)
LABEL_TEXT = 25

VIA = 0.19
TRACK = 0.3
WIRE = 0.2
GAP = 0.4
DEVICE_GAP = 0.7
WELL_GAP = 2.6


def rect(layer, x0, y0, x1, y1):
    return (layer, round(min(x0, x1), 3), round(min(y0, y1), 3),
            round(max(x0, x1), 3), round(max(y0, y1), 3))


def square(layer, x, y, size):
    return rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via_column(x, y, low, high, pad=0.4):
    """Vias and landing pads from metal level low up to metal level high at one point."""
    metals = [M1, M2, M3, M4, M5]
    vias = [V1, V2, V3, V4]
    shapes = []
    for level in range(low, high):
        shapes.append(square(vias[level - 1], x, y, VIA))
    for level in range(low, high + 1):
        shapes.append(square(metals[level - 1], x, y, pad))
    return shapes


def boxes(cell, layer):
    found = set()
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == layer:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.add((round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3)))
    return sorted(found)


def write_cell(cell, path):
    """Writes a cell and everything under it into its own GDS file."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell, *cell.dependencies(True))
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))


class Group:
    """Shapes, cell references and routing terminals of one placed unit, in its own frame."""

    def __init__(self):
        self.shapes = []
        self.references = []
        self.terminals = []        # (x, y, net, "up" or "down")
        self.blockages = []        # Metal4 keep-outs for the trunks
        self.width = 0.0
        self.height = 0.0
        self.ports = {}            # net: (layer, x, y)

    def moved(self, dx, dy):
        other = Group()
        other.shapes = [(layer, x0 + dx, y0 + dy, x1 + dx, y1 + dy)
                        for layer, x0, y0, x1, y1 in self.shapes]
        other.references = [(cell, x + dx, y + dy, angle, flip)
                             for cell, x, y, angle, flip in self.references]
        other.terminals = [(x + dx, y + dy, net, way) for x, y, net, way in self.terminals]
        other.blockages = [(x0 + dx, y0 + dy, x1 + dx, y1 + dy) for x0, y0, x1, y1 in self.blockages]
        other.ports = {net: (layer, x + dx, y + dy) for net, (layer, x, y) in self.ports.items()}
        other.width, other.height = self.width, self.height
        other.active = getattr(self, "active", None)
        return other

    def mirrored(self, nets=None):
        """The group reflected about its own vertical centre line, nets renamed by nets."""
        nets = nets or {}
        width = self.width
        other = Group()
        other.shapes = [(layer, width - x1, y0, width - x0, y1) for layer, x0, y0, x1, y1 in self.shapes]
        other.references = [(cell, width - x, y, angle, not flip)
                            for cell, x, y, angle, flip in self.references]
        other.terminals = [(width - x, y, nets.get(net, net), way) for x, y, net, way in self.terminals]
        other.blockages = [(width - x1, y0, width - x0, y1) for x0, y0, x1, y1 in self.blockages]
        other.ports = {nets.get(net, net): (layer, width - x, y) for net, (layer, x, y) in self.ports.items()}
        other.width, other.height = self.width, self.height
        active = getattr(self, "active", None)
        other.active = None if active is None else (width - active[2], active[1], width - active[0], active[3])
        return other

    def add(self, other, dx, dy):
        moved = other.moved(dx, dy)
        self.shapes += moved.shapes
        self.references += moved.references
        self.terminals += moved.terminals
        self.blockages += moved.blockages
        self.ports.update(moved.ports)

    # devices

    @classmethod
    def mos(cls, cell, drain, gate, source, both=False):
        """A kit MOS with its gates joined by a poly bar above the channel, contacted at the left."""
        group = cls()
        active = max(boxes(cell, ACTIV), key=lambda box: (box[2] - box[0]) * (box[3] - box[1]))
        finger = active[3] - active[1]
        stripes = sorted({box for box in boxes(cell, M1)
                          if abs(box[1]) < 1e-3 and abs(box[3] - finger) < 1e-3})
        gates = boxes(cell, GATPOLY)
        shift = 0.6
        group.references.append((cell, shift, 0.0, 0, False))

        bar_low = finger + 0.12
        group.shapes.append(rect(GATPOLY, 0.0, bar_low, shift + max(box[2] for box in gates),
                                 bar_low + 0.3))
        group.shapes.append(square(CONT, 0.15, bar_low + 0.15, 0.16))
        group.shapes.append(square(M1, 0.15, bar_low + 0.15, 0.3))
        group.shapes.append(square(V1, 0.15, bar_low + 0.15, VIA))
        group.terminals.append((0.15, bar_low + 0.15, gate, "up"))

        for index, (x0, _, x1, _) in enumerate(stripes):
            middle = shift + (x0 + x1) / 2
            group.shapes.append(rect(M1, middle - 0.105, finger - 0.29, middle + 0.105, finger))
            group.shapes.append(square(V1, middle, finger - 0.145, VIA))
            group.terminals.append((middle, finger - 0.145, source if index % 2 == 0 else drain, "up"))

        group.width = shift + active[2]
        if both:
            # a centred device gets a second gate contact, so it stays symmetric
            right = group.width + 0.45
            group.shapes.append(rect(GATPOLY, shift + max(box[2] for box in gates) - 0.05, bar_low,
                                     right + 0.15, bar_low + 0.3))
            group.shapes.append(square(CONT, right, bar_low + 0.15, 0.16))
            group.shapes.append(square(M1, right, bar_low + 0.15, 0.3))
            group.shapes.append(square(V1, right, bar_low + 0.15, VIA))
            group.terminals.append((right, bar_low + 0.15, gate, "up"))
            group.width += 0.6
        group.height = bar_low + 0.3
        group.active = (shift + active[0], 0.0, shift + active[2], finger)
        return group

    @classmethod
    def tie(cls, cell, net):
        group = cls()
        group.references.append((cell, 0.0, 0.0, 0, False))
        group.shapes.append(square(V1, 0.5, 0.5, VIA))
        group.terminals.append((0.5, 0.5, net, "up"))
        group.width = 1.0
        group.height = 1.0
        group.active = (0.0, 0.0, 1.0, 1.0)
        return group

    @classmethod
    def inverter(cls, cell, net_in, net_out):
        group = cls()
        lift = 0.3
        group.references.append((cell, 0.0, lift, 0, False))
        group.shapes.append(square(V1, 0.465, lift + 1.685, VIA))
        group.shapes.append(square(V1, 0.97, lift + 2.4, VIA))
        group.terminals.append((0.465, lift + 1.685, net_in, "up"))
        group.terminals.append((0.97, lift + 2.4, net_out, "up"))
        group.width = 1.44
        group.height = lift + 4.0
        group.active = None
        return group

    # rows

    @classmethod
    def row(cls, wells, is_inverter_row=False, pmos=False):
        group = cls()
        x = 0.0
        if is_inverter_row:
            # rails run left of the cells to reach their own vias
            lift = 0.3
            group.shapes.append(rect(M1, 0.0, lift - 0.22, 1.4, lift + 0.22))
            group.shapes.append(rect(M1, 0.0, lift + 3.56, 1.4, lift + 4.0))
            group.shapes.append(square(V1, 0.35, lift, VIA))
            group.shapes.append(square(V1, 0.95, lift + 3.78, VIA))
            group.terminals.append((0.35, lift, "vss", "up"))
            group.terminals.append((0.95, lift + 3.78, "vdd", "up"))
            x = 1.4
        for number, members in enumerate(wells):
            if number:
                x += WELL_GAP - DEVICE_GAP
            left = x
            top = 0.0
            for index, member in enumerate(members):
                if index and not is_inverter_row:
                    x += DEVICE_GAP
                group.add(member, x, 0.0)
                if member.active is not None:
                    top = max(top, member.active[3])
                x += member.width
                group.height = max(group.height, member.height)
            if pmos:
                group.shapes.append(rect(NWELL, left - 0.31, -0.31, x + 0.31, top + 0.31))
        if is_inverter_row:
            group.shapes.append(rect(M1, x, lift - 0.22, x + 1.4, lift + 0.22))
            group.shapes.append(rect(M1, x, lift + 3.56, x + 1.4, lift + 4.0))
            group.shapes.append(square(V1, x + 1.05, lift, VIA))
            group.shapes.append(square(V1, x + 0.45, lift + 3.78, VIA))
            group.terminals.append((x + 1.05, lift, "vss", "up"))
            group.terminals.append((x + 0.45, lift + 3.78, "vdd", "up"))
            x += 1.4
        group.width = x
        return group

    @classmethod
    def loads_half(cls, bars, capacitor):
        """Four load bars with one side's capacitor drawn over them on its own Metal5 plate."""
        group = cls()
        pitch = 2.0
        for index, (cell, net_top, net_bottom) in enumerate(bars):
            x = index * pitch
            group.references.append((cell, x + 0.2, 0.61, 0, False))
            length = boxes(cell, (128, 0))[0][3]
            group.shapes.append(square(V1, x + 0.7, 0.61 + length + 0.28, VIA))
            group.shapes.append(square(V1, x + 0.7, 0.61 - 0.28, VIA))
            group.terminals.append((x + 0.7, 0.61 + length + 0.28, net_top, "up"))
            group.terminals.append((x + 0.7, 0.61 - 0.28, net_bottom, "down"))
        group.width = len(bars) * pitch - 0.6
        group.height = 0.61 + length + 0.61

        cell, net_top, net_bottom = capacitor
        side = boxes(cell, (36, 0))[0][2]
        left = (group.width - side) / 2
        group.references.append((cell, left, 2.6, 0, False))

        # bottom plate down a Metal5 tab
        group.shapes.append(rect(M5, 1.4, 0.4, 2.0, 2.2))
        group.shapes += via_column(1.7, 0.75, 2, 5)
        group.terminals.append((1.7, 0.75, net_bottom, "down"))
        group.blockages.append((1.45, 0.5, 1.95, 1.0))

        # top plate through TopVia1 to a Metal5 island below the plate
        middle = group.width / 2
        group.shapes.append(rect(TM1, middle - 0.9, 0.3, middle + 0.9, 3.5))
        group.shapes.append(square(M5, middle, 0.9, 1.2))
        group.shapes.append(square(TV1, middle, 1.1, 0.42))
        group.shapes += via_column(middle, 0.6, 2, 5)
        group.terminals.append((middle, 0.6, net_top, "down"))
        group.blockages.append((middle - 0.25, 0.35, middle + 0.25, 0.85))
        return group

    @classmethod
    def ladder(cls, cell, width, nets, capacitor, strap_width):
        """Three units at a third of the cell width each, with the tap capacitor over them."""
        group = cls()
        bottom = 0.8
        heads = []
        for index in range(3):
            middle = width * (2 * index + 1) / 6
            group.references.append((cell, middle + 0.5, bottom, 90, False))
            heads.append((middle - 0.93, middle - 0.63, middle + 0.63, middle + 0.93))
        low, high = bottom + 0.02, bottom + 9.98
        group.shapes.append(rect(M1, 0.0, low, heads[0][1], high))
        group.shapes.append(rect(M1, heads[0][2], low, heads[1][1], high))
        group.shapes.append(rect(M1, heads[1][2], low, heads[2][1], high))
        group.shapes.append(rect(M1, heads[2][2], low, width, high))
        tap = width - 1.0
        group.shapes.append(square(V1, tap, bottom + 5.0, VIA))
        group.terminals.append((tap, bottom + 5.0, nets[2][1], "up"))
        group.ports[nets[0][0]] = (M1, 0.5, bottom + 5.0)
        group.ports[nets[2][1]] = (M1, width - 0.5, bottom + 5.0)
        group.width = width
        group.height = bottom + 12.6

        # the top plate lands on the tap_hi link, the bottom plate on the vss strap
        cap = capacitor
        side = boxes(cap, (36, 0))[0][2]
        left = width / 2 - side / 2
        group.references.append((cap, left, bottom, 0, False))
        island = width - 2.5
        level = bottom + side / 2
        group.shapes.append(rect(TM1, left + side - 0.5, level - 0.9, island + 0.9, level + 0.9))
        group.shapes.append(square(M5, island, level, 1.2))
        group.shapes.append(square(TV1, island, level + 0.2, 0.42))
        group.shapes += via_column(island, level - 0.35, 1, 5)
        strap = group.height + GAP + strap_width / 2
        group.shapes.append(rect(M5, left - 0.6, bottom + side, left + 0.2, strap + 0.4))
        group.shapes += via_column(left - 0.2, strap, 3, 5)
        group.blockages.append((left - 0.45, strap - 0.25, left + 0.05, strap + 0.25))
        return group


class Router:
    """Rows with a channel of Metal3 tracks each, joined by Metal4 trunks in mirrored columns.

    We keep the wiring of every pair symmetric, because a few fF of difference on the latch
    nodes moved the extracted threshold by 20 mV. A pair whose nets sit on opposite halves
    shares one track height. A pair that crosses gets two full tracks between vss shields.
    """

    def __init__(self, axis, pairs, quiet=()):
        self.axis = axis
        self.pairs = pairs
        # nets whose trunks keep the neighbouring columns empty
        self.quiet = set(quiet)
        self.placed = []
        self.channels = []

    def place_row(self, group, x, y):
        moved = group.moved(x, y)
        moved.source = group
        self.placed.append(moved)
        return moved

    def add_channel(self, name, group, dx, y, straps, below=False):
        way = "down" if below else "up"
        strap_nets = [net for net, _ in straps]
        spots = {}
        for x, _, net, direction in group.terminals:
            if direction == way:
                spots.setdefault(net, []).append(x + dx)
        rows = [[{"net": net, "width": width, "strap": True}] for net, width in straps]
        done = set(strap_nets)
        crossed = []
        for positive, negative in self.pairs:
            if positive in spots and negative in spots and positive not in done:
                if max(spots[positive]) < self.axis - 0.4 and min(spots[negative]) > self.axis + 0.4:
                    rows.append([{"net": positive, "width": TRACK, "side": "left"},
                                 {"net": negative, "width": TRACK, "side": "right"}])
                else:
                    crossed.append((positive, negative))
                done.update((positive, negative))
        for positive, negative in crossed:
            rows.append([{"net": "vss", "width": TRACK, "strap": True, "shield": True}])
            rows.append([{"net": positive, "width": TRACK}])
            rows.append([{"net": negative, "width": TRACK}])
        if crossed:
            rows.append([{"net": "vss", "width": TRACK, "strap": True, "shield": True}])
        for net in sorted(spots, key=lambda n: sum(spots[n]) / len(spots[n])):
            if net not in done:
                rows.append([{"net": net, "width": TRACK}])

        tracks = []
        cursor = y + GAP
        for row in rows:
            width = max(track["width"] for track in row)
            for track in row:
                track.setdefault("strap", False)
                track["y"] = round(cursor + width / 2, 3)
                track["xs"] = []
                tracks.append(track)
            cursor += width + GAP
        self.channels.append({"name": name, "way": way, "group": group, "dx": dx,
                              "tracks": tracks})
        return round(cursor, 3)

    @staticmethod
    def _target(channel, net):
        return next(t for t in channel["tracks"] if t["net"] == net and not t.get("shield"))

    def route(self, top, width):
        for group in self.placed:
            for layer, x0, y0, x1, y1 in group.shapes:
                top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
            for cell, x, y, angle, flip in group.references:
                # a mirror about the vertical axis is a reflection about x and half a turn
                if flip:
                    top.add(gdstk.Reference(cell, (x, y), rotation=math.radians(angle) + math.pi,
                                            x_reflection=True))
                else:
                    top.add(gdstk.Reference(cell, (x, y), rotation=math.radians(angle)))

        # each channel takes the terminals of the row that it was made for
        for channel in self.channels:
            placed = next(g for g in self.placed if g is channel["group"] or
                          getattr(g, "source", None) is channel["group"])
            for x, y, net, way in placed.terminals:
                if way != channel["way"]:
                    continue
                track = self._target(channel, net)
                low, high = sorted((y, track["y"]))
                top.add(gdstk.rectangle((x - WIRE / 2, low - 0.145), (x + WIRE / 2, high + 0.145),
                                        layer=M2[0], datatype=M2[1]))
                top.add(gdstk.rectangle((x - VIA / 2, track["y"] - VIA / 2),
                                        (x + VIA / 2, track["y"] + VIA / 2),
                                        layer=V2[0], datatype=V2[1]))
                track["xs"].append(x)

        blockages = [b for g in self.placed for b in g.blockages]
        self.trunks = self._trunks(width, blockages)

        for channel in self.channels:
            for track in channel["tracks"]:
                if track["strap"]:
                    x0, x1 = 0.0, width
                else:
                    xs = track["xs"] + track.get("columns", [])
                    x0, x1 = min(xs) - 0.2, max(xs) + 0.2
                    if x1 - x0 < 0.6:
                        x0, x1 = (x0 + x1) / 2 - 0.3, (x0 + x1) / 2 + 0.3
                    x0, x1 = math.floor(x0 / 0.005 + 1e-6) * 0.005, math.ceil(x1 / 0.005 - 1e-6) * 0.005
                half = track["width"] / 2
                top.add(gdstk.rectangle((x0, track["y"] - half), (x1, track["y"] + half),
                                        layer=M3[0], datatype=M3[1]))

        for x, ys in self.trunks:
            top.add(gdstk.rectangle((x - WIRE / 2, min(ys) - 0.2), (x + WIRE / 2, max(ys) + 0.2),
                                    layer=M4[0], datatype=M4[1]))
            for y in ys:
                top.add(gdstk.rectangle((x - VIA / 2, y - VIA / 2), (x + VIA / 2, y + VIA / 2),
                                        layer=V3[0], datatype=V3[1]))

    def _trunks(self, width, blockages):
        nets = {}
        for channel in self.channels:
            for track in channel["tracks"]:
                if track["strap"] or track["xs"]:
                    nets.setdefault(track["net"], []).append(track)
        steps = int((self.axis - 1.0) / 0.5)
        left = [round(self.axis - 0.5 * k, 3) for k in range(steps + 1)]
        used = {}

        def span(net):
            ys = [t["y"] for t in nets[net]]
            return min(ys) - 0.6, max(ys) + 0.6

        def free(column, low, high, net=None):
            if any(not (high < a or low > b) for a, b, _ in used.get(column, [])):
                return False
            for side in (round(column - 0.5, 3), round(column + 0.5, 3)):
                if any(not (high < a or low > b) and (net in self.quiet or other in self.quiet)
                       for a, b, other in used.get(side, [])):
                    return False
            return not any(x0 - 0.35 < column < x1 + 0.35 and not (high < y0 or low > y1)
                           for x0, y0, x1, y1 in blockages)

        def cost(net, columns):
            total = 0.0
            for track in nets[net]:
                if not track["strap"]:
                    xs = track["xs"]
                    total += sum(max(0.0, min(xs) - c, c - max(xs)) for c in columns)
            return total

        jobs = []
        partner = {}
        for positive, negative in self.pairs:
            if len(nets.get(positive, [])) > 1 and len(nets.get(negative, [])) > 1:
                partner[positive] = negative
        for net in nets:
            if len(nets[net]) > 1 and net not in partner.values():
                jobs.append(net)
        # longest first, so the full-height nets get their pick
        jobs.sort(key=lambda net: span(net)[0] - span(net)[1])

        trunks = []
        for net in jobs:
            best = None
            for column in left:
                mirror = round(2 * self.axis - column, 3)
                if net in partner:
                    other = partner[net]
                    if column == mirror or not free(column, *span(net), net) or \
                            not free(mirror, *span(other), other):
                        continue
                    value = cost(net, [column]) + cost(other, [mirror])
                else:
                    low, high = span(net)
                    if not free(column, low, high, net) or not free(mirror, low, high, net):
                        continue
                    value = cost(net, {column, mirror})
                if best is None or value < best[0]:
                    best = (value, column, mirror)
            if best is None:
                raise SystemExit(f"no Metal4 column left for {net}")
            _, column, mirror = best
            if net in partner:
                placements = [(net, column), (partner[net], mirror)]
            else:
                placements = [(net, c) for c in sorted({column, mirror})]
            for name, c in placements:
                used.setdefault(c, []).append((*span(name), name))
                for track in nets[name]:
                    track.setdefault("columns", []).append(c)
                trunks.append((c, [t["y"] for t in nets[name]]))
        return trunks

    def port_places(self, width, ports):
        places = {}
        for group in self.placed:
            for net, place in group.ports.items():
                places[net] = place
        # straps first, so a strap net is labelled where the array joins it
        tracks = [t for c in self.channels for t in c["tracks"] if not t.get("shield")]
        for track in sorted(tracks, key=lambda t: not t["strap"]):
            net = track["net"]
            if net in ports and net not in places:
                x = width / 2 if track["strap"] else min(track["xs"])
                places[net] = (M3, x, track["y"])
        return {net: (layer[0], x, y) for net, (layer, x, y) in places.items()}
