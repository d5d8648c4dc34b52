"""Amplifier offsets"""

import numpy as np

# instance, held node, reference node
AMPLIFIERS = (
    ("ea_source", "v(xdut.s_r)", "v(xdut.s_ref)"),
    ("ea_drain", "v(xdut.d_r)", "v(xdut.v_t)"),
    ("boost_p", "v(xdut.dp)", "v(xdut.v_t)"),
    ("boost_n", "v(xdut.dn)", "v(xdut.v_t)"),
)

# a held node that still moves this much over the last half is not settled
SETTLED_SPREAD = 0.1e-3


def held_offset(time, held, reference):
    """Mean of held minus reference over the last half of a transient, in volts."""
    time = np.real(np.asarray(time, dtype=complex))
    difference = np.real(np.asarray(held, dtype=complex) - np.asarray(reference, dtype=complex))
    if time.size < 4 or difference.size != time.size:
        raise ValueError("the transient is too short to judge")
    if not np.all(np.isfinite(difference)):
        raise ValueError("the transient holds values that are not numbers")
    window = difference[time >= time[-1] / 2]
    if window.size < 2:
        raise ValueError("the transient has no settled half")
    spread = float(window.max() - window.min())
    if spread > SETTLED_SPREAD:
        raise ValueError(f"a held node moves {spread * 1000:.2f} mV over the last half, so it has not settled")
    return float(window.mean())


def amplifier_offsets(plot):
    """{instance: offset in volts} of one settled record."""
    time = plot["time"]
    return {name: held_offset(time, plot[held], plot[reference]) for name, held, reference in AMPLIFIERS}
