# ------------------------------------------------------------------------------
# test_characterize.py    Known answers for the characterization benches
# ------------------------------------------------------------------------------
# Each test runs a bench's own deck with the wired top level replaced by a
# known-answer sink from tests/cases, at 1.8 V, and reads what it prints.
import re
import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT/"tests/cases"
INCLUDE = ".include benches/tusmi_wired.spice\n"
RANGE = ".param range=0\n"
FIGURE = re.compile(r"^(\w+)\s+=\s+([-+0-9.eE]+)\s*$")


class Run:
    """One run of a bench's deck on a case: exit status, figures, output and folder."""

    def __init__(self, bench, case, range_high=False):
        text = (ROOT/"benches"/f"{bench}.sp").read_text()
        if text.count(INCLUDE) != 1:
            raise AssertionError(f"{bench}.sp does not include benches/tusmi_wired.spice once")
        if text.count(RANGE) != 1:
            raise AssertionError(f"{bench}.sp does not set range once")
        if range_high:
            text = text.replace(RANGE, ".param range=1\n")
        title, rest = text.split("\n", 1)
        rest = rest.replace(INCLUDE, ".param vdd=1.8\n" + (CASES/case).read_text())
        self.folder = Path(tempfile.mkdtemp())
        (self.folder/"deck.sp").write_text(title + "\n" + rest)
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=self.folder, capture_output=True,
                              text=True, timeout=600)
        self.code, self.out = done.returncode, done.stdout + done.stderr
        self.figures = {}
        for line in done.stdout.splitlines():
            match = FIGURE.match(line.strip())
            if match:
                self.figures[match.group(1)] = float(match.group(2))

    def table(self, name):
        """A wrdata file of the run: its header and its numbers."""
        path = self.folder/name
        with open(path) as handle:
            header = handle.readline().split()
        return header, np.loadtxt(path, skiprows=1, ndmin=2)


class BenchCase(unittest.TestCase):

    def run_ok(self, bench, case, range_high=False):
        run = Run(bench, case, range_high)
        self.addCleanup(shutil.rmtree, run.folder)
        self.assertEqual(run.code, 0, run.out)
        return run

    def assert_figures(self, figures, expected, relative=1e-3):
        for name, value in expected.items():
            with self.subTest(figure=name):
                self.assertIn(name, figures)
                self.assertAlmostEqual(figures[name], value, delta=abs(value)*relative)

    def assert_voided(self, bench, case="sink_dead.spice", current=20.0, range_high=False):
        """A sink off its range's full scale prints its current and no further
        figure: by default a 20 uA sink with range low."""
        run = self.run_ok(bench, case, range_high)
        self.assertEqual(list(run.figures), ["iout_ua"])
        self.assertAlmostEqual(run.figures["iout_ua"], current, places=3)
        self.assertIn(f"not {20 if range_high else 40} uA within 2 %", run.out)

    def assert_fails_without_sink(self, bench):
        """An empty case leaves tusmi undefined, and the deck must stop."""
        run = Run(bench, "empty.spice")
        self.addCleanup(shutil.rmtree, run.folder)
        self.assertNotEqual(run.code, 0)
        self.assertNotIn("iout_ua", run.figures)


# ------------------------------------------------------------------------------
# Supply rejection and output impedance
# ------------------------------------------------------------------------------

