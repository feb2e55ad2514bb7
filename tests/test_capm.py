# ------------------------------------------------------------------------------
# test_capm.py    Tests of the capm.10 check
# ------------------------------------------------------------------------------
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
CHECK = ROOT/"layout/capm_check.py"

TILE = (0.0, 0.0, 10.0, 10.0)
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "li": (67, 20), "m1": (68, 20), "m1 pin": (68, 16), "m2": (69, 20),
    "m1 label": (68, 5), "capm": (89, 44), "m3": (70, 20),
}


def write_gds(path, shapes, tile=True, cell_name="test"):
    """A cell holding one MIM tile (unless tile is False) and the given
    (layer, box) shapes."""
    layout = db.Layout()
    layout.dbu = 0.001
    if cell_name:
        cell = layout.create_cell(cell_name)
        if tile:
            cell.shapes(layout.layer(*LAYERS["m3"])).insert(db.DBox(-1, -1, 11, 11))
            cell.shapes(layout.layer(*LAYERS["capm"])).insert(db.DBox(*TILE))
        for name, box in shapes:
            cell.shapes(layout.layer(*LAYERS[name])).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def run(*paths):
    return subprocess.run([sys.executable, str(CHECK), *map(str, paths)],
                          capture_output=True, text=True)


class CapmCheck(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def gds(self, shapes, **options):
        name = f"case{len(list(Path(self.folder.name).iterdir()))}.gds"
        return write_gds(Path(self.folder.name)/name, shapes, **options)

    def assertFlagged(self, result, layer):
        self.assertEqual(result.returncode, 1, result.stdout + result.stderr)
        self.assertIn(f"capm.10 {layer} ", result.stdout)

    # --------------------------------------------------------------------------
    # Violations
    # --------------------------------------------------------------------------

    def test_poly_inside_tile(self):
        self.assertFlagged(run(self.gds([("poly", (4, 4, 5, 5))])), "poly")

    def test_poly_across_tile_edge(self):
        self.assertFlagged(run(self.gds([("poly", (9, 4, 12, 5))])), "poly")

    def test_every_guarded_layer(self):
        for layer in ("nwell", "diff", "tap", "li", "m1"):
            with self.subTest(layer=layer):
                self.assertFlagged(run(self.gds([(layer, (2, 2, 3, 3))])), layer)

    def test_met1_pin_counts_as_met1(self):
        self.assertFlagged(run(self.gds([("m1 pin", (2, 2, 3, 3))])), "m1")

    def test_shape_covering_the_tile(self):
        self.assertFlagged(run(self.gds([("diff", (-2, -2, 12, 12))])), "diff")

    def test_one_bad_file_fails_the_set(self):
        clean = self.gds([("poly", (12, 0, 13, 1))])
        bad = self.gds([("poly", (4, 4, 5, 5))])
        result = run(clean, bad)
        self.assertEqual(result.returncode, 1)
        self.assertIn(f"{clean}: 0 capm.10", result.stdout)
        self.assertIn(f"{bad}: test: capm.10 poly", result.stdout)

    # --------------------------------------------------------------------------
    # Clean layouts
    # --------------------------------------------------------------------------

    def test_poly_outside_tile(self):
        result = run(self.gds([("poly", (12, 0, 13, 1))]))
        self.assertEqual(result.returncode, 0, result.stdout)
        self.assertIn("0 capm.10 violation", result.stdout)

    def test_shapes_abutting_tile(self):
        result = run(self.gds([("poly", (10, 2, 11, 3)), ("m1", (2, -1, 3, 0))]))
        self.assertEqual(result.returncode, 0, result.stdout)

    def test_met2_and_labels_under_tile(self):
        result = run(self.gds([("m2", (2, 2, 8, 8)), ("m1 label", (4, 4, 5, 5))]))
        self.assertEqual(result.returncode, 0, result.stdout)

    def test_no_tile(self):
        result = run(self.gds([("poly", (4, 4, 5, 5))], tile=False))
        self.assertEqual(result.returncode, 0, result.stdout)

    # --------------------------------------------------------------------------
    # Files that cannot be checked
    # --------------------------------------------------------------------------

    def test_missing_file(self):
        result = run(Path(self.folder.name)/"missing.gds")
        self.assertEqual(result.returncode, 2)
        self.assertIn("no such file", result.stderr)

    def test_unreadable_file(self):
        path = Path(self.folder.name)/"garbled.gds"
        path.write_bytes(b"not a layout")
        result = run(path)
        self.assertEqual(result.returncode, 2)
        self.assertIn("cannot be read", result.stderr)

    def test_no_top_cell(self):
        result = run(self.gds([], cell_name=None))
        self.assertEqual(result.returncode, 2)
        self.assertIn("no top cell", result.stderr)

    def test_no_file_given(self):
        self.assertEqual(run().returncode, 2)

    def test_missing_file_beside_clean_one(self):
        clean = self.gds([])
        result = run(clean, Path(self.folder.name)/"missing.gds")
        self.assertEqual(result.returncode, 2)


if __name__ == "__main__":
    unittest.main()
