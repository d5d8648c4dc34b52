"""Differential port impedances"""

import numpy as np

# the fixture's mixer stand-in, per side
SOURCE_RESISTANCE = 1e3


def _checked(*arrays):
    values = [np.asarray(array, dtype=complex) for array in arrays]
    if any(value.shape != values[0].shape for value in values) or values[0].size == 0:
        raise ValueError("a port record needs one value of each node at each frequency")
    if not all(np.all(np.isfinite(value)) for value in values):
        raise ValueError("a port record holds values that are not numbers")
    return values


def input_impedance(source_p, source_n, input_p, input_n, source_resistance=SOURCE_RESISTANCE):
    """Differential input impedance from the sources and the pins behind their series resistors."""
    source_p, source_n, input_p, input_n = _checked(source_p, source_n, input_p, input_n)
    current = ((source_p - input_p) - (source_n - input_n)) / (2 * source_resistance)
    if np.any(np.abs(current) == 0):
        raise ValueError("no current flows into the inputs")
    return (input_p - input_n) / current


def output_impedance(output_p, output_n, current=0.5):
    """Differential output impedance under a test current into VOUTP and out of VOUTN."""
    output_p, output_n = _checked(output_p, output_n)
    return (output_p - output_n) / current


def parallel_rc(impedance, frequency):
    """Resistance and capacitance of a parallel RC that has this impedance at this frequency."""
    impedance = np.asarray(impedance, dtype=complex)
    frequency = np.asarray(frequency, dtype=float)
    if np.any(impedance == 0) or np.any(frequency <= 0):
        raise ValueError("a port needs a non-zero impedance at a positive frequency")
    admittance = 1 / impedance
    if np.any(admittance.real <= 0):
        raise ValueError("a port impedance has no positive resistive part")
    return 1 / admittance.real, admittance.imag / (2 * np.pi * frequency)
