import numpy as np
import pytest

from measure.generator import FLOOR_C1, FLOOR_C2, end_y, fit_y, law


def control():
    return np.linspace(-0.35, 0.35, 15)


def test_y_and_kappa_of_an_ideal_law():
    print("fitting the ideal law at y = 0.7, kappa = 1.3")
    y, kappa = fit_y(control(), 1.3 * law(0.7 * control() / 0.35))
    assert y == pytest.approx(0.7, abs=1e-6)
    assert kappa == pytest.approx(1.3, rel=1e-6)


def test_half_the_control_step_gives_half_the_y():
    y, _ = fit_y(control(), law(0.35 * control() / 0.35))
    assert y == pytest.approx(0.35, abs=1e-6)


def test_falling_law_gives_negative_y():
    y, _ = fit_y(control(), law(-0.6 * control() / 0.35))
    assert y == pytest.approx(-0.6, abs=1e-6)


@pytest.mark.parametrize("ratio", [
    np.full(14, 2.0),
    np.where(np.arange(15) == 3, np.nan, 2.0),
    np.where(np.arange(15) == 3, -1.0, 2.0),
])
def test_garbled_ratios_fail(ratio):
    with pytest.raises(ValueError):
        fit_y(control(), ratio)


@pytest.mark.parametrize("floor", [FLOOR_C2, FLOOR_C1])
def test_end_y_inverts_each_pair_law(floor):
    print(f"inverting the end ratio with floor {floor}")
    ratio = (floor + 1.7 ** 2) / (floor + 0.3 ** 2)
    assert end_y(ratio, floor) == pytest.approx(0.7, abs=1e-9)
    assert end_y((floor + 1.35 ** 2) / (floor + 0.65 ** 2), floor) == pytest.approx(0.35, abs=1e-9)


@pytest.mark.parametrize("ratio", [0.5, float("nan"), 1e3])
def test_end_y_refuses_ratios_the_law_cannot_give(ratio):
    with pytest.raises(ValueError):
        end_y(ratio, FLOOR_C2)
