"""Two-stage cascade measurements"""

import json
import math
import os
import subprocess

import numpy as np
import pytest

from measure.cascade import (FITTED, band_edges, document, highpass_db, interstage, pair_gain_db, pair_response,
                             read_parameters, simulate, summarise, write_deck)
from measure.modelfit import generator_currents, model_gain_db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PARAMETERS = os.path.join(ROOT, "tests", "cases", "model_parameters_tt.json")
SOURCE = os.path.join(ROOT, "model", "albvga_stage.va")

SUFFIXES = {"meg": 1e6, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "g": 1e9}


def spice_number(text):
    for suffix, scale in SUFFIXES.items():
        if text.lower().endswith(suffix):
            return float(text[:-len(suffix)]) * scale
    return float(text)


def band_pass(frequency, low, high, poles=2):
    """A one-pole high-pass at low and equal poles at high, with a pass-band gain of 100."""
    s = 1j * np.asarray(frequency, dtype=float)
    return 100 * (s / low) / (1 + s / low) / (1 + s / high) ** poles


def sweep(start=10.0, stop=1e9):
    return np.logspace(np.log10(start), np.log10(stop), int(40 * np.log10(stop / start)) + 1)


def test_band_of_a_known_pair():
    print("band of a 1 kHz high-pass and two 2 MHz poles")
    frequency = sweep()
    lower, upper = band_edges(frequency, band_pass(frequency, 1e3, 2e6))
    assert lower == pytest.approx(1e3, rel=0.01)
    assert upper == pytest.approx(2e6 * math.sqrt(math.sqrt(2) - 1), rel=0.01)


def test_band_of_one_pole_is_its_pole():
    frequency = sweep()
    lower, upper = band_edges(frequency, band_pass(frequency, 3e3, 5e6, poles=1))
    assert lower == pytest.approx(3e3, rel=0.01)
    assert upper == pytest.approx(5e6, rel=0.01)


@pytest.mark.parametrize("start, stop, side", [(10.0, 1e6, "above"), (1e5, 1e9, "below")])
def test_band_that_the_sweep_does_not_reach_fails(start, stop, side):
    frequency = sweep(start, stop)
    with pytest.raises(ValueError, match=side):
        band_edges(frequency, band_pass(frequency, 10e3, 2e6))


@pytest.mark.parametrize("frequency, gain", [
    ([1e3, 1e2, 1e4, 1e5], [1.0, 1.0, 1.0, 1.0]),
    ([1e2, 1e3, 1e4, 1e5], [1.0, np.nan, 1.0, 1.0]),
    ([1e2, 1e3, 1e4, 1e5], [1.0, 0.0, 1.0, 1.0]),
    ([1e2, 1e3, 1e4], [1.0, 1.0]),
])
def test_garbled_band_fails(frequency, gain):
    with pytest.raises(ValueError):
        band_edges(np.array(frequency), np.array(gain))


def test_highpass_loss_at_and_above_its_corner():
    assert highpass_db(1e4, 1e4) == pytest.approx(-10 * math.log10(2), abs=1e-6)
    assert highpass_db(1e5, 1e4) == pytest.approx(-10 * math.log10(1.01), abs=1e-6)
    assert highpass_db(1e3, 1e4) == pytest.approx(-20 - 10 * math.log10(1.01), abs=1e-6)


def test_pair_of_unloading_stages_is_twice_the_stage_gain():
    print("stages of 1 mOhm output and 1 TOhm input: the pair is two stages and the high-pass")
    parameters = {**read_parameters(PARAMETERS, "tt"), "output_resistance": 1e-3, "input_resistance": 1e12,
                  "input_capacitance": 0.0}
    control = np.array([-0.35, 0.0, 0.35])
    expected = (2 * model_gain_db(control, parameters, 100e3, source_resistance=0.0, load_capacitance=0.0)
                + highpass_db(100e3, 1 / (2 * math.pi * 1.6e6 * 10e-12)))
    assert np.allclose(pair_gain_db(control, parameters, 100e3), expected, atol=1e-3)


def test_interstage_loss_of_a_known_divider():
    print("200 kOhm a side into 100 kOhm a side in parallel with 1.6 MOhm: 9.90 dB above the high-pass")
    parameters = {**read_parameters(PARAMETERS, "tt"), "input_resistance": 200e3, "input_capacitance": 0.0}
    _, c1 = generator_currents(
        np.array([0.2]), parameters["a"], parameters["inversion_n"], parameters["inversion_p"])
    parameters["output_resistance"] = 400e3 * c1[0] ** parameters["ro_exponent"]
    load = 1 / (1 / 1.6e6 + 1 / 100e3)
    loss = interstage(np.array([0.2]), parameters, 1e9)
    assert 20 * math.log10(abs(loss[0])) == pytest.approx(20 * math.log10(load / (200e3 + load)), abs=1e-3)
    assert 20 * math.log10(load / (200e3 + load)) == pytest.approx(-9.90, abs=0.01)


