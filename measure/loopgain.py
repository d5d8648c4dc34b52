"""Loop gain and phase margin"""

import numpy as np


def tian_loop_gain(v_driver, v_load, i_probe):
    """Loop gain from the two runs of a series probe between a driver and its load.

    v_driver and v_load are the node voltages of the voltage-injection run, i_probe the
    probe's current (driver to load) in the current-injection run, with 1 A injected at the
    driver's side.
    """
    v_driver = np.asarray(v_driver, dtype=complex)
    v_load = np.asarray(v_load, dtype=complex)
    i_probe = np.asarray(i_probe, dtype=complex)
    if not (np.all(np.abs(v_load) > 0) and np.all(np.abs(i_probe) > 0)):
        raise ValueError("a probe run is silent, so the loop gain cannot be formed")

    voltage_ratio = -v_driver / v_load
    current_ratio = (1 - i_probe) / i_probe
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def phase_margin(frequency, loop_gain):
    """Phase margin in degrees at the first unity crossing of a loop gain that is positive at DC."""
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if not np.all(np.isfinite(loop_gain)):
        raise ValueError("the loop gain holds values that are not numbers (was the probe silent?)")
    magnitude = np.abs(loop_gain)
    if magnitude[0] <= 1:
        raise ValueError("the loop gain is below one at the lowest frequency")
    if np.real(loop_gain[0]) <= 0:
        raise ValueError("the loop gain is not negative feedback at the lowest frequency")

    crossing = np.nonzero(magnitude < 1)[0]
    if crossing.size == 0:
        raise ValueError("the loop gain never falls below one within the sweep")
    high = crossing[0]
    low = high - 1

    # interpolate the unwrapped phase at the crossing
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    share = np.log10(magnitude[low]) / (np.log10(magnitude[low]) - np.log10(magnitude[high]))
    crossing_phase = phase[low] + share * (phase[high] - phase[low])
    return float(180.0 + crossing_phase)


def low_frequency_gain_db(loop_gain):
    """Loop gain in dB at the lowest frequency of a sweep, which must be negative feedback."""
    value = complex(np.asarray(loop_gain, dtype=complex).ravel()[0])
    if not np.isfinite(value):
        raise ValueError("the loop gain at the lowest frequency is not a number")
    if value.real <= 0:
        raise ValueError("the loop gain is not negative feedback at the lowest frequency")
    return float(20 * np.log10(abs(value)))