class Psrr(BenchCase):

    def test_known_rejection(self):
        run = self.run_ok("psrr", "psrr_known.spice")
        self.assert_figures(run.figures, {
            "iout_ua": 40.0, "idd_ua": 10.0, "psrr_100_nav": 9.9995,
            "psrr_10k_nav": 707.11, "psrr_100k_nav": 995.04, "psrr_1m_nav": 999.95})
        header, data = run.table("psrr.txt")
        self.assertEqual(header, ["frequency", "psrr_nav", "psrr_deg"])
        self.assertAlmostEqual(data[0, 0], 10.0)
        self.assertAlmostEqual(data[-1, 0], 10e6, delta=1.0)
        # the ripple leads through the high-pass, 45 deg at its corner
        corner = np.argmin(abs(data[:, 0] - 10e3))
        self.assertAlmostEqual(data[corner, 2], 45.0, delta=0.1)

    def test_shunt_on_the_rippling_supply(self):
        run = self.run_ok("psrr", "psrr_mirror.spice")
        self.assert_figures(run.figures, {
            "iout_ua": 40.09, "psrr_shunt_100_nav": 99.776, "psrr_shunt_10k_nav": 99.776,
            "psrr_shunt_100k_nav": 99.776, "psrr_shunt_1m_nav": 99.776})
        for decade in ("100", "10k", "100k", "1m"):
            self.assertLess(run.figures[f"psrr_{decade}_nav"], 1e-3)

    def test_dead_sink_gives_no_rejection(self):
        self.assert_voided("psrr")

    def test_missing_sink_fails(self):
        self.assert_fails_without_sink("psrr")


class Zout(BenchCase):

    def test_known_impedance_and_capacitance(self):
        run = self.run_ok("zout", "zout_known.spice")
        self.assert_figures(run.figures, {
            "iout_ua": 40.1, "zout_100_mohm": 9.9992, "zout_10k_mohm": 6.2268,
            "zout_100k_mohm": 0.79327, "zout_1m_kohm": 79.575, "zout_10m_kohm": 7.9577,
            "cout_code7_pf": 2.0, "cout_code0_pf": 1.0,
            "yph_code7_deg": 89.544, "yph_code0_deg": 89.088})
        header, data = run.table("zout.txt")
        self.assertEqual(len(header), 4)
        self.assertAlmostEqual(data[-1, 1]*1e3, 7.9577, delta=1e-3)
        self.assertAlmostEqual(data[-1, 3]*1e3, 15.915, delta=2e-3)

    def test_dead_sink_gives_no_impedance(self):
        self.assert_voided("zout")

    def test_missing_sink_fails(self):
        self.assert_fails_without_sink("zout")


# ------------------------------------------------------------------------------
# Drift, codes and reference range
# ------------------------------------------------------------------------------

class Drift(BenchCase):

    def test_falling_current(self):
        run = self.run_ok("drift", "drift_falling.spice")
        self.assert_figures(run.figures, {
            "iout_ua": 40.0, "fs_min_ua": 38.1316, "fs_max_ua": 41.3864}, relative=1e-4)
        self.assertAlmostEqual(run.figures["fs_drift_ppmk"], 496.69, delta=0.05)
        self.assertAlmostEqual(run.figures["ratio_drift_ppmk"], 491.70, delta=0.05)

    def test_rising_current(self):
        run = self.run_ok("drift", "drift_rising.spice")
        self.assert_figures(run.figures, {
            "iout_ua": 40.0, "fs_min_ua": 38.7034, "fs_max_ua": 42.0610}, relative=1e-4)
        self.assertAlmostEqual(run.figures["fs_drift_ppmk"], 504.47, delta=0.05)
        self.assertAlmostEqual(run.figures["ratio_drift_ppmk"], 509.46, delta=0.05)
        header, data = run.table("drift.txt")
        self.assertEqual(header, ["temp-sweep", "fullscale_ua", "ratio"])
        self.assertEqual((data[0, 0], data[-1, 0], len(data)), (-40.0, 125.0, 34))
        self.assertLess(data[0, 1], data[-1, 1])

    def test_dead_sink_gives_no_drift(self):
        self.assert_voided("drift")

    def test_missing_sink_fails(self):
        self.assert_fails_without_sink("drift")


