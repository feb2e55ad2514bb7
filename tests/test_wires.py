# ------------------------------------------------------------------------------
# test_wires.py    Known answers for the wiring capacitance script
# ------------------------------------------------------------------------------
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT/"layout"))

from wire_loads import LoadError, wire_loads  # noqa: E402

CASES = ROOT/"tests/cases/wires"
REBUILT = ["benches/loop.sp", "benches/model/array.sp", "benches/model/gateline.sp"]


def elements(path, prefix):
    """Lines of a netlist whose element name starts with prefix, by name."""
    found = {}
    for line in (ROOT/path).read_text().splitlines():
        words = line.split("$")[0].split()
        if words and words[0].upper().startswith(prefix):
            found[words[0].upper()] = words
    return found


class WireLoads(unittest.TestCase):
    def test_known_answer(self):
        # mid: 30 + 2 in the macro, less alpha's 10 + 1 and beta's 6
        # in: 12 + 2 in the macro, less alpha's 4 + 5 (p to q joined away)
        loads = wire_loads(CASES/"extracted", CASES/"cells")
        self.assertEqual(sorted(loads), ["mid"])
        self.assertAlmostEqual(loads["mid"]*1e15, 15.0, places=6)

    def test_single_cell_nets_are_left_out(self):
        loads = wire_loads(CASES/"extracted", CASES/"cells")
        self.assertNotIn("in", loads)
        self.assertNotIn("out", loads)

    def test_missing_extraction_fails(self):
        with self.assertRaises(LoadError):
            wire_loads(CASES/"nothing", CASES/"cells")

    def test_garbled_value_fails(self):
        with self.assertRaises(LoadError):
            wire_loads(CASES/"garbled", CASES/"cells")


class WiredTopLevel(unittest.TestCase):
    def test_cells_as_in_the_top_level(self):
        top = elements("cells/tusmi.spice", "X")
        self.assertEqual(sorted(top), ["XBIAS", "XCLMP", "XCORE", "XFILT"])
        wired = elements("benches/tusmi_wired.spice", "X")
        self.assertEqual(wired.pop("XWIRE")[-1], "tusmi_wiring")
        self.assertEqual(wired, top)

    def test_loads_in_one_place(self):
        self.assertEqual(sorted(elements("benches/tusmi_wired.spice", "CW")),
                         ["CWC", "CWG", "CWI", "CWY"])
        for path in REBUILT:
            self.assertEqual(elements(path, "CW"), {}, path)
            self.assertEqual(elements(path, "XWIRE")["XWIRE"][-1], "tusmi_wiring", path)

    def test_top_level_holds_no_loads(self):
        self.assertEqual(elements("cells/tusmi.spice", "C"), {})


if __name__ == "__main__":
    unittest.main()
