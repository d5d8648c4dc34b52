"""Two stage models in cascade"""

import datetime
import math
import os
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from measure.gainlaw import gain_law
from measure.generator import FLOOR_C1, FLOOR_C2
from measure.model import LOG_PROBLEMS, SOURCE, model_card, response
from measure.model import read_parameters as model_parameters
from measure.modelfit import input_divider, model_gain_db, stage_response
from measure.rawfile import RawFileError, read_raw
from measure.runs import CORNERS, run_bench

BUILD = os.path.join("build", "cascade")
POINTS = 15
SPAN = 0.35
FREQUENCY = 100e3
INPUT_COMMON_MODE = 0.35
COUPLING_CAPACITANCE = 10e-12
BIAS_RESISTANCE = 1.6e6
SWEEP_START = 10.0
SWEEP_STOP = 1e9
WORKERS = 2

# law tolerance of the compiled pair, as in the model bench
LAW_TOLERANCE_DB = 0.01

FITTED = ("a", "kappa", "inversion_n", "inversion_p", "b", "gm_compression", "ro_exponent",
          "pole", "pole_exponent", "input_noise", "swing", "input_resistance", "input_capacitance",
          "output_resistance")

PRINTING = threading.Lock()

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}

DECK = """albvga two stage models in cascade at {corner}
.option num_threads=1

* supply and references
VDD vdd 0 {vdd}
VBIAS vbias 0 {half}
VCTRL vctrl vbias 0

* mixer stand-in, 1 kOhm per side at {common_mode} V common mode
VCM cm 0 {common_mode}
VINP inp_s cm dc 0 ac 0.5
VINN inn_s cm dc 0 ac -0.5
RSP inp_s vinp 1k
RSN inn_s vinn 1k

* first stage
NFIRST vdd 0 vinp vinn midp midn vctrl vbias stage

* coupling high-pass, corner {corner_hz:.6g} Hz
CCP midp secondp {capacitance}
CCN midn secondn {capacitance}
RBP secondp bias_second {resistance}
RBN secondn bias_second {resistance}
VBIAS_SECOND bias_second 0 {common_mode}

* second stage into the next filter's input
NSECOND vdd 0 secondp secondn voutp voutn vctrl vbias stage
CLP voutp 0 200f
CLN voutn 0 200f

.model stage albvga_stage {card}

.control
pre_osdi {osdi}
set appendwrite
{sweep}
.endc
.end
"""

STEP = """alter vctrl dc = {level:.6g}
ac lin 1 {frequency:g} {frequency:g}
write gain.raw v(voutp) v(voutn) v(inp_s) v(inn_s)
ac dec 40 {start:g} {stop:g}
write response.raw v(voutp) v(voutn) v(inp_s) v(inn_s)"""


def report(message, stream=None):
    """Print one progress line whole, while other corners print theirs."""
    with PRINTING:
        print(message, file=stream or sys.stdout, flush=True)


def spice_value(value):
    """A resistance or capacitance with the SPICE suffix that keeps its mantissa short."""
    for suffix, scale in sorted(SUFFIXES.items(), key=lambda item: -item[1]):
        if abs(value) >= scale:
            return f"{value / scale:.6g}{suffix}"
    return f"{value:.6g}"


def highpass_corner(resistance, capacitance):
    return 1 / (2 * math.pi * resistance * capacitance)


def highpass_db(frequency, corner):
    """Gain of a one-pole high-pass at a frequency, in dB."""
    ratio = np.asarray(frequency, dtype=float) / corner
    return 20 * np.log10(ratio) - 10 * np.log10(1 + ratio ** 2)


def interstage(control, parameters, frequency, capacitance=COUPLING_CAPACITANCE, resistance=BIAS_RESISTANCE):
    """Second stage's input over the first stage's open-circuit output, through the coupling network.

    Each side of the first stage's output sits behind its output resistance and drives the series
    capacitor into the bias resistor, half the second stage's differential input resistance and
    twice its differential input capacitance.
    """
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    _, source = stage_response(control, parameters, frequency)
    load = 1 / (1 / resistance + 2 / parameters["input_resistance"] + 2j * omega * parameters["input_capacitance"])
    return load / (source + 1 / (1j * omega * capacitance) + load)


def pair_response(control, parameters, frequency):
    """Gain of two equal stages through the coupling network, from the fixture's sources to its loads."""
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    gain, side = stage_response(control, parameters, frequency)
    load = 1 / (1 + 1j * omega * side * 200e-15)
    return (input_divider(frequency, parameters) * gain * interstage(control, parameters, frequency)
            * gain * load)


def pair_gain_db(control, parameters, frequency):
    """Gain of the pair in dB, from the model's own law."""
    return 20 * np.log10(np.abs(pair_response(control, parameters, frequency)))


