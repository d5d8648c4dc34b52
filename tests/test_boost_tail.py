import numpy as np
import pytest

from measure.__main__ import main
from measure.loopgain import phase_margin

FREQUENCY = np.logspace(1, 9, 161)


def loop(second_pole):
    return 1e4 / ((1 + 1j * FREQUENCY / 1e3) * (1 + 1j * FREQUENCY / second_pole))


def probe_runs(gain, driver_impedance=5e3, load_impedance=20e3):
    """Both runs of a series probe between a driver of gain -A and its load."""
    ratio = driver_impedance / load_impedance
    v_load = -1 / (1 + gain + ratio)
    v_driver = 1 + v_load
    node = 1 / (1 / load_impedance + (1 + gain) / driver_impedance)
    return v_driver, v_load, node / load_impedance + 0 * gain


def record(names, columns):
    lines = ["Title: tail loop", "Date: Wed Dec 23 05:00:00  2026", "Plotname: AC Analysis",
             "Flags: complex", f"No. Variables: {len(names) + 1}", f"No. Points: {FREQUENCY.size}",
             "Variables:", "\t0\tfrequency\tfrequency"]
    lines += [f"\t{index + 1}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for point, frequency in enumerate(FREQUENCY):
        lines.append(f" {point}\t{frequency:.12e},0.0")
        lines += [f"\t{np.real(column[point]):.12e},{np.imag(column[point]):.12e}" for column in columns]
    return lines


def write_runs(path, second_poles):
    lines = []
    for probe, pole in second_poles:
        driver, load, current = probe_runs(loop(pole))
        lines += record(["probe_driver", "probe_load", f"loop_{probe}"], [driver, load, 1 + 0 * driver])
        lines += record(["probe_current"], [current])
    path.write_text("\n".join(lines) + "\n")


def margin(pole):
    return phase_margin(FREQUENCY, loop(pole) * 20e3 / 25e3)


@pytest.mark.parametrize("worse", ["tailp", "tailn"])
def test_worst_side_and_level(monkeypatch, tmp_path, capsys, worse):
    poles = []
    for level_pole in (20e6, 60e6, 60e6):
        for probe in ("tailp", "tailn"):
            poles.append((probe, level_pole if probe == worse else 60e6))
    write_runs(tmp_path / "boost_tail.raw", poles)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["boost_tail"]) == 0
    output = capsys.readouterr().out
    figure = float(output.split("pm_boost_tail_deg = ")[1].split()[0])
    assert figure == pytest.approx(margin(20e6), abs=0.01)
    assert margin(20e6) < margin(60e6) - 10
    better = "tailn" if worse == "tailp" else "tailp"
    assert float(output.split(f"pm_{better}_deg = ")[1].split()[0]) == pytest.approx(margin(60e6), abs=0.01)


def test_missing_records_fail(monkeypatch, tmp_path, capsys):
    write_runs(tmp_path / "boost_tail.raw", [("tailp", 60e6), ("tailn", 60e6)])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["boost_tail"]) == 1
    assert "4 records, not 12" in capsys.readouterr().err


def test_one_side_missing_fails(monkeypatch, tmp_path, capsys):
    write_runs(tmp_path / "boost_tail.raw", [("tailp", 60e6)] * 6)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["boost_tail"]) == 1
    assert "three records of loop" in capsys.readouterr().err
