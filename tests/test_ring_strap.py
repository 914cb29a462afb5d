import contextlib
import io
import os
import sys
import tempfile
import unittest

import numpy

here = os.path.dirname(os.path.abspath(__file__))
sys.path[:0] = [os.path.join(here, "..", "checks"), os.path.join(here, "cases")]

import ring_check_gds as gds
import ring_strap

SHEET = ring_strap.sheet_resistance(os.environ.get("PDK_ROOT", "/opt/pdk"))


def width_for(ohm, height, strap):
    """Outer width whose strap resistance is ohm, rounded to the 5 nm grid."""
    width = 2 * strap * ohm / SHEET - (height - strap) + strap
    return round(width / 0.005) * 0.005


def write_rings(path, rings):
    """rings holds (cell name, outer width, outer height, strap, gap) in um, placed side by side."""
    layout = gds.new_layout()
    top = layout.create_cell("top")
    x = 0.0
    for name, width, height, strap, gap in rings:
        cell = gds.ring_cell(layout, name, "ptap", strap, strap, width - strap, height - strap, tap=strap, gap=gap)
        gds.place(top, cell, x)
        x += width + 5
    return gds.write(layout, path)


class RingStrapTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def path(self, name):
        return os.path.join(self.folder.name, name)

    def run_check(self, *paths, limit=20):
        out = io.StringIO()
        with contextlib.redirect_stdout(out):
            code = ring_strap.main(["--max", str(limit), *paths])
        return code, out.getvalue()

    def test_small_ring_passes(self):
        gds = write_rings(self.path("small.gds"), [("lp_ring_small", 5.25, 5.25, 0.6, 0)])
        code, text = self.run_check(gds)
        self.assertEqual(code, 0, text)
        expected = SHEET * (4.65 + 4.65) / 0.6 / 2
        self.assertIn(f"strap_ohm = {expected:.3f}", text)

    def test_just_over_limit_fails(self):
        width = width_for(20.05, 3.0, 0.6)
        gds = write_rings(self.path("over.gds"), [("lp_ring_long", width, 3.0, 0.6, 0)])
        code, text = self.run_check(gds)
        self.assertEqual(code, 1, text)
        self.assertIn("above 20 Ohm", text)

    def test_just_under_limit_passes(self):
        width = width_for(19.95, 3.0, 0.6)
        gds = write_rings(self.path("under.gds"), [("lp_ring_long", width, 3.0, 0.6, 0)])
        code, text = self.run_check(gds)
        self.assertEqual(code, 0, text)

    def test_worst_ring_in_either_order(self):
        short = ("lp_ring_short", 6.0, 3.0, 0.6, 0)
        long = ("lp_ring_long", width_for(30, 3.0, 0.6), 3.0, 0.6, 0)
        for order in ([short, long], [long, short]):
            gds = write_rings(self.path("two.gds"), order)
            code, text = self.run_check(gds)
            self.assertEqual(code, 1, text)
            self.assertIn("lp_ring_long has 30.0", text)

    def test_worst_over_files_in_either_order(self):
        small = write_rings(self.path("a.gds"), [("lp_ring_a", 6.0, 3.0, 0.6, 0)])
        large = write_rings(self.path("b.gds"), [("lp_ring_b", width_for(15, 3.0, 0.6), 3.0, 0.6, 0)])
        for paths in ([small, large], [large, small]):
            code, text = self.run_check(*paths)
            self.assertEqual(code, 0, text)
            self.assertIn("worst 15.0", text)
            self.assertIn("lp_ring_b", text.splitlines()[-1])

    def test_open_ring_fails(self):
        gds = write_rings(self.path("open.gds"), [("lp_ring_open", 6.0, 3.0, 0.6, 0.005)])
        code, text = self.run_check(gds)
        self.assertEqual(code, 1, text)
        self.assertIn("not closed", text)

    def test_no_ring_fails(self):
        gds = write_rings(self.path("none.gds"), [("lp_row_plain", 6.0, 3.0, 0.6, 0)])
        code, text = self.run_check(gds)
        self.assertEqual(code, 1, text)
        self.assertIn("no ring cell", text)

    def test_missing_file_fails(self):
        code, text = self.run_check(self.path("absent.gds"))
        self.assertEqual(code, 1, text)
        self.assertIn("no such file", text)

    def test_empty_file_fails(self):
        open(self.path("empty.gds"), "w").close()
        code, text = self.run_check(self.path("empty.gds"))
        self.assertEqual(code, 1, text)
        self.assertIn("empty", text)

    def test_text_file_fails(self):
        with open(self.path("text.gds"), "w") as handle:
            handle.write("this is not a layout\n" * 20)
        code, text = self.run_check(self.path("text.gds"))
        self.assertEqual(code, 1, text)
        self.assertIn("not a GDS file", text)

    def test_missing_sheet_resistance_fails(self):
        with self.assertRaises(ring_strap.CheckError):
            ring_strap.sheet_resistance(self.path("nokit"))

    def test_formula_against_grid_solution(self):
        """A resistor grid over the drawn strap, solved between the two corner squares."""
        width, height, strap, step = 5.25, 5.25, 0.6, 0.075
        columns, rows, band = round(width / step), round(height / step), round(strap / step)
        inside = [(x, y) for x in range(columns) for y in range(rows)
                  if x < band or y < band or x >= columns - band or y >= rows - band]
        index = {cell: n for n, cell in enumerate(inside)}
        held = {cell: 1.0 for cell in inside if cell[0] < band and cell[1] < band}
        held |= {cell: 0.0 for cell in inside if cell[0] >= columns - band and cell[1] >= rows - band}
        free = [cell for cell in inside if cell not in held]
        place = {cell: n for n, cell in enumerate(free)}
        matrix = numpy.zeros((len(free), len(free)))
        source = numpy.zeros(len(free))
        for cell in free:
            x, y = cell
            for other in ((x + 1, y), (x - 1, y), (x, y + 1), (x, y - 1)):
                if other not in index:
                    continue
                matrix[place[cell], place[cell]] += 1
                if other in held:
                    source[place[cell]] += held[other]
                else:
                    matrix[place[cell], place[other]] -= 1
        voltage = dict(zip(free, numpy.linalg.solve(matrix, source))) | held
        current = sum(1.0 - voltage[other] for cell in held if held[cell] == 1.0
                      for other in ((cell[0] + 1, cell[1]), (cell[0], cell[1] + 1)) if other in voltage and other not in held)
        grid_ohm = SHEET / current
        formula_ohm = ring_strap.strap_ohm(SHEET, width, height, strap)
        self.assertLessEqual(grid_ohm, formula_ohm)
        self.assertLess(formula_ohm, 1.25 * grid_ohm)


if __name__ == "__main__":
    unittest.main()