def control_levels():
    """VCTRL - VBIAS at each point of the sweep, in V."""
    return np.linspace(-SPAN, SPAN, POINTS)


def read_parameters(path, corner):
    """The model bench's parameters at one corner, checked, with the generator's fixed floors."""
    stored = model_parameters(path, corner, ("vdd", *FITTED))

    # floors belong to the generator's law and are not fitted, so the file may leave them out
    defaults = {"floor_c2": FLOOR_C2, "floor_c1": FLOOR_C1}
    floors = model_parameters(path, corner, [name for name in defaults if name in stored])
    parameters = {name: float(stored[name]) for name in ("vdd", *FITTED)}
    parameters.update({name: float(floors.get(name, value)) for name, value in defaults.items()})
    if parameters["vdd"] <= 0:
        raise ValueError(f"model parameters {path} give a supply of {parameters['vdd']} V")
    return parameters


def write_deck(folder, corner, parameters, osdi):
    """Write the cascade deck of one corner and return its path."""
    sweep = "\n".join(STEP.format(level=level, frequency=FREQUENCY, start=SWEEP_START, stop=SWEEP_STOP)
                      for level in control_levels())
    card = model_card(parameters)
    text = DECK.format(corner=corner, vdd=f"{parameters['vdd']:.6g}", half=f"{parameters['vdd'] / 2:.6g}",
                       common_mode=INPUT_COMMON_MODE,
                       corner_hz=highpass_corner(BIAS_RESISTANCE, COUPLING_CAPACITANCE),
                       capacitance=spice_value(COUPLING_CAPACITANCE), resistance=spice_value(BIAS_RESISTANCE),
                       card=card, osdi=os.path.abspath(osdi), sweep=sweep)
    path = os.path.join(folder, "cascade.sp")
    with open(path, "w") as handle:
        handle.write(text)
    return path


def run_ngspice(deck):
    """Run one deck in its folder, keep its log, and fail on any error line or a non-zero exit."""
    folder = os.path.dirname(deck)
    result = subprocess.run(["ngspice", "-b", os.path.basename(deck)], cwd=folder, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)
    log = os.path.join(folder, "ngspice.log")
    with open(log, "w") as handle:
        handle.write(result.stdout)
    problems = [line for line in result.stdout.splitlines() if LOG_PROBLEMS.search(line)]
    if result.returncode != 0 or problems:
        raise RuntimeError(f"ngspice failed in {log}: " + ("; ".join(problems[:3]) or f"exit {result.returncode}"))