class Codes(BenchCase):

    def test_every_code(self):
        run = self.run_ok("codes", "codes_low.spice")
        currents = [5.00, 10.05, 15.10, 20.00, 24.70, 30.05, 34.95, 39.80]
        self.assert_figures(run.figures, {f"i_code{code}_ua": value for code, value in enumerate(currents)},
                            relative=1e-5)
        self.assertAlmostEqual(run.figures["iout_ua"], 39.80, places=4)

    def test_worst_errors_low(self):
        run = self.run_ok("codes", "codes_low.spice")
        self.assert_figures(run.figures, {
            "inl_lsb": -0.06, "inl_pct": -0.75, "inl_end_lsb": 0.038793,
            "inl_end_pct": 0.48214, "dnl_lsb": 0.076149})

    def test_worst_errors_high(self):
        run = self.run_ok("codes", "codes_high.spice")
        self.assert_figures(run.figures, {
            "inl_lsb": 0.06, "inl_pct": 0.75, "inl_end_lsb": -0.038352,
            "inl_end_pct": -0.48214, "dnl_lsb": -0.075284})

    def test_low_range(self):
        run = self.run_ok("codes", "codes_half.spice", range_high=True)
        self.assertAlmostEqual(run.figures["i_code7_ua"], 20.10, places=4)
        self.assert_figures(run.figures, {
            "inl_lsb": 0.06, "inl_pct": 0.75, "inl_end_lsb": -0.038352,
            "inl_end_pct": -0.48214, "dnl_lsb": -0.075284})

    def test_full_current_is_dead_in_the_low_range(self):
        self.assert_voided("codes", "codes_high.spice", 40.2, range_high=True)

    def test_dead_sink_gives_no_linearity(self):
        self.assert_voided("codes")

    def test_missing_sink_fails(self):
        self.assert_fails_without_sink("codes")


class Refrange(BenchCase):

    def test_room_falling_with_reference(self):
        run = self.run_ok("refrange", "refrange_falling.spice")
        self.assert_figures(run.figures, {
            "iout_ua": 40.1998, "fs_ref10_ua": 20.2397, "fs_ref30_ua": 60.1599,
            "ratio_ref10": 2.00993, "ratio_ref30": 2.00333, "room_ref10_v": 1.39721,
            "room_ref20_v": 0.99800, "room_ref30_v": 0.59880, "room_min_v": 0.59880}, relative=1e-4)

    def test_room_rising_with_reference(self):
        run = self.run_ok("refrange", "refrange_rising.spice")
        self.assert_figures(run.figures, {
            "iout_ua": 39.9701, "fs_ref10_ua": 19.9501, "fs_ref30_ua": 59.9901,
            "ratio_ref10": 1.99002, "ratio_ref30": 1.99667, "room_ref10_v": 0.50050,
            "room_ref20_v": 0.70070, "room_ref30_v": 0.90090, "room_min_v": 0.50050}, relative=1e-4)

    def test_dead_sink_gives_no_sweep(self):
        self.assert_voided("refrange")

    def test_missing_sink_fails(self):
        self.assert_fails_without_sink("refrange")


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

class Noisesweep(BenchCase):

    def test_known_thermal_noise(self):
        run = self.run_ok("noisesweep", "noise_known.spice")
        self.assert_figures(run.figures, {
            "iout_ua": 40.0, "in_rms_na": 0.25748, "in_rms_10m_na": 2.5750})
        header, data = run.table("noise.txt")
        self.assertEqual(header, ["frequency", "in_pa"])
        self.assertEqual((data[0, 0], len(data)), (10.0, 121))
        np.testing.assert_allclose(data[:, 1], 0.81427, rtol=1e-3)

    def test_low_range(self):
        run = self.run_ok("noisesweep", "noise_half.spice", range_high=True)
        self.assert_figures(run.figures, {"iout_ua": 20.0, "in_rms_na": 0.18207})

    def test_full_current_is_dead_in_the_low_range(self):
        self.assert_voided("noisesweep", "noise_known.spice", 40.0, range_high=True)

    def test_dead_sink_gives_no_noise(self):
        self.assert_voided("noisesweep")

    def test_missing_sink_fails(self):
        self.assert_fails_without_sink("noisesweep")


if __name__ == "__main__":
    unittest.main()
