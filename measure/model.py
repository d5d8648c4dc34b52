"""Stage model against the transistors at one corner"""

import json
import os
import re
import subprocess
import sys

import numpy as np

from measure.bandwidth import bandwidth
from measure.generator import FLOOR_C1, FLOOR_C2
from measure.modelfit import (LOAD_CAPACITANCE, fit_generator, fit_gm_compression, fit_pole, fit_ro_exponent,
                              gain_error_db, generator_currents, internal_pole, model_gain_db, model_response,
                              output_conductance, output_side_resistance)
from measure.offsets import SETTLED_SPREAD, amplifier_offsets
from measure.operating import check_operating_points, judge_errors
from measure.ports import input_impedance, parallel_rc
from measure.rawfile import RawFileError, read_raw

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCE = os.path.join(ROOT, "model", "albvga_stage.va")
POINTS = 9
SPAN = 0.35
MIDDLE = POINTS // 2
FREQUENCY = 100e3
OVERDRIVE = 0.2
OVERDRIVE_TOLERANCE = 1e-3

# The model is held against the transistors at levels that no parameter was fitted on: the eight
# midpoints between fitted levels, and a quarter step above the minimum, where the floor terms bend the law.
FITTED_LEVELS = np.linspace(-SPAN, SPAN, POINTS)
CHECK_LEVELS = np.sort(np.append((FITTED_LEVELS[:-1] + FITTED_LEVELS[1:]) / 2,
                                 FITTED_LEVELS[0] + (FITTED_LEVELS[1] - FITTED_LEVELS[0]) / 4))
OPERATING_POINT = "v(xdut.s_r) v(xdut.s_ref) v(xdut.d_r) v(xdut.v_t) v(xdut.dp) v(xdut.dn)"
LOG_PROBLEMS = re.compile(r"error|aborted|no convergence|timestep too small|transient op failed", re.IGNORECASE)

PARAMETERS_FILE = "model_parameters.json"


class ParametersError(ValueError):
    """A model parameters file that is missing, garbled, of another corner or short of a number."""


