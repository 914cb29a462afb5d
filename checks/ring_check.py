import argparse
import sys

import klayout.db as db

from layout_file import CheckError, read_layout

DIFFUSION = (65, 20)
TAP = (65, 44)
NWELL = (64, 20)
POLY = (66, 20)
RPM = (86, 20)
POLYRES = (66, 13)
NSDM = (93, 44)
PSDM = (94, 20)

PRIMITIVES = ("lp_mirror_", "lp_pair_", "lp_res_", "lp_row_", "lp_logic_")
LOGIC = "lp_logic_"
RING = "lp_ring_"

NO_RING = "no closed ring around it"
WRONG_KIND = "ring of the wrong kind"
OUTSIDE = "outside its ring"
STRAY = "not in a primitive cell"
UNTIED = "PMOS in an n-well with no n-tap"


def is_primitive(name):
    return name.startswith(PRIMITIVES)


def is_ring(name):
    return name.startswith(RING)


def is_owner(name):
    return is_primitive(name) or is_ring(name)


def flat(layout, top, spec):
    """One layer of everything under top, merged, in top coordinates."""
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


# SHAPES BY INSTANCE
# Each shape goes to the innermost cell on its path that owner() accepts, keyed by
# that cell and its transformation to top, so every placement of a cell is judged
# on its own. Shapes with no such cell go to the cell that holds them.
def grouped(layout, top, spec, owner):
    index = layout.find_layer(*spec)
    groups = {}
    if index is None:
        return groups
    shapes = top.begin_shapes_rec(index)
    while not shapes.at_end():
        polygon = shapes.shape().polygon
        if polygon is not None:
            path = shapes.path()
            names = [top.name] + [layout.cell(element.inst().cell_index).name for element in path]
            level = max((n for n, name in enumerate(names) if owner(name)), default=None)
            if level is None:
                key = (shapes.cell().name, False, str(shapes.trans()))
            else:
                trans = db.ICplxTrans()
                for element in path[:level]:
                    trans = trans * element.specific_cplx_trans()
                key = (names[level], True, str(trans))
            groups.setdefault(key, []).append(polygon.transformed(shapes.trans()))
        shapes.next()
    return {key: db.Region(polygons).merged() for key, polygons in groups.items()}


def counted(number, word):
    return f"{number} {word}" if number == 1 else f"{number} {word}s"


def where(box, dbu):
    box = box.to_dtype(dbu)
    return f"at ({box.left:.3f}, {box.bottom:.3f})-({box.right:.3f}, {box.top:.3f}) um"


# RINGS
# Returns (name, kind, holes) of every closed ring under top and the faults of the
# rest. The kind is None when the layers fit neither ring.
def rings(layout, top, nwell, nsdm, psdm):
    found = []
    faults = []
    for (name, _, _), tap in sorted(grouped(layout, top, TAP, is_ring).items()):
        if not is_ring(name):
            continue

        # Merge with minimum coherence, so that sides meeting only at a corner stay
        # apart. Magic connects tiles along shared edges only.
        tap = tap.merged(True, 0)
        holes = [db.Polygon(list(polygon.each_point_hole(n)))
                 for polygon in tap.each() for n in range(polygon.holes())]
        if not holes:
            faults.append((name, "ring not closed", tap.bbox()))
            continue
        if (tap - nwell).is_empty() and (tap - nsdm).is_empty():
            kind = "nwell"
        elif (tap & nwell).is_empty() and (tap - psdm).is_empty():
            kind = "ptap"
        else:
            kind = None
            faults.append((name, "ring of unclear kind (neither n-well with nsdm nor p-tap with psdm)", tap.bbox()))
        found.append((name, kind, holes))
    return found, faults


def inside(piece, hole):
    return piece.bbox().inside(hole.bbox()) and (db.Region(piece) - db.Region(hole)).is_empty()


def overlaps(piece, hole):
    return piece.bbox().overlaps(hole.bbox()) and not (db.Region(piece) & db.Region(hole)).is_empty()


def tied(piece, wells, ntap):
    return any(overlaps(piece, well) and not (db.Region(well) & ntap).is_empty() for well in wells.each())


