# ------------------------------------------------------------------------------
# test_fit.py    Tests of the model bench's fits
# ------------------------------------------------------------------------------
import math
import sys
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT/"tests/cases"
sys.path.insert(0, str(ROOT/"benches/model"))

from fit import (FitError, array_unit, density_at, error_db, knee,  # noqa: E402
                 noise_fit, output_fit, pole_fit, read_wrdata, settling_time,
                 shared_noise_fit, slope, step_charge, step_error, value_at)


# ------------------------------------------------------------------------------
# Data files
# ------------------------------------------------------------------------------

class ReadWrdata(unittest.TestCase):

    def test_two_real_vectors(self):
        x, (first, second) = read_wrdata(CASES/"wrdata_real.txt", vectors=2)
        np.testing.assert_array_equal(x, [1, 2, 3])
        np.testing.assert_array_equal(first, [2, 4, 6])
        np.testing.assert_array_equal(second, [-3, -6, -9])

    def test_complex_vector(self):
        x, (h,) = read_wrdata(CASES/"wrdata_complex.txt", complex_values=True)
        self.assertEqual(h[1], 0.6 - 0.8j)
        self.assertAlmostEqual(abs(h[2]), 0.5)

    def test_missing_file_fails(self):
        with self.assertRaises(FitError):
            read_wrdata(CASES/"no_such_file.txt")

    def test_garbled_field_fails(self):
        with self.assertRaises(FitError):
            read_wrdata(CASES/"wrdata_garbled.txt")

    def test_short_row_fails(self):
        with self.assertRaises(FitError):
            read_wrdata(CASES/"wrdata_short_row.txt")

    def test_wrong_vector_count_fails(self):
        with self.assertRaises(FitError):
            read_wrdata(CASES/"wrdata_real.txt", vectors=1)

    def test_second_scale_fails(self):
        with self.assertRaises(FitError):
            read_wrdata(CASES/"wrdata_two_scales.txt", vectors=2)


# ------------------------------------------------------------------------------
# Interpolation and slope
# ------------------------------------------------------------------------------

class Interpolation(unittest.TestCase):

    def test_value_at(self):
        self.assertAlmostEqual(value_at([0, 1, 2], [0, 10, 40], 1.5), 25)

    def test_value_outside_fails(self):
        with self.assertRaises(FitError):
            value_at([0, 1, 2], [0, 10, 40], 2.5)

    def test_falling_sweep_fails(self):
        with self.assertRaises(FitError):
            value_at([2, 1, 0], [0, 10, 40], 1.5)

    def test_density_at_follows_one_over_f(self):
        f = np.logspace(1, 5, 41)
        self.assertAlmostEqual(density_at(f, 1e-9/np.sqrt(f), 2e3), 1e-9/math.sqrt(2e3), delta=1e-15)

    def test_slope_keeps_its_sign(self):
        x = np.linspace(-1e-3, 1e-3, 5)
        self.assertAlmostEqual(slope(x, 4.5e-4*x + 40e-6), 4.5e-4, delta=1e-10)
        self.assertAlmostEqual(slope(x, -4.5e-4*x + 40e-6), -4.5e-4, delta=1e-10)

    def test_slope_of_one_point_fails(self):
        with self.assertRaises(FitError):
            slope([1.0], [2.0])


# ------------------------------------------------------------------------------
# Output characteristic
# ------------------------------------------------------------------------------

class OutputFit(unittest.TestCase):

    def sweep(self, iu=5e-6, go=2e-3, vk=0.1, mk=1.1):
        v = np.arange(0, 1.8001, 0.005)
        return v, 8*iu*(1 + go*(v - 1.0))*knee(v, vk, mk)

    def test_known_sink(self):
        iu, go, vk, mk = output_fit(*self.sweep())
        self.assertAlmostEqual(iu/5e-6, 1, delta=1e-4)
        self.assertAlmostEqual(go/2e-3, 1, delta=2e-2)
        self.assertAlmostEqual(vk/0.1, 1, delta=1e-2)
        self.assertAlmostEqual(mk/1.1, 1, delta=1e-2)

    def test_falling_current_gives_negative_conductance(self):
        _, go, _, _ = output_fit(*self.sweep(go=-2e-3))
        self.assertAlmostEqual(go/-2e-3, 1, delta=2e-2)

    def test_units_divide_the_current(self):
        iu, _, _, _ = output_fit(*self.sweep(), units=4)
        self.assertAlmostEqual(iu/10e-6, 1, delta=1e-4)

    def test_dead_sink_fails(self):
        v = np.arange(0, 1.8001, 0.005)
        with self.assertRaises(FitError):
            output_fit(v, 0*v)

    def test_sweep_short_of_nominal_fails(self):
        v, i = self.sweep()
        with self.assertRaises(FitError):
            output_fit(v[v < 0.9], i[v < 0.9])


