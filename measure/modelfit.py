"""Parameters of the stage model from block simulations"""

import numpy as np
from scipy.optimize import least_squares

from measure.generator import FLOOR_C1, FLOOR_C2

# worst residual of the generator fit, in dB, beyond which the law does not hold
GENERATOR_TOLERANCE_DB = 1.0


def inversion(u, m):
    """EKV interpolation (ln(1 + exp(m u)) / m)^2, which tends to u^2 for large m."""
    return (np.logaddexp(0.0, m * np.asarray(u, dtype=float)) / m) ** 2


def generator_currents(control, a, inversion_n, inversion_p):
    """I_C2 and I_C1 of the model, each relative to its value at VCTRL = VBIAS."""
    y = a * np.asarray(control, dtype=float)
    c2 = (FLOOR_C2 + inversion(1 + y, inversion_n)) / (FLOOR_C2 + inversion(1.0, inversion_n))
    c1 = (FLOOR_C1 + inversion(1 - y, inversion_p)) / (FLOOR_C1 + inversion(1.0, inversion_p))
    return c2, c1


def output_conductance(c1, ro_exponent):
    """Output conductance relative to VCTRL = VBIAS, as a power of I_C1."""
    return np.asarray(c1, dtype=float) ** ro_exponent


def transconductance(c2, gm_compression):
    """Triode pair's gm relative to VCTRL = VBIAS, compressed as I_C2 rises."""
    c2 = np.asarray(c2, dtype=float)
    return c2 / (1 + gm_compression * (c2 - 1))


# the bench fixture: source resistance and load capacitance per side
SOURCE_RESISTANCE = 1e3
LOAD_CAPACITANCE = 200e-15


def input_divider(frequency, parameters, source_resistance=SOURCE_RESISTANCE):
    """Differential input voltage over the source voltage, through a source resistor per side."""
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    impedance = 1 / (1 / parameters["input_resistance"] + 1j * omega * parameters["input_capacitance"])
    return impedance / (impedance + 2 * source_resistance)


def output_side_resistance(conductance, parameters):
    """Resistance behind each output at a relative output conductance."""
    return 0.5 * parameters["output_resistance"] / np.asarray(conductance, dtype=float)


def stage_response(control, parameters, frequency, load_capacitance=LOAD_CAPACITANCE):
    """Open-circuit differential voltage gain of the model from its inputs, and its output resistance a side."""
    c2, c1 = generator_currents(control, parameters["a"], parameters["inversion_n"],
                                parameters["inversion_p"])
    conductance = output_conductance(c1, parameters["ro_exponent"])
    gain = (parameters["b"] * parameters["kappa"] * transconductance(c2, parameters["gm_compression"])
            / conductance)
    pole = parameters["pole"] * conductance ** parameters["pole_exponent"]
    return gain / (1 + 1j * np.asarray(frequency, dtype=float) / pole), output_side_resistance(conductance, parameters)


def model_response(control, parameters, frequency, source_resistance=SOURCE_RESISTANCE,
                   load_capacitance=LOAD_CAPACITANCE):
    """Gain of the stage model from the sources to a capacitive load on each output, complex."""
    gain, resistance = stage_response(control, parameters, frequency)
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    load = 1 / (1 + 1j * omega * resistance * load_capacitance)
    return input_divider(frequency, parameters, source_resistance) * gain * load


def model_gain_db(control, parameters, frequency=0.0, source_resistance=SOURCE_RESISTANCE,
                  load_capacitance=LOAD_CAPACITANCE):
    """Gain of the stage model at each control level, in dB, in the bench fixture."""
    return 20 * np.log10(np.abs(model_response(control, parameters, frequency, source_resistance,
                                               load_capacitance)))


def internal_pole(bandwidth, load_pole):
    """Pole that, with the output's own load pole, gives this -3 dB bandwidth."""
    if not (np.isfinite(bandwidth) and np.isfinite(load_pole)) or bandwidth <= 0 or load_pole <= 0:
        raise ValueError("a bandwidth or load pole is not a positive number")
    share = 2 / (1 + (bandwidth / load_pole) ** 2) - 1
    if share <= 0:
        raise ValueError(f"the output's load pole at {load_pole / 1e6:.3g} MHz cannot allow a bandwidth of "
                         f"{bandwidth / 1e6:.3g} MHz")
    return float(bandwidth / np.sqrt(share))


def _series(control, *values):
    """Check the control points and their values, and return them with the index of VCTRL = VBIAS."""
    control = np.asarray(control, dtype=float)
    if control.ndim != 1 or control.size < 5:
        raise ValueError("a model fit needs at least five control points")
    arrays = []
    for value in values:
        array = np.asarray(value, dtype=float)
        if array.shape != control.shape:
            raise ValueError("a model fit needs one value at each control point")
        if not np.all(np.isfinite(array)) or np.any(array <= 0):
            raise ValueError("a value of the model fit is not a positive number")
        arrays.append(array)
    if not np.all(np.isfinite(control)) or np.any(np.diff(control) <= 0):
        raise ValueError("the control points of a model fit must rise")
    middle = np.nonzero(np.isclose(control, 0.0, atol=1e-9))[0]
    if middle.size != 1:
        raise ValueError("the control points of a model fit must include VCTRL = VBIAS")
    return control, arrays, int(middle[0])


