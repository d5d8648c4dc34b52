"""Pseudo-exponential law of the V-to-I generator"""

import numpy as np
from scipy.optimize import brentq, least_squares

# floor terms of I_C2 and I_C1 in units of 16 I0
FLOOR_C2 = 0.25
FLOOR_C1 = 0.15


def law(y):
    """I_C2 / I_C1 of the ideal generator, up to a constant."""
    y = np.asarray(y, dtype=float)
    return (FLOOR_C2 + (1 + y) ** 2) / (FLOOR_C1 + (1 - y) ** 2)


def fit_y(control, ratio):
    """y at the top of the control range, and the constant kappa.

    Fits ln(I_C2 / I_C1) = ln(kappa) + ln(law(a * x)) by least squares over every control
    point x (VCTRL - VBIAS), and returns (a * max(x), kappa).
    """
    control = np.asarray(control, dtype=float)
    ratio = np.asarray(ratio, dtype=float)
    if control.shape != ratio.shape or control.ndim != 1 or control.size < 5:
        raise ValueError("the y fit needs at least five control points, one ratio each")
    if not (np.all(np.isfinite(control)) and np.all(np.isfinite(ratio))):
        raise ValueError("a control level or ratio of the y fit is not a number")
    if np.any(ratio <= 0):
        raise ValueError("a current ratio of the y fit is not positive")
    full_scale = np.abs(control).max()
    if full_scale <= 0:
        raise ValueError("the control points of the y fit do not move")

    def residual(parameters):
        y_top, log_kappa = parameters
        return np.log(ratio) - log_kappa - np.log(law(y_top * control / full_scale))

    # start from the end points, bound y where the law stays defined
    start = [0.5 * np.sign(ratio[np.argmax(control)] - ratio[np.argmin(control)]), 0.0]
    result = least_squares(residual, start, bounds=([-1.5, -20.0], [1.5, 20.0]))
    if not result.success:
        raise ValueError(f"the y fit did not converge: {result.message}")
    return float(result.x[0]), float(np.exp(result.x[1]))


def end_y(ratio, floor):
    """y of one pair from its current at the strong end over its current at the weak end.

    Solves (floor + (1 + y)^2) / (floor + (1 - y)^2) = ratio for y in [0, 1], where the law rises.
    """
    ratio = float(ratio)
    if not np.isfinite(ratio) or ratio < 1:
        raise ValueError("the end ratio of a pair must be a number of at least one")

    def mismatch(y):
        return (floor + (1 + y) ** 2) / (floor + (1 - y) ** 2) - ratio

    if mismatch(1.0) < 0:
        raise ValueError("the end ratio of a pair is beyond what the law reaches at y = 1")
    return float(brentq(mismatch, 0.0, 1.0))
