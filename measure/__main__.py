"""Figures of one bench run, printed as name = value"""

import os
import sys

import numpy as np

from measure.bandwidth import bandwidth
from measure.gainlaw import gain_law, periodic_mean, tone_amplitude
from measure.generator import FLOOR_C1, FLOOR_C2, end_y, fit_y
from measure.loopgain import low_frequency_gain_db, phase_margin, tian_loop_gain
from measure.noisedevices import block_shares, largest, read_contributions
from measure.offsets import AMPLIFIERS, amplifier_offsets
from measure.operating import check_operating_points, report_fallbacks
from measure.ports import input_impedance, output_impedance, parallel_rc
from measure.rawfile import RawFileError, read_raw
from measure.showtable import instance, read_show, saturation_margins
from measure.startup import release_index, settle_time
from measure.stats import worst_distance, worst_high, worst_low
from measure.thd import thd_db
from measure.triode import floor_fit, overdrive, triode_margin


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise RawFileError("SIGNOFF_DIR is not set, so there is no run to measure")
    return folder


def plots_of(name, count=None):
    plots = read_raw(os.path.join(run_folder(), name))
    if count is not None and len(plots) != count:
        raise RawFileError(f"{name} holds {len(plots)} records, not {count}")
    return plots


def scalar(plot, name):
    return float(np.real(plot[name][0]))


def differential_gain(plot):
    output = plot["v(voutp)"] - plot["v(voutn)"]
    source = plot["v(inp_s)"] - plot["v(inn_s)"]
    return np.abs(output / source)


def show(name, value):
    print(f"{name} = {value:.6g}")


def loop_error_mv(plots, labels):
    """Largest held-node error over the operating points, in mV, each printed, and any fallback noted."""
    worst = check_operating_points(plots, labels, limit=None)
    report_fallbacks(run_folder())
    return worst * 1000


def settled_operating_points(name, labels):
    """Check the replica and boost nodes of each analysis' operating point, and note any fallback."""
    check_operating_points(plots_of(name, len(labels)), labels)
    report_fallbacks(run_folder())


# gain law over the control range
def bench_ac():
    plots = plots_of("ac.raw", 15)
    control = [scalar(plot, "vctrl_dc") for plot in plots]
    settled_operating_points("ac_op.raw", [f"VCTRL {level * 1000:+.0f} mV from VBIAS" for level in control])
    gain_db = [20 * np.log10(differential_gain(plot)[0]) for plot in plots]
    for level, gain in zip(control, gain_db):
        print(f"gain at VCTRL {level * 1000:+.0f} mV from VBIAS: {gain:.2f} dB")
    figures = gain_law(control, gain_db)
    for name in ("span_db", "gain_max_db", "gain_min_db", "lin_err_db", "slope_db_per_v"):
        show(name, figures[name])


# gain law at the two edges of the input common-mode window
WINDOW_COMMON_MODES = (0.30, 0.40)


def bench_window():
    plots = plots_of("window.raw", 15 * len(WINDOW_COMMON_MODES))
    spans, maxima = [], []
    for position, common in enumerate(WINDOW_COMMON_MODES):
        sweep = plots[15 * position:15 * (position + 1)]
        if any(abs(scalar(plot, "vcm_dc") - common) > 1e-6 for plot in sweep):
            raise RawFileError(f"window.raw does not hold 15 records at {common * 1000:.0f} mV "
                               "of input common mode in its place")
        control = [scalar(plot, "vctrl_dc") for plot in sweep]
        gain_db = [20 * np.log10(differential_gain(plot)[0]) for plot in sweep]
        figures = gain_law(control, gain_db)
        label = f"{common * 1000:.0f}mv"
        for name in ("span", "gain_max", "gain_min", "lin_err"):
            show(f"{name}_{label}_db", figures[f"{name}_db"])
        spans.append(figures["span_db"])
        maxima.append(figures["gain_max_db"])
    settled_operating_points("window_op.raw", [f"{common * 1000:.0f} mV in, VCTRL {index + 1} of 15"
                                               for common in WINDOW_COMMON_MODES for index in range(15)])
    show("span_db", worst_low(spans))
    show("gain_max_db", worst_low(maxima))


