# ------------------------------------------------------------------------------
# test_symbol.py    Pin order of the xschem symbol of tusmi
# ------------------------------------------------------------------------------
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT/"xschem"))

from pin_order import PinOrderError, compare, instance_nets, netlist, subckt_ports  # noqa: E402

CASES = ROOT/"tests/cases/symbol"
PORTS = ["iref", "out", "code0", "code1", "code2", "range", "vdd", "vss"]


class Symbol(unittest.TestCase):
    def test_xschem_netlists_the_subcircuit_order(self):
        path = netlist(ROOT/"xschem/tusmi_tb.sch", ROOT/"build/xschem")
        nets = instance_nets(path, "XDUT", "tusmi")
        lines, good = compare(nets, subckt_ports(ROOT/"cells/tusmi.spice", "tusmi"))
        self.assertTrue(good, lines)
        self.assertEqual(nets, PORTS)

    def test_missing_xschem_fails(self):
        with self.assertRaises(PinOrderError):
            netlist(ROOT/"xschem/tusmi_tb.sch", ROOT/"build/xschem", xschem=str(CASES/"absent"))

    def test_no_netlist_fails(self):
        with self.assertRaises(PinOrderError):
            netlist(ROOT/"xschem/tusmi_tb.sch", ROOT/"build/xschem", xschem=str(CASES/"silent_xschem"))
        with self.assertRaises(PinOrderError):
            netlist(CASES/"absent.sch", ROOT/"build/xschem")


class Comparison(unittest.TestCase):
    def test_ports_across_a_continuation(self):
        self.assertEqual(subckt_ports(CASES/"continued.spice", "tusmi"), PORTS)

    def test_good_order_passes(self):
        nets = instance_nets(CASES/"good.spice", "xdut", "tusmi")
        self.assertEqual(compare(nets, PORTS), ([], True))

    def test_swapped_order_fails(self):
        lines, good = compare(instance_nets(CASES/"swapped.spice", "XDUT", "tusmi"), PORTS)
        self.assertFalse(good)
        self.assertEqual(lines, ["pin 1: out where the subcircuit has iref",
                                 "pin 2: iref where the subcircuit has out"])

    def test_missing_pin_fails(self):
        lines, good = compare(instance_nets(CASES/"missing.spice", "XDUT", "tusmi"), PORTS)
        self.assertFalse(good)
        self.assertEqual(lines, ["pin 8: nothing where the subcircuit has vss",
                                 "7 pins on the instance, 8 ports on the subcircuit"])

    def test_extra_pin_fails(self):
        lines, good = compare(PORTS + ["body"], PORTS)
        self.assertFalse(good)
        self.assertIn("pin 9: body where the subcircuit has nothing", lines)

    def test_garbled_and_missing_inputs_fail(self):
        with self.assertRaises(PinOrderError):
            instance_nets(CASES/"garbled.spice", "XDUT", "tusmi")
        with self.assertRaises(PinOrderError):
            instance_nets(CASES/"good.spice", "X2", "tusmi")
        with self.assertRaises(PinOrderError):
            instance_nets(CASES/"absent.spice", "XDUT", "tusmi")
        with self.assertRaises(PinOrderError):
            subckt_ports(CASES/"good.spice", "tusmi")


if __name__ == "__main__":
    unittest.main()