def verdict(piece, need, found):
    right = [hole for _, kind, holes in found if kind == need for hole in holes]
    wrong = [hole for _, kind, holes in found if kind != need for hole in holes]
    if any(inside(piece, hole) for hole in right):
        return None
    if any(overlaps(piece, hole) for hole in right):
        return OUTSIDE
    if any(overlaps(piece, hole) for hole in wrong):
        return WRONG_KIND
    return NO_RING


# ONE TOP CELL
# Returns the faults as (cell name, fault, box) and the count of pieces judged.
def judge(layout, top):
    nwell = flat(layout, top, NWELL)
    nsdm = flat(layout, top, NSDM)
    ntap = flat(layout, top, TAP) & nwell & nsdm
    marks = flat(layout, top, RPM) + flat(layout, top, POLYRES)
    found, faults = rings(layout, top, nwell, nsdm, flat(layout, top, PSDM))

    diffusion = grouped(layout, top, DIFFUSION, is_owner)
    poly = grouped(layout, top, POLY, is_owner)
    pieces = 0
    for key in sorted(set(diffusion) | set(poly)):
        name, owned, _ = key
        if is_ring(name):
            continue
        material = diffusion.get(key, db.Region())
        resistors = poly.get(key, db.Region()).overlapping(marks)
        if not owned:
            stray = material + resistors
            if not stray.is_empty():
                faults.append((name, STRAY, stray.bbox()))
            continue
        # Logic cells stand in rows inside one p-tap ring, and their PMOS take the body
        # from the n-tap row of their own well.
        logic = name.startswith(LOGIC)
        missed = {}
        for need, region in (("nwell", material & nwell), ("ptap", material - nwell), ("ptap", resistors)):
            for piece in region.merged().each():
                pieces += 1
                if logic and need == "nwell":
                    fault = verdict(piece, "ptap", found) or (None if tied(piece, nwell, ntap) else UNTIED)
                else:
                    fault = verdict(piece, need, found)
                if fault:
                    box, count = missed.get(fault, (db.Box(), 0))
                    missed[fault] = (box + piece.bbox(), count + 1)
        for fault, (box, count) in missed.items():
            faults.append((name, fault if count == 1 else f"{fault} ({count} pieces)", box))
    return faults, pieces, len(found)


def check(path):
    """Fault lines of one file and the count of pieces judged."""
    layout = read_layout(path)
    tops = layout.top_cells()
    used = {layout.cell(index).name for top in tops for index in [top.cell_index(), *top.called_cells()]}
    if not any(is_primitive(name) for name in used):
        raise CheckError(f"{path}: no primitive cell ({', '.join(prefix + '*' for prefix in PRIMITIVES)})")
    lines = []
    pieces = 0
    closed = 0
    for top in tops:
        faults, judged, count = judge(layout, top)
        pieces += judged
        closed += count
        under = f" under {top.name}" if len(tops) > 1 else ""
        for name, fault, box in sorted(faults, key=lambda fault: (fault[0], fault[1], str(fault[2]))):
            lines.append(f"{path} {name}{under}: {fault} {where(box, layout.dbu)}")
    if not pieces:
        lines.append(f"{path}: no diffusion or res_high_po poly in any primitive")
    return lines, pieces, closed


def main(argv=None):
    parser = argparse.ArgumentParser(description="Devices of every primitive must sit in a closed guard ring of their kind.")
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args(argv)
    faults = 0
    failed = 0
    pieces = 0
    closed = 0
    for path in args.gds:
        try:
            lines, judged, count = check(path)
        except CheckError as error:
            lines, judged, count = [str(error)], 0, 0
        for line in lines:
            print(line)
        faults += len(lines)
        failed += bool(lines)
        pieces += judged
        closed += count
    if faults:
        print(f"ring check: FAIL: {counted(faults, 'fault')} in {failed} of {counted(len(args.gds), 'file')}")
        return 1
    print(f"ring check: PASS: {counted(pieces, 'piece')} of device material in {counted(closed, 'closed ring')}, "
          f"{counted(len(args.gds), 'file')}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
