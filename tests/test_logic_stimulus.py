import os
import sys
import tempfile
import unittest

here = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(here, "..", "benches"))

import logic_stimulus

HEADER = "# ns cmp mode1 mode0 clk rst_n bias_ok en_pos en_neg pd\n"


class LogicStimulusTest(unittest.TestCase):
    def test_each_change_gets_an_edge(self):
        rows = logic_stimulus.read([HEADER, "0.000 0 0 0 0 0 0 0 0 0\n", "500.000 0 0 0 1 0 0 0 0 0\n",
                                    "1000.000 1 0 1 0 0 0 1 0 0\n"])
        self.assertEqual(logic_stimulus.waveform(rows, "clk"), "0 0 5e-07 0 5.002e-07 1 1e-06 1 1.0002e-06 0")
        self.assertEqual(logic_stimulus.waveform(rows, "mode1"), "0 0")
        text = logic_stimulus.write(rows)
        self.assertIn("Edrive_mode0 mode0 0 bit_mode0 0 {vdd}", text)
        self.assertIn("Vexpect_en_pos expect_en_pos 0 pwl(0 0 1e-06 0 1.0002e-06 1)", text)

    def test_columns_follow_the_header(self):
        rows = logic_stimulus.read(["# ns pd en_neg en_pos bias_ok rst_n clk mode0 mode1 cmp\n",
                                    "0 1 0 0 0 0 0 0 0 0\n"])
        self.assertEqual(rows[0][1]["pd"], 1)
        self.assertEqual(rows[0][1]["cmp"], 0)

    def test_bad_files_fail(self):
        cases = {
            "no header": ["0 0 0 0 0 0 0 0 0 0\n"],
            "empty": [],
            "header only": [HEADER],
            "short line": [HEADER, "0 0 0 0\n"],
            "not a bit": [HEADER, "0 0 0 0 0 0 0 0 0 x\n"],
            "bad time": [HEADER, "zero 0 0 0 0 0 0 0 0 0\n"],
            "time going back": [HEADER, "5 0 0 0 0 0 0 0 0 0\n", "4 0 0 0 1 0 0 0 0 0\n"],
            "missing column": ["# ns cmp mode1 mode0 clk rst_n bias_ok en_pos en_neg\n", "0 0 0 0 0 0 0 0 0\n"],
        }
        for name, lines in cases.items():
            with self.subTest(name=name):
                with self.assertRaises(logic_stimulus.VectorError):
                    logic_stimulus.read(lines)

    def test_change_within_an_edge_fails(self):
        rows = logic_stimulus.read([HEADER, "0 0 0 0 0 0 0 0 0 0\n", "100 1 0 0 0 0 0 0 0 0\n",
                                    "100.1 0 0 0 0 0 0 0 0 0\n"])
        with self.assertRaisesRegex(logic_stimulus.VectorError, "cmp changes again"):
            logic_stimulus.waveform(rows, "cmp")

    def test_missing_file_fails_from_command_line(self):
        with tempfile.TemporaryDirectory() as folder:
            output = os.path.join(folder, "stimulus.inc")
            self.assertEqual(logic_stimulus.main([os.path.join(folder, "absent.txt"), output]), 1)
            self.assertFalse(os.path.exists(output))


if __name__ == "__main__":
    unittest.main()
