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
            "codestep": WIRED, "powerup": WIRED, "noise": WIRED, "supply": WIRED,
            "fullscale": WIRED, "mismatch": WIRED, "function": WIRED, "drain": WIRED,
            "clamp": "cells/tusmi_clamp.spice"}
CELLS = re.compile(r"^\.include cells/\S+\n", re.M)
PFET = "sky130_fd_pr__pfet_01v8"


def run_bench(bench, case, params=None):
    """Runs benches/BENCH.sp with its cell's .include replaced by CASE.

    The kit's pfet becomes the square-law stand-in, and PARAMS are set after
    the deck's own, where signoff sets a row's parameters.
    """
    text = (ROOT/"benches"/f"{bench}.sp").read_text()
    line = f".include {INCLUDES[bench]}\n"
    if text.count(line) != 1:
        raise AssertionError(f"{bench}.sp does not include {INCLUDES[bench]} once")
    title, rest = text.split("\n", 1)
    kit = (CASES/"pfet_square.spice").read_text() if PFET in rest else ""
    rest = CELLS.sub("", rest.replace(line, ".param vdd=1.8\n" + kit + (CASES/case).read_text()))
    if params:
        body, end = rest.rsplit("\n.end", 1)
        settings = "".join(f".param {name}={value}\n" for name, value in params.items())
        rest = body + "\n" + settings + ".end" + end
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

    def run_ok(self, bench, case, params=None):
        """The deck's figures and output, after it ended normally."""
        code, figures, out = run_bench(bench, case, params)
        self.assertEqual(code, 0, out)
        return figures, out

    def assert_voided(self, bench, case, current, value, absent, reason, params=None):
        """The deck prints CURRENT as VALUE, none of ABSENT, and REASON."""
        figures, out = self.run_ok(bench, case, params)
        self.assertAlmostEqual(figures[current], value, places=3)
        for name in absent:
            self.assertNotIn(name, figures)
        self.assertIn(reason, out)


# The start-up stand-ins hold iref with 40 kOhm, so the mirror's 20 uA and the
# shunt's 50 nA put X at 0.80200 V once the reference is on, and at 0.80080 V
# while the dip holds the reference's supply at 1.2 V.

class Startup(DeckCase):

    def test_known_overshoot_and_dip(self):
        for case in ("startup_settles.spice", "startup_dips.spice"):
            with self.subTest(case=case):
                figures, _ = self.run_ok("startup", case)
                self.assertAlmostEqual(figures["ifinal_ua"], 40.0, places=3)
                self.assertAlmostEqual(figures["vx_max_v"], 0.80200, delta=1e-5)
                self.assertAlmostEqual(figures["vx_min_v"], 0.0, delta=1e-5)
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
                self.assertAlmostEqual(figures["vx_max_v"], 0.80200, delta=1e-5)
                self.assertAlmostEqual(figures["vx_min_v"], 0.0, delta=1e-5)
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
                self.assertAlmostEqual(figures["vx_max_v"], 0.80200, delta=1e-5)
                self.assertAlmostEqual(figures["vx_min_v"], 0.80080, delta=1e-5)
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
                 "settle_up_us": (450, 1),
                 "ifinal_range_up_ua": (20.0, 1e-3), "peak_range_up_ua": (40.0, 1e-3),
                 "dip_range_up_ua": (18.0, 1e-3), "q_range_up_pc": (-300, 0.5),
                 "q_range_up_1us_pc": (-1.99, 0.02), "settle_range_up_us": (270, 1),
                 "ifinal_range_down_ua": (40.0, 1e-3), "peak_range_down_ua": (43.0, 1e-3),
                 "dip_range_down_ua": (20.0, 1e-3), "q_range_down_pc": (600, 0.5),
                 "q_range_down_1us_pc": (2.99, 0.02), "settle_range_down_us": (346.7, 1),
                 "ifinal_down_ua": (5.0, 1e-3),
                 "peak_down_ua": (40.0, 1e-3), "dip_down_ua": (4.0, 1e-3),
                 "q_down_pc": (-100, 0.5), "q_down_1us_pc": (-0.98, 0.02),
                 "settle_down_us": (190, 1)}
        for name, (value, delta) in known.items():
            with self.subTest(figure=name):
                self.assertAlmostEqual(figures[name], value, delta=delta)

    def test_unmoved_edges_give_no_settling_time(self):
        figures, out = self.run_ok("codestep", "codestep_stuck.spice")
        self.assertAlmostEqual(figures["ifinal_up_ua"], 40.0, places=3)
        for name in ("up", "range_up", "range_down", "down"):
            self.assertNotIn(f"settle_{name}_us", figures)
            self.assertIn(f"no sample of the {name} edge left the 1 % band", out)


