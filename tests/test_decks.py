# ------------------------------------------------------------------------------
# test_decks.py    Known answers for the benches' measurement code
# ------------------------------------------------------------------------------
# Each test runs a bench's own deck with its cell replaced by a known-answer
# subcircuit from tests/cases, at 1.8 V, and reads the figures it prints.
import re
import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT/"tests/cases"
FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)\s*$")


WIRED = "benches/tusmi_wired.spice"
INCLUDES = {"startup": WIRED, "startup_ramp": WIRED, "startup_dip": WIRED, "leakage": WIRED,
            "codestep": WIRED, "clamp": "cells/tusmi_clamp.spice"}


def run_bench(bench, case):
    """Runs benches/BENCH.sp with its cell's .include replaced by CASE."""
    text = (ROOT/"benches"/f"{bench}.sp").read_text()
    line = f".include {INCLUDES[bench]}\n"
    if text.count(line) != 1:
        raise AssertionError(f"{bench}.sp does not include {INCLUDES[bench]} once")
    title, rest = text.split("\n", 1)
    rest = rest.replace(line, ".param vdd=1.8\n" + (CASES/case).read_text())
    folder = Path(tempfile.mkdtemp())
    try:
        (folder/"deck.sp").write_text(title + "\n" + rest)
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                              text=True, timeout=600)
    finally:
        shutil.rmtree(folder)
    figures = {}
    for text_line in done.stdout.splitlines():
        match = FIGURE.match(text_line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return done.returncode, figures, done.stdout + done.stderr


class DeckCase(unittest.TestCase):

    def run_ok(self, bench, case):
        """The deck's figures and output, after it ended normally."""
        code, figures, out = run_bench(bench, case)
        self.assertEqual(code, 0, out)
        return figures, out

    def assert_voided(self, bench, case, current, value, absent, reason):
        """The deck prints CURRENT as VALUE, none of ABSENT, and REASON."""
        figures, out = self.run_ok(bench, case)
        self.assertAlmostEqual(figures[current], value, places=3)
        for name in absent:
            self.assertNotIn(name, figures)
        self.assertIn(reason, out)


class Startup(DeckCase):

    def test_known_overshoot_and_dip(self):
        for case in ("startup_settles.spice", "startup_dips.spice"):
            with self.subTest(case=case):
                figures, _ = self.run_ok("startup", case)
                self.assertAlmostEqual(figures["ifinal_ua"], 40.0, places=3)
                self.assertAlmostEqual(figures["err_3ms_pct"], 1.667, delta=0.01)
                self.assertAlmostEqual(figures["settle_ms"], 3.20, delta=0.01)

    def test_dead_sink_gives_no_error(self):
        self.assert_voided("startup", "startup_dead.spice", "ifinal_ua", 20.0,
                           ("err_3ms_pct", "settle_ms"), "not 40 uA within 2 %")

    def test_zero_current_ends_normally(self):
        self.assert_voided("startup", "startup_zero.spice", "ifinal_ua", 0.0,
                           ("drift_pct", "err_3ms_pct", "settle_ms"), "not 40 uA within 2 %")
        _, out = self.run_ok("startup", "startup_zero.spice")
        self.assertNotIn("Error", out)

    def test_moving_current_gives_no_error(self):
        self.assert_voided("startup", "startup_chatter.spice", "ifinal_ua", 40.0,
                           ("err_3ms_pct", "settle_ms"), "moves by")


class StartupRamp(DeckCase):

    def test_known_error_from_both_sides(self):
        for case in ("startup_ramp_settles.spice", "startup_ramp_dips.spice"):
            with self.subTest(case=case):
                figures, _ = self.run_ok("startup_ramp", case)
                self.assertAlmostEqual(figures["ifinal_ua"], 40.0, places=3)
                self.assertAlmostEqual(figures["err_3ms_pct"], 1.667, delta=0.01)

    def test_dead_sink_gives_no_error(self):
        self.assert_voided("startup_ramp", "startup_ramp_dead.spice", "ifinal_ua", 20.0,
                           ("drift_pct", "err_3ms_pct"), "not 40 uA within 2 %")

    def test_moving_current_gives_no_error(self):
        self.assert_voided("startup_ramp", "startup_ramp_chatter.spice", "ifinal_ua", 40.0,
                           ("err_3ms_pct",), "over the last 1 ms")


class StartupDip(DeckCase):

    def test_known_dip_and_error_from_both_sides(self):
        for case in ("startup_dip_settles.spice", "startup_dip_dips.spice"):
            with self.subTest(case=case):
                figures, _ = self.run_ok("startup_dip", case)
                self.assertAlmostEqual(figures["ifinal_ua"], 40.0, places=3)
                self.assertAlmostEqual(figures["ibefore_ua"], 40.0, places=3)
                self.assertAlmostEqual(figures["idip_ua"], 26.667, delta=0.01)
                self.assertAlmostEqual(figures["dip_move_pct"], 33.33, delta=0.01)
                self.assertAlmostEqual(figures["err_3ms_pct"], 1.25, delta=0.01)

    def test_dip_not_seen_gives_no_error(self):
        self.assert_voided("startup_dip", "startup_dip_unseen.spice", "ifinal_ua", 40.0,
                           ("err_3ms_pct",), "during the dip, under 0.1 %")

    def test_dead_sink_gives_nothing_more(self):
        self.assert_voided("startup_dip", "startup_dip_dead.spice", "ifinal_ua", 20.0,
                           ("drift_pct", "idip_ua", "dip_move_pct", "err_3ms_pct"),
                           "not 40 uA within 2 %")

    def test_moving_current_gives_no_error(self):
        self.assert_voided("startup_dip", "startup_dip_chatter.spice", "ifinal_ua", 40.0,
                           ("err_3ms_pct",), "over the last 1 ms")


class Leakage(DeckCase):

    def test_known_currents(self):
        figures, _ = self.run_ok("leakage", "leakage_known.spice")
        self.assertAlmostEqual(figures["iout_ua"], 40.0, places=3)
        self.assertAlmostEqual(figures["leak_code7_na"], 3.8, delta=0.01)
        self.assertAlmostEqual(figures["leak_code0_na"], 2.0, delta=0.01)
        self.assertAlmostEqual(figures["iout_unpowered_ma"], 1.6, delta=0.001)
        self.assertAlmostEqual(figures["iout_unpowered_0v3_na"], 3e5, delta=300)

    def test_dead_sink_gives_no_leak(self):
        self.assert_voided("leakage", "leakage_dead.spice", "iout_ua", 20.0,
                           ("leak_code7_na", "leak_code0_na", "iout_unpowered_ma"),
                           "not 40 uA within 2 %")


class Codestep(DeckCase):

    def test_known_edges(self):
        figures, _ = self.run_ok("codestep", "codestep_known.spice")
        known = {"ifinal_up_ua": (40.0, 1e-3), "peak_up_ua": (44.0, 1e-3),
                 "dip_up_ua": (5.0, 1e-3), "q_up_pc": (1000, 0.5), "q_up_1us_pc": (3.98, 0.02),
                 "settle_up_us": (450, 1), "ifinal_down_ua": (5.0, 1e-3),
                 "peak_down_ua": (40.0, 1e-3), "dip_down_ua": (4.0, 1e-3),
                 "q_down_pc": (-100, 0.5), "q_down_1us_pc": (-0.98, 0.02),
                 "settle_down_us": (190, 1)}
        for name, (value, delta) in known.items():
            with self.subTest(figure=name):
                self.assertAlmostEqual(figures[name], value, delta=delta)

    def test_unmoved_edges_give_no_settling_time(self):
        figures, out = self.run_ok("codestep", "codestep_stuck.spice")
        self.assertAlmostEqual(figures["ifinal_up_ua"], 40.0, places=3)
        for name in ("up", "down"):
            self.assertNotIn(f"settle_{name}_us", figures)
            self.assertIn(f"no sample of the {name} edge left the 1 % band", out)


class Clamp(DeckCase):

    def test_known_threshold_and_currents(self):
        figures, _ = self.run_ok("clamp", "clamp_known.spice")
        self.assertAlmostEqual(figures["xth_v"], 0.45, delta=1e-4)
        self.assertAlmostEqual(figures["ig_on_ua"], 1.0, delta=1e-4)
        self.assertAlmostEqual(figures["ig_off_pa"], 230000, delta=100)
        self.assertAlmostEqual(figures["idd_na"], 1.54, delta=1e-3)

    def test_stuck_clamp_fails(self):
        code, figures, out = run_bench("clamp", "clamp_stuck.spice")
        self.assertNotEqual(code, 0)
        self.assertNotIn("xth_v", figures)
        self.assertIn("never falls", out)


if __name__ == "__main__":
    unittest.main()
