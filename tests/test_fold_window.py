import numpy as np
import pytest

from measure.__main__ import fold_margin, main
from measure.rawfile import RawFileError
from measure.showtable import read_show
from test_core_benches import figures, write_log, write_operating_points, write_raw
from test_loopgain import probe_runs

FREQUENCY = np.logspace(1, 9, 161)
LOOPS = ("vtoi_n", "vtoi_p", "ea_source", "ea_drain", "boost", "boost", "cmfb", "bias_servo", "bias_follower")


# stability bench: both boost loops driven together


def loop_with_margin(margin_deg, crossover=2e6):
    """Two-pole loop gain whose unity crossing and phase margin are set exactly."""
    first = crossover / 1000
    second = crossover / np.tan(np.radians(180 - margin_deg - np.degrees(np.arctan(1000))))
    dc = np.hypot(1, crossover / first) * np.hypot(1, crossover / second)
    return dc / ((1 + 1j * FREQUENCY / first) * (1 + 1j * FREQUENCY / second))


def write_loop(folder, name, gain):
    driver, load, current = probe_runs(gain, 1e3 + 0 * FREQUENCY, 1e6 + 0 * FREQUENCY)
    write_raw(folder / "stability.raw", [
        ("AC Analysis", {"frequency": FREQUENCY + 0j, "probe_driver": driver, "probe_load": load,
                         f"loop_{name}": np.ones_like(FREQUENCY) + 0j}),
        ("AC Analysis", {"frequency": FREQUENCY + 0j, "probe_current": current})])


def boost_modes_case(folder, cm_margins, dm_margins, modes=("cm", "dm")):
    for cm_margin, dm_margin in zip(cm_margins, dm_margins):
        for loop in LOOPS:
            write_loop(folder, loop, loop_with_margin(70.0))
        margins = {"cm": cm_margin, "dm": dm_margin}
        for mode in modes:
            write_loop(folder, f"boost_{mode}", loop_with_margin(margins[mode]))
    write_operating_points(folder / "stability_op.raw", 22 * len(cm_margins))
    write_log(folder)


@pytest.mark.parametrize("cm_margins, dm_margins", [
    ((50.0, 40.0, 60.0), (80.0, 65.0, 75.0)),
    ((60.0, 50.0, 40.0), (65.0, 75.0, 80.0)),
])
def test_stability_bench_prints_each_boost_mode_at_its_worst_level(tmp_path, monkeypatch, capsys,
                                                                   cm_margins, dm_margins):
    boost_modes_case(tmp_path, cm_margins, dm_margins)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["stability"]) == 0
    values = figures(capsys)
    assert values["pm_boost_cm_deg"] == pytest.approx(40.0, abs=0.3)
    assert values["pm_boost_dm_deg"] == pytest.approx(65.0, abs=0.3)
    for label, cm_margin, dm_margin in zip(("min", "mid", "max"), cm_margins, dm_margins):
        assert values[f"pm_boost_cm_{label}_deg"] == pytest.approx(cm_margin, abs=0.3)
        assert values[f"pm_boost_dm_{label}_deg"] == pytest.approx(dm_margin, abs=0.3)
    assert values["pm_boost_deg"] == pytest.approx(70.0, abs=0.3)


def test_stability_bench_without_a_mode_fails(tmp_path, monkeypatch, capsys):
    boost_modes_case(tmp_path, (50.0, 40.0, 60.0), (80.0, 65.0, 75.0), modes=("cm", "cm"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["stability"]) == 1
    assert "three records of loop boost_" in capsys.readouterr().err


def test_stability_bench_short_of_records_fails(tmp_path, monkeypatch, capsys):
    boost_modes_case(tmp_path, (50.0, 40.0), (80.0, 65.0))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["stability"]) == 1
    assert "records" in capsys.readouterr().err


# op bench: the fold devices' margin


def write_fold_table(path, entries):
    """A `show` table of the three fold sense copies, each (name, vds, vdsat) of a PMOS."""
    names = " ".join(f"m.{name}.msky130_fd" for name, _, _ in entries)
    vds = " ".join(f"{value:.6f}" for _, value, _ in entries)
    vdsat = " ".join(f"{value:.6f}" for _, _, value in entries)
    path.write_text(f" BSIM4v5: Berkeley Short Channel IGFET Model-4\n     device {names}\n"
                    f"        vds {vds}\n      vdsat {vdsat}\n")