# bandwidth at maximum gain
def bench_bw():
    plot = plots_of("bw.raw", 1)[0]
    settled_operating_points("bw_op.raw", ["maximum gain"])
    frequency = np.real(plot["frequency"])
    response = (plot["v(voutp)"] - plot["v(voutn)"]) / (plot["v(inp_s)"] - plot["v(inn_s)"])
    print(f"gain at 10 kHz: {20 * np.log10(np.abs(response[0])):.2f} dB")
    show("bw_mhz", bandwidth(frequency, response) / 1e6)


# input-referred noise at 200 kHz
def bench_noise():
    plot = plots_of("noise.raw", 1)[0]
    settled_operating_points("noise_op.raw", ["maximum gain"])
    frequency = np.real(plot["frequency"])
    if not frequency[0] <= 200e3 <= frequency[-1]:
        raise ValueError("the noise sweep does not cover 200 kHz")
    density = np.abs(plot["inoise_spectrum"])
    show("vn_in_nv", float(np.interp(200e3, frequency, density)) * 1e9)
    output = np.abs(plot["onoise_spectrum"])
    print(f"output noise at 200 kHz: {float(np.interp(200e3, frequency, output)) * 1e9:.1f} nV/rtHz")
    report_noise_devices(os.path.join(run_folder(), "noise_devices.txt"),
                         float(np.interp(200e3, frequency, density)))


# largest noise sources, as plain lines that no row reads
def report_noise_devices(path, inoise_sweep):
    frequency, onoise, inoise, elements = read_contributions(path)
    if abs(frequency - 200e3) > 1.0:
        raise ValueError(f"the per-device noise is at {frequency:g} Hz, not 200 kHz")
    if abs(inoise - inoise_sweep) > 0.02 * inoise_sweep:
        raise ValueError(f"the per-device run gives {inoise * 1e9:.2f} nV/rtHz at the input, "
                         f"the sweep {inoise_sweep * 1e9:.2f}")
    print(f"largest noise sources at 200 kHz, referred to the input ({inoise * 1e9:.1f} nV/rtHz in all):")
    for rank, (name, density, share) in enumerate(largest(elements, onoise, inoise), start=1):
        print(f"  {rank}. {name}: {density * 1e9:.2f} nV/rtHz, {share * 100:.1f} % of the power")
    blocks = ", ".join(f"{block} {share * 100:.1f} %" for block, share in block_shares(elements, onoise)
                       if share >= 0.005)
    print(f"noise power by block: {blocks}")


# distortion at both ends of the control range
def bench_thd():
    plots = plots_of("thd.raw", 2)
    for plot, name in zip(plots, ("thd_max_gain_db", "thd_min_gain_db")):
        time = np.real(plot["time"])
        output = np.real(plot["v(voutp)"] - plot["v(voutn)"])
        label = name[len("thd_"):-len("_db")].replace("_", " ")
        print(f"output swing at {label}: {2 * tone_amplitude(time, output, 100e3, 5) * 1000:.1f} mVpp")
        show(name, thd_db(time, output, 100e3, 5))


# output common mode over the control range
def settled_mean(plot, values):
    time = np.real(plot["time"])
    return float(np.mean(np.real(values)[time >= time[-1] / 2]))


def common_mode_error(plot):
    return settled_mean(plot, (plot["v(voutp)"] + plot["v(voutn)"]) / 2 - plot["v(vbias)"])


