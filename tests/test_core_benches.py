import numpy as np
import pytest

from measure.__main__ import main
from measure.gainlaw import periodic_mean
from measure.loopgain import low_frequency_gain_db
from test_loopgain import probe_runs


def write_raw(path, plots):
    """Append ngspice ASCII plots, each a (plot name, {vector: values}) pair, to a raw file."""
    with open(path, "a") as handle:
        for plotname, vectors in plots:
            names = list(vectors)
            columns = [np.asarray(vectors[name]) for name in names]
            is_complex = any(np.iscomplexobj(column) for column in columns)
            handle.write(f"Title: test case\nDate: none\nPlotname: {plotname}\n")
            handle.write(f"Flags: {'complex' if is_complex else 'real'}\n")
            handle.write(f"No. Variables: {len(names)}\nNo. Points: {len(columns[0])}\nVariables:\n")
            for index, name in enumerate(names):
                handle.write(f"\t{index}\t{name}\tvoltage\n")
            handle.write("Values:\n")
            for point in range(len(columns[0])):
                for index, column in enumerate(columns):
                    value = column[point]
                    text = f"{value.real:.15e},{value.imag:.15e}" if is_complex else f"{value:.15e}"
                    handle.write(f" {point}\t{text}\n" if index == 0 else f"\t{text}\n")


OPERATING_POINT_NODES = ("v(xdut.s_r)", "v(xdut.s_ref)", "v(xdut.d_r)", "v(xdut.v_t)", "v(xdut.dp)", "v(xdut.dn)")


def write_operating_points(path, count, plotname="AC Operating Point", errors=(0.0, 0.0, 0.0, 0.0)):
    """Operating-point records whose held nodes sit the given errors off their references."""
    s_ref, v_t = 1.3, 1.15
    values = (s_ref + errors[0], s_ref, v_t + errors[1], v_t, v_t + errors[2], v_t + errors[3])
    for _ in range(count):
        write_raw(path, [(plotname, {name: np.array([value]) for name, value in zip(OPERATING_POINT_NODES, values)})])


def write_log(folder, fallbacks=0):
    lines = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
    lines += ["Note: Transient op started", "Note: Transient op finished successfully"] * fallbacks
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def uneven_time(stop):
    # dense where the simulator would step finely, sparse elsewhere
    coarse = np.linspace(0, stop, 2001)
    fine = np.linspace(stop * 0.5, stop * 0.52, 4001)
    return np.unique(np.concatenate([coarse, fine]))


def figures(capsys):
    return figures_of(capsys.readouterr().out)


def figures_of(text):
    values = {}
    for line in text.splitlines():
        name, separator, value = line.partition(" = ")
        if separator:
            values[name] = float(value)
    return values


# time average over whole periods
def test_periodic_mean_of_offset_tone_on_uneven_steps():
    time = uneven_time(100e-6)
    signal = 0.012 + 0.2 * np.sin(2 * np.pi * 100e3 * time + 0.3)
    assert periodic_mean(time, signal, 100e3, 5) == pytest.approx(0.012, abs=2e-4)
    assert abs(np.mean(signal[time >= 50e-6]) - 0.012) > 2e-3


def test_periodic_mean_needs_the_whole_window():
    time = np.linspace(0, 20e-6, 2001)
    with pytest.raises(ValueError, match="shorter"):
        periodic_mean(time, np.zeros_like(time), 100e3, 5)


def test_periodic_mean_refuses_a_garbled_record():
    time = np.linspace(0, 100e-6, 2001)
    signal = np.zeros_like(time)
    signal[1500] = np.nan
    with pytest.raises(ValueError, match="not numbers"):
        periodic_mean(time, signal, 100e3, 5)


# loop gain at the lowest frequency
def test_low_frequency_gain_of_one_pole_loop():
    frequency = np.logspace(1, 9, 161)
    assert low_frequency_gain_db(1000 / (1 + 1j * frequency / 1e3)) == pytest.approx(60.0, abs=0.01)
    assert low_frequency_gain_db(150 / (1 + 1j * frequency / 1e5)) == pytest.approx(43.52, abs=0.01)


def test_low_frequency_gain_of_positive_feedback_fails():
    frequency = np.logspace(1, 9, 161)
    with pytest.raises(ValueError, match="not negative feedback"):
        low_frequency_gain_db(-1000 / (1 + 1j * frequency / 1e3))


def test_low_frequency_gain_of_silent_probe_fails():
    with pytest.raises(ValueError, match="not a number"):
        low_frequency_gain_db(np.array([np.nan + 0j, 1.0 + 0j]))


# common-mode bench: DC levels and the tone at maximum gain
def cm_case(folder, dc_errors, tone_error, tone_pp=0.4):
    time = np.linspace(0, 40e-6, 401)
    for error in dc_errors:
        level = np.full_like(time, 0.9 + error)
        write_raw(folder / "cm.raw", [("Transient Analysis", {
            "time": time, "v(voutp)": level, "v(voutn)": level, "v(vbias)": np.full_like(time, 0.9)})])
    time = uneven_time(100e-6)
    side = tone_pp / 4 * np.sin(2 * np.pi * 100e3 * time)
    common = 0.9 + tone_error + 0.005 * np.cos(4 * np.pi * 100e3 * time)
    write_raw(folder / "cm_tone.raw", [("Transient Analysis", {
        "time": time, "v(voutp)": common + side, "v(voutn)": common - side,
        "v(vbias)": np.full_like(time, 0.9)})])