# ------------------------------------------------------------------------------
# Both ranges
# ------------------------------------------------------------------------------
# A 20 uA sink is the low range's full scale: each alive check passes it at
# range 1 and voids it at range 0.

LOW = {"range": 1}


class LowRange(DeckCase):

    def test_noise(self):
        figures, _ = self.run_ok("noise", "sink_low.spice", LOW)
        self.assertAlmostEqual(figures["iout_ua"], 20.0, places=3)
        self.assertAlmostEqual(figures["in_1k"], 0.40714, delta=1e-3)
        self.assertAlmostEqual(figures["in_100k"], 0.40714, delta=1e-3)
        self.assert_voided("noise", "sink_low.spice", "iout_ua", 20.0, ("in_1k", "in_100k"),
                           "not 40 uA within 2 %")

    def test_supply(self):
        figures, _ = self.run_ok("supply", "sink_low.spice", LOW)
        self.assertAlmostEqual(figures["iout_ua"], 20.0, places=3)
        self.assertAlmostEqual(figures["idd"], 10.0, delta=1e-3)
        self.assert_voided("supply", "sink_low.spice", "iout_ua", 20.0, ("idd",),
                           "not 40 uA within 2 %")

    def test_leakage(self):
        figures, _ = self.run_ok("leakage", "sink_low.spice", LOW)
        self.assertAlmostEqual(figures["iout_ua"], 20.0, places=3)
        self.assertAlmostEqual(figures["leak_code7_na"], 26000, delta=1)
        self.assertAlmostEqual(figures["leak_code0_na"], 26000, delta=1)
        self.assertAlmostEqual(figures["iout_unpowered_ma"], 0.016, delta=1e-5)
        self.assertAlmostEqual(figures["iout_unpowered_0v3_na"], 3000, delta=1)
        self.assert_voided("leakage", "sink_low.spice", "iout_ua", 20.0,
                           ("leak_code7_na", "leak_code0_na", "iout_unpowered_ma"),
                           "not 40 uA within 2 %")

    def test_powerup(self):
        figures, _ = self.run_ok("powerup", "powerup_low.spice", LOW)
        self.assertAlmostEqual(figures["ifinal_ua"], 20.0, places=3)
        self.assertAlmostEqual(figures["settle_ms"], 2.40, delta=0.01)
        self.assert_voided("powerup", "powerup_low.spice", "ifinal_ua", 20.0,
                           ("vx_max_v", "drift_pct", "settle_ms"), "not 40 uA within 2 %")

    def test_startup(self):
        figures, _ = self.run_ok("startup", "startup_low.spice", LOW)
        self.assertAlmostEqual(figures["ifinal_ua"], 20.0, places=3)
        self.assertAlmostEqual(figures["err_3ms_pct"], 1.667, delta=0.01)
        self.assertAlmostEqual(figures["settle_ms"], 3.20, delta=0.01)
        self.assert_voided("startup", "startup_low.spice", "ifinal_ua", 20.0,
                           ("vx_max_v", "err_3ms_pct", "settle_ms"), "not 40 uA within 2 %")

    def test_startup_ramp(self):
        figures, _ = self.run_ok("startup_ramp", "startup_ramp_low.spice", LOW)
        self.assertAlmostEqual(figures["ifinal_ua"], 20.0, places=3)
        self.assertAlmostEqual(figures["err_3ms_pct"], 1.667, delta=0.01)
        self.assert_voided("startup_ramp", "startup_ramp_low.spice", "ifinal_ua", 20.0,
                           ("vx_max_v", "err_3ms_pct"), "not 40 uA within 2 %")

    def test_startup_dip(self):
        figures, _ = self.run_ok("startup_dip", "startup_dip_low.spice", LOW)
        self.assertAlmostEqual(figures["ifinal_ua"], 20.0, places=3)
        self.assertAlmostEqual(figures["idip_ua"], 13.333, delta=0.01)
        self.assertAlmostEqual(figures["dip_move_pct"], 33.33, delta=0.01)
        self.assertAlmostEqual(figures["err_3ms_pct"], 1.25, delta=0.01)
        self.assert_voided("startup_dip", "startup_dip_low.spice", "ifinal_ua", 20.0,
                           ("vx_max_v", "idip_ua", "err_3ms_pct"), "not 40 uA within 2 %")

    def test_full_scale_sink_voids_in_the_low_range(self):
        self.assert_voided("startup", "startup_settles.spice", "ifinal_ua", 40.0,
                           ("err_3ms_pct", "settle_ms"), "not 20 uA within 2 %", LOW)

    def test_fullscale(self):
        for params, error in ((LOW, 0.25), (None, 0.125)):
            with self.subTest(params=params):
                figures, _ = self.run_ok("fullscale", "codes_offset.spice", params)
                self.assertAlmostEqual(figures["err_pct"], error, delta=1e-4)
                self.assertAlmostEqual(figures["iref_room_v"], 0.99800, delta=1e-4)

    def test_mismatch(self):
        # the reference takes 20 uA and 49.90 nA through the shunt, X at 0.80200 V
        for params, error in ((LOW, 0.000498), (None, -0.12419)):
            with self.subTest(params=params):
                figures, _ = self.run_ok("mismatch", "codes_offset.spice", params)
                self.assertAlmostEqual(figures["ratio_err_pct"], error, delta=1e-4)

    def test_function(self):
        for params, error in ((LOW, 2.0), (None, 1.0)):
            with self.subTest(params=params):
                figures, _ = self.run_ok("function", "codes_offset.spice", params)
                self.assertAlmostEqual(figures["code_err_pct"], error, delta=1e-3)


