import pytest

from measure.__main__ import i_m_source_margin
from measure.rawfile import RawFileError
from measure.showtable import read_show


def write_sinks(path, vds, vdsat):
    names = [f"m.xdut.xbias.xmni{unit}.ms" for unit in range(1, len(vds) + 1)]
    path.write_text("     device " + " ".join(names) + "\n"
                    "        vds " + " ".join(f"{value:g}" for value in vds) + "\n"
                    "      vdsat " + " ".join(f"{value:g}" for value in vdsat) + "\n")
    return read_show(path)


@pytest.mark.parametrize("vds", [[0.233, 0.30, 0.30, 0.40], [0.40, 0.30, 0.30, 0.233]])
def test_smallest_sink_margin_in_either_order(tmp_path, vds):
    print("I_M source margin, worst sink first and last")
    devices = write_sinks(tmp_path / "show.txt", vds, [0.11, 0.11, 0.11, 0.11])
    assert i_m_source_margin(devices) == pytest.approx(0.123)


def test_negative_drain_voltages_count_by_magnitude(tmp_path):
    devices = write_sinks(tmp_path / "show.txt", [-0.5, -0.5, -0.5, -0.2], [-0.1, -0.1, -0.1, -0.15])
    assert i_m_source_margin(devices) == pytest.approx(0.05)


def test_missing_sink_fails(tmp_path):
    devices = write_sinks(tmp_path / "show.txt", [0.3, 0.3, 0.3], [0.1, 0.1, 0.1])
    with pytest.raises(RawFileError, match="0 devices"):
        i_m_source_margin(devices)
