import numpy as np
import pytest

from measure.__main__ import main
from measure.offsets import held_offset

NODES = ["v(xdut.s_r)", "v(xdut.s_ref)", "v(xdut.d_r)", "v(xdut.v_t)", "v(xdut.dp)", "v(xdut.dn)"]


def settling(offset, points=201):
    """A held node that rings for the first quarter and then sits offset above its reference."""
    time = np.linspace(0, 20e-6, points)
    reference = 1.2 + 0 * time
    held = reference + offset + 5e-3 * np.exp(-time / 1e-6) * np.cos(2 * np.pi * 1e6 * time)
    return time, held, reference


@pytest.mark.parametrize("offset", [0.4e-3, -0.4e-3, 2e-6])
def test_known_offset_and_sign(offset):
    assert held_offset(*settling(offset)) == pytest.approx(offset, abs=1e-7)


def test_node_still_moving_fails():
    time, held, reference = settling(0.0)
    held = held + 0.3e-3 * time / time[-1]
    with pytest.raises(ValueError, match="not settled"):
        held_offset(time, held, reference)


def test_values_that_are_not_numbers_fail():
    time, held, reference = settling(0.0)
    held[150] = np.nan
    with pytest.raises(ValueError, match="not numbers"):
        held_offset(time, held, reference)


def write_records(path, levels, offsets, points=101):
    """An ASCII raw of settled transients, one record a control level."""
    time = np.linspace(0, 20e-6, points)
    lines = []
    for level in levels:
        reference_s, reference_t = 1.30, 1.15
        columns = [time, level + 0 * time,
                   reference_s + offsets["ea_source"] + 0 * time, reference_s + 0 * time,
                   reference_t + offsets["ea_drain"] + 0 * time, reference_t + 0 * time,
                   reference_t + offsets["boost_p"] + 0 * time, reference_t + offsets["boost_n"] + 0 * time]
        names = ["time", "vctrl_dc"] + NODES
        lines += ["Title: amplifier offsets", "Date: Wed Dec 23 05:00:00  2026",
                  "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
                  f"No. Points: {points}", "Variables:"]
        lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
        lines.append("Values:")
        for point in range(points):
            lines.append(f" {point}\t{columns[0][point]:.12e}")
            lines += [f"\t{column[point]:.12e}" for column in columns[1:]]
    path.write_text("\n".join(lines) + "\n")


OFFSETS = {"ea_source": 0.3e-3, "ea_drain": -0.2e-3, "boost_p": 0.5e-3, "boost_n": -0.7e-3}


def test_bench_prints_each_amplifier(monkeypatch, tmp_path, capsys):
    write_records(tmp_path / "amplifiers.raw", (-0.35, 0.0, 0.35), OFFSETS)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["amplifiers"]) == 0
    output = capsys.readouterr().out
    assert "ea_source_offset_mv = 0.3\n" in output
    assert "ea_drain_offset_mv = -0.2\n" in output
    assert "boost_p_offset_mv = 0.5\n" in output
    assert "boost_n_offset_mv = -0.7\n" in output
    assert "boost_n_offset_max_mv = -0.7\n" in output
    assert "offset_worst_mv = 0.7\n" in output


def test_bench_with_levels_out_of_order_fails(monkeypatch, tmp_path, capsys):
    write_records(tmp_path / "amplifiers.raw", (0.0, -0.35, 0.35), OFFSETS)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["amplifiers"]) == 1
    assert "where -0.35 V belongs" in capsys.readouterr().err


def test_bench_with_a_missing_record_fails(monkeypatch, tmp_path, capsys):
    write_records(tmp_path / "amplifiers.raw", (-0.35, 0.0), OFFSETS)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["amplifiers"]) == 1
    assert "2 records, not 3" in capsys.readouterr().err


def test_bench_without_a_run_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["amplifiers"]) == 1
    assert "cannot read" in capsys.readouterr().err