def bench_cm():
    errors = [common_mode_error(plot) for plot in plots_of("cm.raw", 9)]
    print(f"common mode off VBIAS over the control range: {worst_low(errors) * 1000:+.2f} to "
          f"{worst_high(errors) * 1000:+.2f} mV")

    # repeat at maximum gain under a 400 mVpp output tone
    tone = plots_of("cm_tone.raw", 1)[0]
    time = np.real(tone["time"])
    swing = 2 * tone_amplitude(time, np.real(tone["v(voutp)"] - tone["v(voutn)"]), 100e3, 5)
    print(f"output swing under the tone: {swing * 1000:.1f} mVpp")
    if not 0.3 <= swing <= 0.5:
        raise ValueError(f"the tone at maximum gain swings {swing * 1000:.0f} mVpp, not about 400 mVpp")
    common = np.real((tone["v(voutp)"] + tone["v(voutn)"]) / 2 - tone["v(vbias)"])
    errors.append(periodic_mean(time, common, 100e3, 5))
    print(f"common mode off VBIAS under the tone: {errors[-1] * 1000:+.2f} mV")

    # signed ends, then the distance that the row judges
    show("cm_low_mv", worst_low(errors) * 1000)
    show("cm_high_mv", worst_high(errors) * 1000)
    show("cm_err_mv", worst_distance(errors, 0.0) * 1000)


# supply power over the control range
def bench_power():
    powers = [settled_mean(plot, -plot["i(vdd)"] * plot["v(vdd)"]) for plot in plots_of("power.raw", 9)]
    show("power_mw", worst_high(powers) * 1000)
    print(f"lowest power over the control range: {worst_low(powers) * 1000:.4f} mW")


# offset, common mode and gain of one mismatch sample
def bench_offset():
    settled = plots_of("offset_dc.raw", 2)
    errors = [common_mode_error(plot) for plot in settled]
    show("cm_err_mv", worst_distance(errors, 0.0) * 1000)
    offset = settled_mean(settled[1], settled[1]["v(voutp)"] - settled[1]["v(voutn)"])
    show("vos_out_mv", offset * 1000)

    plots = plots_of("offset_ac.raw", 3)
    settled_operating_points("offset_op.raw", ["VCTRL minimum", "VCTRL mid", "VCTRL maximum"])
    gains = [20 * np.log10(differential_gain(plot)[0]) for plot in plots]
    print(f"gain at VCTRL mid: {gains[1]:.2f} dB")
    show("gain_min_db", gains[0])
    show("gain_max_db", gains[2])
    show("span_db", gains[2] - gains[0])

    # output offset at maximum gain, referred to the input through the gain there
    show("vos_in_mv", offset / 10 ** (gains[2] / 20) * 1000)


# differential input and output impedance at three control levels
def bench_ports():
    inputs = plots_of("ports_in.raw", 3)
    outputs = plots_of("ports_out.raw", 3)
    labels = ("minimum", "mid", "maximum")
    settled_operating_points("ports_op.raw", [f"{kind} at VCTRL {label}" for label in labels
                                              for kind in ("input drive", "output drive")])
    figures = {}
    for label, level, record, output in zip(labels, (-0.35, 0.0, 0.35), inputs, outputs):
        for plot in (record, output):
            if abs(scalar(plot, "vctrl_dc") - level) > 1e-6:
                raise RawFileError(f"a ports record holds VCTRL - VBIAS = {scalar(plot, 'vctrl_dc'):g} V "
                                   f"where {level:g} V belongs")
        frequency = np.real(record["frequency"])
        if not np.allclose(frequency, (10e3, 100e3)) or not np.allclose(np.real(output["frequency"]), frequency):
            raise RawFileError("a ports record is not at 10 kHz and 100 kHz")
        resistance_in, capacitance_in = parallel_rc(
            input_impedance(record["v(inp_s)"], record["v(inn_s)"], record["v(vinp)"], record["v(vinn)"]), frequency)
        resistance_out, capacitance_out = parallel_rc(output_impedance(output["v(voutp)"], output["v(voutn)"]),
                                                      frequency)
        for index, hertz in enumerate(("10 kHz", "100 kHz")):
            print(f"VCTRL {label}, {hertz}: input {resistance_in[index] / 1e3:.1f} kOhm and "
                  f"{capacitance_in[index] * 1e12:.3f} pF, output {resistance_out[index] / 1e3:.1f} kOhm and "
                  f"{capacitance_out[index] * 1e12:.3f} pF, differential")
        figures[label] = (resistance_in[0], capacitance_in[1], resistance_out[0])

    # resistances at 10 kHz, capacitance at 100 kHz where its current is ten times larger
    show("rin_kohm", worst_low([value[0] for value in figures.values()]) / 1e3)
    show("cin_pf", worst_high([value[1] for value in figures.values()]) * 1e12)
    show("rout_max_gain_kohm", figures["maximum"][2] / 1e3)
    show("rout_min_gain_kohm", figures["minimum"][2] / 1e3)


