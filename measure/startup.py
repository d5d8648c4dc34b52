"""Start-up of a self-set bias"""

import numpy as np


def settle_time(time, values, target, tolerance):
    """First time after which a record stays within a relative tolerance of its target.

    Fails when the record ends outside the band, since it has then not settled at all.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.size < 2:
        raise ValueError("a start-up record needs at least two points, one value each")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values)) and np.isfinite(target)):
        raise ValueError("a start-up record holds values that are not numbers")
    if target == 0 or tolerance <= 0:
        raise ValueError("settling needs a non-zero target and a positive tolerance")

    outside = np.nonzero(np.abs(values - target) > tolerance * abs(target))[0]
    if outside.size and outside[-1] == time.size - 1:
        raise ValueError("the record ends outside its settling band")
    return float(time[outside[-1] + 1]) if outside.size else float(time[0])


def release_index(time, held):
    """Index of the last point of the hold, from the record of its control (1 held, 0 free).

    Fails when the record does not start held, is never released, or is held again later,
    since the start-up figures would then describe some other event.
    """
    time = np.asarray(time, dtype=float)
    held = np.asarray(held, dtype=float)
    if time.shape != held.shape or time.size < 2:
        raise ValueError("a hold record needs at least two points, one value each")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(held))):
        raise ValueError("a hold record holds values that are not numbers")

    asserted = held > 0.5
    if not asserted[0]:
        raise ValueError("the record does not start in its held state")
    free = np.nonzero(~asserted)[0]
    if free.size == 0:
        raise ValueError("the hold is never released")
    if np.any(asserted[free[0]:]):
        raise ValueError("the hold is asserted again after its release")
    return int(free[0] - 1)
