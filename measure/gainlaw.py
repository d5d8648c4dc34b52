"""Gain-law figures"""

import numpy as np


def gain_law(control, gain_db):
    """Span, ends and best-line error of a gain in dB against the control voltage."""
    control = np.asarray(control, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    if control.shape != gain_db.shape or control.size < 3:
        raise ValueError("the gain law needs at least three control points, one gain each")
    if not np.all(np.isfinite(gain_db)):
        raise ValueError("a gain of the law is not a number")

    # fit the best straight line in the least-squares sense
    slope, offset = np.polyfit(control, gain_db, 1)
    error = gain_db - (slope * control + offset)

    return {
        "span_db": float(gain_db.max() - gain_db.min()),
        "gain_max_db": float(gain_db.max()),
        "gain_min_db": float(gain_db.min()),
        "lin_err_db": float(np.abs(error).max()),
        "slope_db_per_v": float(slope),
    }


def whole_periods(time, signal, frequency, periods):
    """Checked record and the start and stop of its last whole periods."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.size < 2 or time.shape != signal.shape or np.any(np.diff(time) < 0):
        raise ValueError("the record needs rising time points, one value each")
    if not np.all(np.isfinite(signal)):
        raise ValueError("the record holds values that are not numbers")
    stop = time[-1]
    start = stop - periods / frequency
    if start < time[0]:
        raise ValueError("the record is shorter than the periods asked for")
    return time, signal, start, stop


def last_periods(time, signal, frequency, periods):
    """Uniform resampling of the last whole periods of a record, and its time grid."""
    time, signal, start, stop = whole_periods(time, signal, frequency, periods)

    # resample uniformly over whole periods
    count = 64 * periods
    grid = start + (np.arange(count) + 0.5) * (stop - start) / count
    return grid, np.interp(grid, time, signal)


def periodic_mean(time, signal, frequency, periods):
    """Time average of a record over its last whole periods of a tone.

    The simulator's time steps are uneven, so a plain mean of the samples would weight the
    fast edges of the waveform more than its flat parts.
    """
    return float(np.mean(last_periods(time, signal, frequency, periods)[1]))


def tone_amplitude(time, signal, frequency, periods):
    """Amplitude of one tone over the last whole periods of a record, by correlation."""
    grid, values = last_periods(time, signal, frequency, periods)
    phase = 2 * np.pi * frequency * grid
    in_phase = 2 * np.mean(values * np.cos(phase))
    quadrature = 2 * np.mean(values * np.sin(phase))
    return float(np.hypot(in_phase, quadrature))
