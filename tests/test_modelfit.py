import os
import shutil
import subprocess

import numpy as np
import pytest

from measure.model import fallbacks, measure_blocks, model_card, run
from measure.modelfit import (fit_generator, fit_gm_compression, fit_pole, fit_ro_exponent,
                              gain_error_db, generator_currents, input_divider, internal_pole, model_gain_db,
                              output_conductance, transconductance)
from measure.rawfile import RawFileError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")

KNOWN = {"a": 2.4, "kappa": 1.1, "floor_c2": 0.25, "floor_c1": 0.15, "inversion_n": 4.0, "inversion_p": 2.5, "b": 2.2,
         "gm_compression": 0.05, "ro_exponent": 0.95, "pole": 1.6e6, "pole_exponent": 0.2,
         "input_noise": 46e-9, "swing": 1.2, "input_resistance": 200e3, "input_capacitance": 1.5e-12,
         "output_resistance": 300e3}


def control():
    return np.linspace(-0.35, 0.35, 9)


def known_currents(a=KNOWN["a"], points=None):
    points = control() if points is None else points
    c2, c1 = generator_currents(points, a, KNOWN["inversion_n"], KNOWN["inversion_p"])
    return 4e-6 * c1, 4e-6 * KNOWN["kappa"] * c2


def test_generator_law_is_recovered():
    print("fitting currents of a = 2.4 /V, kappa = 1.1")
    ic1, ic2 = known_currents()
    fitted = fit_generator(control(), ic1, ic2)
    assert fitted["a"] == pytest.approx(KNOWN["a"], rel=0.01)
    assert fitted["kappa"] == pytest.approx(KNOWN["kappa"], rel=0.01)
    assert fitted["inversion_n"] == pytest.approx(KNOWN["inversion_n"], rel=0.01)
    assert fitted["inversion_p"] == pytest.approx(KNOWN["inversion_p"], rel=0.01)
    assert fitted["generator_residual_db"] < 0.01


def test_twice_the_slope_is_seen_as_such():
    ic1, ic2 = known_currents(a=2 * KNOWN["a"], points=control() / 2)
    assert fit_generator(control() / 2, ic1, ic2)["a"] == pytest.approx(2 * KNOWN["a"], rel=0.01)
    assert fit_generator(control(), ic1, ic2)["a"] == pytest.approx(KNOWN["a"], rel=0.01)


def test_swapped_currents_fail():
    print("feeding I_C1 as I_C2: the law falls, which the fit must refuse")
    ic1, ic2 = known_currents()
    with pytest.raises(ValueError, match="does not follow the law"):
        fit_generator(control(), ic2, ic1)


def test_square_law_is_the_limit_of_strong_inversion():
    c2, c1 = generator_currents(control(), 2.0, 200.0, 200.0)
    y = 2.0 * control()
    assert np.allclose(c2, (0.25 + (1 + y) ** 2) / 1.25, rtol=2e-3)
    assert np.allclose(c1, (0.15 + (1 - y) ** 2) / 1.15, rtol=2e-3)


@pytest.mark.parametrize("theta", [0.05, -0.05])
def test_gm_compression_is_recovered_with_its_sign(theta):
    ic1, ic2 = known_currents()
    gm = 3e-5 * transconductance(ic2 / ic2[4], theta)
    assert fit_gm_compression(control(), ic2, gm) == pytest.approx(theta, rel=0.01)


@pytest.mark.parametrize("exponent", [0.95, 1.9])
def test_ro_exponent_is_recovered(exponent):
    ic1, _ = known_currents()
    impedance = 5e4 / output_conductance(ic1 / ic1[4], exponent)
    assert fit_ro_exponent(control(), ic1, impedance) == pytest.approx(exponent, rel=0.01)


def test_impedance_that_rises_with_current_gives_a_negative_exponent():
    ic1, _ = known_currents()
    assert fit_ro_exponent(control(), ic1, 5e4 * ic1 / ic1[4]) == pytest.approx(-1.0, rel=0.01)


def test_pole_and_exponent_are_recovered_from_either_end():
    low, high = 0.25, 2.9
    pole, exponent = fit_pole(low, high, 1.6e6 * low ** 0.2, 1.6e6 * high ** 0.2)
    assert pole == pytest.approx(1.6e6, rel=1e-6)
    assert exponent == pytest.approx(0.2, rel=1e-6)
    pole, exponent = fit_pole(high, low, 1.6e6 * high ** 0.2, 1.6e6 * low ** 0.2)
    assert exponent == pytest.approx(0.2, rel=1e-6)


@pytest.mark.parametrize("model, worst", [
    ([1.0, 2.9, 3.0], 1),
    ([1.0, 2.0, 2.5], 2),
    ([0.2, 2.0, 3.0], 0),
])
def test_gain_error_picks_the_largest_difference_either_way(model, worst):
    transistors = [1.0, 2.0, 3.0]
    error, index = gain_error_db(model, transistors)
    assert index == worst
    assert error == pytest.approx(abs(model[worst] - transistors[worst]))
    assert gain_error_db(transistors, model) == (error, index)


@pytest.mark.parametrize("ic1", [
    np.full(8, 1e-6),
    np.where(np.arange(9) == 2, np.nan, 1e-6),
    np.where(np.arange(9) == 2, -1e-6, 1e-6),
])
def test_garbled_currents_fail(ic1):
    with pytest.raises(ValueError):
        fit_generator(control(), ic1, np.full(9, 1e-6))


def test_control_points_without_the_middle_fail():
    ic1, ic2 = known_currents(points=control() + 0.01)
    with pytest.raises(ValueError, match="VCTRL = VBIAS"):
        fit_generator(control() + 0.01, ic1, ic2)


