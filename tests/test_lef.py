# ------------------------------------------------------------------------------
# test_lef.py    Known answers for the abstract's pin and obstruction check
# ------------------------------------------------------------------------------
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT/"layout"))

from lef_pins import LefError, check, read_macro  # noqa: E402

CASES = ROOT/"tests/cases/lef"
PORTS = ["a", "b", "vdd", "vss"]


class LefPins(unittest.TestCase):
    def test_boundary_from_origin_and_size(self):
        frame, pins, obstructions = read_macro(CASES/"good.lef", "box")
        self.assertEqual(frame, (-10.0, -20.0, 30.0, 10.0))
        self.assertEqual(sorted(pins), PORTS)
        self.assertEqual(len(pins["b"]), 2)
        self.assertEqual(sorted(obstructions), ["met1", "met2", "met3", "met4"])
        self.assertEqual(obstructions["met4"], [(-10.0, -18.0, 30.0, 10.0)])

    def test_every_pin_at_the_boundary(self):
        lines, good = check(CASES/"good.lef", "box", PORTS)
        self.assertTrue(good, lines)
        self.assertIn("vdd: at the boundary on met5", lines)

    def test_every_metal_obstructed(self):
        lines, good = check(CASES/"good.lef", "box", PORTS)
        for layer in ("met1", "met2", "met3", "met4"):
            self.assertIn(f"{layer}: obstructed over the whole macro", lines)

    def test_short_met3_obstruction_fails(self):
        lines, good = check(CASES/"short_met3.lef", "box", PORTS)
        self.assertFalse(good)
        self.assertIn("met3: 134.500 um2 open within x 25.000 to 30.000, y -20.000 to 7.500", lines)
        self.assertIn("met4: obstructed over the whole macro", lines)

    def test_wide_opening_around_a_pin_fails(self):
        lines, good = check(CASES/"wide_setback.lef", "box", PORTS)
        self.assertFalse(good)
        self.assertTrue(any(line.startswith("met2: ") and "open" in line for line in lines), lines)

    def test_inner_pin_fails(self):
        lines, good = check(CASES/"inner_pin.lef", "box", PORTS)
        self.assertFalse(good)
        self.assertIn("a: no shape at the boundary", lines)

    def test_supply_on_met3_fails(self):
        lines, good = check(CASES/"supply_met3.lef", "box", PORTS)
        self.assertFalse(good)
        self.assertIn("vdd: no shape on met4 or met5 at the boundary", lines)

    def test_missing_and_extra_pins_fail(self):
        lines, good = check(CASES/"good.lef", "box", ["a", "b", "vdd", "vss", "c"])
        self.assertFalse(good)
        self.assertIn("c: no pin", lines)
        lines, good = check(CASES/"good.lef", "box", ["a", "b", "vdd"])
        self.assertFalse(good)
        self.assertIn("vss: pin that the schematic does not have", lines)

    def test_other_macro_is_not_read(self):
        with self.assertRaises(LefError):
            read_macro(CASES/"good.lef", "nomacro")

    def test_garbled_and_missing_files_fail(self):
        with self.assertRaises(LefError):
            read_macro(CASES/"garbled.lef", "box")
        with self.assertRaises(LefError):
            read_macro(CASES/"absent.lef", "box")
        with self.assertRaises(LefError):
            read_macro(CASES/"garbled_obs.lef", "box")


if __name__ == "__main__":
    unittest.main()
