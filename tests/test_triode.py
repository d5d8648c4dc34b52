import numpy as np
import pytest

from measure.triode import floor_fit, overdrive, triode_margin


def levels():
    return np.array([1.0e-6, 5.0e-6, 15.0e-6])


def test_floor_of_known_resistor_and_offset():
    print("fitting Vds = 11 kOhm * I_C2 + 1.5 mV")
    resistance, floor = floor_fit(levels(), 11e3 * levels() + 1.5e-3)
    assert resistance == pytest.approx(11e3, rel=1e-9)
    assert floor == pytest.approx(1.5e-3, abs=1e-9)


def test_floor_keeps_its_sign():
    print("fitting Vds = 11 kOhm * I_C2 - 1.5 mV")
    assert floor_fit(levels(), 11e3 * levels() - 1.5e-3)[1] == pytest.approx(-1.5e-3, abs=1e-9)



def test_floor_in_any_order_of_levels():
    order = [2, 0, 1]
    vds = 11e3 * levels() + 1.5e-3
    assert floor_fit(levels()[order], vds[order])[1] == pytest.approx(1.5e-3, abs=1e-9)


@pytest.mark.parametrize("current, vds", [
    ([1e-6, 5e-6], [0.012, 0.056]),
    ([1e-6, 5e-6, float("nan")], [0.012, 0.056, 0.166]),
    ([1e-6, 5e-6, 15e-6], [0.012, 0.056]),
    ([1e-6, -5e-6, 15e-6], [0.012, 0.056, 0.166]),
    ([5e-6, 5.1e-6, 5.2e-6], [0.056, 0.057, 0.058]),
])
def test_garbled_levels_fail(current, vds):
    with pytest.raises(ValueError):
        floor_fit(current, vds)


def test_overdrive_and_margin_of_a_pmos_entry():
    device = {"vgs": -0.795, "vth": -0.457, "vds": -0.166, "vdsat": -0.291}
    assert overdrive(device) == pytest.approx(0.338)
    assert triode_margin(device) == pytest.approx(0.125)


def test_margin_of_a_device_past_its_triode_region_is_negative():
    assert triode_margin({"vds": 0.30, "vdsat": 0.25}) == pytest.approx(-0.05)