@pytest.mark.parametrize("rising", [True, False])
def test_band_is_taken_at_the_highest_gain_either_way(rising):
    print(f"gain {'rising' if rising else 'falling'} with VCTRL")
    control = np.linspace(-0.35, 0.35, 5)
    gain_db = np.linspace(-20.0, 40.0, 5)
    highs = np.array([1e6, 2e6, 3e6, 4e6, 5e6])
    if not rising:
        gain_db = gain_db[::-1]
    frequency = sweep()
    responses = [band_pass(frequency, 1e3, high, poles=1) for high in highs]
    result = summarise(control, gain_db, [frequency] * 5, responses)
    assert result["control_max_gain"] == pytest.approx(0.35 if rising else -0.35)
    assert result["upper_hz"] == pytest.approx(5e6 if rising else 1e6, rel=0.01)
    assert result["gain_max_db"] == pytest.approx(40.0)
    assert result["span_db"] == pytest.approx(60.0)
    assert result["lin_err_db"] == pytest.approx(0.0, abs=1e-9)


def test_deck_states_its_highpass_corner(tmp_path):
    print("reading the coupling back from a written deck")
    parameters = read_parameters(PARAMETERS, "tt")
    text = open(write_deck(str(tmp_path), "tt", parameters, str(tmp_path / "stage.osdi"))).read()
    values = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0] in ("CCP", "CCN", "RBP", "RBN"):
            values[fields[0]] = spice_number(fields[3])
        if line.startswith("* coupling high-pass, corner "):
            values["corner"] = float(fields[-2])
    assert values["CCP"] == values["CCN"]
    assert values["RBP"] == values["RBN"]
    assert values["corner"] == pytest.approx(1 / (2 * math.pi * values["RBP"] * values["CCP"]), rel=1e-5)
    assert 5e3 < values["corner"] < 20e3
    assert "VBIAS vbias 0 0.9\n" in text


def test_stored_parameters_are_read():
    parameters = read_parameters(PARAMETERS, "tt")
    assert set(parameters) == {"vdd", *FITTED, "floor_c2", "floor_c1"}
    assert parameters["floor_c2"] == 0.25
    assert parameters["floor_c1"] == 0.15


@pytest.mark.parametrize("change, message", [
    ({"pole": None}, "lack pole"),
    ({"vdd": None}, "lack vdd"),
    ({"b": "2.1"}, "not a number"),
    ({"kappa": float("nan")}, "not a number"),
    ({"corner": "ss_hot"}, "not tt"),
])
def test_bad_parameters_fail(tmp_path, change, message):
    stored = json.load(open(PARAMETERS))
    for name, value in change.items():
        if value is None:
            del stored[name]
        else:
            stored[name] = value
    path = tmp_path / "model_parameters.json"
    path.write_text(json.dumps(stored))
    with pytest.raises(ValueError, match=message):
        read_parameters(str(path), "tt")


def test_missing_and_garbled_parameter_files_fail(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        read_parameters(str(tmp_path / "model_parameters.json"), "tt")
    path = tmp_path / "model_parameters.json"
    path.write_text(open(PARAMETERS).read()[:-40])
    with pytest.raises(ValueError, match="not valid JSON"):
        read_parameters(str(path), "tt")


def test_compiled_pair_meets_its_law_and_two_poles(tmp_path):
    print("compiling model/albvga_stage.va and sweeping two stages in ngspice")
    osdi = tmp_path / "albvga_stage.osdi"
    subprocess.run(["openvaf", SOURCE, "-o", str(osdi)], check=True, capture_output=True)
    parameters = read_parameters(PARAMETERS, "tt")
    result = simulate(str(tmp_path), "tt", parameters, str(osdi))

    # the band of the law at the top of the control range
    frequency = sweep()
    lower, upper = band_edges(frequency, pair_response(np.array([0.35]), parameters, frequency))
    assert result["control_max_gain"] == pytest.approx(0.35)
    assert result["upper_hz"] == pytest.approx(upper, rel=0.02)
    assert result["lower_hz"] == pytest.approx(lower, rel=0.02)
    assert result["lower_hz"] > 1 / (2 * math.pi * 1.6e6 * 10e-12)
    expected = -20 * math.log10(abs(interstage(np.array([0.35]), parameters, 100e3)[0]))
    assert result["interstage_db"] == pytest.approx(expected, abs=1e-6)
    assert result["interstage_db"] > 1
    assert result["span_db"] > 40


def test_ngspice_error_fails(tmp_path):
    parameters = read_parameters(PARAMETERS, "tt")
    with pytest.raises(RuntimeError, match="ngspice failed"):
        simulate(str(tmp_path), "tt", parameters, str(tmp_path / "absent.osdi"))


def test_failed_corners_and_missed_rows_are_counted():
    print("a failed corner, a missed row and a clean corner in one record")
    ran = {"vdd": 1.8, "span_db": 80.0, "lin_err_db": 1.4, "gain_max_db": 55.0, "gain_min_db": -25.0,
           "upper_hz": 1.06e6, "lower_hz": 9.8e3, "interstage_db": 9.87, "output_side_kohm": 201.4,
           "model_error_db": 0.12, "missed": []}
    results = {"tt": ran, "ss_cold": {"failure": "the model bench failed at ss_cold"},
               "ff_hot": {**ran, "missed": ["row model_agreement, missed: 1.2 dB (at most 1) at ff_hot"]}}
    text, failures = document(results, "plots/cascade.png", "today")
    assert failures == 2
    assert "| ss_cold | failed |" in text
    assert "| tt | 1.80 | 80.00 | 1.40 | 55.00 | -25.00 | 1.060 | 9.80 | 9.87 | 201 | 0.120 |" in text
    assert "- ff_hot: the model bench row model_agreement, missed" in text
    assert document({"tt": ran}, None, "today")[1] == 0