@pytest.mark.parametrize("dc_errors, tone_error, expected", [
    ([0.001, -0.004, 0.002, 0, 0, 0, 0, 0, 0.003], -0.021, 21.0),
    ([0.001, -0.034, 0.002, 0, 0, 0, 0, 0, 0.003], 0.012, 34.0),
])
def test_cm_bench_prints_the_worse_condition(tmp_path, monkeypatch, capsys, dc_errors, tone_error, expected):
    cm_case(tmp_path, dc_errors, tone_error)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["cm"]) == 0
    output = capsys.readouterr().out
    values = figures_of(output)
    assert values["cm_err_mv"] == pytest.approx(expected, abs=0.2)
    assert f"common mode off VBIAS under the tone: {tone_error * 1000:+.2f} mV" in output
    assert "output swing under the tone: 400.0 mVpp" in output


def test_cm_bench_refuses_a_tone_of_the_wrong_size(tmp_path, monkeypatch, capsys):
    cm_case(tmp_path, [0.0] * 9, 0.0, tone_pp=0.04)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["cm"]) == 1
    assert "not about 400 mVpp" in capsys.readouterr().err


def test_cm_bench_without_its_tone_record_fails(tmp_path, monkeypatch, capsys):
    cm_case(tmp_path, [0.0] * 9, 0.0)
    (tmp_path / "cm_tone.raw").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["cm"]) == 1
    assert "cannot read" in capsys.readouterr().err


# stability bench: the common-mode loop gain, worst of three control levels


def stability_case(folder, cm_gains_db):
    frequency = np.logspace(1, 9, 161)
    loops = ("vtoi_n", "vtoi_p", "ea_source", "ea_drain", "boost", "boost", "cmfb", "bias_servo", "bias_follower",
             "boost_cm", "boost_dm")
    for level_gain_db in cm_gains_db:
        for loop in loops:
            dc = 10 ** (level_gain_db / 20) if loop == "cmfb" else 300.0
            gain = dc / ((1 + 1j * frequency / (1e6 / dc)) * (1 + 1j * frequency / 3e6))
            driver, load, current = probe_runs(gain, 1e3 + 0 * frequency, 1e6 + 0 * frequency)
            write_raw(folder / "stability.raw", [
                ("AC Analysis", {"frequency": frequency + 0j, "probe_driver": driver, "probe_load": load,
                                 f"loop_{loop}": np.ones_like(frequency) + 0j}),
                ("AC Analysis", {"frequency": frequency + 0j, "probe_current": current})])
    write_operating_points(folder / "stability_op.raw", 66)
    write_log(folder)


@pytest.mark.parametrize("cm_gains_db", [(52.0, 44.0, 61.0), (61.0, 52.0, 44.0), (44.0, 61.0, 52.0)])
def test_stability_bench_prints_the_weakest_cm_loop(tmp_path, monkeypatch, capsys, cm_gains_db):
    stability_case(tmp_path, cm_gains_db)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["stability"]) == 0
    values = figures(capsys)
    # the driver's 1 kOhm against the 1 MOhm load takes 0.009 dB off the loop
    assert values["cm_loop_gain_db"] == pytest.approx(44.0, abs=0.05)
    assert 60 < values["pm_cmfb_deg"] < 90


# offset bench: span of each sample
def offset_case(folder, gains):
    time = np.linspace(0, 40e-6, 401)
    for _ in range(2):
        write_raw(folder / "offset_dc.raw", [("Transient Analysis", {
            "time": time, "v(voutp)": np.full_like(time, 0.93), "v(voutn)": np.full_like(time, 0.91),
            "v(vbias)": np.full_like(time, 0.9)})])
    for gain in gains:
        write_raw(folder / "offset_ac.raw", [("AC Analysis", {
            "frequency": np.array([100e3 + 0j]), "v(voutp)": np.array([gain / 2 + 0j]),
            "v(voutn)": np.array([-gain / 2 + 0j]), "v(inp_s)": np.array([0.5 + 0j]),
            "v(inn_s)": np.array([-0.5 + 0j])})])
    write_operating_points(folder / "offset_op.raw", 3)
    write_log(folder)


def test_offset_bench_prints_span_and_offset(tmp_path, monkeypatch, capsys):
    offset_case(tmp_path, (0.5, 3.0, 20.0))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["offset"]) == 0
    values = figures(capsys)
    assert values["span_db"] == pytest.approx(20 * np.log10(40), abs=0.01)
    assert values["vos_out_mv"] == pytest.approx(20.0, abs=0.01)
    assert values["cm_err_mv"] == pytest.approx(20.0, abs=0.01)


def test_offset_bench_keeps_the_sign_of_a_falling_law(tmp_path, monkeypatch, capsys):
    offset_case(tmp_path, (20.0, 3.0, 0.5))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["offset"]) == 0
    assert figures(capsys)["span_db"] == pytest.approx(-20 * np.log10(40), abs=0.01)


def test_offset_bench_with_a_missing_gain_record_fails(tmp_path, monkeypatch, capsys):
    offset_case(tmp_path, (0.5, 3.0))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["offset"]) == 1
    assert "2 records, not 3" in capsys.readouterr().err
