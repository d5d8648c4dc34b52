"""Triode operating point of the input pair"""

import numpy as np


def overdrive(parameters):
    """|Vgs| - |Vth| of one device from its `show` entry, in volts."""
    return abs(parameters["vgs"]) - abs(parameters["vth"])


def triode_margin(parameters):
    """|Vdsat| - |Vds|, the distance of a triode device from the end of its triode region."""
    return abs(parameters["vdsat"]) - abs(parameters["vds"])


def floor_fit(current, vds):
    """Slope and intercept of Vds = I_C2 * R1 + c, least squares over the control levels.

    Returns (R1 in ohms, c in volts). c is signed: a negative floor is a real result.
    """
    current = np.asarray(current, dtype=float)
    vds = np.asarray(vds, dtype=float)
    if current.shape != vds.shape or current.ndim != 1 or current.size < 3:
        raise ValueError("the floor fit needs at least three levels, one current and one Vds each")
    if not (np.all(np.isfinite(current)) and np.all(np.isfinite(vds))):
        raise ValueError("a current or Vds of the floor fit is not a number")
    if np.any(current <= 0):
        raise ValueError("a current of the floor fit is not positive")

    # the levels must spread, or the intercept is meaningless
    if current.max() < 2 * current.min():
        raise ValueError("the currents of the floor fit span less than a factor of two")

    slope, intercept = np.polyfit(current, vds, 1)
    return float(slope), float(intercept)
