import shutil
from pathlib import Path

import pytest

from measure.__main__ import main

CASES = Path(__file__).resolve().parent / "cases"


def test_unknown_bench_is_refused(capsys):
    assert main(["nobench"]) == 2
    assert "usage" in capsys.readouterr().err


def test_missing_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert main(["ac"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_missing_raw_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["bw"]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_garbled_raw_fails(monkeypatch, tmp_path, capsys):
    shutil.copy(CASES / "garbled_ascii_raw.txt", tmp_path / "ac.raw")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["ac"]) == 1
    assert "not a number" in capsys.readouterr().err


def test_short_record_count_fails(monkeypatch, tmp_path, capsys):
    # one complete ngspice AC record stands for a loop that stopped after its first point
    text = (CASES / "garbled_ascii_raw.txt").read_text().replace("No. Points: 3", "No. Points: 1")
    text = text.split(" 1\t1.0471285480509e+03")[0]
    (tmp_path / "ac.raw").write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["ac"]) == 1
    assert "1 records, not 15" in capsys.readouterr().err


def ascii_raw(plotname, names, rows):
    lines = ["Title: albvga start-up case", "Date: Wed Dec 23 05:00:00  2026", f"Plotname: {plotname}",
             "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for index, row in enumerate(rows):
        lines.append(f" {index}\t{row[0]:.12e}")
        lines += [f"\t{value:.12e}" for value in row[1:]]
    return "\n".join(lines) + "\n"


def write_startup_case(folder, final_current):
    # the hold ends at 2 us; the tracker settles with 1 us and the reference with 0.5 us
    (folder / "startup_op.raw").write_text(ascii_raw("Operating Point", ["tracker", "reference", "s_ref"],
                                                     [[4e-6, 3e-6, 1.15]]))
    rows = []
    for step in range(200):
        time = step * 1e-7
        free = max(time - 2e-6, 0.0)
        current = final_current * (1 - 2.718281828 ** (-free / 1e-6))
        reference = 3e-6 * (1 - 2.718281828 ** (-free / 0.5e-6))
        rows.append([time, 1.0 if time <= 2e-6 + 1e-12 else 0.0, current, reference, 1.15 * current / 4e-6])
    (folder / "startup.raw").write_text(ascii_raw("Transient Analysis",
                                                  ["time", "held", "tracker", "reference", "s_ref"], rows))


def test_startup_from_zero_reaches_its_operating_point(monkeypatch, tmp_path, capsys):
    write_startup_case(tmp_path, 4e-6)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["startup"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["release_us"]) == pytest.approx(2.0)
    assert float(printed["tracker_initial_ua"]) == 0.0
    assert float(printed["reference_initial_ua"]) == 0.0
    assert float(printed["tracker_ratio"]) == pytest.approx(1.0, abs=1e-6)
    assert float(printed["reference_ratio"]) == pytest.approx(1.0, abs=1e-6)
    assert float(printed["tracker_settle_us"]) == pytest.approx(4.7, abs=0.1)
    assert float(printed["reference_settle_us"]) == pytest.approx(2.35, abs=0.1)


def test_startup_that_ends_elsewhere_fails(monkeypatch, tmp_path, capsys):
    write_startup_case(tmp_path, 2e-6)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["startup"]) == 1
    assert "settling band" in capsys.readouterr().err


def test_startup_without_its_hold_record_fails(monkeypatch, tmp_path, capsys):
    write_startup_case(tmp_path, 4e-6)
    text = (tmp_path / "startup.raw").read_text().replace("\theld\t", "\tother\t")
    (tmp_path / "startup.raw").write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["startup"]) != 0
