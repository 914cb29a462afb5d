import contextlib
import io
import json
import os
import sys
import tempfile
import unittest
from unittest import mock

here = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(here, "..", "checks"))

import copy_crosscheck

# The fixture holds the figures of a schematic run at tt.
FIXTURE = os.path.join(here, "cases", "copy_crosscheck_report.json")
POS_VRM = 0.60143
NEG_VRM = 0.600938
EXPECTED = 0.6  # |I_WE| x 1 MOhm at |V_cell| = 0.6 V
EDGE = copy_crosscheck.TOLERANCE


class CopyCrosscheckTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        with open(FIXTURE) as handle:
            self.report = json.load(handle)

    def tearDown(self):
        self.folder.cleanup()

    def path(self, name):
        return os.path.join(self.folder.name, name)

    def write_report(self, report=None, text=None):
        path = self.path("report.json")
        with open(path, "w") as handle:
            handle.write(text if text is not None else json.dumps(report or self.report))
        return path

    def set_figure(self, name, value):
        self.report["figures"][f"spec.{name}.schematic"] = value

    def run_check(self, report=None, *extra):
        out = io.StringIO()
        with contextlib.redirect_stdout(out):
            code = copy_crosscheck.main(["--report", report or self.write_report(), *extra])
        return code, out.getvalue()

    def assert_fails(self, expected_text, report=None, *extra):
        code, text = self.run_check(report, *extra)
        self.assertEqual(code, 1, text)
        self.assertIn("copy cross-check: FAIL", text)
        self.assertIn(expected_text, text)
        self.assertNotIn("PASS", text)
        return text

    # TRUE BLOCK
    def test_fixture_passes(self):
        code, text = self.run_check(FIXTURE)
        self.assertEqual(code, 0, text)
        self.assertIn("I_WE = +600.00 nA", text)
        self.assertIn("I_WE = -600.00 nA", text)
        self.assertIn("from spec.xcheck_pos_vrm.schematic", text)
        self.assertIn("copy cross-check: PASS", text)

    def test_worst_true_block_passes(self):
        # R_M at tt and its mismatch, 3 % copy error and 10 mV of RE error, all one way
        low = 1.000 * 0.97 * 0.59 / 0.6
        high = 1.004 * 1.03 * 0.61 / 0.6
        self.set_figure("xcheck_pos_vrm", EXPECTED * low)
        self.set_figure("xcheck_neg_vrm", EXPECTED * high)
        code, text = self.run_check()
        self.assertEqual(code, 0, text)

    def test_just_inside_both_edges_passes(self):
        self.set_figure("xcheck_pos_vrm", EXPECTED * (1 + EDGE - 0.001))
        self.set_figure("xcheck_neg_vrm", EXPECTED * (1 - EDGE + 0.001))
        code, text = self.run_check()
        self.assertEqual(code, 0, text)

    # WRONG COPY
    def test_just_too_high_fails(self):
        self.set_figure("xcheck_pos_vrm", EXPECTED * (1 + EDGE + 0.001))
        self.assert_fails("pos: V(RM) = ")

    def test_just_too_low_fails(self):
        self.set_figure("xcheck_neg_vrm", EXPECTED * (1 - EDGE - 0.001))
        self.assert_fails("neg: V(RM) = ")

    def test_reversed_copy_fails(self):
        self.set_figure("xcheck_neg_vrm", -NEG_VRM)
        self.assert_fails(f"neg: V(RM) = {-NEG_VRM:.6g} V is not positive, so the copy current is reversed")

    def test_reversed_copy_on_positive_path_fails(self):
        self.set_figure("xcheck_pos_vrm", -POS_VRM)
        self.assert_fails(f"pos: V(RM) = {-POS_VRM:.6g} V is not positive")

    def test_factor_of_two_fails(self):
        self.set_figure("xcheck_pos_vrm", 2 * POS_VRM)
        self.assert_fails(f"pos: V(RM) = {2 * POS_VRM:.6g} V is {2 * POS_VRM / EXPECTED:.4f} of")

    def test_half_fails(self):
        self.set_figure("xcheck_neg_vrm", NEG_VRM / 2)
        self.assert_fails(f"neg: V(RM) = {NEG_VRM / 2:.6g} V is {NEG_VRM / 2 / EXPECTED:.4f} of")

    # WRONG POLARITY
    def test_swapped_pol_fails(self):
        self.set_figure("xcheck_pos_pol", 4.93e-09)
        self.set_figure("xcheck_neg_pol", 3.3)
        text = self.assert_fails("pos: POL is low at V_cell = +0.600 V, expected high")
        self.assertIn("neg: POL is high at V_cell = -0.600 V, expected low", text)

    def test_pol_between_levels_fails(self):
        self.set_figure("xcheck_neg_pol", 1.65)
        self.assert_fails("neg: POL = 1.65 V is no logic level")

    # EXTRACTED AND SCHEMATIC FIGURES
    def test_extracted_figure_is_judged_before_schematic(self):
        self.report["figures"]["spec.xcheck_pos_vrm"] = 0.5902
        self.set_figure("xcheck_pos_vrm", 2 * POS_VRM)
        code, text = self.run_check()
        self.assertEqual(code, 0, text)
        self.assertIn("V(RM) = 0.5902 V from spec.xcheck_pos_vrm,", text)

    def test_wrong_extracted_figure_fails_beside_good_schematic(self):
        self.report["figures"]["spec.xcheck_pos_vrm"] = 2 * POS_VRM
        self.assert_fails(f"pos: V(RM) = {2 * POS_VRM:.6g} V is {2 * POS_VRM / EXPECTED:.4f} of")

    def test_extracted_figures_alone_pass(self):
        figures = self.report["figures"]
        for name in ("pos_vrm", "pos_pol", "neg_vrm", "neg_pol"):
            figures[f"spec.xcheck_{name}"] = figures.pop(f"spec.xcheck_{name}.schematic")
        code, text = self.run_check()
        self.assertEqual(code, 0, text)
        self.assertIn("POL = 4.93e-09 V from spec.xcheck_neg_pol\n", text)

    # BROKEN REPORT
    def test_missing_key_fails(self):
        del self.report["figures"]["spec.xcheck_neg_pol.schematic"]
        self.assert_fails("neither spec.xcheck_neg_pol nor spec.xcheck_neg_pol.schematic")

    def test_non_number_fails(self):
        self.set_figure("xcheck_pos_vrm", str(POS_VRM))
        self.assert_fails("spec.xcheck_pos_vrm.schematic is not a number")

    def test_null_figure_fails(self):
        self.set_figure("xcheck_neg_vrm", None)
        self.assert_fails("spec.xcheck_neg_vrm.schematic is not a number")

    def test_nan_figure_fails(self):
        self.set_figure("xcheck_pos_pol", float("nan"))
        self.assert_fails("spec.xcheck_pos_pol.schematic is not a number")

    def test_garbled_report_fails(self):
        with open(FIXTURE) as handle:
            text = handle.read()
        self.assert_fails("not a readable report", self.write_report(text=text[: len(text) // 2]))

    def test_report_without_figures_fails(self):
        self.assert_fails("the report holds no figures", self.write_report(text="[1, 2]"))

    def test_missing_report_fails(self):
        self.assert_fails("no such file", self.path("absent.json"))

    # BROKEN SECOND RUN
    def test_missing_ngspice_fails(self):
        empty = self.path("bin")
        os.mkdir(empty)
        with mock.patch.dict(os.environ, {"PATH": empty}):
            self.assert_fails("ngspice is not on PATH")

    def test_deck_error_fails(self):
        cell = self.path("cell.spice")
        with open(cell, "w") as handle:
            handle.write(".subckt glucose CE RE WE\nRw RE WE 1meg\n.ends glucose\n")
        self.assert_fails("ngspice failed (exit 1): Error: unknown subckt", None, "--cell", cell)

    def test_open_cell_fails(self):
        cell = self.path("cell.spice")
        with open(cell, "w") as handle:
            handle.write(".subckt glucose_cell CE RE WE\nRc CE RE 10\nCw RE WE 0.36u\n.ends glucose_cell\n")
        self.assert_fails("pos: the cell alone carries", None, "--cell", cell)

    def test_unparsed_output_fails(self):
        with mock.patch.object(copy_crosscheck, "DECK", copy_crosscheck.DECK.replace("print iwe_neg", "")):
            self.assert_fails("ngspice printed iwe_neg 0 times, expected once")

    def test_missing_corner_fails(self):
        limits = self.path("limits.toml")
        with open(limits, "w") as handle:
            handle.write('[[corner]]\nname = "ss_cold"\nvdd = 3.3\n')
        self.assert_fails("no corner named tt", None, "--limits", limits)


if __name__ == "__main__":
    unittest.main()