class ArrayUnit(unittest.TestCase):

    step = np.linspace(-1e-3, 1e-3, 5)

    def test_known_low_range_unit(self):
        iu, gmu = array_unit(self.step, 8*(2.5e-6 + 10.4e-6*self.step))
        self.assertAlmostEqual(iu/2.5e-6, 1, delta=1e-6)
        self.assertAlmostEqual(gmu/10.4e-6, 1, delta=1e-6)

    def test_units_divide_current_and_gm(self):
        iu, gmu = array_unit(self.step, 8*(2.5e-6 + 10.4e-6*self.step), units=4)
        self.assertAlmostEqual(iu/5e-6, 1, delta=1e-6)
        self.assertAlmostEqual(gmu/20.8e-6, 1, delta=1e-6)

    def test_current_at_zero_step_not_the_mean(self):
        step = np.array([0, 0.5e-3, 1e-3, 1.5e-3, 2e-3])
        iu, _ = array_unit(step, 8*(2.5e-6 + 10.4e-6*step))
        self.assertAlmostEqual(iu/2.5e-6, 1, delta=1e-6)

    def test_falling_current_fails(self):
        with self.assertRaises(FitError):
            array_unit(self.step, 8*(2.5e-6 - 10.4e-6*self.step))

    def test_dead_array_fails(self):
        with self.assertRaises(FitError):
            array_unit(self.step, 1e-6*self.step)

    def test_sweep_without_operating_point_fails(self):
        with self.assertRaises(FitError):
            array_unit(self.step + 2e-3, 8*(2.5e-6 + 10.4e-6*self.step))

    def test_no_units_fails(self):
        with self.assertRaises(FitError):
            array_unit(self.step, 8*(2.5e-6 + 10.4e-6*self.step), units=0)


# ------------------------------------------------------------------------------
# Noise and the filter's pole
# ------------------------------------------------------------------------------

class NoiseFit(unittest.TestCase):

    def test_known_white_and_flicker(self):
        f = np.logspace(1, 7, 61)
        density = np.sqrt(1.7e-23 + 8e-20/f**0.85)
        white, kf, af = noise_fit(f, density)
        self.assertAlmostEqual(white/1.7e-23, 1, delta=1e-3)
        self.assertAlmostEqual(kf/8e-20, 1, delta=1e-3)
        self.assertAlmostEqual(af, 0.85, delta=1e-3)

    def test_white_alone(self):
        f = np.logspace(1, 7, 61)
        white, kf, _ = noise_fit(f, np.full(f.size, 4e-12))
        self.assertAlmostEqual(white/16e-24, 1, delta=1e-3)
        self.assertLess(kf*1e3, white*1e-3)

    def test_zero_density_fails(self):
        f = np.logspace(1, 7, 61)
        with self.assertRaises(FitError):
            noise_fit(f, np.zeros(f.size))

    def test_too_few_points_fails(self):
        with self.assertRaises(FitError):
            noise_fit([10, 100, 1000], [3e-12, 2e-12, 1e-12])


class SharedNoiseFit(unittest.TestCase):

    f = np.logspace(1, 7, 61)

    def spectra(self, own, shared):
        own_power = own[0] + own[1]/self.f**own[2]
        shared_power = shared[0] + shared[1]/self.f**shared[2]
        full = np.sqrt(own_power + shared_power)
        one = np.sqrt(own_power/8 + shared_power/64)
        return full, one

    def test_known_own_and_shared(self):
        own, shared = (4.8e-24, 1.4e-20, 0.84), (4.2e-25, 4e-21, 0.81)
        fitted_own, fitted_shared = shared_noise_fit(self.f, *self.spectra(own, shared))
        for fitted, known in zip(fitted_own + fitted_shared, own + shared):
            self.assertAlmostEqual(fitted/known, 1, delta=1e-2)

    def test_all_own_leaves_shared_small(self):
        own = (4.8e-24, 1.4e-20, 0.84)
        fitted_own, fitted_shared = shared_noise_fit(self.f, *self.spectra(own, (0, 0, 1)))
        self.assertAlmostEqual(fitted_own[0]/own[0], 1, delta=1e-2)
        self.assertLess(fitted_shared[0], 1e-3*own[0])

    def test_other_lengths_fail(self):
        full, one = self.spectra((4.8e-24, 1.4e-20, 0.84), (4.2e-25, 4e-21, 0.81))
        with self.assertRaises(FitError):
            shared_noise_fit(self.f, full, one[:-1])

    def test_zero_density_fails(self):
        full, one = self.spectra((4.8e-24, 1.4e-20, 0.84), (4.2e-25, 4e-21, 0.81))
        with self.assertRaises(FitError):
            shared_noise_fit(self.f, full, 0*one)


