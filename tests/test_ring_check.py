import contextlib
import io
import os
import subprocess
import sys
import tempfile
import unittest

import klayout.db as db

here = os.path.dirname(os.path.abspath(__file__))
sys.path[:0] = [os.path.join(here, "..", "checks"), os.path.join(here, "cases")]

import ring_check
import ring_check_gds as gds

HOLE = (0.0, 0.0, 6.0, 4.0)
ROW = (1.0, 1.0, 5.0, 3.0)


class RingCheckTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def path(self, name):
        return os.path.join(self.folder.name, name)

    def run_check(self, *paths):
        out = io.StringIO()
        with contextlib.redirect_stdout(out):
            code = ring_check.main(list(paths))
        return code, out.getvalue()

    def assertPasses(self, path):
        code, text = self.run_check(path)
        self.assertEqual(code, 0, text)
        self.assertIn("ring check: PASS", text)
        return text

    def assertFails(self, path, *words):
        code, text = self.run_check(path)
        self.assertEqual(code, 1, text)
        self.assertIn("ring check: FAIL", text.splitlines()[-1])
        for word in words:
            self.assertIn(word, text)
        return text

    def ringed_row(self, name, ring_kind="ptap", row_kind="n", row=ROW, row_well=False, **options):
        """A top cell holding one row and one ring, as the cell scripts place them."""
        layout = gds.new_layout()
        top = layout.create_cell("cell")
        gds.place(top, gds.row_cell(layout, "lp_row_x", row_kind, *row, well=row_well))
        gds.place(top, gds.ring_cell(layout, "lp_ring_x", ring_kind, *HOLE, **options))
        return gds.write(layout, self.path(name))

    # CLEAN RINGS
    def test_ptap_ring_around_nmos_passes(self):
        self.assertPasses(self.ringed_row("ptap.gds"))

    def test_nwell_ring_around_pmos_passes(self):
        self.assertPasses(self.ringed_row("nwell.gds", "nwell", "p"))

    def test_device_on_inner_edge_passes(self):
        self.assertPasses(self.ringed_row("edge.gds", row=HOLE))

    def test_two_primitives_share_one_ring(self):
        layout = gds.new_layout()
        top = layout.create_cell("block")
        gds.place(top, gds.row_cell(layout, "lp_row_a", "n", 1, 1, 4, 3))
        gds.place(top, gds.row_cell(layout, "lp_row_b", "n", 6, 1, 9, 3))
        gds.place(top, gds.ring_cell(layout, "lp_ring_shared", "ptap", 0, 0, 10, 4))
        self.assertPasses(gds.write(layout, self.path("shared.gds")))

    def nested(self, name, order, pmos_box):
        """A p-tap ring holding an NMOS row and an n-well ring, with a PMOS row at pmos_box."""
        layout = gds.new_layout()
        top = layout.create_cell("block")
        rings = {
            "lp_ring_outer": lambda: gds.ring_cell(layout, "lp_ring_outer", "ptap", 0, 0, 20, 10),
            "lp_ring_inner": lambda: gds.ring_cell(layout, "lp_ring_inner", "nwell", 8, 2, 14, 8),
        }
        for ring in order:
            gds.place(top, rings[ring]())
        gds.place(top, gds.row_cell(layout, "lp_row_n", "n", 1, 1, 5, 3))
        inside = 8 <= pmos_box[0] and pmos_box[2] <= 14
        gds.place(top, gds.row_cell(layout, "lp_row_p", "p", *pmos_box, well=not inside))
        return gds.write(layout, self.path(name))

    def test_nested_rings_in_either_order(self):
        for order in (["lp_ring_outer", "lp_ring_inner"], ["lp_ring_inner", "lp_ring_outer"]):
            with self.subTest(order=order):
                self.assertPasses(self.nested("nested.gds", order, (9, 3, 13, 7)))
                self.assertFails(self.nested("beside.gds", order, (16, 3, 18, 7)), "lp_row_p: ring of the wrong kind")

    # OPEN RING AND PLACEMENT
    def test_gap_of_one_grid_fails(self):
        text = self.assertFails(self.ringed_row("gap.gds", gap=0.005), "no closed ring around it")
        self.assertIn("lp_ring_x: ring not closed", text)

    def test_sides_meeting_at_corners_only_fail(self):
        layout = gds.new_layout()
        top = layout.create_cell("cell")
        gds.place(top, gds.row_cell(layout, "lp_row_x", "n", *ROW))
        ring = layout.create_cell("lp_ring_x")
        for box in ((0, -0.6, 6, 0), (0, 4, 6, 4.6), (-0.6, 0, 0, 4), (6, 0, 6.6, 4)):
            gds.paint(ring, gds.TAP, gds.region(layout, *box))
            gds.paint(ring, gds.PSDM, gds.region(layout, *box))
        gds.place(top, ring)
        self.assertFails(gds.write(layout, self.path("corners.gds")), "lp_ring_x: ring not closed",
                         "lp_row_x: no closed ring around it")

    def test_one_grid_outside_fails(self):
        for side, row in {"left": (-0.005, 1, 5, 3), "right": (1, 1, 6.005, 3),
                          "bottom": (1, -0.005, 5, 3), "top": (1, 1, 5, 4.005)}.items():
            with self.subTest(side=side):
                self.assertFails(self.ringed_row(f"{side}.gds", row=row), "lp_row_x: outside its ring")

    def test_notch_in_hole_fails(self):
        layout = gds.new_layout()
        top = layout.create_cell("cell")
        gds.place(top, gds.row_cell(layout, "lp_row_x", "n", 1, 1, 5, 3.5))
        ring = gds.ring_cell(layout, "lp_ring_x", "ptap", *HOLE)
        for layer in (gds.TAP, gds.PSDM):
            gds.paint(ring, layer, gds.region(layout, 4, 3, 6, 4))
        gds.place(top, ring)
        self.assertFails(gds.write(layout, self.path("notch.gds")), "lp_row_x: outside its ring")

    def test_diffusion_in_ring_cell_is_not_judged(self):
        layout = gds.new_layout()
        top = layout.create_cell("cell")
        gds.place(top, gds.row_cell(layout, "lp_row_x", "n", *ROW))
        ring = gds.ring_cell(layout, "lp_ring_x", "ptap", *HOLE)
        gds.paint(ring, gds.DIFFUSION, gds.region(layout, 8, 0, 9, 4))
        gds.place(top, ring)
        self.assertPasses(gds.write(layout, self.path("ring_diffusion.gds")))

    # RING KIND
    def test_nwell_ring_around_nmos_fails(self):
        self.assertFails(self.ringed_row("wrong_n.gds", "nwell", "n", well="ring"), "lp_row_x: ring of the wrong kind")

    def test_ptap_ring_around_pmos_fails(self):
        self.assertFails(self.ringed_row("wrong_p.gds", "ptap", "p", row_well=True), "lp_row_x: ring of the wrong kind")

    def test_ring_of_unclear_kind_fails(self):
        self.assertFails(self.ringed_row("bare.gds", "nwell", "p", implant=False), "lp_ring_x: ring of unclear kind")
        self.assertFails(self.ringed_row("no_well.gds", "nwell", "n", well="none"), "lp_ring_x: ring of unclear kind")

        layout = gds.new_layout()
        top = layout.create_cell("cell")
        gds.place(top, gds.row_cell(layout, "lp_row_x", "n", *ROW))
        gds.place(top, gds.ring_cell(layout, "lp_ring_x", "ptap", *HOLE))
        gds.paint(top, gds.NWELL, gds.region(layout, -1, -1, 7, 0.5))
        self.assertFails(gds.write(layout, self.path("welled.gds")), "lp_ring_x: ring of unclear kind")

    # LOGIC CELLS
    def logic_row(self, name, ring="ptap", hole=(0, 0, 12, 10), cells=((1, 1, 5, 9, {}), (5, 1, 9, 9, {}))):
        """Logic cells abutted in a row inside one ring."""
        layout = gds.new_layout()
        top = layout.create_cell("mode_logic")
        for n, (x1, y1, x2, y2, options) in enumerate(cells):
            gds.place(top, gds.logic_cell(layout, f"lp_logic_{n}", x1, y1, x2, y2, **options))
        if ring:
            gds.place(top, gds.ring_cell(layout, "lp_ring_logic", ring, *hole))
        return gds.write(layout, self.path(name))

    def test_logic_row_in_ptap_ring_passes(self):
        self.assertPasses(self.logic_row("logic.gds"))

    def test_logic_on_inner_edge_passes(self):
        self.assertPasses(self.logic_row("logic_edge.gds", hole=(0, 2, 12, 10)))

    def test_logic_without_ring_fails(self):
        text = self.assertFails(self.logic_row("logic_bare.gds", ring=None), "lp_logic_0: no closed ring around it (2 pieces)")
        self.assertIn("lp_logic_1: no closed ring around it (2 pieces)", text)

    def test_logic_in_nwell_ring_fails(self):
        self.assertFails(self.logic_row("logic_nwell.gds", ring="nwell"), "lp_logic_0: ring of the wrong kind")

    def test_logic_one_grid_outside_fails(self):
        self.assertFails(self.logic_row("logic_bottom.gds", hole=(0, 2.005, 12, 10)), "lp_logic_0: outside its ring")

    def test_ring_across_logic_well_fails(self):
        self.assertFails(self.logic_row("logic_top.gds", hole=(0, 0, 12, 7.995)), "lp_ring_logic: ring of unclear kind",
                         "lp_logic_0: ring of the wrong kind")

    def test_logic_well_without_ntap_fails(self):
        for untied in (0, 1):
            with self.subTest(untied=untied):
                cells = [(1, 1, 5, 9, {}), (6, 1, 10, 9, {})]
                cells[untied] = cells[untied][:4] + ({"ntap": False},)
                text = self.assertFails(self.logic_row(f"logic_untied{untied}.gds", cells=cells),
                                        f"lp_logic_{untied}: PMOS in an n-well with no n-tap")
                self.assertNotIn(f"lp_logic_{1 - untied}:", text)

    def test_logic_ntap_in_other_well_fails(self):
        cells = ((1, 1, 5, 9, {"well_split": True}),)
        self.assertFails(self.logic_row("logic_split.gds", cells=cells), "lp_logic_0: PMOS in an n-well with no n-tap")

    def test_logic_shares_ntap_of_abutted_neighbour(self):
        cells = ((1, 1, 5, 9, {"ntap": False}), (5, 1, 9, 9, {}))
        self.assertPasses(self.logic_row("logic_shared.gds", cells=cells))

    # DEVICES OUTSIDE PRIMITIVES
    def test_device_in_plain_cell_fails(self):
        for holder in ("amp_core", "cell"):
            with self.subTest(holder=holder):
                layout = gds.new_layout()
                top = layout.create_cell("cell")
                gds.place(top, gds.row_cell(layout, "lp_row_x", "n", 1, 1, 2.5, 3))
                gds.place(top, gds.ring_cell(layout, "lp_ring_x", "ptap", *HOLE))
                if holder == "cell":
                    gds.paint(top, gds.DIFFUSION, gds.region(layout, 3.5, 1, 5, 3))
                else:
                    gds.place(top, gds.row_cell(layout, holder, "n", 3.5, 1, 5, 3))
                gds.write(layout, self.path(f"{holder}.gds"))
                self.assertFails(self.path(f"{holder}.gds"),
                                 f"{holder}: not in a primitive cell at (3.500, 1.000)-(5.000, 3.000) um")

    def test_no_primitive_fails(self):
        layout = gds.new_layout()
        top = layout.create_cell("amp")
        gds.place(top, gds.ring_cell(layout, "lp_ring_x", "ptap", *HOLE))
        gds.paint(top, gds.METAL1, gds.region(layout, 1, 1, 5, 3))
        self.assertFails(gds.write(layout, self.path("none.gds")), "no primitive cell")

    def test_primitive_without_devices_fails(self):
        layout = gds.new_layout()
        top = layout.create_cell("cell")
        logic = layout.create_cell("lp_logic_x")
        gds.paint(logic, gds.METAL1, gds.region(layout, 1, 1, 5, 3))
        gds.place(top, logic)
        gds.place(top, gds.ring_cell(layout, "lp_ring_x", "ptap", *HOLE))
        self.assertFails(gds.write(layout, self.path("hollow.gds")), "no diffusion or res_high_po poly")

    def test_primitive_as_top_cell_fails(self):
        layout = gds.new_layout()
        gds.row_cell(layout, "lp_row_alone", "n", *ROW)
        self.assertFails(gds.write(layout, self.path("alone.gds")), "lp_row_alone: no closed ring around it")

    def test_faults_under_two_top_cells(self):
        layout = gds.new_layout()
        row = gds.row_cell(layout, "lp_row_x", "n", *ROW)
        ring = gds.ring_cell(layout, "lp_ring_x", "ptap", *HOLE)
        for name, x in (("left", -1.005), ("right", 1.005)):
            top = layout.create_cell(name)
            gds.place(top, row, x)
            gds.place(top, ring)
        text = self.assertFails(gds.write(layout, self.path("tops.gds")), "lp_row_x under left: outside its ring",
                                "lp_row_x under right: outside its ring")
        self.assertEqual(len(text.splitlines()), 3, text)

    # RES_HIGH_PO
    def test_resistor_in_ptap_ring_passes(self):
        layout = gds.new_layout()
        top = layout.create_cell("cell")
        gds.place(top, gds.resistor_cell(layout, "lp_res_x", 0.5, 1.5, 5.5, 2.5))
        gds.place(top, gds.ring_cell(layout, "lp_ring_x", "ptap", *HOLE))
        self.assertPasses(gds.write(layout, self.path("res.gds")))

    def test_resistor_outside_ring_fails(self):
        layout = gds.new_layout()
        top = layout.create_cell("cell")
        gds.place(top, gds.resistor_cell(layout, "lp_res_x", 0.5, 1.5, 5.5, 2.5), 20, 0)
        gds.place(top, gds.ring_cell(layout, "lp_ring_x", "ptap", *HOLE))
        self.assertFails(gds.write(layout, self.path("res_out.gds")),
                         "lp_res_x: no closed ring around it at (20.500, 1.500)-(25.500, 2.500) um")

    def test_resistor_in_nwell_ring_fails(self):
        layout = gds.new_layout()
        top = layout.create_cell("cell")
        gds.place(top, gds.resistor_cell(layout, "lp_res_x", 0.5, 1.5, 5.5, 2.5))
        gds.place(top, gds.ring_cell(layout, "lp_ring_x", "nwell", *HOLE))
        self.assertFails(gds.write(layout, self.path("res_nwell.gds")), "lp_res_x: ring of the wrong kind")

    # BARS
    def barred(self, name, rows):
        layout = gds.new_layout()
        top = layout.create_cell("cell")
        for cell_name, box in rows:
            gds.place(top, gds.row_cell(layout, cell_name, "n", *box))
        gds.place(top, gds.ring_cell(layout, "lp_ring_bar", "ptap", 0, 0, 6, 9, bars=[4.2]))
        return gds.write(layout, self.path(name))

    def test_device_in_each_hole_passes(self):
        self.assertPasses(self.barred("bar.gds", [("lp_row_low", (1, 1, 5, 3)), ("lp_row_high", (1, 5.5, 5, 8))]))

    def test_device_across_bar_fails(self):
        self.assertFails(self.barred("across.gds", [("lp_row_across", (1, 3, 5, 6))]), "lp_row_across: outside its ring")

    # TRANSFORMATIONS
    def mirror_cell(self, layout):
        mirror = layout.create_cell("lp_mirror_t")
        gds.place(mirror, gds.row_cell(layout, "lp_row_t_mirror", "n", 1, 1, 5, 3))
        gds.place(mirror, gds.row_cell(layout, "lp_row_t_cascode", "n", 1, 5.5, 5, 8))
        gds.place(mirror, gds.ring_cell(layout, "lp_ring_t", "ptap", 0, 0, 6, 9, bars=[4.2]))
        return mirror

    def test_rotated_and_mirrored_instances_pass(self):
        for angle in (0, 90, 180, 270):
            for mirror in (False, True):
                with self.subTest(angle=angle, mirror=mirror):
                    layout = gds.new_layout()
                    top = layout.create_cell("chip")
                    block = layout.create_cell("block")
                    gds.place(block, self.mirror_cell(layout), 12.5, -3.25, angle, mirror)
                    gds.place(top, block, -40, 7.5, (angle + 90) % 360, not mirror)
                    self.assertPasses(gds.write(layout, self.path("turned.gds")))

    def test_fault_in_mirror_names_its_row(self):
        layout = gds.new_layout()
        top = layout.create_cell("block")
        mirror = self.mirror_cell(layout)
        for inst in mirror.each_inst():
            if layout.cell(inst.cell_index).name == "lp_row_t_cascode":
                inst.transform(db.Trans(0, -1500))
        gds.place(top, mirror, 0, 0, 90)
        self.assertFails(gds.write(layout, self.path("mirror_bad.gds")),
                         "lp_row_t_cascode: outside its ring at (-6.500, 1.000)-(-4.000, 5.000) um")

    def test_transformations_along_separate_branches(self):
        layout = gds.new_layout()
        top = layout.create_cell("chip")
        block = layout.create_cell("block")
        gds.place(block, gds.row_cell(layout, "lp_row_x", "n", *ROW), 3, 1, 90, True)
        gds.place(top, block, 10, 20, 270)
        gds.place(top, gds.ring_cell(layout, "lp_ring_x", "ptap", *HOLE), 11, 17.5, 0, True)
        self.assertPasses(gds.write(layout, self.path("branches.gds")))

    def test_rotated_row_sticking_out_fails(self):
        layout = gds.new_layout()
        top = layout.create_cell("cell")
        gds.place(top, gds.row_cell(layout, "lp_row_turned", "n", 1, 1, 7, 2), 5.5, -2.5, 90)
        gds.place(top, gds.ring_cell(layout, "lp_ring_x", "ptap", 0, 0, 8, 3))
        self.assertFails(gds.write(layout, self.path("sticks.gds")),
                         "lp_row_turned: outside its ring at (3.500, -1.500)-(4.500, 4.500) um")

    def test_every_array_member_is_judged(self):
        layout = gds.new_layout()
        top = layout.create_cell("block")
        gds.place(top, self.mirror_cell(layout), columns=3, pitch=10)
        self.assertPasses(gds.write(layout, self.path("array.gds")))

        layout = gds.new_layout()
        top = layout.create_cell("block")
        gds.place(top, gds.row_cell(layout, "lp_row_x", "n", *ROW), columns=2, pitch=10)
        gds.place(top, gds.ring_cell(layout, "lp_ring_x", "ptap", *HOLE))
        text = self.assertFails(gds.write(layout, self.path("array_bad.gds")),
                                "lp_row_x: no closed ring around it at (11.000, 1.000)-(15.000, 3.000) um")
        self.assertEqual(len(text.splitlines()), 2, text)

    def test_each_placement_is_reported(self):
        layout = gds.new_layout()
        top = layout.create_cell("block")
        row = gds.row_cell(layout, "lp_row_x", "n", *ROW)
        gds.place(top, row, 20)
        gds.place(top, row, 0, 20, 180)
        gds.place(top, gds.ring_cell(layout, "lp_ring_x", "ptap", *HOLE))
        text = self.assertFails(gds.write(layout, self.path("twice.gds")),
                                "lp_row_x: no closed ring around it at (-5.000, 17.000)-(-1.000, 19.000) um",
                                "lp_row_x: no closed ring around it at (21.000, 1.000)-(25.000, 3.000) um")
        self.assertEqual(len(text.splitlines()), 3, text)

    # SEVERAL FAULTS
    def test_two_faults_in_either_order(self):
        makers = {
            "lp_row_a": lambda layout: gds.row_cell(layout, "lp_row_a", "n", -0.005, 1, 2.5, 3),
            "lp_row_b": lambda layout: gds.row_cell(layout, "lp_row_b", "n", 21, 1, 25, 3),
        }
        for order in (["lp_row_a", "lp_row_b"], ["lp_row_b", "lp_row_a"]):
            with self.subTest(order=order):
                layout = gds.new_layout()
                top = layout.create_cell("block")
                for name in order:
                    gds.place(top, makers[name](layout))
                gds.place(top, gds.ring_cell(layout, "lp_ring_x", "ptap", *HOLE))
                self.assertFails(gds.write(layout, self.path("two.gds")), "lp_row_a: outside its ring",
                                 "lp_row_b: no closed ring around it", "FAIL: 2 faults")

    def test_bad_file_among_good_in_either_order(self):
        good = self.ringed_row("good.gds")
        bad = self.ringed_row("bad.gds", gap=0.005)
        for paths in ([good, bad], [bad, good]):
            code, text = self.run_check(*paths)
            self.assertEqual(code, 1, text)
            self.assertIn(f"{bad} lp_row_x: no closed ring", text)
            self.assertNotIn(good, text)
            self.assertIn("in 1 of 2 files", text)

    # FILES
    def test_empty_file_fails(self):
        open(self.path("empty.gds"), "w").close()
        self.assertFails(self.path("empty.gds"), "empty")

    def test_text_file_fails(self):
        with open(self.path("text.gds"), "w") as handle:
            handle.write("this is not a layout\n" * 20)
        self.assertFails(self.path("text.gds"), "not a GDS file")

    def test_truncated_file_fails(self):
        with open(self.ringed_row("whole.gds"), "rb") as handle:
            data = handle.read()
        with open(self.path("cut.gds"), "wb") as handle:
            handle.write(data[: len(data) // 2])
        self.assertFails(self.path("cut.gds"), "not a layout KLayout can read")

    def test_missing_file_fails(self):
        self.assertFails(self.path("absent.gds"), "no such file")

    def test_exit_status_from_command_line(self):
        script = os.path.join(here, "..", "checks", "ring_check.py")
        for path, status in ((self.ringed_row("good.gds"), 0), (self.path("absent.gds"), 1)):
            result = subprocess.run([sys.executable, script, path], capture_output=True, text=True)
            self.assertEqual(result.returncode, status, result.stdout + result.stderr)
            self.assertTrue(result.stdout.splitlines()[-1].startswith("ring check: "), result.stdout)


if __name__ == "__main__":
    unittest.main()
