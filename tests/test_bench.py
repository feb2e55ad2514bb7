# ------------------------------------------------------------------------------
# test_bench.py    Tests of the model bench's runner
# ------------------------------------------------------------------------------
import os
import shutil
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT/"tests/cases"
sys.path.insert(0, str(ROOT/"benches/model"))

import bench  # noqa: E402


class RunDeck(unittest.TestCase):

    def setUp(self):
        self.assertIsNotNone(shutil.which("ngspice"), "ngspice is not installed")
        self.folder = Path(tempfile.mkdtemp())

    def tearDown(self):
        shutil.rmtree(self.folder)

    def test_known_divider(self):
        figures = bench.run_deck("divider", self.folder, [], ["divider.txt"], decks=CASES)
        self.assertAlmostEqual(figures["op_vmid"], 1.2, places=6)
        self.assertTrue((self.folder/"divider.sp").is_file())

    def test_label_names_the_deck(self):
        bench.run_deck("divider", self.folder, [], ["divider.txt"], label="second", decks=CASES)
        self.assertTrue((self.folder/"second.log").is_file())

    def test_failed_control_line_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.run_deck("broken", self.folder, [], ["divider.txt"], decks=CASES)

    def test_garbled_figure_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.run_deck("garbled", self.folder, [], ["divider.txt"], decks=CASES)

    def test_missing_output_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.run_deck("divider", self.folder, [], ["absent.txt"], decks=CASES)

    def test_stale_output_is_removed(self):
        (self.folder/"absent.txt").write_text("1 2\n3 4\n")
        with self.assertRaises(bench.BenchError):
            bench.run_deck("divider", self.folder, [], ["absent.txt"], decks=CASES)

    def test_parameter_is_set(self):
        figures = bench.run_deck("divider_param", self.folder, [], ["divider_param.txt"],
                                 params={"top": "2k"}, decks=CASES)
        self.assertAlmostEqual(figures["op_vmid"], 0.9, places=6)

    def test_outputs_are_kept_under_the_label(self):
        bench.run_deck("divider_param", self.folder, [], ["divider_param.txt"], label="half",
                       decks=CASES)
        self.assertTrue((self.folder/"half.txt").is_file())
        self.assertFalse((self.folder/"divider_param.txt").exists())

    def test_parameter_set_other_than_once_fails(self):
        lines = [".param top=1k\n", "R1 in mid {top}\n"]
        self.assertEqual(bench.set_params(lines, {"top": "3k"}, "case")[0], ".param top=3k\n")
        with self.assertRaises(bench.BenchError):
            bench.set_params(lines, {"bottom": "3k"}, "case")
        with self.assertRaises(bench.BenchError):
            bench.set_params(lines + [".param top=2k\n"], {"top": "3k"}, "case")

    def test_missing_include_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.run_deck("divider", self.folder, [self.folder/"none.spice"], ["divider.txt"],
                           decks=CASES)


class Main(unittest.TestCase):

    def test_missing_environment_fails(self):
        with mock.patch.dict(os.environ, {}, clear=True):
            self.assertEqual(bench.main(), 1)

    def test_unprinted_figure_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.need({"op_iout": 1.0}, "op_vx", "sink")


if __name__ == "__main__":
    unittest.main()
