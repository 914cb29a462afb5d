import os
import sys
import unittest

here = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(here, "..", "benches"))

import clock


class ClockTest(unittest.TestCase):
    def test_corners_of_two_periods(self):
        self.assertEqual(clock.corners(1e-6, 2, 0.2e-9)[:5], [(0.0, "0"), (5e-07, "0"), (5.002e-07, "{vdd}"), (1e-06, "{vdd}"), (1.0002e-06, "0")])
        self.assertEqual(len(clock.corners(1e-6, 2, 0.2e-9)), 9)

    def test_source_keeps_every_edge_apart(self):
        text = clock.source(5e-5, 30, 0.2e-9)
        times = [float(word) for word in text.replace("Vclk clk 0 pwl(", "").replace(")", "").replace("+", "").split() if word not in ("0", "{vdd}")]
        self.assertEqual(len(times), 120)
        self.assertTrue(all(later > earlier for earlier, later in zip(times, times[1:])))
        self.assertIn("0.0014250002 {vdd}", text)

    def test_bad_arguments_fail(self):
        for argv in (["0.5e-9", "3"], ["1e-6", "0"], ["fast", "3"]):
            with self.subTest(argv=argv):
                with self.assertRaises(SystemExit) as raised:
                    clock.main(argv)
                self.assertNotEqual(raised.exception.code, 0)


if __name__ == "__main__":
    unittest.main()