# input offsets of the four amplifiers, each held node against its reference
def bench_amplifiers():
    plots = plots_of("amplifiers.raw", 3)
    offsets = {}
    for plot, label, level in zip(plots, ("min", "mid", "max"), (-0.35, 0.0, 0.35)):
        if abs(scalar(plot, "vctrl_dc") - level) > 1e-6:
            raise RawFileError(f"amplifiers.raw holds VCTRL - VBIAS = {scalar(plot, 'vctrl_dc'):g} V "
                               f"where {level:g} V belongs")
        for name, value in amplifier_offsets(plot).items():
            offsets[(name, label)] = value
            show(f"{name}_offset_{label}_mv", value * 1000)
    for name, _, _ in AMPLIFIERS:
        show(f"{name}_offset_mv", offsets[(name, "mid")] * 1000)
    show("offset_worst_mv", max(abs(value) for value in offsets.values()) * 1000)


# phase margin of every loop
# every break point of the stability bench in its run order
STABILITY_BREAKS = ("vtoi_n", "vtoi_p", "ea_source", "ea_drain", "boost_p", "boost_n", "cmfb",
                    "bias_servo", "bias_follower", "boost_cm", "boost_dm")


def bench_stability():
    # three control levels, nine break points and both boosts together in two modes, two injections each
    plots = plots_of("stability.raw", 66)
    margins = {}
    cm_gains = []
    for voltage_run, current_run in zip(plots[0::2], plots[1::2]):
        loop = [name for name in voltage_run.names if name.startswith("loop_")]
        if len(loop) != 1:
            raise RawFileError("a stability record does not name its loop")
        name = loop[0][len("loop_"):]
        frequency = np.real(voltage_run["frequency"])
        gain = tian_loop_gain(voltage_run["probe_driver"], voltage_run["probe_load"],
                              current_run["probe_current"])
        margins.setdefault(name, []).append(phase_margin(frequency, gain))
        if name == "cmfb":
            cm_gains.append(low_frequency_gain_db(gain))
    labels = [f"VCTRL {level}, {loop}, {injection} injection"
              for level in ("minimum", "mid", "maximum")
              for loop in STABILITY_BREAKS
              for injection in ("voltage", "current")]
    settled_operating_points("stability_op.raw", labels)
    for name in ("vtoi_n", "vtoi_p", "ea_source", "ea_drain", "boost", "cmfb", "bias_servo", "bias_follower"):
        if name not in margins:
            raise RawFileError(f"stability.raw has no record of loop {name}")
        show(f"pm_{name}_deg", min(margins[name]))

    # boost loops driven together, each mode at every control level
    for name in ("boost_cm", "boost_dm"):
        if len(margins.get(name, [])) != 3:
            raise RawFileError(f"stability.raw does not hold three records of loop {name}")
        for label, margin in zip(("min", "mid", "max"), margins[name]):
            show(f"pm_{name}_{label}_deg", margin)
        show(f"pm_{name}_deg", min(margins[name]))
    show("cm_loop_gain_db", worst_low(cm_gains))