# ------------------------------------------------------------------------------
# Replica and array drains
# ------------------------------------------------------------------------------

class Drain(DeckCase):

    def test_known_difference_both_signs(self):
        for case, difference in (("drain_high.spice", 9.5), ("drain_low.spice", -11.5)):
            with self.subTest(case=case):
                figures, _ = self.run_ok("drain", case)
                self.assertAlmostEqual(figures["iout_ua"], 40.0, places=3)
                self.assertAlmostEqual(figures["vz_vda_mv"], difference, delta=1e-3)

    def test_dead_sink_gives_no_difference(self):
        self.assert_voided("drain", "sink_dead.spice", "iout_ua", 20.0, ("vz_vda_mv",),
                           "not 40 uA within 2 %")
        self.assert_voided("drain", "drain_high.spice", "iout_ua", 40.0, ("vz_vda_mv",),
                           "not 20 uA within 2 %", LOW)

    def test_missing_drain_net_fails(self):
        _, figures, out = run_bench("drain", "drain_missing.spice")
        self.assertNotIn("vz_vda_mv", figures)
        self.assertRegex(out, r"(?i)error")


# ------------------------------------------------------------------------------
# X above vdd
# ------------------------------------------------------------------------------

START = {"powerup": ("settle_ms",), "startup": ("err_3ms_pct", "settle_ms"),
         "startup_ramp": ("err_3ms_pct",), "startup_dip": ("err_3ms_pct",)}


class XAboveVdd(DeckCase):

    def test_x_lifted_voids_the_figure(self):
        for bench, absent in START.items():
            with self.subTest(bench=bench):
                self.assert_voided(bench, "x_lifted.spice", "ifinal_ua", 40.0, absent,
                                   "X rises 0.4 V above vdd, more than 0.3 V")
                figures, _ = self.run_ok(bench, "x_lifted.spice")
                self.assertAlmostEqual(figures["vx_max_v"], 2.2, delta=1e-3)
                self.assertAlmostEqual(figures["vx_min_v"], -0.1, delta=1e-3)

    def test_x_under_the_mark_keeps_the_figure(self):
        for bench, present in START.items():
            with self.subTest(bench=bench):
                figures, out = self.run_ok(bench, "x_raised.spice")
                self.assertAlmostEqual(figures["vx_max_v"], 2.05, delta=1e-3)
                for name in present:
                    self.assertIn(name, figures)
                self.assertNotIn("X rises", out)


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
