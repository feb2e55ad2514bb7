# ------------------------------------------------------------------------------
# fit.py    Model parameter fits from block-bench data
# ------------------------------------------------------------------------------
"""Fits of the sink model's parameters to transistor block-bench data.

Every function raises FitError on data that it cannot use, so that a bench
built on them stops instead of printing a figure from a bad fit.
"""

import math

import numpy as np
from scipy.optimize import curve_fit, least_squares


class FitError(Exception):
    pass


# ------------------------------------------------------------------------------
# Data files
# ------------------------------------------------------------------------------

def read_wrdata(path, vectors=1, complex_values=False):
    """Read an ngspice wrdata file as (x, [y, ...]).

    wrdata writes the scale before each vector, and a complex vector as its
    real and imaginary parts.
    """
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise FitError(f"{path}: {error.strerror}") from None
    if len(rows) < 2:
        raise FitError(f"{path}: fewer than two rows")

    width = vectors*(3 if complex_values else 2)
    try:
        table = np.array([[float(field) for field in row] for row in rows])
    except (ValueError, TypeError):
        raise FitError(f"{path}: a field is not a number") from None
    if table.ndim != 2 or table.shape[1] != width:
        raise FitError(f"{path}: expected {width} columns")
    if not np.all(np.isfinite(table)):
        raise FitError(f"{path}: a value is not finite")

    step = 3 if complex_values else 2
    x = table[:, 0]
    values = []
    for k in range(vectors):
        column = step*k
        if not np.array_equal(table[:, column], x):
            raise FitError(f"{path}: vector {k} has another scale")
        if complex_values:
            values.append(table[:, column + 1] + 1j*table[:, column + 2])
        else:
            values.append(table[:, column + 1])
    return x, values


def value_at(x, y, x0):
    """Linear interpolation of y at x0, inside the sweep only."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.size < 2 or np.any(np.diff(x) <= 0):
        raise FitError("the sweep must rise")
    if not x[0] <= x0 <= x[-1]:
        raise FitError(f"{x0} lies outside the sweep")
    return float(np.interp(x0, x, y))


def density_at(frequency, density, f0):
    """Log-log interpolation of a noise density at f0."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if np.any(frequency <= 0) or np.any(density <= 0):
        raise FitError("frequencies and densities must be positive")
    return math.exp(value_at(np.log(frequency), np.log(density), math.log(f0)))


