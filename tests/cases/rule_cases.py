"""Writes the small GDS cases of tests/test_rules.py (KLayout Python: rule_cases.py [FOLDER])."""
import sys
from pathlib import Path

import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
PSD = (14, 0)


class Case:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.name = name

    def box(self, layer, x0, y0, x1, y1):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(db.DBox(x0, y0, x1, y1))

    def tie(self, x, y):
        self.box(ACTIV, x, y, x + 1.0, y + 1.0)
        self.box(PSD, x - 0.03, y - 0.03, x + 1.03, y + 1.03)
        self.box(CONT, x + 0.42, y + 0.42, x + 0.58, y + 0.58)
        self.box(METAL1, x + 0.08, y + 0.08, x + 0.92, y + 0.92)

    def nmos(self, x, y):
        self.box(ACTIV, x, y, x + 2.0, y + 1.0)
        self.box(GATPOLY, x + 0.935, y - 0.18, x + 1.065, y + 1.18)

    def write(self, folder):
        self.layout.write(str(folder / f"{self.name}.gds"))


def lu_far():
    # N+ area whose nearest edge is 25 um from the only tie
    case = Case("lu_far")
    case.tie(0.0, 0.0)
    case.nmos(26.0, 0.0)
    return case


def m2_close():
    # a 1 um wide Metal2 line with a neighbour 0.2 um away over 2 um
    case = Case("m2_close")
    case.box(METAL2, 0.0, 0.0, 4.0, 1.0)
    case.box(METAL2, 1.0, 1.2, 3.0, 1.4)
    return case


def m3_plate_close():
    # two 12 um plates 0.5 um apart: clear of M3.e, short of M3.f
    case = Case("m3_plate_close")
    case.box(METAL3, 0.0, 0.0, 12.0, 12.0)
    case.box(METAL3, 12.5, 0.0, 24.5, 12.0)
    return case


def clean():
    case = Case("clean")

    # N+ whose far end is 11 um from a tie
    case.tie(0.0, 0.0)
    case.nmos(10.0, 0.0)

    # wide Metal2 with its neighbour at 0.3 um over 2 um
    case.box(METAL2, 0.0, 5.0, 4.0, 6.0)
    case.box(METAL2, 1.0, 6.3, 3.0, 6.5)

    # Metal1 at 0.2 um beside a wide line, but over only 0.8 um
    case.box(METAL1, 0.0, 10.0, 4.0, 12.0)
    case.box(METAL1, 1.0, 12.2, 1.8, 12.4)

    # narrow Metal2 lines at 0.21 um, which only the base rule covers
    case.box(METAL2, 0.0, 15.0, 4.0, 15.2)
    case.box(METAL2, 0.0, 15.41, 4.0, 15.61)

    # 12 um Metal3 plates 0.7 um apart
    case.box(METAL3, 0.0, 20.0, 12.0, 32.0)
    case.box(METAL3, 12.7, 20.0, 24.7, 32.0)
    return case


def poly_only():
    case = Case("poly_only")
    case.box(GATPOLY, 0.0, 0.0, 1.0, 0.13)
    return case


def main():
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).resolve().parent
    folder.mkdir(parents=True, exist_ok=True)
    for make in (lu_far, m2_close, m3_plate_close, clean, poly_only):
        make().write(folder)
    (folder / "not_a_layout.gds").write_text("this is no GDS stream\n")


if __name__ == "__main__":
    main()
