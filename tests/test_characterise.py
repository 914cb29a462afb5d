import itertools
import sys
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "lib"))
import characterise  # noqa: E402
from characterise import Bisection, SimulationError, read_measures  # noqa: E402

OUTPUT = """\
No. of Data Rows : 2310
m0_last             =  1.105818e-09
m0_charge           =  -1.23745e-14 from=  9.00000e-10 to=  3.00000e-09
m1_last             =  1.309763e-09
"""


def stored(path):
    """Q after a sequence of (D, CLK, RN), by the flip-flop's function."""
    q = 0
    for before, after in zip(path, path[1:]):
        if not after["RN"]:
            q = 0
        elif after["CLK"] and not before["CLK"]:
            q = after["D"]
    return q


class Measures(unittest.TestCase):
    def test_reads_values(self):
        found = read_measures(OUTPUT, ["m0_last", "m0_charge", "m1_last"])
        self.assertEqual(found["m0_last"], 1.105818e-09)
        self.assertEqual(found["m0_charge"], -1.23745e-14)
        self.assertEqual(found["m1_last"], 1.309763e-09)

    def test_missing_measure_raises(self):
        with self.assertRaises(SimulationError):
            read_measures(OUTPUT, ["m0_last", "m2_last"])

    def test_failed_measure_raises(self):
        text = OUTPUT + "Error: measure  m2_last  when(WHEN) : out of interval\n meas tran m2_last when v(y)=1.65 rise=1 td=0.5n failed!\n"
        with self.assertRaises(SimulationError):
            read_measures(text, ["m0_last", "m2_last"])

    def test_garbled_measure_raises(self):
        for value in ("1.2e-0x9", "nan", "failed"):
            with self.subTest(value=value), self.assertRaises(SimulationError):
                read_measures(f"m0_last = {value}\n", ["m0_last"])

    def test_error_lines(self):
        self.assertTrue(characterise.spice_errors("Error: could not find a valid modelname\n"))
        self.assertFalse(characterise.spice_errors(" meas tran m0_x when v(y)=1 rise=1 failed!\n"))


class Searches(unittest.TestCase):
    def search(self, fails, works, edge):
        bisection, probes = Bisection(fails, works, 1e-12), 0
        while asked := bisection.probes():
            probes += len(asked)
            bisection.record({gap: gap >= edge for gap in asked})
        return bisection, probes

    def test_finds_the_edge_from_the_working_side(self):
        for edge in (-1.234e-9, 0.0, 3.21e-10):
            bisection, probes = self.search(-4e-9, 6e-9, edge)
            self.assertGreaterEqual(bisection.works, edge)
            self.assertLess(bisection.works - edge, 1e-12)
            self.assertLess(bisection.fails, edge)
            self.assertLess(probes, 20)

    def test_bracket_that_does_not_hold_raises(self):
        with self.assertRaises(SimulationError):
            self.search(-4e-9, 6e-9, -5e-9)
        with self.assertRaises(SimulationError):
            self.search(-4e-9, 6e-9, 7e-9)
        with self.assertRaises(ValueError):
            Bisection(1e-9, 1e-9)

    def test_slowest_way(self):
        fast, slow = {"delay": 1e-10, "slew": 3e-10}, {"delay": 2e-10, "slew": 2e-10}
        self.assertIs(characterise.slowest([fast, slow]), slow)
        self.assertIs(characterise.slowest([slow, fast]), slow)

    def test_middle_lies_between(self):
        for values in ([2e-15, 8e-15], [8e-15, 2e-15], [5e-15, 3e-15, 4e-15]):
            middle = characterise.middle_of(values)
            self.assertAlmostEqual(middle, np.sqrt(min(values) * max(values)))
            self.assertTrue(min(values) <= middle <= max(values))
        with self.assertRaises(SimulationError):
            characterise.middle_of([0.0, 1e-15])

    def test_tables_take_the_slowest_way_at_each_point(self):
        slews, loads, moment = [1e-10, 2e-10], [1e-15], 1e-9
        found = {(0, 0): (1e-10, 5e-11), (1, 0): (3e-10, 7e-11), (0, 1): (4e-10, 1e-10), (1, 1): (2e-10, 9e-11)}
        keys = [(slews[at], loads[0], moment, (way,)) for way, at in found]
        results = [{"last": moment + delay, "lower": 2e-9, "upper": 2e-9 + slew} for delay, slew in found.values()]
        delay, transition = characterise.tables_from(keys, results, slews, loads)
        self.assertAlmostEqual(delay[0, 0], 3e-10)
        self.assertAlmostEqual(transition[0, 0], 7e-11)
        self.assertAlmostEqual(delay[1, 0], 4e-10)
        self.assertAlmostEqual(transition[1, 0], 1e-10)


class Waveforms(unittest.TestCase):
    def test_edge_meets_its_thresholds(self):
        points = np.array(characterise.waveform(0, [(2e-9, 3e-10)], 3.3))
        times = np.interp([0.2 * 3.3, 0.5 * 3.3, 0.8 * 3.3], points[:, 1], points[:, 0])
        self.assertAlmostEqual(times[1], 2e-9, delta=1e-15)
        self.assertAlmostEqual(times[2] - times[0], 3e-10, delta=1e-15)

    def test_falling_edge_and_short_pulse(self):
        points = np.array(characterise.waveform(1, [(2e-9, 3e-10)], 3.3))
        self.assertEqual(points[0, 1], 3.3)
        self.assertEqual(points[-1, 1], 0.0)
        pulse = np.array(characterise.waveform(0, [(1e-9, 1e-9), (1.2e-9, 1e-9)], 3.3))
        self.assertLess(pulse[:, 1].max(), 3.3)
        self.assertEqual(pulse[-1, 1], 0.0)
        self.assertTrue((pulse[:, 1] >= 0).all())

    def test_ways_reach_their_state(self):
        for d, clk, rn, q in itertools.product((0, 1), repeat=4):
            if q and not rn:
                continue
            for way in characterise.flop_ways(d, clk, rn, q):
                self.assertEqual(way[-1], {"D": d, "CLK": clk, "RN": rn})
                self.assertEqual(stored([{"D": 0, "CLK": 1, "RN": 0}] + way), q, way)
                moved = [sum(a[pin] != b[pin] for pin in a) for a, b in zip(way, way[1:])]
                self.assertTrue(all(count == 1 for count in moved), way)


class Corners(unittest.TestCase):
    def test_passive_corner_is_swapped_in(self):
        corner = characterise.Corner("ss_cold", "ss", 3.3, -40, "high", "high", "lib/x.lib")
        text = "\n".join(characterise.model_lines(corner))
        self.assertIn("parameters_fet_ss.spice", text)
        self.assertIn("parameters_res_high.spice", text)
        self.assertIn("res_high__cap_high.spice", text)
        self.assertNotIn("res_nom", text)
        typical = "\n".join(characterise.model_lines(characterise.Corner("tt", "tt", 3.3, 27, "nom", "nom", "lib/x.lib")))
        self.assertIn("res_typical__cap_typical.spice", typical)

    def test_corners_of_the_configuration(self):
        corners, library = characterise.read_corners(characterise.ROOT / characterise.CONFIG)
        self.assertEqual([corner.name for corner in corners], ["tt", "ss_cold", "ff_hot", "sf_hot", "fs_cold"])
        self.assertEqual(corners[1].lib, "lib/limpa_logic__ss_cold.lib")
        self.assertIn("logic_dffr", library["cells"])


if __name__ == "__main__":
    unittest.main()