# tail loop inside each boost amplifier
def bench_boost_tail():
    # three control levels, two boosts, two injections each
    plots = plots_of("boost_tail.raw", 12)
    margins = {}
    for voltage_run, current_run in zip(plots[0::2], plots[1::2]):
        loop = [name for name in voltage_run.names if name.startswith("loop_")]
        if len(loop) != 1:
            raise RawFileError("a tail-loop record does not name its loop")
        frequency = np.real(voltage_run["frequency"])
        gain = tian_loop_gain(voltage_run["probe_driver"], voltage_run["probe_load"],
                              current_run["probe_current"])
        margins.setdefault(loop[0][len("loop_"):], []).append(phase_margin(frequency, gain))
    for name in ("tailp", "tailn"):
        if len(margins.get(name, [])) != 3:
            raise RawFileError(f"boost_tail.raw does not hold three records of loop {name}")
        show(f"pm_{name}_deg", min(margins[name]))
    show("pm_boost_tail_deg", min(min(values) for values in margins.values()))


# whole circuit from power-up
def bench_function():
    plots = plots_of("function.raw", 2)
    spans = []
    for plot in plots:
        order = int(round(scalar(plot, "order")))
        time = np.real(plot["time"])
        output = np.real(plot["v(voutp)"] - plot["v(voutn)"])
        source = np.real(plot["v(inp_s)"] - plot["v(inn_s)"])
        edges = np.real(plot["step_ends"])
        gains = []
        for label, stop in zip(("min", "mid", "max"), edges):
            window = time <= stop
            gain = 20 * np.log10(tone_amplitude(time[window], output[window], 100e3, 5)
                                 / tone_amplitude(time[window], source[window], 100e3, 5))
            print(f"order {order}, VCTRL {label}: gain {gain:.2f} dB")
            gains.append(gain)
        spans.append(max(gains) - min(gains))
        print(f"order {order}: span {spans[-1]:.2f} dB")
    show("span_db", worst_low(spans))


# generator currents over the control range
def bench_vtoi():
    plots = plots_of("vtoi.raw", 15)
    control = np.linspace(-0.35, 0.35, len(plots))
    ic1 = np.array([settled_mean(plot, plot["ic1"]) for plot in plots])
    ic2 = np.array([settled_mean(plot, plot["ic2"]) for plot in plots])
    if np.any(ic1 <= 0) or np.any(ic2 <= 0):
        raise ValueError("a generator current is not positive")
    for level, current1, current2 in zip(control, ic1, ic2):
        print(f"VCTRL - VBIAS = {level * 1000:+.0f} mV: I_C1 {current1 * 1e6:.3f} uA, I_C2 {current2 * 1e6:.3f} uA")
    figures = gain_law(control, 20 * np.log10(ic2 / ic1))
    show("ratio_span_db", figures["span_db"])
    show("ratio_lin_err_db", figures["lin_err_db"])
    show("ratio_slope_db_per_v", figures["slope_db_per_v"])
    for name, values in (("ic1", ic1), ("ic2", ic2)):
        for label, index in (("min", 0), ("mid", 7), ("max", 14)):
            show(f"{name}_{label}_ua", values[index] * 1e6)
    show("ratio_mid", ic2[7] / ic1[7])

    # y of the whole law, and of each pair from its own end currents
    y, kappa = fit_y(control, ic2 / ic1)
    show("y", y)
    show("kappa", kappa)
    show("y_n", end_y(ic2[-1] / ic2[0], FLOOR_C2))
    show("y_p", end_y(ic1[0] / ic1[-1], FLOOR_C1))


# the four IBP_CORE sinks in vga_bias, which set I_M through the core's diode
I_M_SINKS = tuple(f"m.xdut.xbias.xmni{unit}" for unit in range(1, 5))


def i_m_source_margin(devices):
    """Smallest |Vds| - |Vdsat| of I_M's source sinks, in volts; each sink must be listed once."""
    margins = []
    for name in I_M_SINKS:
        sink = instance(devices, name)
        margins.append(abs(sink["vds"]) - abs(sink["vdsat"]))
    return min(margins)