def band_edges(frequency, gain):
    """Lower and upper -3 dB frequencies about the peak of a band-pass response."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(gain))
    if frequency.ndim != 1 or frequency.size < 3 or magnitude.shape != frequency.shape:
        raise ValueError("a band needs at least three frequencies, one response each")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(magnitude))):
        raise ValueError("a frequency or response of the band is not a number")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0) or np.any(magnitude <= 0):
        raise ValueError("the sweep needs rising positive frequencies and a response at each")
    magnitude_db = 20 * np.log10(magnitude)
    peak = int(np.argmax(magnitude_db))
    target = magnitude_db[peak] - 3.0

    # interpolate each crossing in log frequency
    def crossing(inside, outside):
        share = (magnitude_db[inside] - target) / (magnitude_db[inside] - magnitude_db[outside])
        low, high = np.log10(frequency[inside]), np.log10(frequency[outside])
        return float(10 ** (low + share * (high - low)))

    below = np.nonzero(magnitude_db[:peak] < target)[0]
    above = np.nonzero(magnitude_db[peak:] < target)[0]
    if below.size == 0:
        raise ValueError("the gain never falls 3 dB below the band within the sweep")
    if above.size == 0:
        raise ValueError("the gain never falls 3 dB above the band within the sweep")
    return crossing(below[-1] + 1, below[-1]), crossing(peak + above[0] - 1, peak + above[0])


def summarise(control, gain_db, frequency, responses):
    """Gain law over the control points, and the band of the pair where the gain is highest."""
    law = gain_law(control, gain_db)
    top = int(np.argmax(gain_db))
    lower, upper = band_edges(frequency[top], responses[top])
    return {**law, "control_max_gain": float(control[top]), "lower_hz": lower, "upper_hz": upper}


def records(folder, name):
    plots = read_raw(os.path.join(folder, name))
    if len(plots) != POINTS:
        raise RawFileError(f"{name} holds {len(plots)} records, not {POINTS}")
    return plots


def simulate(folder, corner, parameters, osdi):
    """Sweep the pair at one corner and measure it."""

    # clear an earlier run's records, since appendwrite adds to them
    for name in ("gain.raw", "response.raw", "ngspice.log"):
        if os.path.exists(os.path.join(folder, name)):
            os.remove(os.path.join(folder, name))

    # write and run the deck
    deck = write_deck(folder, corner, parameters, osdi)
    run_ngspice(deck)

    # read the records
    control = control_levels()
    gain_db = np.array([20 * np.log10(np.abs(response(plot)[0])) for plot in records(folder, "gain.raw")])
    sweeps = records(folder, "response.raw")
    frequency = [np.real(plot["frequency"]) for plot in sweeps]
    responses = [response(plot) for plot in sweeps]

    # hold the pair to its own law before trusting the deck
    law_db = pair_gain_db(control, parameters, FREQUENCY)
    departure = float(np.abs(gain_db - law_db).max())
    if departure > LAW_TOLERANCE_DB:
        raise RuntimeError(f"the pair's gain at {corner} departs from the model's law by {departure:.3f} dB")

    result = summarise(control, gain_db, frequency, responses)
    top = int(np.argmax(gain_db))
    result.update(control=control, gain_db=gain_db, frequency=frequency[top], response=responses[top],
                  vdd=parameters["vdd"])

    # loss between the stages at 100 kHz and maximum gain, and each stage's ports there
    level = np.array([control[top]])
    result["interstage_db"] = float(-20 * np.log10(np.abs(interstage(level, parameters, FREQUENCY)[0])))
    result["output_side_kohm"] = float(stage_response(level, parameters, FREQUENCY)[1][0] / 1e3)
    return result


def run_corner(corner, osdi):
    """Fresh model parameters at one corner, then the pair; a failure comes back as its message."""
    folder = os.path.join(BUILD, corner)
    os.makedirs(folder, exist_ok=True)
    try:
        report(f"cascade: {corner}: running the model bench")
        figures, model_folder, rows = run_bench("model", corner, out=os.path.join(folder, "model"))
        if "gain_error_db" not in figures:
            raise RuntimeError(f"the model bench at {corner} printed no gain_error_db")
        parameters = read_parameters(os.path.join(model_folder, "model_parameters.json"), corner)
        report(f"cascade: {corner}: model error {figures['gain_error_db']:.3f} dB, sweeping the pair")
        result = simulate(folder, corner, parameters, osdi)
    except (RuntimeError, ValueError, RawFileError, OSError) as error:
        report(f"cascade: {corner}: failed: {error}", sys.stderr)
        return {"failure": " ".join(str(error).split())[:300]}
    result["model_error_db"] = figures["gain_error_db"]
    result["missed"] = [f"row {row}" for row in rows if ", missed" in row]
    if not rows:
        result["missed"].append("printed no row")
    report(f"cascade: {corner}: span {result['span_db']:.2f} dB, best-line error {result['lin_err_db']:.2f} dB, "
           f"band {result['lower_hz'] / 1e3:.1f} kHz to {result['upper_hz'] / 1e6:.3f} MHz, "
           f"interstage loss {result['interstage_db']:.2f} dB")
    return result


def plot(results, path):
    """Total gain against VCTRL and the response at maximum gain, one curve a corner."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (gain_axes, response_axes) = plt.subplots(1, 2, figsize=(10, 3.6), dpi=100)
    for corner, result in results.items():
        if "failure" in result:
            continue
        gain_axes.plot(result["control"] * 1e3, result["gain_db"], marker=".", label=corner)
        shown = (result["frequency"] >= 1e3) & (result["frequency"] <= 1e8)
        response_axes.semilogx(result["frequency"][shown], 20 * np.log10(np.abs(result["response"][shown])))
    gain_axes.set_xlabel("VCTRL - VBIAS (mV)")
    gain_axes.set_ylabel("total gain at 100 kHz (dB)")
    response_axes.set_xlabel("frequency (Hz)")
    response_axes.set_ylabel("total gain at maximum gain (dB)")
    response_axes.set_xlim(1e3, 1e8)
    gain_axes.legend(fontsize=8)
    for axes in (gain_axes, response_axes):
        axes.grid(True, which="both", alpha=0.3)
    figure.suptitle("Two albvga stage models (Verilog-A) in cascade, parameters fitted at each corner")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def document(results, plot_link, date):
    """Text of the cascade record."""
    corner_hz = highpass_corner(BIAS_RESISTANCE, COUPLING_CAPACITANCE)
    lines = [
        "# Two stages in cascade",
        "",
        "`make cascade` (measure/cascade.py) writes this file and its plot. Do not edit it by hand.",
        "",
        "Two copies of the Verilog-A stage model (model/albvga_stage.va, compiled by OpenVAF) are "
        "simulated in cascade in ngspice. Both stages share VCTRL and VBIAS (VDD/2 of the corner). "
        f"The first stage is driven as the transistors are in the fixture, through 1 kOhm per side at "
        f"{INPUT_COMMON_MODE} V common mode. The first stage's output sits at VBIAS, so the second "
        f"stage is coupled through a {COUPLING_CAPACITANCE * 1e12:g} pF series capacitor on each side, "
        f"with a {BIAS_RESISTANCE / 1e6:g} MOhm resistor from each second-stage input to a "
        f"{INPUT_COMMON_MODE} V source. Alone, this high-pass has its corner at {corner_hz / 1e3:.2f} kHz. "
        "The coupling parts are ideal and do not follow the corner's resistor and capacitor skew. "
        "The second stage drives 200 fF per side, and nothing else loads the first stage.",
        "",
        "Each model stage carries the ports that the model bench measured on the transistors at the same "
        "corner: a resistance and a capacitance across its inputs, and a resistance behind each output "
        "that follows the output conductance, and so 1 / I_C1 to the fitted power. The first stage's output "
        "resistance therefore works against the coupling capacitor and the second stage's input resistance "
        "in parallel with the bias resistor. This costs gain in the band and raises the lower edge above the "
        "high-pass corner alone.",
        "",
        "The model's parameters at each corner come from a fresh run of the model bench "
        f"(`signoff sim signoff/albvga.toml model`) made by the same `make cascade` run on {date}. "
        f"The floors of the generator law are not fitted and are set to {FLOOR_C2} (I_C2) and {FLOOR_C1} (I_C1). "
        f"VCTRL is swept over VBIAS +- {SPAN * 1e3:.0f} mV in {POINTS} points, and the total gain is taken "
        "at 100 kHz. The band of the pair is taken at the control point of maximum gain, 3 dB below the "
        f"peak of a sweep from {SWEEP_START:g} Hz to {SWEEP_STOP / 1e9:g} GHz. The interstage loss is the "
        "second stage's differential input over the first stage's open-circuit output, at 100 kHz and "
        "maximum gain, from the model's equations; the simulated pair follows those equations within "
        f"{LAW_TOLERANCE_DB} dB at every control point, or the corner fails.",
        "",
        "## Results",
        "",
        "| corner | VDD (V) | span (dB) | best-line error (dB) | maximum gain (dB) | minimum gain (dB) "
        "| upper -3 dB (MHz) | lower -3 dB (kHz) | interstage loss (dB) | first stage's output, a side (kOhm) "
        "| model error (dB) |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    failures = []
    for corner, result in results.items():
        if "failure" in result:
            lines.append(f"| {corner} | failed | | | | | | | | | |")
            failures.append(f"- {corner}: {result['failure']}")
            continue
        lines.append(f"| {corner} | {result['vdd']:.2f} | {result['span_db']:.2f} | {result['lin_err_db']:.2f} "
                     f"| {result['gain_max_db']:.2f} | {result['gain_min_db']:.2f} "
                     f"| {result['upper_hz'] / 1e6:.3f} | {result['lower_hz'] / 1e3:.2f} "
                     f"| {result['interstage_db']:.2f} | {result['output_side_kohm']:.0f} "
                     f"| {result['model_error_db']:.3f} |")
        failures += [f"- {corner}: the model bench {problem}" for problem in result["missed"]]
    lines += [
        "",
        "The model error is the model bench's largest gain difference between one model stage and the "
        "transistors at nine control levels that no parameter was fitted on.",
        "",
        "## Failures",
        "",
    ]
    lines += failures or ["Every corner ran, and the model bench met its row at each."]
    if plot_link is not None:
        lines += ["", "## Plot", "", f"![Total gain against VCTRL and the response at maximum gain]({plot_link})"]
    else:
        lines += ["", "No corner ran, so no plot was written."]
    return "\n".join(lines) + "\n", len(failures)


def main(arguments):
    if len(arguments) != 2:
        print("usage: python3 -m measure.cascade OUTPUT.md OUTPUT.png", file=sys.stderr)
        return 2
    document_path, plot_path = arguments

    # compile the model once for every corner
    os.makedirs(BUILD, exist_ok=True)
    osdi = os.path.join(BUILD, "albvga_stage.osdi")
    print(f"cascade: compiling {SOURCE}", flush=True)
    compiled = subprocess.run(["openvaf", SOURCE, "-o", osdi], stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True)
    if compiled.returncode != 0 or not os.path.exists(osdi):
        print(f"cascade: openvaf failed:\n{compiled.stdout}", file=sys.stderr)
        return 1

    # run the corners, three at a time to leave cores for other work
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = dict(zip(CORNERS, pool.map(lambda corner: run_corner(corner, osdi), CORNERS)))

    ran = any("failure" not in result for result in results.values())
    if ran:
        plot(results, plot_path)
    link = os.path.relpath(plot_path, os.path.dirname(os.path.abspath(document_path))) if ran else None
    text, failures = document(results, link, datetime.date.today().isoformat())
    with open(document_path, "w") as handle:
        handle.write(text)
    print(f"cascade: {failures} failure(s), written to {document_path}" + (f" and {plot_path}" if ran else ""))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
