import numpy as np
import pytest

from measure.__main__ import loop_error_mv, main, plots_of
from measure.rawfile import RawFileError
from test_core_benches import figures_of, write_log, write_operating_points, write_raw

def run_bench(name, folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    code = main([name])
    captured = capsys.readouterr()
    return code, captured


# ac bench: 15 records of an exponential gain, 8 dB at VBIAS rising 40 dB over the range
def ac_case(folder, slope_db_per_v=40 / 0.7, mid_db=8.0):
    control = np.linspace(-0.35, 0.35, 15)
    for level in control:
        gain = 10 ** ((mid_db + slope_db_per_v * level) / 20)
        write_raw(folder / "ac.raw", [("AC Analysis", {
            "frequency": np.array([100e3 + 0j]), "vctrl_dc": np.array([level + 0j]),
            "v(voutp)": np.array([0.5 * gain * np.exp(0.3j)]), "v(voutn)": np.array([-0.5 * gain * np.exp(0.3j)]),
            "v(inp_s)": np.array([0.5 + 0j]), "v(inn_s)": np.array([-0.5 + 0j])})])
    write_operating_points(folder / "ac_op.raw", 15)
    write_log(folder)


def test_ac_bench_reads_a_known_exponential_gain(tmp_path, monkeypatch, capsys):
    print("15 records of 8 dB + 57.14 dB/V: span 40 dB, maximum 28 dB")
    ac_case(tmp_path)
    code, captured = run_bench("ac", tmp_path, monkeypatch, capsys)
    assert code == 0, captured.err
    values = figures_of(captured.out)
    assert values["span_db"] == pytest.approx(40.0, abs=0.01)
    assert values["gain_max_db"] == pytest.approx(28.0, abs=0.01)
    assert values["gain_min_db"] == pytest.approx(-12.0, abs=0.01)
    assert values["slope_db_per_v"] == pytest.approx(40 / 0.7, abs=0.05)
    assert values["lin_err_db"] == pytest.approx(0.0, abs=0.01)


def test_ac_bench_keeps_the_sign_of_a_falling_gain(tmp_path, monkeypatch, capsys):
    ac_case(tmp_path, slope_db_per_v=-30 / 0.7, mid_db=2.0)
    code, captured = run_bench("ac", tmp_path, monkeypatch, capsys)
    assert code == 0, captured.err
    values = figures_of(captured.out)
    assert values["slope_db_per_v"] == pytest.approx(-30 / 0.7, abs=0.05)
    assert values["gain_max_db"] == pytest.approx(17.0, abs=0.01)
    assert values["span_db"] == pytest.approx(30.0, abs=0.01)


def test_ac_bench_fails_on_an_unsettled_operating_point(tmp_path, monkeypatch, capsys):
    print("one operating point with D_R 6 mV off V_T, as the transient fallback leaves it")
    ac_case(tmp_path)
    (tmp_path / "ac_op.raw").unlink()
    write_operating_points(tmp_path / "ac_op.raw", 7)
    write_operating_points(tmp_path / "ac_op.raw", 1, errors=(0.0, 0.006, 0.0, 0.0))
    write_operating_points(tmp_path / "ac_op.raw", 7)
    write_log(tmp_path, fallbacks=1)
    code, captured = run_bench("ac", tmp_path, monkeypatch, capsys)
    assert code == 1
    assert "ea_drain is +6.00 mV off" in captured.err


@pytest.mark.parametrize("errors", [(-0.0049, 0.0, 0.0049, -0.004), (0.0, 0.0, 0.0, -0.0051)])
def test_operating_point_limit_is_5_mv_either_way(tmp_path, monkeypatch, capsys, errors):
    ac_case(tmp_path)
    (tmp_path / "ac_op.raw").unlink()
    write_operating_points(tmp_path / "ac_op.raw", 15, errors=errors)
    code, captured = run_bench("ac", tmp_path, monkeypatch, capsys)
    assert code == (1 if max(abs(value) for value in errors) > 0.005 else 0), captured.err


def test_ac_bench_without_its_operating_points_fails(tmp_path, monkeypatch, capsys):
    ac_case(tmp_path)
    (tmp_path / "ac_op.raw").unlink()
    code, captured = run_bench("ac", tmp_path, monkeypatch, capsys)
    assert code == 1
    assert "cannot read" in captured.err


def test_ac_bench_refuses_a_record_that_is_not_an_operating_point(tmp_path, monkeypatch, capsys):
    ac_case(tmp_path)
    (tmp_path / "ac_op.raw").unlink()
    write_operating_points(tmp_path / "ac_op.raw", 15, plotname="AC Analysis")
    code, captured = run_bench("ac", tmp_path, monkeypatch, capsys)
    assert code == 1
    assert "where an operating point belongs" in captured.err


def test_ac_bench_without_its_log_fails(tmp_path, monkeypatch, capsys):
    ac_case(tmp_path)
    (tmp_path / "run.log").unlink()
    code, captured = run_bench("ac", tmp_path, monkeypatch, capsys)
    assert code == 1
    assert "cannot read log" in captured.err


# function bench: two power-up orders, 10 mVpp in, gain stepped min, mid, max
def function_record(order, gains_db):
    time = np.arange(0, 350e-6 + 1e-9, 50e-9)
    source = 0.01 * np.sin(2 * np.pi * 100e3 * time)
    gain = np.select([time <= 150e-6, time <= 250e-6], [10 ** (gains_db[0] / 20), 10 ** (gains_db[1] / 20)],
                     10 ** (gains_db[2] / 20))
    output = gain * source
    return ("Transient Analysis", {
        "time": time, "v(voutp)": 0.9 + output / 2, "v(voutn)": 0.9 - output / 2,
        "v(inp_s)": 0.35 + source / 2, "v(inn_s)": 0.35 - source / 2,
        "order": np.full_like(time, float(order)),
        "step_ends": np.concatenate([[150e-6, 250e-6, 350e-6], np.zeros(time.size - 3)])})


@pytest.mark.parametrize("first, second", [((-5.0, 10.0, 26.0), (-6.0, 10.0, 29.0)),
                                           ((-6.0, 10.0, 29.0), (-5.0, 10.0, 26.0))])
def test_function_bench_prints_the_worse_order(tmp_path, monkeypatch, capsys, first, second):
    print(f"spans of {first[2] - first[0]:g} and {second[2] - second[0]:g} dB: the row must see 31 dB")
    write_raw(tmp_path / "function.raw", [function_record(0, first), function_record(1, second)])
    code, captured = run_bench("function", tmp_path, monkeypatch, capsys)
    assert code == 0, captured.err
    assert figures_of(captured.out)["span_db"] == pytest.approx(31.0, abs=0.05)


def test_function_bench_with_one_order_fails(tmp_path, monkeypatch, capsys):
    write_raw(tmp_path / "function.raw", [function_record(0, (-5.0, 10.0, 26.0))])
    code, captured = run_bench("function", tmp_path, monkeypatch, capsys)
    assert code == 1
    assert "1 records, not 2" in captured.err


# cm bench: signed common-mode errors, lowest and highest in both orders
def cm_records(folder, dc_errors, tone_error):
    time = np.linspace(0, 40e-6, 401)
    for error in dc_errors:
        level = np.full_like(time, 0.9 + error)
        write_raw(folder / "cm.raw", [("Transient Analysis", {
            "time": time, "v(voutp)": level + 0.01, "v(voutn)": level - 0.01, "v(vbias)": np.full_like(time, 0.9)})])
    time = np.linspace(0, 100e-6, 5001)
    side = 0.1 * np.sin(2 * np.pi * 100e3 * time)
    write_raw(folder / "cm_tone.raw", [("Transient Analysis", {
        "time": time, "v(voutp)": 0.9 + tone_error + side, "v(voutn)": 0.9 + tone_error - side,
        "v(vbias)": np.full_like(time, 0.9)})])


@pytest.mark.parametrize("dc_errors", [
    [-0.004, 0.001, 0.0, 0.0, 0.0, 0.0, 0.0, 0.002, 0.003],
    [0.003, 0.002, 0.0, 0.0, 0.0, 0.0, 0.0, 0.001, -0.004],
])
def test_cm_bench_keeps_the_sign_of_each_end(tmp_path, monkeypatch, capsys, dc_errors):
    print("common mode 4 mV under VBIAS at one level, 3 mV over at another, 1.5 mV over under the tone")
    cm_records(tmp_path, dc_errors, 0.0015)
    code, captured = run_bench("cm", tmp_path, monkeypatch, capsys)
    assert code == 0, captured.err
    values = figures_of(captured.out)
    assert values["cm_low_mv"] == pytest.approx(-4.0, abs=0.05)
    assert values["cm_high_mv"] == pytest.approx(3.0, abs=0.05)
    assert values["cm_err_mv"] == pytest.approx(4.0, abs=0.05)


def test_cm_bench_counts_the_tone_in_both_ends(tmp_path, monkeypatch, capsys):
    cm_records(tmp_path, [0.001] * 9, -0.006)
    code, captured = run_bench("cm", tmp_path, monkeypatch, capsys)
    assert code == 0, captured.err
    values = figures_of(captured.out)
    assert values["cm_low_mv"] == pytest.approx(-6.0, abs=0.05)
    assert values["cm_high_mv"] == pytest.approx(1.0, abs=0.05)
    assert values["cm_err_mv"] == pytest.approx(6.0, abs=0.05)


# offset bench: input-referred offset and the operating points of its three gains
def offset_records(folder, offset, gains, errors=(0.0, 0.0, 0.0, 0.0)):
    time = np.linspace(0, 40e-6, 401)
    for _ in range(2):
        write_raw(folder / "offset_dc.raw", [("Transient Analysis", {
            "time": time, "v(voutp)": np.full_like(time, 0.9 + offset / 2),
            "v(voutn)": np.full_like(time, 0.9 - offset / 2), "v(vbias)": np.full_like(time, 0.9)})])
    for gain in gains:
        write_raw(folder / "offset_ac.raw", [("AC Analysis", {
            "frequency": np.array([100e3 + 0j]), "v(voutp)": np.array([gain / 2 + 0j]),
            "v(voutn)": np.array([-gain / 2 + 0j]), "v(inp_s)": np.array([0.5 + 0j]),
            "v(inn_s)": np.array([-0.5 + 0j])})])
    write_operating_points(folder / "offset_op.raw", 2)
    write_operating_points(folder / "offset_op.raw", 1, errors=errors)
    write_log(folder)


@pytest.mark.parametrize("offset", [0.048, -0.048])
def test_offset_bench_refers_the_offset_to_the_input(tmp_path, monkeypatch, capsys, offset):
    print(f"{offset * 1000:+g} mV out at a gain of 24: {offset / 24 * 1000:+g} mV in")
    offset_records(tmp_path, offset, (0.25, 3.0, 24.0))
    code, captured = run_bench("offset", tmp_path, monkeypatch, capsys)
    assert code == 0, captured.err
    values = figures_of(captured.out)
    assert values["vos_out_mv"] == pytest.approx(offset * 1000, abs=0.01)
    assert values["vos_in_mv"] == pytest.approx(offset / 24 * 1000, abs=0.001)
    assert values["span_db"] == pytest.approx(20 * np.log10(96), abs=0.01)


def test_offset_bench_fails_on_a_fallback_point_that_did_not_settle(tmp_path, monkeypatch, capsys):
    print("the design review's sample: D_R 46 mV off V_T at maximum gain")
    offset_records(tmp_path, 0.01, (0.25, 3.0, 24.0), errors=(0.026, 0.046, 0.0, 0.0))
    code, captured = run_bench("offset", tmp_path, monkeypatch, capsys)
    assert code == 1
    assert "ea_source is +26.00 mV off" in captured.err


# bw and noise benches check their operating point too
def test_bw_bench_fails_on_an_unsettled_operating_point(tmp_path, monkeypatch, capsys):
    frequency = np.logspace(4, 8, 81)
    response = 20 / (1 + 1j * frequency / 1.5e6)
    write_raw(tmp_path / "bw.raw", [("AC Analysis", {
        "frequency": frequency + 0j, "v(voutp)": response / 2, "v(voutn)": -response / 2,
        "v(inp_s)": 0.5 + 0 * frequency + 0j, "v(inn_s)": -0.5 + 0 * frequency + 0j})])
    write_log(tmp_path)
    write_operating_points(tmp_path / "bw_op.raw", 1)
    code, captured = run_bench("bw", tmp_path, monkeypatch, capsys)
    assert code == 0, captured.err
    assert figures_of(captured.out)["bw_mhz"] == pytest.approx(1.5, rel=0.01)

    (tmp_path / "bw_op.raw").unlink()
    write_operating_points(tmp_path / "bw_op.raw", 1, errors=(0.0, 0.0, -0.008, 0.0))
    code, captured = run_bench("bw", tmp_path, monkeypatch, capsys)
    assert code == 1
    assert "boost_p is -8.00 mV off" in captured.err


# ports bench: known parallel RC networks at each control level
def ports_records(folder, input_networks, output_networks):
    frequency = np.array([10e3, 100e3])
    omega = 2 * np.pi * frequency
    for level, (resistance, capacitance) in zip((-0.35, 0.0, 0.35), input_networks):
        side = 1 / (1 / resistance + 1j * omega * capacitance) / 2
        pin = 0.5 * side / (1e3 + side)
        write_raw(folder / "ports_in.raw", [("AC Analysis", {
            "frequency": frequency + 0j, "vctrl_dc": np.full(2, level + 0j),
            "v(inp_s)": np.full(2, 0.5 + 0j), "v(inn_s)": np.full(2, -0.5 + 0j), "v(vinp)": pin, "v(vinn)": -pin})])
    for level, (resistance, capacitance) in zip((-0.35, 0.0, 0.35), output_networks):
        impedance = 1 / (1 / resistance + 1j * omega * capacitance)
        write_raw(folder / "ports_out.raw", [("AC Analysis", {
            "frequency": frequency + 0j, "vctrl_dc": np.full(2, level + 0j),
            "v(voutp)": 0.25 * impedance, "v(voutn)": -0.25 * impedance})])
    write_operating_points(folder / "ports_op.raw", 6)
    write_log(folder)


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_ports_bench_reads_known_networks(tmp_path, monkeypatch, capsys, order):
    print("inputs of 250, 180 and 220 kOhm with 0.35 to 0.45 pF; outputs of 60 and 400 kOhm")
    inputs = [((250e3, 0.35e-12), (180e3, 0.40e-12), (220e3, 0.45e-12))[index] for index in order]
    outputs = [((60e3, 0.6e-12), (150e3, 0.5e-12), (400e3, 0.4e-12))[index] for index in order]
    ports_records(tmp_path, inputs, outputs)
    code, captured = run_bench("ports", tmp_path, monkeypatch, capsys)
    assert code == 0, captured.err
    values = figures_of(captured.out)
    assert values["rin_kohm"] == pytest.approx(180.0, rel=1e-4)
    assert values["cin_pf"] == pytest.approx(0.45, rel=1e-4)
    assert values["rout_max_gain_kohm"] == pytest.approx(outputs[2][0] / 1e3, rel=1e-4)
    assert values["rout_min_gain_kohm"] == pytest.approx(outputs[0][0] / 1e3, rel=1e-4)


def test_ports_bench_with_a_missing_level_fails(tmp_path, monkeypatch, capsys):
    ports_records(tmp_path, [(200e3, 0.4e-12)] * 2, [(200e3, 0.4e-12)] * 3)
    code, captured = run_bench("ports", tmp_path, monkeypatch, capsys)
    assert code == 1
    assert "2 records, not 3" in captured.err


def test_ports_bench_refuses_a_negative_resistance(tmp_path, monkeypatch, capsys):
    ports_records(tmp_path, [(200e3, 0.4e-12)] * 3, [(200e3, 0.4e-12), (-50e3, 0.4e-12), (200e3, 0.4e-12)])
    code, captured = run_bench("ports", tmp_path, monkeypatch, capsys)
    assert code == 1
    assert "no positive resistive part" in captured.err


# op bench: the held nodes behind T_F's .ac are measured, not refused
@pytest.mark.parametrize("errors", [
    ((0.0, 0.0012, 0.0, 0.0), (0.0, 0.0, -0.003, 0.0), (0.0005, 0.0, 0.0, 0.0)),
    ((0.0005, 0.0, 0.0, 0.0), (0.0, 0.0, 0.0, 0.003), (0.0, -0.0012, 0.0, 0.0)),
])
def test_op_loop_error_is_the_largest_held_node_error(tmp_path, monkeypatch, capsys, errors):
    for error in errors:
        write_operating_points(tmp_path / "op_ac_op.raw", 1, errors=error)
    write_log(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    plots = plots_of("op_ac_op.raw", 3)
    assert loop_error_mv(plots, ["minimum", "mid", "maximum"]) == pytest.approx(3.0, abs=1e-9)
    assert "operating point at mid" in capsys.readouterr().out


def test_op_loop_error_needs_every_operating_point(tmp_path, monkeypatch):
    write_operating_points(tmp_path / "op_ac_op.raw", 2)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(RawFileError):
        plots_of("op_ac_op.raw", 3)
