import shutil
from pathlib import Path

import numpy as np
import pytest

from measure.__main__ import main
from measure.noisedevices import block_shares, device_name, largest, read_contributions
from measure.rawfile import RawFileError
from test_core_benches import write_log, write_operating_points

CASES = Path(__file__).resolve().parent / "cases"

# the case lists xmo2p11 at 3.2, xm1a at 3.0, xmo2p1 at 2.4 and R1 at 1.2 uV/rtHz at the output,
# with a gain of 10 and parts that must not count twice
EXPECTED = [("xcore.xmo2p11", 320e-9, 10.24 / 26.44), ("xboost_p.xm1a", 300e-9, 9.0 / 26.44),
            ("xcore.xmo2p1", 240e-9, 5.76 / 26.44), ("xbias.xr1.rbody", 120e-9, 1.44 / 26.44)]


def check_ranking(path):
    frequency, onoise, inoise, elements = read_contributions(path)
    assert frequency == pytest.approx(200e3)
    assert len(elements) == 4
    ranked = largest(elements, onoise, inoise)
    assert [name for name, _, _ in ranked] == [name for name, _, _ in EXPECTED]
    for (_, density, share), (_, expected_density, expected_share) in zip(ranked, EXPECTED):
        assert density == pytest.approx(expected_density, rel=1e-6)
        assert share == pytest.approx(expected_share, rel=1e-6)


def test_known_contributions():
    check_ranking(CASES / "noise_devices.txt")


def test_order_of_lines_does_not_matter(tmp_path):
    lines = (CASES / "noise_devices.txt").read_text().splitlines()
    (tmp_path / "reversed.txt").write_text("\n".join(reversed(lines)) + "\n")
    check_ranking(tmp_path / "reversed.txt")


def test_largest_keeps_only_the_count_asked():
    _, onoise, inoise, elements = read_contributions(CASES / "noise_devices.txt")
    assert [name for name, _, _ in largest(elements, onoise, inoise, count=2)] == \
        ["xcore.xmo2p11", "xboost_p.xm1a"]


def test_block_shares_add_up():
    _, onoise, _, elements = read_contributions(CASES / "noise_devices.txt")
    shares = dict(block_shares(elements, onoise))
    assert shares["xcore"] == pytest.approx(16.0 / 26.44)
    assert sum(shares.values()) == pytest.approx(1.0)


def test_device_names():
    assert device_name("onoise.m.xdut.xcore.xmo2p1.msky130_fd_pr__nfet_01v8") == "xcore.xmo2p1"
    assert device_name("onoise_r.xdut.xbias.xr1.rbody") == "xbias.xr1.rbody"


def test_missing_list_fails(tmp_path):
    with pytest.raises(RawFileError, match="cannot read"):
        read_contributions(tmp_path / "absent.txt")


def test_garbled_value_fails(tmp_path):
    text = (CASES / "noise_devices.txt").read_text().replace("= 2.4000000000e-06", "= 2.4e-06x", 1)
    (tmp_path / "garbled.txt").write_text(text)
    with pytest.raises(RawFileError, match="not a number"):
        read_contributions(tmp_path / "garbled.txt")


def test_unreadable_line_fails(tmp_path):
    text = (CASES / "noise_devices.txt").read_text() + "Error: no such vector\n"
    (tmp_path / "garbled.txt").write_text(text)
    with pytest.raises(RawFileError, match="unreadable line"):
        read_contributions(tmp_path / "garbled.txt")


def test_list_missing_a_device_fails(tmp_path):
    lines = [line for line in (CASES / "noise_devices.txt").read_text().splitlines() if "xm1a" not in line]
    (tmp_path / "short.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(RawFileError, match="add up"):
        read_contributions(tmp_path / "short.txt")


def test_list_without_total_fails(tmp_path):
    lines = [line for line in (CASES / "noise_devices.txt").read_text().splitlines()
             if not line.startswith("onoise_spectrum")]
    (tmp_path / "short.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(RawFileError, match="onoise_spectrum"):
        read_contributions(tmp_path / "short.txt")


def write_noise_sweep(path, density):
    """An ASCII raw of a noise sweep from 100 to 400 kHz with a flat input density."""
    frequency = np.logspace(5, np.log10(4e5), 13)
    lines = ["Title: flat noise", "Date: Wed Dec 23 05:00:00  2026", "Plotname: Noise Spectral Density Curves",
             "Flags: real", "No. Variables: 3", f"No. Points: {frequency.size}", "Variables:",
             "\t0\tfrequency\tfrequency", "\t1\tinoise_spectrum\tvoltage", "\t2\tonoise_spectrum\tvoltage",
             "Values:"]
    for index, value in enumerate(frequency):
        lines += [f" {index}\t{value:.12e}", f"\t{density:.12e}", f"\t{10 * density:.12e}"]
    path.write_text("\n".join(lines) + "\n")
    write_operating_points(path.parent / "noise_op.raw", 1, plotname="NOISE Operating Point")
    write_log(path.parent)


def test_noise_bench_prints_the_list(monkeypatch, tmp_path, capsys):
    write_noise_sweep(tmp_path / "noise.raw", np.sqrt(26.44) * 1e-7)
    shutil.copy(CASES / "noise_devices.txt", tmp_path / "noise_devices.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["noise"]) == 0
    output = capsys.readouterr().out
    assert "vn_in_nv = 514.198" in output
    assert "1. xcore.xmo2p11: 320.00 nV/rtHz, 38.7 % of the power" in output
    assert "  4. xbias.xr1.rbody: 120.00 nV/rtHz, 5.4 % of the power" in output
    assert "  5. " not in output
    # the list lines carry no figure for a row to judge
    assert all("=" not in line for line in output.splitlines() if "nV/rtHz" in line and "vn_" not in line)


def test_noise_bench_without_the_list_fails(monkeypatch, tmp_path, capsys):
    write_noise_sweep(tmp_path / "noise.raw", np.sqrt(26.44) * 1e-7)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["noise"]) == 1
    assert "cannot read noise contributions" in capsys.readouterr().err


def test_noise_bench_with_a_list_from_another_run_fails(monkeypatch, tmp_path, capsys):
    write_noise_sweep(tmp_path / "noise.raw", 2 * np.sqrt(26.44) * 1e-7)
    shutil.copy(CASES / "noise_devices.txt", tmp_path / "noise_devices.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["noise"]) == 1
    assert "per-device run" in capsys.readouterr().err