def slope(x, y):
    """Least-squares slope of y against x."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.size < 2 or x.size != y.size or np.ptp(x) == 0:
        raise FitError("a slope needs two or more distinct points")
    return float(np.polyfit(x, y, 1)[0])


# ------------------------------------------------------------------------------
# Output characteristic
# ------------------------------------------------------------------------------

def knee(v, vk, mk):
    """Headroom knee of the model, tanh((v/vk)^mk)^(1/mk)."""
    v = np.maximum(np.asarray(v, dtype=float), 1e-12)
    return np.tanh((v/vk)**mk)**(1/mk)


def output_fit(v, i, units=8, v_nominal=1.0, v_high=1.6, v_knee_max=0.6):
    """Unit current, relative output conductance and knee of a sink.

    i is the current into the output at the voltages v, with `units` units
    on. Returns (iu, go, vk, mk).
    """
    v = np.asarray(v, dtype=float)
    i = np.asarray(i, dtype=float)
    nominal = value_at(v, i, v_nominal)
    if nominal <= 0:
        raise FitError("the sink carries no current at its nominal voltage")
    iu = nominal/units
    go = (value_at(v, i, v_high) - nominal)/((v_high - v_nominal)*nominal)

    inside = (v > 0) & (v <= v_knee_max)
    if np.count_nonzero(inside) < 5:
        raise FitError("too few points below the knee limit")
    ratio = i[inside]/(nominal*(1 + go*(v[inside] - v_nominal)))
    try:
        (vk, mk), _ = curve_fit(knee, v[inside], ratio, p0=(0.1, 2.0),
                                bounds=([1e-3, 0.5], [1.0, 10.0]))
    except (RuntimeError, ValueError) as error:
        raise FitError(f"knee fit failed: {error}") from None
    return iu, go, float(vk), float(mk)


def array_unit(step, current, units=8):
    """Unit current and transconductance of an array from a sweep of G.

    current is the array's output current with `units` units on, at the gate
    steps `step` about G's operating point, so step 0 must lie in the sweep.
    Returns (iu, gmu).
    """
    if units <= 0:
        raise FitError("an array needs one or more units on")
    iu = value_at(step, current, 0.0)/units
    gmu = slope(step, current)/units
    if iu <= 0:
        raise FitError("the array carries no current at its operating point")
    if gmu <= 0:
        raise FitError("the array's current does not rise with its gate")
    return iu, gmu


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

def noise_fit(frequency, density, f_max=300e3):
    """White and flicker parts of a noise density, S = white + kf/f^af.

    density is in units per rtHz, as ngspice's onoise_spectrum; the fit is
    on the logarithm of the power, so each point counts alike. Returns
    (white, kf, af) in power units.
    """
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float)**2
    inside = (frequency > 0) & (frequency <= f_max)
    if np.count_nonzero(inside) < 6:
        raise FitError("too few points for a noise fit")
    if np.any(power[inside] <= 0):
        raise FitError("a noise density is not positive")
    f = frequency[inside]
    log_power = np.log(power[inside])

    floor = power[inside][-1]
    corner = power[inside][0]*f[0]
    start = np.log([floor, corner]).tolist() + [1.0]

    def residual(p):
        return np.log(np.exp(p[0]) + np.exp(p[1])/f**p[2]) - log_power

    result = least_squares(residual, start, bounds=([-200, -200, 0.3], [0, 0, 3.0]))
    if not result.success:
        raise FitError(f"noise fit failed: {result.message}")
    white, kf, af = math.exp(result.x[0]), math.exp(result.x[1]), float(result.x[2])
    return white, kf, af


def shared_noise_fit(frequency, density_full, density_one, units=8, f_max=300e3):
    """Own and shared parts of an array's noise, from all units on and one on.

    The own noise of the n units that are on adds as n, and noise that every
    unit shares (the cascode bias) as n squared, so the array's power is
    n/units (own) + (n/units)^2 (shared), each white + kf/f^af. The fit is on
    the logarithm of both powers. Returns (own, shared), each (white, kf, af).
    """
    frequency = np.asarray(frequency, dtype=float)
    full = np.asarray(density_full, dtype=float)**2
    one = np.asarray(density_one, dtype=float)**2
    if full.shape != frequency.shape or one.shape != frequency.shape:
        raise FitError("both densities need one value for each frequency")
    inside = (frequency > 0) & (frequency <= f_max)
    if np.count_nonzero(inside) < 6:
        raise FitError("too few points for a noise fit")
    if np.any(full[inside] <= 0) or np.any(one[inside] <= 0):
        raise FitError("a noise density is not positive")
    f = frequency[inside]
    log_full = np.log(full[inside])
    log_one = np.log(one[inside])
    scale = 1/units

    def residual(p):
        own = np.exp(p[0]) + np.exp(p[1])/f**p[2]
        shared = np.exp(p[3]) + np.exp(p[4])/f**p[5]
        return np.concatenate([np.log(own + shared) - log_full,
                               np.log(scale*own + scale**2*shared) - log_one])

    white, kf, af = noise_fit(frequency, np.sqrt(full), f_max)
    start = [math.log(0.8*white), math.log(0.8*kf), af,
             math.log(0.2*white), math.log(0.2*kf), af]
    low = [-200, -200, 0.3, -200, -200, 0.3]
    high = [0, 0, 3.0, 0, 0, 3.0]
    result = least_squares(residual, start, bounds=(low, high))
    if not result.success:
        raise FitError(f"shared noise fit failed: {result.message}")
    x = result.x
    own = (math.exp(x[0]), math.exp(x[1]), float(x[2]))
    shared = (math.exp(x[3]), math.exp(x[4]), float(x[5]))
    return own, shared


def pole_fit(frequency, response, f_max=100e3):
    """Pole of a single-pole low-pass from its complex response.

    The pass-band gain is fitted with the pole and must lie near 1.
    """
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(response))
    inside = (frequency > 0) & (frequency <= f_max)
    if np.count_nonzero(inside) < 4:
        raise FitError("too few points for a pole fit")
    if np.any(magnitude[inside] <= 0):
        raise FitError("the response vanishes")

    def low_pass(f, log_gain, log_pole):
        return log_gain - 0.5*np.log1p((f/np.exp(log_pole))**2)

    start = math.log(frequency[inside][np.argmin(np.abs(magnitude[inside] - 0.707))])
    try:
        (log_gain, log_pole), _ = curve_fit(low_pass, frequency[inside],
                                            np.log(magnitude[inside]), p0=(0.0, start))
    except (RuntimeError, ValueError) as error:
        raise FitError(f"pole fit failed: {error}") from None
    if not 0.9 < math.exp(log_gain) < 1.1:
        raise FitError(f"the pass-band gain is {math.exp(log_gain):.3g}, not near 1")
    return math.exp(log_pole)


# ------------------------------------------------------------------------------
# Code step
# ------------------------------------------------------------------------------

def step_charge(time, current, t_edge, delay, final, gm, tau, cg, units):
    """Charge moved onto the gate line for each unit that a code edge turns on.

    current is the output current of a sink whose code changes at t_edge by
    `units` units, negative for units turned off, and final is its settled
    value at the new code. gm is the sink's transconductance from G at the
    new code, and the gate line's deviation decays with tau through its
    capacitance cg. The current `delay` after the edge sets the charge.
    """
    if gm <= 0 or tau <= 0 or cg <= 0 or units == 0 or final == 0:
        raise FitError("a code-step fit needs a positive gm, tau and cg, units and a final current")
    deviation = value_at(time, current, t_edge + delay) - final
    if abs(deviation) > 0.5*abs(final):
        raise FitError(f"the current {delay:g} s after the edge is not near its final value")
    return deviation/gm*cg*math.exp(delay/tau)/units


def step_error(model, transistors, full):
    """Worst |model - transistors| over paired samples, in % of full."""
    model = np.asarray(model, dtype=float)
    transistors = np.asarray(transistors, dtype=float)
    if model.size == 0 or model.shape != transistors.shape:
        raise FitError("a step comparison needs one model sample for each transistor sample")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(transistors))):
        raise FitError("a step sample is not finite")
    if not (math.isfinite(full) and full > 0):
        raise FitError("the full-scale current must be positive")
    return float(np.max(np.abs(model - transistors))/full*100)


def settling_time(time, current, t_edge, final, band=0.01):
    """Time after t_edge from which current stays within band of final.

    The crossing is interpolated between the last sample outside the band
    and the next one. A current that never leaves the band after the edge,
    or is still outside it at the end of the run, gives no settling time.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.size < 2 or time.shape != current.shape:
        raise FitError("a settling time needs one current for each time")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))):
        raise FitError("a step sample is not finite")
    if np.any(np.diff(time) <= 0):
        raise FitError("the time must rise")
    if not (math.isfinite(final) and final != 0 and 0 < band < 1):
        raise FitError("a settling time needs a final current and a band")
    if not time[0] <= t_edge < time[-1]:
        raise FitError(f"the edge at {t_edge} s lies outside the run")

    deviation = (current - final)/abs(final)
    outside = np.flatnonzero((time > t_edge) & (np.abs(deviation) > band))
    if outside.size == 0:
        raise FitError("the current never leaves the band after the edge")
    last = outside[-1]
    if last == time.size - 1:
        raise FitError("the current has not settled by the end of the run")
    target = math.copysign(band, deviation[last])
    share = (target - deviation[last])/(deviation[last + 1] - deviation[last])
    return float(time[last] + share*(time[last + 1] - time[last]) - t_edge)


def error_db(model, reference):
    """Model against reference, in dB of a noise density."""
    if model <= 0 or reference <= 0:
        raise FitError("densities must be positive")
    return 20*math.log10(model/reference)
