"""Draws the ladder ends bagra_ladder_tail and bagra_ladder_top into build/gds."""
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from drawing import LABEL_TEXT, M1, M2, M3, V1, V2, rect, write_cell  # noqa: E402
import slice_p  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
WORK = ROOT / "build/layout/ladder"
GDS = ROOT / "build/gds"

# Unit grid, as in the slice's ladder row
PITCH = 13.2
BOTTOM = 0.8
ROW_PITCH = 12.6
HEAD_INNER = 0.63
HEAD_OUTER = 0.93
UNIT = "sg13g2_rppd_10_1"

# Ties and the vss strap
TIE_WIDTH = 1.0
TIE_EDGE = 0.6
STRAP_Y = 14.4
STRAP_WIDTH = 1.2
TURN = 2.5
GRID = 0.6

# Folding of the tail: 42 places in rows of six, two slice widths wide
TAIL_COLUMNS = 6
TAIL_UNITS = 40
TOP_UNITS = 3
DUMMIES = 2


def snap_up(value):
    return round(-(-round(value, 3) // GRID) * GRID, 3)


def tie_name(length):
    return f"sg13g2_ptap1_1_{length:g}".replace(".", "p")


def make_pcells(tie_lengths):
    request = {UNIT: ("rppd", {"w": "10u", "l": "1u", "b": "0"})}
    for length in sorted(set(tie_lengths)):
        request[tie_name(length)] = ("ptap1", {"w": f"{TIE_WIDTH:g}u", "l": f"{length:g}u"})
    return slice_p.make_pcells(request, WORK)


class Ladder:
    """A grid of ladder units on the slice's pitch, with their Metal1 links by net."""

    def __init__(self, name, columns, rows):
        self.name = name
        self.columns = columns
        self.rows = rows
        self.width = round(columns * PITCH, 3)
        self.units = {}            # (row, column): (left net, right net)
        self.shapes = []
        self.labels = []
        self.ties = []             # (x, y0, y1)

    @staticmethod
    def centre(column):
        return PITCH / 2 + column * PITCH

    @staticmethod
    def base(row):
        return BOTTOM + row * ROW_PITCH

    def head(self, row, column, side):
        middle = self.centre(column)
        if side == "left":
            return middle - HEAD_OUTER, middle - HEAD_INNER
        return middle + HEAD_INNER, middle + HEAD_OUTER

    def link(self, x0, x1, row, top_row=None):
        top_row = row if top_row is None else top_row
        self.shapes.append(rect(M1, x0, self.base(row) + 0.02, x1, self.base(top_row) + 9.98))

    def join(self):
        """Metal1 links between neighbours in a row and turns between rows at the row ends."""
        for (row, column), (left, right) in self.units.items():
            neighbour = self.units.get((row, column + 1))
            if neighbour is not None:
                if right != neighbour[0]:
                    raise SystemExit(f"{self.name}: {right} meets {neighbour[0]} in row {row}")
                self.link(self.head(row, column, "right")[0],
                          self.head(row, column + 1, "left")[1], row)
            # A shorted dummy gets a Metal1 bar across the end of its body, because the outer
            # head of the last one has no neighbour to join it to the other head.
            if left == right:
                x0, x1 = self.head(row, column, "left")[0], self.head(row, column, "right")[1]
                self.shapes.append(rect(M1, x0, self.base(row) + 9.48, x1, self.base(row) + 9.98))

        for row in range(self.rows - 1):
            for column, side in ((0, "left"), (self.columns - 1, "right")):
                below, above = self.units.get((row, column)), self.units.get((row + 1, column))
                if below is None or above is None:
                    continue
                index = 0 if side == "left" else 1
                if below[index] != above[index]:
                    continue
                x0, x1 = self.head(row, column, side)
                if side == "left":
                    self.link(x0 - TURN, x1, row, row + 1)
                else:
                    self.link(x0, x1 + TURN, row, row + 1)

    def tie_column(self, x, y0, y1):
        self.ties.append((x, y0, y1))

        # vss strap through a 2 x 2 via array
        middle = x + TIE_WIDTH / 2
        self.shapes.append(rect(M2, x + 0.08, STRAP_Y - 0.5, x + 0.92, STRAP_Y + 0.5))
        for dx in (-0.25, 0.25):
            for dy in (-0.25, 0.25):
                for via in (V1, V2):
                    self.shapes.append(rect(via, middle + dx - 0.095, STRAP_Y + dy - 0.095,
                                            middle + dx + 0.095, STRAP_Y + dy + 0.095))

    def draw(self, cells, height):
        top = gdstk.Cell(self.name)
        unit = cells[UNIT]
        for row, column in self.units:
            top.add(gdstk.Reference(unit, (self.centre(column) + 0.5, self.base(row)),
                                    rotation=1.5707963267948966))
        for x, y0, y1 in self.ties:
            top.add(gdstk.Reference(cells[tie_name(round(y1 - y0, 3))], (x, y0)))
        for layer, x0, y0, x1, y1 in self.shapes:
            top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
        strap = rect(M3, 0.0, STRAP_Y - STRAP_WIDTH / 2, self.width, STRAP_Y + STRAP_WIDTH / 2)
        top.add(gdstk.rectangle(strap[1:3], strap[3:5], layer=M3[0], datatype=M3[1]))
        top.add(gdstk.rectangle((0, 0), (self.width, height), layer=189, datatype=4))
        for net, layer, x, y in self.labels:
            top.add(gdstk.Label(net, (x, y), layer=layer[0], texttype=LABEL_TEXT))
        return top


def tail():
    rows = -(-(TAIL_UNITS + DUMMIES) // TAIL_COLUMNS)
    ladder = Ladder("bagra_ladder_tail", TAIL_COLUMNS, rows)

    # serpentine from tap0 at the bottom right, so the dummies land at the far end
    nets = ["tap0"] + [f"lad{index}" for index in range(1, TAIL_UNITS)] + ["vss"]
    places = []
    for row in range(rows):
        order = range(TAIL_COLUMNS - 1, -1, -1) if row % 2 == 0 else range(TAIL_COLUMNS)
        places += [(row, column) for column in order]
    for index, (row, column) in enumerate(places[:TAIL_UNITS]):
        first, second = nets[index], nets[index + 1]
        ladder.units[(row, column)] = (second, first) if row % 2 == 0 else (first, second)
    for row, column in places[TAIL_UNITS:]:
        ladder.units[(row, column)] = ("vss", "vss")
    ladder.join()

    # tap0 leaves on the slice's link at the right edge
    ladder.link(ladder.head(0, TAIL_COLUMNS - 1, "right")[0], ladder.width, 0)
    ladder.labels.append(("tap0", M1, ladder.width - 0.5, BOTTOM + 5.0))

    # the far dummy runs into the tie column at the outer edge
    last = rows - 1
    tie_x = TIE_EDGE
    ladder.link(tie_x, ladder.head(last, 0, "left")[1], last)
    top_edge = ladder.base(last) + 10.0
    ladder.tie_column(tie_x, BOTTOM, top_edge)
    ladder.labels.append(("vss", M3, ladder.width / 2, STRAP_Y))
    return ladder, snap_up(top_edge + 1.0)


def top():
    ladder = Ladder("bagra_ladder_top", TOP_UNITS + DUMMIES, 1)
    nets = ["tap31"] + [f"lad{index}" for index in range(1, TOP_UNITS)] + ["vrefp"]
    for column in range(TOP_UNITS):
        ladder.units[(0, column)] = (nets[column], nets[column + 1])
    for column in range(TOP_UNITS, TOP_UNITS + DUMMIES):
        ladder.units[(0, column)] = ("vrefp", "vrefp")
    ladder.join()

    ladder.link(0.0, ladder.head(0, 0, "left")[1], 0)
    ladder.labels.append(("tap31", M1, 0.5, BOTTOM + 5.0))
    ladder.labels.append(("vrefp", M1, ladder.centre(TOP_UNITS) - PITCH / 2, BOTTOM + 5.0))

    # The tie joins the vss strap, which reaches the array's vss through the dummy slice.
    # It carries no label because vss is no port of this cell.
    tie_x = ladder.width - TIE_EDGE - TIE_WIDTH
    ladder.tie_column(tie_x, BOTTOM, STRAP_Y + 1.0)
    return ladder, snap_up(STRAP_Y + STRAP_WIDTH / 2 + 0.4)


def main():
    ladders = [tail(), top()]
    cells = make_pcells([round(y1 - y0, 3) for ladder, _ in ladders for _, y0, y1 in ladder.ties])
    GDS.mkdir(parents=True, exist_ok=True)
    for ladder, height in ladders:
        cell = ladder.draw(cells, height)
        target = GDS / f"{ladder.name}.gds"
        write_cell(cell, target)
        print(f"{ladder.name}: {ladder.width:.2f} x {height:.2f} um, {len(ladder.units)} units "
              f"in {ladder.rows} row(s), written to {target.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
