import klayout.db as db

DIFFUSION = (65, 20)
TAP = (65, 44)
NWELL = (64, 20)
POLY = (66, 20)
RPM = (86, 20)
POLYRES = (66, 13)
NSDM = (93, 44)
PSDM = (94, 20)
METAL1 = (68, 20)

WELL_MARGIN = 0.33      # n-well past the tap, as guard_ring.tcl draws it


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def region(layout, x1, y1, x2, y2):
    return db.Region(db.DBox(x1, y1, x2, y2).to_itype(layout.dbu))


def paint(cell, spec, shapes):
    layout = cell.layout()
    cell.shapes(layout.layer(*spec)).insert(shapes)


def ring_cell(layout, name, kind, x1, y1, x2, y2, tap=0.6, gap=0.0, bars=(), well="full", implant=True):
    """Tap ring around the hole (x1, y1)-(x2, y2) um, kind ptap or nwell.

    gap cuts the top side, bars are the y of tap bars across the hole. An nwell ring's
    well covers the hole (well="full"), follows the tap only (well="ring") or is left
    out (well="none")."""
    cell = layout.create_cell(name)
    tap_region = region(layout, x1 - tap, y1 - tap, x2 + tap, y2 + tap) - region(layout, x1, y1, x2, y2)
    for y in bars:
        tap_region += region(layout, x1, y, x2, y + tap)
    if gap:
        middle = round((x1 + x2) / 2, 3)
        tap_region -= region(layout, middle, y2, middle + gap, y2 + tap)
    tap_region.merge()
    paint(cell, TAP, tap_region)
    paint(cell, METAL1, tap_region)
    if implant:
        paint(cell, NSDM if kind == "nwell" else PSDM, tap_region)

    # WELL
    if kind == "nwell" and well != "none":
        reach = tap + WELL_MARGIN
        well_region = region(layout, x1 - reach, y1 - reach, x2 + reach, y2 + reach)
        if well == "ring":
            well_region -= region(layout, x1 + WELL_MARGIN, y1 + WELL_MARGIN, x2 - WELL_MARGIN, y2 - WELL_MARGIN)
        paint(cell, NWELL, well_region)
    return cell


def row_cell(layout, name, kind, x1, y1, x2, y2, well=False):
    """One diffusion box with a gate across its middle. kind is n or p; well=True gives the
    row an n-well of its own, 0.2 um past the diffusion."""
    cell = layout.create_cell(name)
    paint(cell, DIFFUSION, region(layout, x1, y1, x2, y2))
    paint(cell, NSDM if kind == "n" else PSDM, region(layout, x1, y1, x2, y2))
    middle = round((x1 + x2) / 2, 3)
    paint(cell, POLY, region(layout, middle - 0.25, y1 - 0.13, middle + 0.25, y2 + 0.13))
    if well:
        paint(cell, NWELL, region(layout, x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2))
    return cell


def resistor_cell(layout, name, x1, y1, x2, y2, head=0.5):
    """A res_high_po strip along x, with RPM and POLYRES over its body between the heads."""
    cell = layout.create_cell(name)
    paint(cell, POLY, region(layout, x1, y1, x2, y2))
    body = region(layout, x1 + head, y1, x2 - head, y2)
    paint(cell, POLYRES, body)
    paint(cell, RPM, region(layout, x1 + head, y1 - 0.2, x2 - head, y2 + 0.2))
    return cell


def place(parent, child, x=0.0, y=0.0, angle=0, mirror=False, columns=1, pitch=0.0):
    """Instance of child at (x, y) um, rotated by angle degrees after mirroring about x,
    optionally as an array of columns along x."""
    trans = db.DCplxTrans(1.0, angle, mirror, x, y)
    if columns > 1:
        layout = parent.layout()
        step = db.Vector(round(pitch / layout.dbu), 0)
        array = db.CellInstArray(child.cell_index(), trans.to_itrans(layout.dbu), step, db.Vector(0, 0), columns, 1)
        return parent.insert(array)
    return parent.insert(db.DCellInstArray(child.cell_index(), trans))


def write(layout, path):
    layout.write(path)
    return path


def logic_cell(layout, name, x1, y1, x2, y2, ntap=True, well_split=False):
    """A logic cell in the box (x1, y1)-(x2, y2) um: a p-tap strip at the bottom, an NMOS
    diffusion, a PMOS diffusion in an n-well over the top half and an n-tap strip in that
    well at the top. ntap=False leaves the n-tap out, and well_split=True puts the n-tap
    in a second n-well beside the PMOS one."""
    cell = layout.create_cell(name)
    middle = round((y1 + y2) / 2, 3)
    paint(cell, TAP, region(layout, x1, y1, x2, y1 + 0.5))
    paint(cell, PSDM, region(layout, x1, y1, x2, y1 + 0.5))
    paint(cell, DIFFUSION, region(layout, x1 + 0.5, y1 + 1.0, x2 - 0.5, middle - 1.0))
    paint(cell, NSDM, region(layout, x1 + 0.5, y1 + 1.0, x2 - 0.5, middle - 1.0))
    paint(cell, DIFFUSION, region(layout, x1 + 0.5, middle + 0.5, x2 - 0.5, y2 - 1.0))
    paint(cell, PSDM, region(layout, x1 + 0.5, middle + 0.5, x2 - 0.5, y2 - 1.0))
    if well_split:
        paint(cell, NWELL, region(layout, x1, middle, x2, y2 - 0.7))
        paint(cell, NWELL, region(layout, x1, y2 - 0.6, x2, y2))
    else:
        paint(cell, NWELL, region(layout, x1, middle, x2, y2))
    if ntap:
        paint(cell, TAP, region(layout, x1, y2 - 0.5, x2, y2))
        paint(cell, NSDM, region(layout, x1, y2 - 0.5, x2, y2))
    return cell