class PoleFit(unittest.TestCase):

    def test_known_pole(self):
        f = np.logspace(1, 6, 51)
        self.assertAlmostEqual(pole_fit(f, 1/(1 + 1j*f/719.0))/719.0, 1, delta=1e-4)

    def test_pole_ten_times_higher(self):
        f = np.logspace(1, 6, 51)
        self.assertAlmostEqual(pole_fit(f, 1/(1 + 1j*f/7190.0))/7190.0, 1, delta=1e-4)

    def test_gain_far_from_one_fails(self):
        f = np.logspace(1, 6, 51)
        with self.assertRaises(FitError):
            pole_fit(f, 0.5/(1 + 1j*f/719.0))


# ------------------------------------------------------------------------------
# Code step
# ------------------------------------------------------------------------------

class StepCharge(unittest.TestCase):

    tau = 350e-6
    cg = 65e-12
    gm = 8*23e-6

    def edge(self, final, units, charge=118e-15, t_edge=10e-6):
        t = np.linspace(0, 2e-3, 4001)
        kick = self.gm*units*charge/self.cg*np.exp(-(t - t_edge)/self.tau)
        return t, final + kick*(t >= t_edge)

    def test_known_charge(self):
        t, i = self.edge(40e-6, 7)
        q = step_charge(t, i, 10e-6, 10e-6, 40e-6, self.gm, self.tau, self.cg, 7)
        self.assertAlmostEqual(q/118e-15, 1, delta=1e-3)

    def test_units_turned_off_give_the_same_charge(self):
        t, i = self.edge(5e-6, -7)
        q = step_charge(t, i, 10e-6, 100e-6, 5e-6, self.gm, self.tau, self.cg, -7)
        self.assertAlmostEqual(q/118e-15, 1, delta=1e-3)

    def test_missed_code_fails(self):
        t = np.linspace(0, 2e-3, 4001)
        with self.assertRaises(FitError):
            step_charge(t, np.full(t.size, 5e-6), 10e-6, 10e-6, 40e-6,
                        self.gm, self.tau, self.cg, 7)

    def test_sample_past_the_run_fails(self):
        t, i = self.edge(40e-6, 7)
        with self.assertRaises(FitError):
            step_charge(t, i, 1.99e-3, 100e-6, 40e-6, self.gm, self.tau, self.cg, 7)

    def test_no_units_fails(self):
        t, i = self.edge(40e-6, 7)
        with self.assertRaises(FitError):
            step_charge(t, i, 10e-6, 10e-6, 40e-6, self.gm, self.tau, self.cg, 0)


class StepError(unittest.TestCase):

    def test_worst_sample_in_both_orders(self):
        model = [42.4e-6, 40.1e-6]
        transistors = [42.0e-6, 40.3e-6]
        self.assertAlmostEqual(step_error(model, transistors, 40e-6), 1.0, places=6)
        self.assertAlmostEqual(step_error(model[::-1], transistors[::-1], 40e-6), 1.0, places=6)

    def test_worst_at_one_time_constant(self):
        model = [42.46e-6, 41.92e-6, 40.60e-6]
        transistors = [42.46e-6, 41.91e-6, 40.96e-6]
        self.assertAlmostEqual(step_error(model, transistors, 40e-6), 0.9, places=6)
        self.assertAlmostEqual(step_error(model[::-1], transistors[::-1], 40e-6), 0.9, places=6)

    def test_model_low_or_high_alike(self):
        self.assertAlmostEqual(step_error([41.8e-6], [42.2e-6], 40e-6), 1.0, places=6)
        self.assertAlmostEqual(step_error([42.2e-6], [41.8e-6], 40e-6), 1.0, places=6)

    def test_share_of_the_full_scale_given(self):
        self.assertAlmostEqual(step_error([42.4e-6], [42.0e-6], 20e-6), 2.0, places=6)

    def test_unpaired_samples_fail(self):
        with self.assertRaises(FitError):
            step_error([42.4e-6, 40.1e-6], [42.0e-6], 40e-6)
        with self.assertRaises(FitError):
            step_error([], [], 40e-6)

    def test_bad_values_fail(self):
        with self.assertRaises(FitError):
            step_error([float("nan")], [42.0e-6], 40e-6)
        with self.assertRaises(FitError):
            step_error([42.4e-6], [42.0e-6], 0.0)


