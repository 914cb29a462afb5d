import argparse
import os
import re
import sys

import klayout.db as db

from layout_file import CheckError, read_layout

METAL1 = (68, 20)
PREFIX = "lp_ring_"


# The PDK's high corner value for metal1, in Ohm per square.
def sheet_resistance(pdk_root):
    path = os.path.join(pdk_root, "sky130A", "libs.tech", "combined", "rescap", "res_high__cap_high.spice")
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise CheckError(f"cannot read the metal1 sheet resistance: {error}")
    found = re.search(r"\brm1\s*=\s*([0-9.eE+-]+)", text)
    if not found:
        raise CheckError(f"no rm1 in {path}")
    return float(found.group(1))


def rings(layout, path):
    """(cell name, outer box, strap width) of each ring cell, in um."""
    layer = layout.find_layer(*METAL1)
    found = []
    for cell in layout.each_cell():
        if not cell.name.startswith(PREFIX):
            continue
        if layer is None:
            raise CheckError(f"{path}: ring {cell.name} has no metal1")
        metal = db.Region(cell.begin_shapes_rec(layer)).merged()
        if metal.is_empty():
            raise CheckError(f"{path}: ring {cell.name} has no metal1")
        outer = metal.bbox()
        holes = [hole for polygon in metal.each() for hole in _holes(polygon)]
        if not holes:
            raise CheckError(f"{path}: the strap of ring {cell.name} is not closed")
        width = min(min(hole.left for hole in holes) - outer.left, outer.right - max(hole.right for hole in holes),
                    min(hole.bottom for hole in holes) - outer.bottom, outer.top - max(hole.top for hole in holes))
        if width <= 0:
            raise CheckError(f"{path}: ring {cell.name} has a strap of no width")
        unit = layout.dbu
        found.append((cell.name, outer.width() * unit, outer.height() * unit, width * unit))
    return found


def _holes(polygon):
    return [db.Polygon(list(polygon.each_point_hole(n))).bbox() for n in range(polygon.holes())]


# From one outer corner to the opposite one the current splits into two paths, each
# one long and one short side. The local interconnect under the strap and any bar
# across the hole are left out, so the figure is never below the drawn ring's.
def strap_ohm(sheet, width, height, strap):
    return sheet * ((width - strap) + (height - strap)) / strap / 2


def main(argv=None):
    parser = argparse.ArgumentParser(description="Strap resistance of every guard ring between opposite corners.")
    parser.add_argument("--max", type=float, required=True, help="limit in Ohm")
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args(argv)
    try:
        sheet = sheet_resistance(os.environ.get("PDK_ROOT", "/opt/pdk"))
        worst = None
        for path in args.gds:
            found = rings(read_layout(path), path)
            if not found:
                raise CheckError(f"{path}: no ring cell ({PREFIX}*) in the file")
            for name, width, height, strap in found:
                ohm = strap_ohm(sheet, width, height, strap)
                print(f"{path} {name}: strap_ohm = {ohm:.3f} ({width:.3f} x {height:.3f} um, strap {strap:.3f} um)")
                if worst is None or ohm > worst[0]:
                    worst = (ohm, f"{path} {name}")
    except CheckError as error:
        print(f"ring strap: FAIL: {error}")
        return 1
    ohm, where = worst
    if ohm > args.max:
        print(f"ring strap: FAIL: {where} has {ohm:.3f} Ohm, above {args.max:g} Ohm")
        return 1
    print(f"ring strap: PASS: worst {ohm:.3f} Ohm at {where}, at most {args.max:g} Ohm")
    return 0


if __name__ == "__main__":
    sys.exit(main())
