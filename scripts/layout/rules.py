"""LU.b and wide-metal spacing of SG13G2 on a drawn GDS (KLayout Python: rules.py GDS CELL)."""
import math
import sys
from pathlib import Path

import klayout.db as db

# SG13G2 layers, from the kit's KLayout layer properties (sg13g2.lyp)
ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

LU_B_REACH = 20.0

# rule, layer, width above, parallel run above, least space (um)
WIDE_RULES = [
    ("M1.e", "Metal1", 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.6),
    ("M2.e", "Metal2", 0.39, 1.0, 0.24),
    ("M2.f", "Metal2", 10.0, 10.0, 0.6),
    ("M3.e", "Metal3", 0.39, 1.0, 0.24),
    ("M3.f", "Metal3", 10.0, 10.0, 0.6),
    ("M4.e", "Metal4", 0.39, 1.0, 0.24),
    ("M4.f", "Metal4", 10.0, 10.0, 0.6),
    ("M5.e", "Metal5", 0.39, 1.0, 0.24),
    ("M5.f", "Metal5", 10.0, 10.0, 0.6),
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]

# The disk that grows a tie is a polygon inside the true circle, so a point can only read
# farther from its tie than it is (by 0.03% at 128 sides), never nearer.
DISK_SIDES = 128


class LayoutError(Exception):
    pass


def load(path, cell_name):
    if not Path(path).is_file():
        raise LayoutError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: cannot be read as a layout ({error})".replace("\n", " "))
    cell = layout.cell(cell_name)
    if cell is None:
        raise LayoutError(f"{path}: no cell named {cell_name}")
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    shapes = db.Region(cell.begin_shapes_rec(index))
    shapes.merge()
    return shapes


def disk(radius):
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / DISK_SIDES)),
                       round(radius * math.sin(2 * math.pi * k / DISK_SIDES)))
              for k in range(DISK_SIDES)]
    return db.Polygon(points)


# LU.b

def latchup(layout, cell):
    """N+ active outside NWell against contacted P+ active outside NWell, in um."""
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    nwell = region(layout, cell, NWELL)
    contacts = region(layout, cell, CONT)

    nplus = (activ - psd - nwell).merged()
    ties = ((activ & psd) - nwell).merged().interacting(contacts)
    if nplus.is_empty():
        return 0, None, "no N+ active outside NWell"
    if ties.is_empty():
        return nplus.count(), math.inf, f"{nplus.count()} N+ areas, no substrate tie"

    dbu = layout.dbu

    def uncovered(reach):
        grown = ties.minkowski_sum(disk(reach / dbu)).merged()
        return nplus - grown

    far = nplus.interacting(uncovered(LU_B_REACH)).count()

    # smallest reach that covers every N+ part, by bisection
    box = (nplus + ties).bbox()
    low, high = 0.0, math.hypot(box.width(), box.height()) * dbu + 1.0
    while high - low > 0.001:
        middle = (low + high) / 2
        if uncovered(middle).is_empty():
            high = middle
        else:
            low = middle
    return far, high, f"N+ areas {nplus.count()}, ties {ties.count()}"


# wide-line spacing

def wide_spacing(layout, cell, layer, width, run, space):
    """Violations and the least space beside lines wider than width over a run above run."""
    metal = region(layout, cell, layer)
    if metal.is_empty():
        return 0, None, "no shapes"
    dbu = layout.dbu
    half = round(width / 2 / dbu)
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return 0, None, f"no line wider than {width:g} um"
    wide_edges = wide.edges() & metal.edges()

    # look a little past the rule, so that a clean layout still reports its closest approach
    window = round(2 * space / dbu)
    pairs = metal.space_check(window, False, db.Region.Projection, None, None, None)

    violations = 0
    least = None
    for pair in pairs.each():
        facing = parallel_run(pair, wide_edges)
        if facing <= run / dbu:
            continue
        distance = pair.distance() * dbu
        least = distance if least is None else min(least, distance)
        if distance < space - 1e-6:
            violations += 1
    return violations, least, f"wide areas {wide.count()}"


def parallel_run(pair, wide_edges):
    """Length over which the wide part of one edge faces the other edge, in database units."""
    best = 0.0
    for own, other in ((pair.first, pair.second), (pair.second, pair.first)):
        parts = db.Edges([own]) & wide_edges
        for part in parts.each():
            best = max(best, overlap(part, other))
    return best


def overlap(edge, other):
    dx, dy = edge.dx(), edge.dy()
    length = math.hypot(dx, dy)
    if length == 0:
        return 0.0
    ux, uy = dx / length, dy / length

    def along(point):
        return (point.x - edge.p1.x) * ux + (point.y - edge.p1.y) * uy

    low, high = sorted((along(other.p1), along(other.p2)))
    return max(0.0, min(high, length) - max(low, 0.0))


def measure(path, cell_name):
    layout, cell = load(path, cell_name)
    present = [name for name, layer in [("Activ", ACTIV)] + list(METALS.items())
               if not region(layout, cell, layer).is_empty()]
    if not present:
        raise LayoutError(f"{path}: {cell_name} holds none of Activ, Metal1 to Metal5, TopMetal2")

    lines = []
    failed = False
    count, worst, note = latchup(layout, cell)
    figure = "n/a" if worst is None else ("no tie" if math.isinf(worst) else f"{worst:.3f} um")
    lines.append(f"LU.b    violations {count:<3d} farthest N+ from a tie {figure}"
                 f" (at most {LU_B_REACH:g} um; {note})")
    failed |= count > 0

    for rule, name, width, run, space in WIDE_RULES:
        count, least, note = wide_spacing(layout, cell, METALS[name], width, run, space)
        figure = "n/a" if least is None else f"{least:.3f} um"
        if least is None and not note.startswith("no"):
            figure = f"> {2 * space:g} um"
        lines.append(f"{rule:7s} violations {count:<3d} least space beside wide {name} {figure}"
                     f" (at least {space:g} um for width > {width:g} um, run > {run:g} um;"
                     f" {note})")
        failed |= count > 0
    return lines, failed


def main(argv):
    if len(argv) != 3:
        print("usage: rules.py LAYOUT.gds TOP_CELL", file=sys.stderr)
        return 2
    # A layout that we cannot read must never pass, so every such case exits 2 rather than 0.
    try:
        lines, failed = measure(argv[1], argv[2])
    except LayoutError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2
    print(f"{argv[2]} in {argv[1]}")
    for line in lines:
        print(line)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
