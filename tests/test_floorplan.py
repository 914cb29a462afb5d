import contextlib
import io
import os
import sys
import tempfile
import unittest

import klayout.db as db

here = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(here, "..", "blocks", "potentiostat"))

import floorplan

HEAD = "limit = 1000\nchannel = 6.0\ngap = 3.0\nshared_ring = 1.3\n"


class FloorplanTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.gds = os.path.join(self.folder.name, "gds")
        os.makedirs(self.gds)

    def tearDown(self):
        self.folder.cleanup()

    def draw(self, name, width, height):
        layout = db.Layout()
        layout.dbu = 0.001
        cell = layout.create_cell(name)
        layer = layout.layer(68, 20)
        cell.shapes(layer).insert(db.DBox(0, 0, width, height))
        layout.write(os.path.join(self.gds, f"{name}.gds"))

    def run_plan(self, text, *options):
        plan = os.path.join(self.folder.name, "plan.toml")
        with open(plan, "w") as handle:
            handle.write(HEAD + text)
        options = options or ("--picture", os.path.join(self.folder.name, "plan.png"))
        out = io.StringIO()
        with contextlib.redirect_stdout(out):
            code = floorplan.main([plan, "--gds", self.gds, *options])
        return code, out.getvalue()

    def assertCore(self, text, core):
        code, out = self.run_plan(text)
        self.assertEqual(code, 0, out)
        self.assertIn(core, out)

    # Two drawn blocks side by side, a third above: 10 + 3 + 20 wide, 5 + 6 + 7 high.
    def test_shelves_by_hand(self):
        self.draw("a", 10, 5)
        self.draw("b", 20, 4)
        self.draw("c", 8, 7)
        self.assertCore(
            '[[block]]\nname = "a"\nring = "ptap"\n[[block]]\nname = "b"\nring = "nwell"\n'
            '[[block]]\nname = "c"\nring = "mixed"\n'
            '[[shelf]]\nblocks = ["a", "b"]\n[[shelf]]\nblocks = ["c"]\n',
            "core 33.00 x 18.00 um = 594 um2",
        )

    def test_same_ring_shares(self):
        self.draw("a", 10, 5)
        self.draw("b", 20, 4)
        self.assertCore(
            '[[block]]\nname = "a"\nring = "ptap"\n[[block]]\nname = "b"\nring = "ptap"\n'
            '[[shelf]]\nblocks = ["a", "b"]\n',
            "core 28.70 x 5.00 um = 144 um2",
        )

    def test_mixed_rings_never_share(self):
        self.draw("a", 10, 5)
        self.draw("b", 20, 4)
        self.assertCore(
            '[[block]]\nname = "a"\nring = "mixed"\n[[block]]\nname = "b"\nring = "mixed"\n'
            '[[shelf]]\nblocks = ["a", "b"]\n',
            "core 33.00 x 5.00 um = 165 um2",
        )

    # The widest shelf sets the width, whichever comes first.
    def test_widest_shelf_either_order(self):
        self.draw("wide", 40, 2)
        self.draw("narrow", 10, 3)
        blocks = '[[block]]\nname = "wide"\nring = "ptap"\n[[block]]\nname = "narrow"\nring = "nwell"\n'
        self.assertCore(blocks + '[[shelf]]\nblocks = ["wide"]\n[[shelf]]\nblocks = ["narrow"]\n',
                        "core 40.00 x 11.00 um")
        self.assertCore(blocks + '[[shelf]]\nblocks = ["narrow"]\n[[shelf]]\nblocks = ["wide"]\n',
                        "core 40.00 x 11.00 um")

    def test_estimate_stands_in_and_is_marked(self):
        code, out = self.run_plan(
            '[[block]]\nname = "a"\nring = "ptap"\nestimate = [10.0, 5.0]\n[[shelf]]\nblocks = ["a"]\n'
        )
        self.assertEqual(code, 0, out)
        self.assertIn("estimate", out)
        self.assertIn("core 10.00 x 5.00 um = 50 um2", out)

    def test_drawn_box_wins_over_estimate(self):
        self.draw("a", 12, 4)
        self.assertCore(
            '[[block]]\nname = "a"\nring = "ptap"\nestimate = [10.0, 5.0]\n[[shelf]]\nblocks = ["a"]\n',
            "core 12.00 x 4.00 um",
        )

    def run_search(self, text, shelves):
        return self.run_plan(text, "--search", str(shelves))

    # One tall block and two flat ones of its width: a shelf each is least with three
    # shelves allowed (100 x 72), one shelf with one allowed (306 x 50).
    TALL_AND_FLAT = (
        '[[block]]\nname = "tall"\nring = "mixed"\n[[block]]\nname = "flat1"\nring = "mixed"\n'
        '[[block]]\nname = "flat2"\nring = "mixed"\n[[shelf]]\nblocks = ["tall", "flat1", "flat2"]\n'
    )

    def test_search_least_core(self):
        self.draw("tall", 100, 50)
        self.draw("flat1", 100, 5)
        self.draw("flat2", 100, 5)
        code, out = self.run_search(self.TALL_AND_FLAT, 3)
        self.assertEqual(code, 0, out)
        self.assertIn("search: least core 100.00 x 72.00 um = 7200 um2 on 3 shelves", out)
        self.assertIn("core 306.00 x 50.00 um = 15300 um2", out)
        code, out = self.run_search(self.TALL_AND_FLAT, 1)
        self.assertIn("search: least core 306.00 x 50.00 um = 15300 um2 on 1 shelves", out)

    # The least is found whichever block the plan lists first.
    def test_search_either_order(self):
        self.draw("tall", 100, 50)
        self.draw("flat1", 100, 5)
        self.draw("flat2", 100, 5)
        reordered = self.TALL_AND_FLAT.replace('["tall", "flat1", "flat2"]', '["flat2", "flat1", "tall"]')
        for text in (self.TALL_AND_FLAT, reordered):
            code, out = self.run_search(text, 3)
            self.assertIn("= 7200 um2 on 3 shelves", out)

    # Two p-tap blocks stand together on their shelf, so they share a ring side.
    def test_search_keeps_ring_kinds_together(self):
        self.draw("a", 10, 10)
        self.draw("b", 10, 10)
        self.draw("c", 10, 10)
        code, out = self.run_search(
            '[[block]]\nname = "a"\nring = "ptap"\n[[block]]\nname = "b"\nring = "mixed"\n'
            '[[block]]\nname = "c"\nring = "ptap"\n[[shelf]]\nblocks = ["a", "b", "c"]\n', 1)
        self.assertIn("search: least core 31.70 x 10.00 um", out)
        self.assertIn("search: shelf 1: a, c, b", out)

    def test_search_needs_a_shelf(self):
        self.draw("a", 10, 10)
        code, out = self.run_search('[[block]]\nname = "a"\nring = "ptap"\n[[shelf]]\nblocks = ["a"]\n', 0)
        self.assertEqual(code, 1, out)
        self.assertIn("floorplan: FAIL: search", out)

    def assertFails(self, text, says):
        code, out = self.run_plan(text)
        self.assertEqual(code, 1, out)
        self.assertIn("floorplan: FAIL", out)
        self.assertIn(says, out)

    def test_no_box_and_no_estimate(self):
        self.assertFails('[[block]]\nname = "a"\nring = "ptap"\n[[shelf]]\nblocks = ["a"]\n', "not drawn")

    def test_garbled_gds(self):
        with open(os.path.join(self.gds, "a.gds"), "wb") as handle:
            handle.write(b"not a layout")
        self.assertFails('[[block]]\nname = "a"\nring = "ptap"\n[[shelf]]\nblocks = ["a"]\n', "not a GDS file")

    def test_empty_gds(self):
        open(os.path.join(self.gds, "a.gds"), "wb").close()
        self.assertFails('[[block]]\nname = "a"\nring = "ptap"\n[[shelf]]\nblocks = ["a"]\n', "empty")

    def test_block_left_out(self):
        self.draw("a", 10, 5)
        self.draw("b", 10, 5)
        self.assertFails(
            '[[block]]\nname = "a"\nring = "ptap"\n[[block]]\nname = "b"\nring = "ptap"\n'
            '[[shelf]]\nblocks = ["a"]\n',
            "not placed: b",
        )

    def test_unknown_block_in_shelf(self):
        self.draw("a", 10, 5)
        self.assertFails('[[block]]\nname = "a"\nring = "ptap"\n[[shelf]]\nblocks = ["a", "z"]\n', "names z")

    def test_wrong_ring_kind(self):
        self.assertFails(
            '[[block]]\nname = "a"\nring = "pwell"\nestimate = [1.0, 1.0]\n[[shelf]]\nblocks = ["a"]\n',
            "ring is one of",
        )

    def test_garbled_plan(self):
        self.assertFails("[[block]\n", "plan.toml")


if __name__ == "__main__":
    unittest.main()