class SettlingTime(unittest.TestCase):

    t_edge = 10e-6
    final = 40e-6

    def edge(self, kick, tau=350e-6, final=None, end=2.51e-3):
        final = self.final if final is None else final
        t = np.linspace(0, end, 25101)
        after = t >= self.t_edge
        decay = np.exp(-np.maximum(t - self.t_edge, 0)/tau)
        return t, np.where(after, final*(1 + kick*decay), final/8)

    def test_known_decay_from_above(self):
        t, i = self.edge(0.06)
        settle = settling_time(t, i, self.t_edge, self.final)
        self.assertAlmostEqual(settle/(350e-6*math.log(6)), 1, delta=1e-3)

    def test_known_decay_from_below(self):
        t, i = self.edge(-0.06)
        settle = settling_time(t, i, self.t_edge, self.final)
        self.assertAlmostEqual(settle/(350e-6*math.log(6)), 1, delta=1e-3)

    def test_twice_the_time_constant(self):
        t, i = self.edge(0.06, tau=700e-6)
        settle = settling_time(t, i, self.t_edge, self.final)
        self.assertAlmostEqual(settle/(700e-6*math.log(6)), 1, delta=1e-3)

    def test_band_sets_the_time(self):
        t, i = self.edge(0.06)
        settle = settling_time(t, i, self.t_edge, self.final, band=0.02)
        self.assertAlmostEqual(settle/(350e-6*math.log(3)), 1, delta=1e-3)

    def test_sink_current_negative(self):
        t, i = self.edge(0.06, final=-40e-6)
        settle = settling_time(t, i, self.t_edge, -40e-6)
        self.assertAlmostEqual(settle/(350e-6*math.log(6)), 1, delta=1e-3)

    def test_unsettled_run_fails(self):
        t, i = self.edge(0.06, tau=2e-3)
        with self.assertRaises(FitError):
            settling_time(t, i, self.t_edge, self.final)

    def test_current_never_outside_fails(self):
        t = np.linspace(0, 2.51e-3, 2511)
        with self.assertRaises(FitError):
            settling_time(t, np.full(t.size, self.final), self.t_edge, self.final)

    def test_garbled_inputs_fail(self):
        t, i = self.edge(0.06)
        bad = i.copy()
        bad[100] = float("nan")
        cases = {"nan": (t, bad, self.t_edge, self.final),
                 "short": (t, i[:-1], self.t_edge, self.final),
                 "falling time": (t[::-1], i, self.t_edge, self.final),
                 "edge after the run": (t, i, 3e-3, self.final),
                 "no final current": (t, i, self.t_edge, 0.0)}
        for case, args in cases.items():
            with self.subTest(case=case):
                with self.assertRaises(FitError):
                    settling_time(*args)

    def test_samples_from_a_file(self):
        t, (i,) = read_wrdata(CASES/"step_settles.txt")
        settle = settling_time(t, i, 10e-6, 40e-6)
        self.assertAlmostEqual(settle, 420e-6, delta=1e-9)

    def test_garbled_file_fails(self):
        with self.assertRaises(FitError):
            t, (i,) = read_wrdata(CASES/"step_garbled.txt")
            settling_time(t, i, 10e-6, 40e-6)


class ErrorDb(unittest.TestCase):

    def test_both_orders(self):
        self.assertAlmostEqual(error_db(2.0, 1.0), 6.0206, places=4)
        self.assertAlmostEqual(error_db(1.0, 2.0), -6.0206, places=4)

    def test_zero_fails(self):
        with self.assertRaises(FitError):
            error_db(0.0, 1.0)


if __name__ == "__main__":
    unittest.main()
