import argparse
import os
import sys
import tomllib

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "checks"))

from layout_file import CheckError, read_layout

RING_KINDS = ("ptap", "nwell", "mixed")


class Block:
    def __init__(self, name, ring, width, height, path=None):
        self.name = name
        self.ring = ring
        self.width = width
        self.height = height
        self.path = path
        self.drawn = path is not None
        self.x = 0.0
        self.y = 0.0

    @property
    def area(self):
        return self.width * self.height


def number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value < 0:
        raise CheckError(f"{what}: not a size in um ({value!r})")
    return float(value)


def measured_box(path):
    layout = read_layout(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CheckError(f"{path}: {len(tops)} top cells, not one")
    box = tops[0].dbbox()
    if box.empty():
        raise CheckError(f"{path}: the top cell is empty")
    return box.width(), box.height()


def load_blocks(plan, gds_folder):
    blocks = {}
    for entry in plan.get("block", []):
        name = entry.get("name")
        if not isinstance(name, str) or not name:
            raise CheckError(f"a block has no name: {entry!r}")
        if name in blocks:
            raise CheckError(f"block {name} is listed twice")
        ring = entry.get("ring")
        if ring not in RING_KINDS:
            raise CheckError(f"block {name}: ring is one of {', '.join(RING_KINDS)} (got {ring!r})")
        path = os.path.join(gds_folder, f"{name}.gds")
        if os.path.exists(path):
            width, height = measured_box(path)
            blocks[name] = Block(name, ring, width, height, path)
        elif "estimate" in entry:
            estimate = entry["estimate"]
            if not isinstance(estimate, list) or len(estimate) != 2:
                raise CheckError(f"block {name}: estimate is [width, height] in um")
            width, height = (number(value, f"block {name} estimate") for value in estimate)
            blocks[name] = Block(name, ring, width, height)
        else:
            raise CheckError(f"block {name}: {path} is not drawn and the plan gives no estimate")
    return blocks


def place(plan, blocks):
    """Shelves from the bottom up, blocks left to right. Returns the core width and height."""
    channel = number(plan.get("channel"), "channel")
    gap = number(plan.get("gap"), "gap")
    shared = number(plan.get("shared_ring"), "shared_ring")
    shelves = plan.get("shelf", [])
    if not shelves:
        raise CheckError("the plan has no shelf")
    placed = set()
    width = 0.0
    y = 0.0
    for index, shelf in enumerate(shelves):
        names = shelf.get("blocks", [])
        if not names:
            raise CheckError(f"shelf {index + 1} holds no block")
        if index:
            y += channel
        x = 0.0
        height = 0.0
        previous = None
        for name in names:
            if name not in blocks:
                raise CheckError(f"shelf {index + 1} names {name}, which is not a block of the plan")
            if name in placed:
                raise CheckError(f"block {name} is placed twice")
            block = blocks[name]
            if previous is not None:
                same_ring = block.ring == previous.ring and block.ring != "mixed"
                x += -shared if same_ring else gap
            block.x = x
            block.y = y
            x += block.width
            height = max(height, block.height)
            previous = block
            placed.add(name)
        width = max(width, x)
        y += height
    missing = sorted(set(blocks) - placed)
    if missing:
        raise CheckError(f"not placed: {', '.join(missing)}")
    return width, y


# Layers drawn in the picture: {(layer, datatype): (colour, stipple)}, and the marks
# that the script adds for outlines and labels.
STYLE = {
    (64, 20): (0xFDD0A2, 1),    # n-well
    (65, 20): (0x31A354, 5),    # diffusion
    (65, 44): (0x006D2C, 0),    # tap
    (66, 20): (0xDE2D26, 9),    # poly
    (68, 20): (0x6BAED6, 13),   # metal1
}
DRAWN = (235, 0)
ESTIMATED = (236, 0)
LABEL = (237, 0)
CORE = (238, 0)


def picture(blocks, width, height, png, pixels=1600):
    import klayout.db as db
    import klayout.lay as lay

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("floorplan")
    for block in blocks.values():
        corner = db.DVector(block.x, block.y)
        if block.drawn:
            source = read_layout(block.path)
            origin = source.top_cells()[0].dbbox().p1
            move = db.DCplxTrans(corner - db.DVector(origin.x, origin.y))
            for spec in STYLE:
                index = source.find_layer(*spec)
                if index is None:
                    continue
                region = db.Region(source.top_cells()[0].begin_shapes_rec(index)).merged()
                shapes = top.shapes(layout.layer(*spec))
                for polygon in region.each():
                    shapes.insert(polygon.to_dtype(source.dbu).transformed(move))
        mark = DRAWN if block.drawn else ESTIMATED
        top.shapes(layout.layer(*mark)).insert(db.DBox(block.x, block.y, block.x + block.width, block.y + block.height))
        label = f"{block.name} {block.area:,.0f}" + ("" if block.drawn else " estimate")
        text = db.DText(label, db.DTrans(db.DVector(block.x + 1.0, block.y + block.height - 1.0)))
        text.valign = db.VAlign.VAlignTop
        top.shapes(layout.layer(*LABEL)).insert(text)
    top.shapes(layout.layer(*CORE)).insert(db.DBox(0, 0, width, height))

    folder = os.path.dirname(os.path.abspath(png))
    os.makedirs(folder, exist_ok=True)
    gds = os.path.splitext(png)[0] + ".gds"
    layout.write(gds)
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-font", "1")
    view.set_config("default-text-size", "4")
    view.load_layout(gds, False)
    marks = {DRAWN: (0x000000, 1), ESTIMATED: (0x636363, 2), LABEL: (0x000000, 1), CORE: (0xE6550D, 1)}
    for spec, (colour, stipple) in list(STYLE.items()) + list(marks.items()):
        node = lay.LayerPropertiesNode()
        node.source = f"{spec[0]}/{spec[1]}@1"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = stipple
        if spec in (ESTIMATED, CORE):
            node.width = 2
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_box(db.DBox(-5, -5, width + 5, height + 5))
    view.save_image(png, pixels, int(pixels * (height + 10) / (width + 10)))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Potentiostat floorplan from the drawn boxes")
    parser.add_argument("plan")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--picture", help="a PNG of the floorplan, with the drawn blocks' layers")
    args = parser.parse_args(argv)
    try:
        with open(args.plan, "rb") as handle:
            plan = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        print(f"floorplan: FAIL: {args.plan}: {error}")
        return 1
    try:
        limit = number(plan.get("limit"), "limit")
        blocks = load_blocks(plan, args.gds)
        width, height = place(plan, blocks)
    except CheckError as error:
        print(f"floorplan: FAIL: {error}")
        return 1

    print(f"{'block':<16}{'box':>8}{'width':>10}{'height':>10}{'area':>10}")
    for block in sorted(blocks.values(), key=lambda item: -item.area):
        source = "drawn" if block.drawn else "estimate"
        print(f"{block.name:<16}{source:>8}{block.width:>10.2f}{block.height:>10.2f}{block.area:>10.0f}")
    boxes = sum(block.area for block in blocks.values())
    area = width * height
    print(f"sum of boxes {boxes:.0f} um2")
    print(f"core {width:.2f} x {height:.2f} um = {area:.0f} um2 against {limit:.0f} um2")
    if args.picture:
        picture(blocks, width, height, args.picture)
    return 0


if __name__ == "__main__":
    sys.exit(main())
