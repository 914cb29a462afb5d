import klayout.db as db

METAL1 = (68, 20)


def ring_cell(layout, name, width, height, strap, gap=0.0):
    """A closed metal1 strap of outer size width by height um, or with a gap cut in its top side."""
    cell = layout.create_cell(name)
    layer = layout.layer(*METAL1)
    outer = db.DBox(0, 0, width, height)
    hole = db.DBox(strap, strap, width - strap, height - strap)
    region = db.Region(outer.to_itype(layout.dbu)) - db.Region(hole.to_itype(layout.dbu))
    if gap:
        middle = width / 2
        region -= db.Region(db.DBox(middle, height - strap, middle + gap, height).to_itype(layout.dbu))
    cell.shapes(layer).insert(region)
    return cell


def write(path, rings, top="top"):
    """rings holds (cell name, width, height, strap, gap) tuples, placed side by side under top."""
    layout = db.Layout()
    layout.dbu = 0.001
    parent = layout.create_cell(top)
    x = 0.0
    for name, width, height, strap, gap in rings:
        child = ring_cell(layout, name, width, height, strap, gap)
        parent.insert(db.DCellInstArray(child.cell_index(), db.DTrans(x, 0)))
        x += width + 5
    layout.write(path)
    return path