def read_parameters(path, corner, names):
    """The parameters that this bench wrote at one corner, each of names checked as a finite number."""
    try:
        with open(path) as handle:
            stored = json.load(handle)
    except OSError as error:
        raise ParametersError(f"cannot read model parameters {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise ParametersError(f"model parameters {path} are not valid JSON: {error}") from None
    if not isinstance(stored, dict):
        raise ParametersError(f"model parameters {path} hold no table of parameters")
    if stored.get("corner") != corner:
        raise ParametersError(f"model parameters {path} are for corner {stored.get('corner')!r}, not {corner}")

    # every parameter asked for must be a finite number
    missing = [name for name in names if name not in stored]
    if missing:
        raise ParametersError(f"model parameters {path} lack {', '.join(missing)}")
    for name in names:
        value = stored[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not np.isfinite(value):
            raise ParametersError(f"model parameter {name} in {path} is not a number: {value!r}")
    return stored


OUTPUT_C1 = " + ".join([f"@m.xdut.xvtoi.xmor{index}.msky130_fd_pr__nfet_01v8_lvt[id]" for index in (1, 2, 3)]
                       + [f"@m.xdut.xvtoi.xmoc{index}.msky130_fd_pr__nfet_01v8_lvt[id]" for index in range(1, 17)])

SWEEP = f"""let points = {POINTS}
let index = 0
while index < points
  let level = -{SPAN} + index * {2 * SPAN} / (points - 1)
  alter vctrl dc = level
"""

TRANSISTORS = """albvga blocks for the stage model
.option num_threads=1
.option keepopinfo
.include {header}
.include {netlist}
.include {root}/cells/albvga.spice
.include {root}/benches/fixture.spice

* output current probes
IZP 0 voutp dc 0 ac 0
IZN 0 voutn dc 0 ac 0

.control
set appendwrite
* ngspice falls back to a transient from zero where an operating point fails. Run it for 150 us
* so that the replica loops settle.
optran 1 1 1 100n 150u 0
{sweep}
  * generator currents
  op
  let vctrl_dc = level
  let ic1 = {output_c1}
  let ic2 = @r.xdut.xbias.xr1.rbody[i]
  write generator.raw vctrl_dc ic1 ic2 {operating_point}

  * gain from the inputs
  alter vinp acmag = 0.5
  alter vinn acmag = -0.5
  alter izp acmag = 0
  alter izn acmag = 0
  ac lin 1 100k 100k
  write gain.raw v(voutp) v(voutn) v(inp_s) v(inn_s) v(vinp) v(vinn)
  setplot previous
  write model_op.raw {operating_point}

  * output impedance from the probes
  alter vinp acmag = 0
  alter vinn acmag = 0
  alter izp acmag = 0.5
  alter izn acmag = -0.5
  ac lin 1 100k 100k
  write impedance.raw v(voutp) v(voutn)
  setplot previous
  write model_op.raw {operating_point}
  let index = index + 1
end

* gain at the levels that no parameter is fitted on
alter izp acmag = 0
alter izn acmag = 0
alter vinp acmag = 0.5
alter vinn acmag = -0.5
foreach level {check_levels}
  alter vctrl dc = $level
  ac lin 1 100k 100k
  write check.raw v(voutp) v(voutn) v(inp_s) v(inn_s)
  setplot previous
  write model_op.raw {operating_point}
end

* responses at both ends of the control range
alter izp acmag = 0
alter izn acmag = 0
alter vinp acmag = 0.5
alter vinn acmag = -0.5
alter vctrl dc = -{span}
ac dec 20 10k 2g
write response.raw v(voutp) v(voutn) v(inp_s) v(inn_s)
setplot previous
write model_op.raw {operating_point}
alter vctrl dc = {span}
ac dec 20 10k 200meg
write response.raw v(voutp) v(voutn) v(inp_s) v(inn_s)
setplot previous
write model_op.raw {operating_point}

* input noise at maximum gain, source resistors quiet
alter rsp noisy = 0
alter rsn noisy = 0
* without a summary count the spectrum stays the current plot
noise v(voutp, voutn) vinp lin 1 200k 200k
write noise.raw inoise_spectrum
setplot previous
write model_op.raw {operating_point}

* differential output limit, overdriven at maximum gain
* An op with the inputs' DC altered can fall back to a transient that keeps the sources' waveform
* values, the undriven point. The overdrive therefore ramps in over 20 us from the settled point and
* is held.
alter @vinp[pulse] = [ 0 {half_overdrive} 1u 20u 20u 1 2 ]
alter @vinn[pulse] = [ 0 -{half_overdrive} 1u 20u 20u 1 2 ]
tran 100n 60u
write swing.raw v(voutp) v(voutn) v(inp_s) v(inn_s) {operating_point}
.endc
.end
"""

MODEL = """albvga stage model
.option num_threads=1

* supply, references and the fixture's source and load
VDD vdd 0 {vdd}
VBIAS vbias 0 {half}
VCTRL vctrl vbias 0
VCM cm 0 0.35
VINP inp_s cm dc 0 ac 0.5
VINN inn_s cm dc 0 ac -0.5
RSP inp_s vinp 1k
RSN inn_s vinn 1k
NSTAGE vdd 0 vinp vinn voutp voutn vctrl vbias stage
CLP voutp 0 200f
CLN voutn 0 200f
.model stage albvga_stage {parameters}

.control
pre_osdi {osdi}
set appendwrite
foreach level {check_levels}
  alter vctrl dc = $level
  ac lin 1 100k 100k
  write model_gain.raw v(voutp) v(voutn) v(inp_s) v(inn_s)
end
alter vctrl dc = {span}
ac dec 20 10k 200meg
write model_response.raw v(voutp) v(voutn) v(inp_s) v(inn_s)
.endc
.end
"""


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise RuntimeError(f"{name} is not set; run the model bench through signoff")
    return value


def run(command, folder, log_name):
    """Run one command in the run folder, keep its log, and fail on an error; return the log."""
    print(f"model: running {' '.join(command)}", flush=True)
    result = subprocess.run(["stdbuf", "-oL", *command], cwd=folder, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)
    with open(os.path.join(folder, log_name), "w") as handle:
        handle.write(result.stdout)
    problems = [line for line in result.stdout.splitlines() if LOG_PROBLEMS.search(line)]
    if result.returncode != 0 or problems:
        raise RuntimeError(f"{command[0]} failed in {folder}/{log_name}: "
                           + ("; ".join(problems[:3]) or f"exit {result.returncode}"))
    return result.stdout


def fallbacks(log):
    """Records whose operating point came from ngspice's transient fallback, with their count."""
    found, pending = {}, False
    for line in log.splitlines():
        if "Transient op finished successfully" in line:
            pending = True
        match = re.search(r'raw file "(.*)"', line)
        if match and pending:
            found[match.group(1)] = found.get(match.group(1), 0) + 1
            pending = False
    return found


def response(plot):
    return (plot["v(voutp)"] - plot["v(voutn)"]) / (plot["v(inp_s)"] - plot["v(inn_s)"])


def records(folder, name, count):
    plots = read_raw(os.path.join(folder, name))
    if len(plots) != count:
        raise RawFileError(f"{name} holds {len(plots)} records, not {count}")
    return plots


def measure_blocks(folder):
    """Figures of the transistor run that the model takes its parameters from."""
    generator = records(folder, "generator.raw", POINTS)
    control = np.array([float(np.real(plot["vctrl_dc"][0])) for plot in generator])
    if not np.allclose(control, FITTED_LEVELS, atol=1e-6):
        raise RawFileError("generator.raw does not hold the fitted control levels")
    ic1 = np.array([float(np.real(plot["ic1"][0])) for plot in generator])
    ic2 = np.array([float(np.real(plot["ic2"][0])) for plot in generator])
    gains = records(folder, "gain.raw", POINTS)
    gain = np.array([np.abs(response(plot)[0]) for plot in gains])
    check = np.array([np.abs(response(plot)[0]) for plot in records(folder, "check.raw", CHECK_LEVELS.size)])

    # differential output impedance under 1 A into VOUTP and out of VOUTN, at 100 kHz
    impedance = np.array([2 * (plot["v(voutp)"][0] - plot["v(voutn)"][0])
                          for plot in records(folder, "impedance.raw", POINTS)])
    output_resistance, _ = parallel_rc(impedance, FREQUENCY)

    # differential input impedance at VCTRL = VBIAS, at 100 kHz
    middle = gains[MIDDLE]
    input_resistance, input_capacitance = parallel_rc(
        input_impedance(middle["v(inp_s)"], middle["v(inn_s)"], middle["v(vinp)"], middle["v(vinn)"])[0], FREQUENCY)

    ends = records(folder, "response.raw", 2)
    noise = records(folder, "noise.raw", 1)[0]
    swing = output_limit(records(folder, "swing.raw", 1)[0])
    return {
        "control": control, "ic1": ic1, "ic2": ic2, "gain_db": 20 * np.log10(gain),
        "check_db": 20 * np.log10(check), "output_resistance": output_resistance,
        "input_resistance": float(input_resistance), "input_capacitance": float(input_capacitance),
        "bandwidth_min_gain": bandwidth(np.real(ends[0]["frequency"]), response(ends[0])),
        "bandwidth_max_gain": bandwidth(np.real(ends[1]["frequency"]), response(ends[1])),
        "input_noise": float(np.abs(noise["inoise_spectrum"][0])),
        "swing": swing,
    }


def check_blocks(folder):
    """Fail where an operating point of the transistor run has not settled."""
    generator = records(folder, "generator.raw", POINTS)
    check_operating_points(generator, [f"generator op, VCTRL {level * 1000:+.1f} mV from VBIAS"
                                       for level in FITTED_LEVELS])
    labels = [f"{kind}, VCTRL {level * 1000:+.1f} mV from VBIAS" for level in FITTED_LEVELS
              for kind in ("gain", "output impedance")]
    labels += [f"gain, VCTRL {level * 1000:+.1f} mV from VBIAS" for level in CHECK_LEVELS]
    labels += ["response at minimum gain", "response at maximum gain", "noise at maximum gain"]
    check_operating_points(records(folder, "model_op.raw", len(labels)), labels)

    check_overdrive(records(folder, "swing.raw", 1)[0])


def check_overdrive(plot):
    """Fail where the overdriven transient does not end settled, with its differential DC at the sources."""
    # the point must hold its input, or it is another operating point
    applied = float(np.real(plot["v(inp_s)"][-1] - plot["v(inn_s)"][-1]))
    if not abs(applied - OVERDRIVE) <= OVERDRIVE_TOLERANCE:
        raise ValueError(f"the overdriven point holds {applied * 1000:+.1f} mV of differential input at its "
                         f"sources, not {OVERDRIVE * 1000:+.0f} mV, so its output is not the stage's limit")

    # held nodes over the last half, each settled and at its reference
    judge_errors(amplifier_offsets(plot), "the last half of the overdriven transient at maximum gain")
    output_limit(plot)


def output_limit(plot):
    """Differential output over the last half of the overdriven transient, settled and of the input's sign."""
    time = np.real(plot["time"])
    output = np.real(plot["v(voutp)"] - plot["v(voutn)"])
    window = output[time >= time[-1] / 2]
    if window.size < 2 or not np.all(np.isfinite(window)):
        raise ValueError("the overdriven transient has no settled half to read")
    spread = float(window.max() - window.min())
    if spread > SETTLED_SPREAD:
        raise ValueError(f"the overdriven output moves {spread * 1000:.2f} mV over the last half, "
                         "so it has not settled")
    limit = float(window.mean())
    if limit <= 0:
        raise ValueError(f"the overdriven output is {limit:+.4f} V against a positive input, so the inputs or the "
                         "outputs are swapped")
    return limit


def fit(blocks):
    """Every parameter of the model from the block figures."""
    control = blocks["control"]
    parameters = fit_generator(control, blocks["ic1"], blocks["ic2"])

    # triode pair and output stage, from the Norton transconductance and the output resistance
    resistance = blocks["output_resistance"]
    transconductance = 10 ** (blocks["gain_db"] / 20) / resistance
    parameters["gm_compression"] = fit_gm_compression(control, blocks["ic2"], transconductance)
    parameters["ro_exponent"] = fit_ro_exponent(control, blocks["ic1"], resistance)

    # ports: the output resistance at VCTRL = VBIAS follows the model's output conductance elsewhere
    parameters["output_resistance"] = float(resistance[MIDDLE])
    parameters["input_resistance"] = blocks["input_resistance"]
    parameters["input_capacitance"] = blocks["input_capacitance"]

    # pole behind the output resistance, whose own pole into the bench's load is taken out at each end
    _, c1 = generator_currents(control[[-1, 0]], parameters["a"], parameters["inversion_n"],
                               parameters["inversion_p"])
    conductance = output_conductance(c1, parameters["ro_exponent"])
    load_poles = 1 / (2 * np.pi * output_side_resistance(conductance, parameters) * LOAD_CAPACITANCE)
    inner = [internal_pole(blocks[name], load_pole)
             for name, load_pole in zip(("bandwidth_max_gain", "bandwidth_min_gain"), load_poles)]
    pole, exponent = fit_pole(conductance[0], conductance[1], inner[0], inner[1])
    parameters["pole"] = pole
    parameters["pole_exponent"] = exponent
    parameters["floor_c2"] = FLOOR_C2
    parameters["floor_c1"] = FLOOR_C1
    parameters["input_noise"] = blocks["input_noise"]
    parameters["swing"] = blocks["swing"]

    # gain constant last, from VCTRL = VBIAS alone, through the ports and poles in the bench fixture
    parameters["b"] = 1.0
    unit = float(np.abs(model_response(np.array([0.0]), parameters, FREQUENCY))[0])
    parameters["b"] = float(10 ** (blocks["gain_db"][MIDDLE] / 20) / unit)
    return parameters


MODEL_PARAMETERS = ("a", "kappa", "floor_c2", "floor_c1", "inversion_n", "inversion_p", "b", "gm_compression",
                    "ro_exponent", "pole", "pole_exponent", "input_noise", "swing", "input_resistance",
                    "input_capacitance", "output_resistance")


def model_card(parameters):
    return " ".join(f"{name}={parameters[name]:.6g}" for name in MODEL_PARAMETERS)


def main():
    folder = environment("SIGNOFF_DIR")
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    vdd = float(environment("SIGNOFF_VDD"))
    corner = environment("SIGNOFF_CORNER")
    check_levels = " ".join(f"{level:.6g}" for level in CHECK_LEVELS)

    # compile the model into this run's folder
    osdi = os.path.join(folder, "albvga_stage.osdi")
    run(["openvaf", SOURCE, "-o", osdi], folder, "openvaf.log")

    # simulate the blocks on transistors
    with open(os.path.join(folder, "transistors.sp"), "w") as handle:
        handle.write(TRANSISTORS.format(header=header, netlist=netlist, root=ROOT, sweep=SWEEP,
                                        output_c1=OUTPUT_C1, span=SPAN, operating_point=OPERATING_POINT,
                                        check_levels=check_levels, half_overdrive=OVERDRIVE / 2))
    log = run(["ngspice", "-b", "transistors.sp"], folder, "transistors.log")
    for name, count in fallbacks(log).items():
        print(f"note: {count} record(s) of {name} rest on ngspice's transient operating point, settled for 150 us")
    check_blocks(folder)
    blocks = measure_blocks(folder)
    parameters = fit(blocks)

    # simulate the model with those parameters
    with open(os.path.join(folder, "model.sp"), "w") as handle:
        handle.write(MODEL.format(vdd=vdd, half=vdd / 2, parameters=model_card(parameters), osdi=osdi,
                                  check_levels=check_levels, span=SPAN))
    run(["ngspice", "-b", "model.sp"], folder, "model.log")
    model_db = np.array([20 * np.log10(np.abs(response(plot)[0]))
                         for plot in records(folder, "model_gain.raw", CHECK_LEVELS.size)])
    law_db = model_gain_db(CHECK_LEVELS, parameters, FREQUENCY)
    if np.abs(model_db - law_db).max() > 0.01:
        raise RuntimeError("the compiled model's gain departs from its own equations by more than 0.01 dB")
    model_response_record = records(folder, "model_response.raw", 1)[0]
    model_bandwidth = bandwidth(np.real(model_response_record["frequency"]), response(model_response_record))

    # compare at the levels that no parameter was fitted on
    for level, transistor, model in zip(CHECK_LEVELS, blocks["check_db"], model_db):
        print(f"VCTRL {level * 1000:+.1f} mV from VBIAS: transistors {transistor:.3f} dB, "
              f"model {model:.3f} dB, error {model - transistor:+.3f} dB")
    error, worst = gain_error_db(model_db, blocks["check_db"])
    print(f"largest error at VCTRL {CHECK_LEVELS[worst] * 1000:+.1f} mV from VBIAS")

    # the fitted levels, for reference
    fitted_db = model_gain_db(FITTED_LEVELS, parameters, FREQUENCY)
    fitted_error, _ = gain_error_db(fitted_db, blocks["gain_db"])
    print(f"largest error at the fitted levels, from the model's equations: {fitted_error:.3f} dB")
    with open(os.path.join(folder, PARAMETERS_FILE), "w") as handle:
        json.dump({"written_by": "the model bench, measure/model.py", "corner": corner, "vdd": vdd,
                   **{key: float(value) for key, value in parameters.items()}}, handle, indent=1)

    print(f"gain_error_db = {error:.6g}")
    for name in ("a", "kappa", "b"):
        print(f"{name} = {parameters[name]:.6g}")
    print(f"pole_mhz = {parameters['pole'] / 1e6:.6g}")
    print(f"input_noise_nv = {parameters['input_noise'] * 1e9:.6g}")
    print("other parameters: " + ", ".join(f"{name} {parameters[name]:.4g}" for name in (
        "inversion_n", "inversion_p", "gm_compression", "ro_exponent", "pole_exponent", "generator_residual_db",
        "swing")))
    print(f"ports: input {parameters['input_resistance'] / 1e3:.1f} kOhm and "
          f"{parameters['input_capacitance'] * 1e12:.3f} pF, output {parameters['output_resistance'] / 1e3:.1f} kOhm "
          "at VCTRL = VBIAS, differential, 100 kHz")
    print(f"bandwidth at maximum gain: transistors {blocks['bandwidth_max_gain'] / 1e6:.3f} MHz, "
          f"model {model_bandwidth / 1e6:.3f} MHz; at minimum gain, transistors "
          f"{blocks['bandwidth_min_gain'] / 1e6:.3f} MHz")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, RawFileError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
