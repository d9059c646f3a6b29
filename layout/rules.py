"""Checks two kit rules on a GDS: LU.b and the wide-metal spacing rules.

Usage: rules.py LAYOUT.gds [CELL]
"""

import math
import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

LAYER_TABLE = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

TIE_REACH = 20.0
CIRCLE_POINTS = 64

# layer, wider than, run above, space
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


class Unreadable(Exception):
    pass


def layer_numbers():
    numbers = {}
    for entry in ElementTree.parse(LAYER_TABLE).getroot().iter("properties"):
        name = entry.findtext("name") or ""
        source = (entry.findtext("source") or "").split("@")[0]
        if name.endswith(".drawing") and "/" in source:
            layer, datatype = source.split("/")
            numbers[name[: -len(".drawing")]] = (int(layer), int(datatype))
    return numbers


def load(path, cell_name=None):
    if not path.is_file() or path.stat().st_size == 0:
        raise Unreadable(f"{path}: missing or empty")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise Unreadable(f"{path}: can't be read ({str(error).splitlines()[0]})") from error
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise Unreadable(f"{path}: no cell {cell_name}")
    else:
        tops = list(layout.top_cells())
        if len(tops) != 1:
            raise Unreadable(f"{path}: {len(tops)} top cells, name one")
        cell = tops[0]
    if cell.bbox().empty():
        raise Unreadable(f"{path}: cell {cell.name} holds no shapes")
    return layout, cell


def region(layout, cell, numbers, name):
    index = layout.find_layer(*numbers[name])
    if index is None:
        return db.Region()
    shapes = db.Region(cell.begin_shapes_rec(index))
    shapes.merge()
    return shapes


def place(box, dbu):
    center = box.center()
    return f"({center.x * dbu:.3f}, {center.y * dbu:.3f})"


def latchup(layout, cell, numbers):
    dbu = layout.dbu
    activ = region(layout, cell, numbers, "Activ")
    psd = region(layout, cell, numbers, "pSD")
    nwell = region(layout, cell, numbers, "NWell")
    cont = region(layout, cell, numbers, "Cont")
    metal1 = region(layout, cell, numbers, "Metal1")

    nplus = activ - psd - nwell
    contacted = cont & metal1
    ties = ((activ & psd) - nwell).interacting(contacted)

    # an inscribed polygon keeps the reach at or under 20 um
    radius = TIE_REACH / dbu
    circle = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                                  round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
                         for k in range(CIRCLE_POINTS)])
    reach = db.Region()
    for tie in ties.each():
        reach.insert(db.Region(tie).minkowski_sum(circle))
    reach.merge()

    violations = []
    for far in (nplus - reach).each():
        box = far.bbox()
        violations.append(f"LU.b: N+ area at {place(box, dbu)}, {box.width() * dbu:.3f} x {box.height() * dbu:.3f} um, "
                          f"lies more than {TIE_REACH:g} um from a substrate tie")
    return violations


def wide_spacing(layout, cell, numbers):
    dbu = layout.dbu
    violations = []
    for rule, name, wider, run, space in WIDE_RULES:
        metal = region(layout, cell, numbers, name)
        if metal.is_empty():
            continue
        half = round(wider / 2 / dbu)
        wide = metal.sized(-half).sized(half) & metal
        if wide.is_empty():
            continue
        pairs = metal.separation_check(wide, round(space / dbu), metrics=db.Metrics.Projection,
                                       min_projection=round(run / dbu) + 1)
        seen = set()
        for pair in pairs.each():
            box = pair.bbox()
            # two wide lines give the same gap twice, once from each side
            if (box.left, box.bottom, box.right, box.top) in seen:
                continue
            seen.add((box.left, box.bottom, box.right, box.top))
            violations.append(f"{rule}: {name} space {pair.distance() * dbu:.3f} um beside a line wider than "
                              f"{wider:g} um over a run above {run:g} um, at {place(box, dbu)} (at least {space:g} um)")
    return violations


def main(arguments):
    if not arguments or len(arguments) > 2:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    try:
        layout, cell = load(Path(arguments[0]), arguments[1] if len(arguments) > 1 else None)
    except Unreadable as error:
        print(f"rules: {error}")
        print("rules: check not run")
        return 2
    numbers = layer_numbers()
    violations = latchup(layout, cell, numbers) + wide_spacing(layout, cell, numbers)
    for violation in violations:
        print(violation)
    print(f"rules: {len(violations)} violation{'' if len(violations) == 1 else 's'}")
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