# sense copies of the fold devices, read for the one with least room above Vdsat
FOLD_COPIES = {"XMFP": "m.xsensefp", "XMFN": "m.xsensefn", "XMFR": "m.xsensefr"}


def fold_margin(devices):
    """(device, |Vds| - |Vdsat| in volts) of the fold device with the smallest margin."""
    margins = []
    for name, path in FOLD_COPIES.items():
        parameters = instance(devices, path)
        margins.append((name, abs(parameters["vds"]) - abs(parameters["vdsat"])))
    return min(margins, key=lambda item: item[1])


# operating points at three control levels
def bench_op():
    levels = plots_of("op_dc.raw", 3)
    signals = plots_of("op_ac.raw", 3)
    # the loops behind T_F's .ac, judged by the op_loop_error row so that the other figures still print
    loop_error = loop_error_mv(plots_of("op_ac_op.raw", 3), ["VCTRL minimum", "VCTRL mid", "VCTRL maximum"])
    folder = run_folder()
    worst_vtoi = (np.inf, "")
    worst_fold = (np.inf, "")
    amplifier_low = amplifier_high = np.inf
    overdrives, currents, pair_vds, resistor_drops = [], [], [], []
    source_margins = []

    for index, (label, level, signal) in enumerate(zip(("min", "mid", "max"), levels, signals)):
        devices = read_show(os.path.join(folder, f"show_{index}"))

        # triode pair, both sides
        triode = instance(devices, "m.xsensep")
        other = instance(devices, "m.xsensen")
        show(f"vov_{label}_mv", overdrive(triode) * 1000)
        show(f"vds_{label}_mv", abs(triode["vds"]) * 1000)
        overdrives += [overdrive(triode), overdrive(other)]
        drain = signal["v(xdut.dp)"] - signal["v(xdut.dn)"]
        gate = signal["v(vinp)"] - signal["v(vinn)"]
        show(f"t_f_{label}", 1 + triode["gds"] / triode["gm"] * float(np.real(drain[0] / gate[0])))

        # Vds against I_C2 and the drop across R1
        currents.append(settled_mean(level, level["i_r1"]))
        pair_vds.append((abs(triode["vds"]) + abs(other["vds"])) / 2)
        resistor_drops.append(settled_mean(level, level["v(xdut.s_ref)"] - level["v(xdut.v_t)"]))
        show(f"i_c2_{label}_ua", currents[-1] * 1e6)
        show(f"vds_offset_{label}_mv", (pair_vds[-1] - resistor_drops[-1]) * 1000)
        if label == "max":
            show("triode_margin_mv", min(triode_margin(triode), triode_margin(other)) * 1000)

        # fold devices' room above Vdsat
        name, margin = fold_margin(devices)
        show(f"fold_margin_{label}_mv", margin * 1000)
        if margin < worst_fold[0]:
            worst_fold = (margin, f"{name} at VCTRL {label}")

        # fixed current into each fold drain
        for side in ("p", "n"):
            show(f"i_m_{side}_{label}_ua", abs(instance(devices, f"m.xsensem{side}")["id"]) * 1e6)

        # I_M's source in saturation
        source_margins.append(i_m_source_margin(devices))
        show(f"i_m_source_margin_{label}_mv", source_margins[-1] * 1000)

        # amplifier outputs against their range
        supply = settled_mean(level, level["v(vdd)"])
        for node in ("v3", "vc_r", "vcp", "vcn"):
            value = settled_mean(level, level[f"v(xdut.{node})"])
            amplifier_low = min(amplifier_low, value - 0.2)
            amplifier_high = min(amplifier_high, supply - 0.3 - value)

        # generator devices in saturation
        name, margin = min(saturation_margins(devices, "m.xdut.xvtoi."), key=lambda item: item[1])
        if margin < worst_vtoi[0]:
            worst_vtoi = (margin, f"{name} at VCTRL {label}")

        # common-mode amplifier balance
        balance = level["v(voutp)"] + level["v(voutn)"] - 2 * level["v(vbias)"]
        show(f"dda_input_{label}_mv", settled_mean(level, balance) * 1000)

    show("loop_error_mv", loop_error)
    show("vov_low_mv", worst_low(overdrives) * 1000)
    show("vov_high_mv", worst_high(overdrives) * 1000)

    # the floor c of the pair's Vds, and of the drop across R1 alone
    resistance, floor = floor_fit(currents, pair_vds)
    show("r1_fit_kohm", resistance / 1000)
    show("vds_floor_mv", floor * 1000)
    show("vds_floor_abs_mv", abs(floor) * 1000)
    show("r1_floor_mv", floor_fit(currents, resistor_drops)[1] * 1000)

    show("i_m_source_margin_mv", min(source_margins) * 1000)
    show("ea_out_low_margin_mv", amplifier_low * 1000)
    show("ea_out_high_margin_mv", amplifier_high * 1000)
    print(f"worst generator device: {worst_vtoi[1]}")
    show("vtoi_margin_mv", worst_vtoi[0] * 1000)
    print(f"worst fold device: {worst_fold[1]}")
    show("fold_margin_mv", worst_fold[0] * 1000)