def fit_generator(control, ic1, ic2):
    """Slope a, offset ratio kappa and the inversion of each pair from the generator's I_C2 / I_C1.

    a, inversion_n and inversion_p fit the ratio, relative to its value at VCTRL = VBIAS, by least
    squares in log; kappa is the ratio at VCTRL = VBIAS. A fit whose worst residual exceeds
    GENERATOR_TOLERANCE_DB fails, since the generator then does not follow the law.
    """
    control, (ic1, ic2), middle = _series(control, ic1, ic2)
    ratio = ic2 / ic1
    measured = np.log(ratio / ratio[middle])

    def residual(parameters):
        c2, c1 = generator_currents(control, *parameters)
        return measured - np.log(c2 / c1)

    # start from the square law, bound a to a rising ratio
    result = least_squares(residual, [1.0 / np.abs(control).max(), 5.0, 5.0],
                           bounds=([1e-3, 0.3, 0.3], [50.0, 200.0, 200.0]))
    worst_db = float(np.abs(result.fun).max() * 20 / np.log(10))
    if not result.success or worst_db > GENERATOR_TOLERANCE_DB:
        raise ValueError(f"the generator's ratio does not follow the law (worst residual {worst_db:.2f} dB)")
    a, inversion_n, inversion_p = (float(value) for value in result.x)
    return {"a": a, "kappa": float(ratio[middle]), "inversion_n": inversion_n,
            "inversion_p": inversion_p, "generator_residual_db": worst_db}


def _one_parameter(residual):
    """Least-squares value in (-0.9, 0.9) of a one-parameter log residual."""
    result = least_squares(lambda values: residual(values[0]), [0.0], bounds=([-0.9], [0.9]))
    if not result.success:
        raise ValueError(f"a model fit did not converge: {result.message}")
    return float(result.x[0])


def fit_gm_compression(control, ic2, transconductance_measured):
    """Compression theta of gm = c2 / (1 + theta (c2 - 1)), from the triode pair's gm against I_C2.

    Both are taken relative to VCTRL = VBIAS, and the fit is by least squares in log.
    """
    control, (ic2, gm), middle = _series(control, ic2, transconductance_measured)
    c2 = ic2 / ic2[middle]
    measured = np.log(gm / gm[middle])
    if np.ptp(c2) <= 0:
        raise ValueError("I_C2 does not move over the control points")
    return _one_parameter(lambda theta: measured - np.log(transconductance(c2, theta)))


def fit_ro_exponent(control, ic1, impedance):
    """Exponent p of the output conductance on I_C1, go = c1^p, from the output impedance.

    Both are taken relative to VCTRL = VBIAS, and the fit is by least squares in log.
    """
    control, (ic1, impedance), middle = _series(control, ic1, impedance)
    current = np.log(ic1 / ic1[middle])
    conductance = np.log(impedance[middle] / impedance)
    if np.sum(current * current) <= 0:
        raise ValueError("I_C1 does not move over the control points")
    return float(np.sum(current * conductance) / np.sum(current * current))


def fit_pole(conductance_max_gain, conductance_min_gain, bandwidth_max_gain, bandwidth_min_gain):
    """Pole at VCTRL = VBIAS and its exponent on the output conductance, from the two ends."""
    values = np.array([conductance_max_gain, conductance_min_gain, bandwidth_max_gain, bandwidth_min_gain],
                      dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ValueError("a conductance or bandwidth of the pole fit is not a positive number")
    if np.isclose(conductance_max_gain, conductance_min_gain):
        raise ValueError("the output conductance does not move between the ends of the control range")
    exponent = np.log(bandwidth_min_gain / bandwidth_max_gain) / np.log(conductance_min_gain / conductance_max_gain)
    return float(bandwidth_max_gain / conductance_max_gain ** exponent), float(exponent)


def gain_error_db(model_db, transistor_db):
    """Largest difference between the model's gain and the transistors', and where it is."""
    model_db = np.asarray(model_db, dtype=float)
    transistor_db = np.asarray(transistor_db, dtype=float)
    if model_db.shape != transistor_db.shape or model_db.ndim != 1 or model_db.size == 0:
        raise ValueError("the model and the transistors need a gain at the same control points")
    if not (np.all(np.isfinite(model_db)) and np.all(np.isfinite(transistor_db))):
        raise ValueError("a gain of the comparison is not a number")
    difference = np.abs(model_db - transistor_db)
    index = int(np.argmax(difference))
    return float(difference[index]), index
