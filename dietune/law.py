"""Large-signal law of a class-AB translinear terminal, and its fit.

Each half of a terminal is one MOS whose gate is held by its diode, so its current follows the
EKV interpolation I = I_S ln^2(1 + exp(x/2)) from weak to strong inversion, with x the gate
overdrive over the slope factor times the thermal voltage. At the bias point each half carries
the bias current, and a terminal voltage v above its rest opens the PMOS half and closes the
NMOS half, so the current into the terminal is

    I(v) = I_P(x_P0 + v/(n_P U_T)) - I_N(x_N0 - v/(n_N U_T))

and the small-signal resistance is 1/(g_N + g_P). The Verilog-A modules in model/ use the same
functions, term by term.
"""

import math

import numpy as np
from scipy import optimize


class FitError(RuntimeError):
    pass


def softplus(x):
    return np.logaddexp(0.0, x)


def ekv(x):
    """Normalised EKV current, ln^2(1 + exp(x/2))."""
    return softplus(np.asarray(x, dtype=float) / 2) ** 2


def ekv_inverse(level):
    """x at which ekv(x) equals level, for level > 0."""
    root = np.sqrt(np.asarray(level, dtype=float))
    # ln(exp(r) - 1) = r + ln(1 - exp(-r)), which holds for small r as well as large
    return 2 * (root + np.log(-np.expm1(-root)))


def half_current(v, bias, i_spec, slope_vt):
    """Current of one half at a terminal voltage v that opens it, biased at bias."""
    rest = ekv_inverse(bias / i_spec)
    return i_spec * ekv(rest + np.asarray(v, dtype=float) / slope_vt)


def half_conductance(bias, i_spec, slope_vt):
    """dI/dv of one half at its bias point."""
    rest = ekv_inverse(bias / i_spec)
    plus = softplus(rest / 2)
    return i_spec * plus * (1 / (1 + np.exp(-rest / 2))) / slope_vt


def terminal_current(v, bias, n_half, p_half):
    """Current into the terminal at v above its rest; n_half and p_half are (i_spec, slope_vt)."""
    return half_current(v, bias, *p_half) - half_current(-np.asarray(v, dtype=float), bias, *n_half)


def resistance(bias, n_half, p_half):
    return 1 / (half_conductance(bias, *n_half) + half_conductance(bias, *p_half))


def check_table(*columns):
    arrays = [np.asarray(column, dtype=float) for column in columns]
    if not arrays or any(array.ndim != 1 for array in arrays):
        raise FitError("the table is not a set of columns")
    if len({array.size for array in arrays}) != 1:
        raise FitError("the columns of the table differ in length")
    if arrays[0].size < 3:
        raise FitError(f"the table holds {arrays[0].size} rows, at least 3 are needed")
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise FitError("the table holds a value that is not a finite number")
    return arrays


def fit_resistance(biases, resistances, guess=(2e-6, 0.035)):
    """One (i_spec, slope_vt) for both halves from R against bias, by least squares on log R.

    The two halves of a loop are drawn for equal gm at the bias, so their sum fits one pair;
    the N and P parts are told apart by the large-signal sweep (fit_sweep)."""
    biases, resistances = check_table(biases, resistances)
    if np.any(biases <= 0) or np.any(resistances <= 0):
        raise FitError("a bias or a resistance is not positive")

    def residual(parameters):
        i_spec, slope_vt = np.exp(parameters)
        half = (i_spec, slope_vt)
        return np.log(resistance(biases, half, half)) - np.log(resistances)

    result = optimize.least_squares(residual, np.log(guess), method="lm", xtol=1e-12, ftol=1e-12)
    if not result.success:
        raise FitError(f"the resistance fit did not converge: {result.message}")
    i_spec, slope_vt = np.exp(result.x)
    return float(i_spec), float(slope_vt), float(np.max(np.abs(result.fun)))


def fit_sweep(voltages, currents, bias, guess):
    """(n_half, p_half) from a large-signal sweep of the terminal current against its voltage at
    one bias; guess is one (i_spec, slope_vt) for both halves. Returns the halves and the worst
    error relative to the largest current of the sweep."""
    voltages, currents = check_table(voltages, currents)
    if not bias > 0:
        raise FitError("the bias is not positive")
    scale = np.max(np.abs(currents))
    if not scale > 0:
        raise FitError("the sweep carries no current")

    def residual(parameters):
        n_spec, n_slope, p_spec, p_slope = np.exp(parameters)
        return (terminal_current(voltages, bias, (n_spec, n_slope), (p_spec, p_slope)) - currents) / scale

    start = np.log([guess[0], guess[1], guess[0], guess[1]])
    result = optimize.least_squares(residual, start, method="lm", xtol=1e-12, ftol=1e-12)
    if not result.success:
        raise FitError(f"the sweep fit did not converge: {result.message}")
    n_spec, n_slope, p_spec, p_slope = (float(value) for value in np.exp(result.x))
    return (n_spec, n_slope), (p_spec, p_slope), float(np.max(np.abs(result.fun)))


def relative_error(model, reference):
    if not reference or not math.isfinite(reference) or not math.isfinite(model):
        raise FitError(f"cannot compare {model!r} with {reference!r}")
    return abs(model - reference) / abs(reference)