# bias start-up from the loops' own zero-current state
def bench_startup():
    settled = plots_of("startup_op.raw", 1)[0]
    record = plots_of("startup.raw", 1)[0]
    time = np.real(record["time"])
    release = release_index(time, np.real(record["held"]))
    show("release_us", time[release] * 1e6)

    # each self-set current: nothing while held, its operating point after release
    for name in ("tracker", "reference"):
        target = scalar(settled, name)
        values = np.real(record[name])
        if target <= 0:
            raise ValueError(f"the settled {name} current is not positive")
        show(f"{name}_settled_ua", target * 1e6)
        show(f"{name}_initial_ua", abs(values[release]) * 1e6)
        show(f"{name}_ratio", values[-1] / target)
        settled_at = settle_time(time[release:], values[release:], target, 0.01)
        show(f"{name}_settle_us", (settled_at - time[release]) * 1e6)

    s_ref = np.real(record["s_ref"])
    show("s_ref_error_mv", (s_ref[-1] - scalar(settled, "s_ref")) * 1000)


# early voltage of the output devices against their current
def bench_devices():
    for name, device in (("devices_n.raw", "n"), ("devices_p.raw", "p")):
        plot = plots_of(name)[0]
        for length in ("05", "10"):
            current = np.abs(np.real(plot[f"{device}{length}_id"]))
            conductance = np.real(plot[f"{device}{length}_gds"])
            for target in (3e-6, 12e-6, 48e-6, 120e-6):
                if not current.min() < target < current.max():
                    raise ValueError(f"the sweep of {device}{length} does not reach {target * 1e6:g} uA")
                order = np.argsort(current)
                ratio = np.interp(target, current[order], (conductance / current)[order])
                show(f"va_{device}{length}_{target * 1e6:.0f}u", 1 / ratio)


BENCHES = {
    "ac": bench_ac,
    "window": bench_window,
    "bw": bench_bw,
    "noise": bench_noise,
    "thd": bench_thd,
    "cm": bench_cm,
    "power": bench_power,
    "offset": bench_offset,
    "ports": bench_ports,
    "amplifiers": bench_amplifiers,
    "stability": bench_stability,
    "boost_tail": bench_boost_tail,
    "function": bench_function,
    "devices": bench_devices,
    "vtoi": bench_vtoi,
    "op": bench_op,
    "startup": bench_startup,
}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: python3 -m measure {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        BENCHES[arguments[0]]()
    except (RawFileError, ValueError) as error:
        print(f"measure {arguments[0]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
