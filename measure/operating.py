"""Replica and boost errors at the operating point of an analysis"""

import os
import re

import numpy as np

from measure.offsets import AMPLIFIERS
from measure.rawfile import RawFileError

# no settled loop comes near this; the amplifiers' own offsets are about 0.4 mV sigma
ERROR_LIMIT = 5e-3

FALLBACK = "Transient op finished successfully"


def loop_errors(plot):
    """{amplifier: held node less its reference, in volts} of one operating-point record."""
    if "operating point" not in plot.name.lower():
        raise RawFileError(f"a record of '{plot.name}' stands where an operating point belongs")
    errors = {}
    for name, held, reference in AMPLIFIERS:
        value = np.real(plot[held] - plot[reference])
        if value.size != 1 or not np.isfinite(value[0]):
            raise RawFileError(f"the operating point holds no single value of {held}")
        errors[name] = float(value[0])
    return errors


def check_operating_points(plots, labels, limit=ERROR_LIMIT):
    """Print the loop errors of each operating point and return the largest, in volts.

    Fails where one exceeds the limit; a limit of None leaves the judgement to a row.
    """
    if len(plots) != len(labels):
        raise RawFileError(f"{len(plots)} operating points for {len(labels)} analyses")
    worst = 0.0
    for plot, label in zip(plots, labels):
        worst = max(worst, judge_errors(loop_errors(plot), label, limit))
    return worst


def judge_errors(errors, label, limit=ERROR_LIMIT):
    """Print one point's loop errors and return the largest, in volts; fail where one exceeds the limit."""
    print(f"operating point at {label}: "
          + ", ".join(f"{name} {value * 1000:+.3f} mV" for name, value in errors.items()))
    for name, value in errors.items():
        if limit is not None and abs(value) > limit:
            raise ValueError(f"{name} is {value * 1000:+.2f} mV off its reference at {label}, "
                             f"beyond {limit * 1000:g} mV, so that operating point has not settled")
    return max(abs(value) for value in errors.values())


def fallback_count(path):
    """Number of operating points that ngspice took from its transient fallback, from a run's log."""
    try:
        with open(path, errors="replace") as handle:
            text = handle.read()
    except OSError as error:
        raise RawFileError(f"cannot read log {path}: {error.strerror}") from None
    if not text.strip():
        raise RawFileError(f"log {path} is empty")
    return len(re.findall(re.escape(FALLBACK), text))


def report_fallbacks(folder, log_name="run.log"):
    """Say how many operating points came from the settled transient fallback."""
    count = fallback_count(os.path.join(folder, log_name))
    if count:
        print(f"{count} operating point(s) came from the transient fallback, settled for the time that "
              "the deck's optran line sets")
    return count
