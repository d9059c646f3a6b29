"""Writes the GDS cases of the project's own rule check."""

import sys
from pathlib import Path

import gdstk

ACTIV = (1, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
PSD = (14, 0)
NWELL = (31, 0)
TOPMETAL2 = (134, 0)

# case name: (rule, violations)
CASES = {
    "clean": (None, 0),
    "tie_far": ("LU.b", 1),
    "metal1_wide": ("M1.e", 1),
    "metal2_wide": ("M2.e", 1),
    "metal2_ten": ("M2.f", 1),
    "topmetal2_wide": ("TM2.bR", 1),
}


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def tie(cell, x, y):
    box(cell, ACTIV, x, y, x + 1.0, y + 1.0)
    box(cell, PSD, x - 0.1, y - 0.1, x + 1.1, y + 1.1)
    box(cell, CONT, x + 0.42, y + 0.42, x + 0.58, y + 0.58)
    box(cell, METAL1, x + 0.3, y + 0.3, x + 0.7, y + 0.7)


def nplus(cell, x, y, width=2.0, height=2.0):
    box(cell, ACTIV, x, y, x + width, y + height)


def clean(cell):
    # N+ areas near a tie, one inside an NWell far away, and a P+ area that is no tie
    tie(cell, 0, 0)
    nplus(cell, 15.0, 0)
    nplus(cell, 12.0, 10.0)
    box(cell, NWELL, 50.0, -2.0, 56.0, 4.0)
    nplus(cell, 52.0, 0)
    box(cell, ACTIV, 70.0, 0, 72.0, 2.0)
    box(cell, PSD, 69.9, -0.1, 72.1, 2.1)

    # wide lines at the wide spacing, and narrow or short neighbours closer
    box(cell, METAL1, 0, 20.0, 0.5, 25.0)
    box(cell, METAL1, 0.72, 20.0, 0.88, 25.0)
    box(cell, METAL1, 2.0, 20.0, 2.3, 25.0)
    box(cell, METAL1, 2.48, 20.0, 2.64, 25.0)
    box(cell, METAL1, 4.0, 20.0, 4.5, 25.0)
    box(cell, METAL1, 4.7, 20.0, 4.86, 20.9)
    box(cell, METAL2, 10.0, 20.0, 10.5, 25.0)
    box(cell, METAL2, 10.74, 20.0, 10.94, 25.0)
    box(cell, METAL3, 20.0, 20.0, 32.0, 35.0)
    box(cell, METAL3, 32.6, 20.0, 32.8, 35.0)
    box(cell, TOPMETAL2, 40.0, 20.0, 46.0, 80.0)
    box(cell, TOPMETAL2, 51.0, 20.0, 53.0, 80.0)
    box(cell, TOPMETAL2, 56.0, 20.0, 62.0, 60.0)
    box(cell, TOPMETAL2, 64.0, 20.0, 66.0, 60.0)


def tie_far(cell):
    tie(cell, 0, 0)
    nplus(cell, 15.0, 0)
    nplus(cell, 25.0, 0, width=4.0)


def metal1_wide(cell):
    tie(cell, 0, 0)
    box(cell, METAL1, 0, 20.0, 0.5, 25.0)
    box(cell, METAL1, 0.7, 20.0, 0.86, 25.0)


def metal2_wide(cell):
    tie(cell, 0, 0)
    box(cell, METAL2, 0, 20.0, 0.5, 25.0)
    box(cell, METAL2, 0.72, 20.0, 0.92, 25.0)


def metal2_ten(cell):
    tie(cell, 0, 0)
    box(cell, METAL2, 0, 20.0, 12.0, 35.0)
    box(cell, METAL2, 12.4, 20.0, 12.6, 35.0)


def topmetal2_wide(cell):
    tie(cell, 0, 0)
    box(cell, TOPMETAL2, 0, 20.0, 6.0, 80.0)
    box(cell, TOPMETAL2, 9.0, 20.0, 11.0, 80.0)


def write(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = {}
    for name in CASES:
        cell = gdstk.Cell(name)
        globals()[name](cell)
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(cell)
        paths[name] = folder / f"{name}.gds"
        library.write_gds(str(paths[name]))
    return paths


if __name__ == "__main__":
    write(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).parent)