@pytest.mark.parametrize("entries, expected", [
    ([("xsensefp", -0.300, -0.120), ("xsensefn", -0.290, -0.120), ("xsensefr", -0.200, -0.130)], ("XMFR", 0.070)),
    ([("xsensefp", -0.200, -0.130), ("xsensefn", -0.290, -0.120), ("xsensefr", -0.300, -0.120)], ("XMFP", 0.070)),
    ([("xsensefr", -0.100, -0.180), ("xsensefp", -0.300, -0.120), ("xsensefn", -0.290, -0.120)], ("XMFR", -0.080)),
])
def test_fold_margin_picks_the_device_with_least_room(tmp_path, entries, expected):
    write_fold_table(tmp_path / "show", entries)
    name, margin = fold_margin(read_show(tmp_path / "show"))
    assert name == expected[0]
    assert margin == pytest.approx(expected[1], abs=1e-9)


def test_fold_margin_without_the_replica_copy_fails(tmp_path):
    write_fold_table(tmp_path / "show", [("xsensefp", -0.300, -0.120), ("xsensefn", -0.290, -0.120)])
    with pytest.raises(RawFileError):
        fold_margin(read_show(tmp_path / "show"))


# window bench: the gain law at 0.30 and 0.40 V of input common mode


def window_case(folder, laws, commons=(0.30, 0.40)):
    """Write 15 records at each common mode, with gain = top + slope * (VCTRL - 0.35) in dB."""
    control = np.linspace(-0.35, 0.35, 15)
    for common, (top, slope) in zip(commons, laws):
        for level in control:
            gain = 10 ** ((top + slope * (level - 0.35)) / 20)
            write_raw(folder / "window.raw", [("AC Analysis", {
                "frequency": np.array([100e3 + 0j]), "vcm_dc": np.array([common + 0j]),
                "vctrl_dc": np.array([level + 0j]), "v(voutp)": np.array([gain / 2 + 0j]),
                "v(voutn)": np.array([-gain / 2 + 0j]), "v(inp_s)": np.array([0.5 + 0j]),
                "v(inn_s)": np.array([-0.5 + 0j])})])
    write_operating_points(folder / "window_op.raw", 15 * len(laws))
    write_log(folder)


@pytest.mark.parametrize("laws, span, top", [
    (((22.0, 50.0), (19.0, 60.0)), 35.0, 19.0),
    (((19.0, 60.0), (22.0, 50.0)), 35.0, 19.0),
])
def test_window_bench_prints_the_worse_common_mode(tmp_path, monkeypatch, capsys, laws, span, top):
    window_case(tmp_path, laws)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["window"]) == 0
    values = figures(capsys)
    assert values["span_db"] == pytest.approx(span, abs=1e-6)
    assert values["gain_max_db"] == pytest.approx(top, abs=1e-6)
    assert values["span_300mv_db"] == pytest.approx(0.7 * laws[0][1], abs=1e-6)
    assert values["gain_min_400mv_db"] == pytest.approx(laws[1][0] - 0.7 * laws[1][1], abs=1e-6)
    assert values["lin_err_300mv_db"] == pytest.approx(0.0, abs=1e-6)


def test_window_bench_with_its_common_modes_swapped_fails(tmp_path, monkeypatch, capsys):
    window_case(tmp_path, ((22.0, 50.0), (19.0, 60.0)), commons=(0.40, 0.30))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["window"]) == 1
    assert "common mode" in capsys.readouterr().err


def test_window_bench_short_of_records_fails(tmp_path, monkeypatch, capsys):
    window_case(tmp_path, ((22.0, 50.0),))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["window"]) == 1
    assert "records" in capsys.readouterr().err


def test_window_bench_garbled_record_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "window.raw").write_text("Title: test case\nPlotname: AC Analysis\nNo. Variables: x\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["window"]) == 1


# both benches refuse a record whose loops had not settled
def test_stability_bench_fails_on_an_unsettled_operating_point(tmp_path, monkeypatch, capsys):
    boost_modes_case(tmp_path, (60.0, 60.0, 60.0), (80.0, 80.0, 80.0))
    (tmp_path / "stability_op.raw").unlink()
    write_operating_points(tmp_path / "stability_op.raw", 40)
    write_operating_points(tmp_path / "stability_op.raw", 1, errors=(0.0, -0.007, 0.0, 0.0))
    write_operating_points(tmp_path / "stability_op.raw", 25)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["stability"]) != 0
    assert "ea_drain" in capsys.readouterr().err


def test_window_bench_fails_on_an_unsettled_operating_point(tmp_path, monkeypatch, capsys):
    window_case(tmp_path, ((22.0, 50.0), (19.0, 60.0)))
    (tmp_path / "window_op.raw").unlink()
    write_operating_points(tmp_path / "window_op.raw", 29)
    write_operating_points(tmp_path / "window_op.raw", 1, errors=(0.0, 0.0, 0.0, 0.0051))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["window"]) != 0
    assert "boost_n" in capsys.readouterr().err