def test_missing_and_garbled_block_runs_fail(tmp_path):
    with pytest.raises(RawFileError):
        measure_blocks(str(tmp_path))
    shutil.copy(os.path.join(CASES, "garbled_ascii_raw.txt"), tmp_path / "generator.raw")
    with pytest.raises(RawFileError):
        measure_blocks(str(tmp_path))


def test_compiled_model_follows_its_equations(tmp_path):
    print("compiling model/albvga_stage.va and sweeping it in ngspice")
    osdi = tmp_path / "albvga_stage.osdi"
    subprocess.run(["openvaf", os.path.join(ROOT, "model", "albvga_stage.va"), "-o", str(osdi)],
                   check=True, capture_output=True)
    deck = tmp_path / "stage.sp"
    deck.write_text(f"""stage model sweep
VBIAS vbias 0 0.9
VCTRL vctrl vbias 0
VINP inp_s 0 dc 0.35 ac 0.5
VINN inn_s 0 dc 0.35 ac -0.5
RSP inp_s vinp 1k
RSN inn_s vinn 1k
NSTAGE vbias 0 vinp vinn voutp voutn vctrl vbias stage
CLP voutp 0 200f
CLN voutn 0 200f
.model stage albvga_stage {model_card(KNOWN)}
.control
pre_osdi {osdi}
set appendwrite
foreach level -0.35 -0.175 0 0.175 0.35
  alter vctrl dc = $level
  ac lin 1 200k 200k
  print vdb(voutp, voutn) >> {tmp_path}/gain.txt
end
ac lin 1 1k 1k
print mag(v(vinp, vinn) / (v(inp_s, vinp) / 1k)) >> {tmp_path}/gain.txt
alter rsp noisy = 0
alter rsn noisy = 0
noise v(voutp, voutn) vinp lin 1 10k 10k
print inoise_spectrum >> {tmp_path}/gain.txt
op
print v(voutp) v(voutn) >> {tmp_path}/gain.txt
.endc
.end
""")
    subprocess.run(["ngspice", "-b", str(deck)], check=True, capture_output=True, cwd=tmp_path)
    values = {}
    for line in (tmp_path / "gain.txt").read_text().splitlines():
        name, _, value = line.partition("=")
        if value:
            values.setdefault(name.strip(), []).append(float(value.split(",")[0]))
    expected = model_gain_db(np.array([-0.35, -0.175, 0.0, 0.175, 0.35]), KNOWN, 200e3)
    assert np.allclose(values["vdb(voutp, voutn)"], expected, atol=0.01)
    input_impedance = [value for name, value in values.items() if name.startswith("mag(")][0][0]
    assert input_impedance == pytest.approx(KNOWN["input_resistance"], rel=0.01)
    # referred to the sources, through the 1 kOhm resistors into the input resistance
    divider = abs(input_divider(10e3, KNOWN))
    assert values["inoise_spectrum"][0] == pytest.approx(KNOWN["input_noise"] / divider, rel=1e-3)
    assert values["v(voutp)"][0] == pytest.approx(0.9, abs=1e-6)
    assert values["v(voutn)"][0] == pytest.approx(0.9, abs=1e-6)


def test_fallback_records_are_counted():
    log = "\n".join([
        'binary raw file "generator.raw"',
        "Note: Transient op started",
        "Note: Transient op finished successfully",
        'binary raw file "generator.raw"',
        'binary raw file "gain.raw"',
        "Note: Transient op finished successfully",
        'binary raw file "gain.raw"',
    ])
    assert fallbacks(log) == {"generator.raw": 1, "gain.raw": 1}


@pytest.mark.parametrize("line", ["Error: no such vector ic1", "doAnalyses: TRAN:  Timestep too small",
                                  "Transient op failed"])
def test_run_fails_on_a_simulator_error(tmp_path, line):
    with pytest.raises(RuntimeError):
        run(["sh", "-c", f"echo '{line}'"], str(tmp_path), "bad.log")
    assert (tmp_path / "bad.log").read_text().strip() == line


def test_run_fails_on_a_non_zero_exit(tmp_path):
    with pytest.raises(RuntimeError, match="exit 3"):
        run(["sh", "-c", "exit 3"], str(tmp_path), "exit.log")


def test_output_resistance_follows_the_output_conductance():
    print("a 1 MOhm differential load on the model's output at both ends of the control range")
    from measure.modelfit import stage_response
    for level in (-0.35, 0.35):
        gain, side = stage_response(np.array([level]), KNOWN, 0.0)
        _, c1 = generator_currents(np.array([level]), KNOWN["a"], KNOWN["inversion_n"], KNOWN["inversion_p"])
        assert side[0] == pytest.approx(0.5 * KNOWN["output_resistance"] / c1[0] ** KNOWN["ro_exponent"], rel=1e-9)
    assert stage_response(np.array([0.0]), KNOWN, 0.0)[1][0] == pytest.approx(150e3, rel=1e-9)


@pytest.mark.parametrize("bandwidth, load_pole, expected", [
    (1.0e6, 1e12, 1.0e6),
    (1.0e6, 1.0e6 * np.sqrt(np.sqrt(2) + 1), 1.0e6 * np.sqrt(np.sqrt(2) + 1)),
])
def test_internal_pole_leaves_room_for_the_load_pole(bandwidth, load_pole, expected):
    assert internal_pole(bandwidth, load_pole) == pytest.approx(expected, rel=1e-6)


def test_load_pole_below_the_bandwidth_fails():
    with pytest.raises(ValueError, match="cannot allow"):
        internal_pole(2e6, 1e6)
