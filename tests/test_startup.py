import numpy as np
import pytest

from measure.startup import release_index, settle_time


def test_exponential_settles_at_its_known_time():
    print("settling of 1 - exp(-t / 1 us) to 1 %")
    time = np.linspace(0, 20e-6, 20001)
    values = 4e-6 * (1 - np.exp(-time / 1e-6))
    assert settle_time(time, values, 4e-6, 0.01) == pytest.approx(np.log(100) * 1e-6, rel=1e-3)


def test_ringing_counts_its_last_excursion():
    time = np.linspace(0, 10e-6, 10001)
    values = 1 + 0.5 * np.exp(-time / 1e-6) * np.cos(2 * np.pi * time / 2e-6)
    settled = settle_time(time, values, 1.0, 0.01)
    assert np.all(np.abs(values[time >= settled] - 1) <= 0.01)
    assert abs(values[np.searchsorted(time, settled) - 1] - 1) > 0.01


def test_record_stuck_at_zero_fails():
    time = np.linspace(0, 10e-6, 101)
    with pytest.raises(ValueError, match="ends outside"):
        settle_time(time, np.zeros_like(time), 4e-6, 0.01)


@pytest.mark.parametrize("time, values", [
    ([0.0], [1.0]),
    ([0.0, 1.0, 2.0], [1.0, float("nan"), 1.0]),
    ([0.0, 1.0], [1.0, 1.0, 1.0]),
])
def test_garbled_records_fail(time, values):
    with pytest.raises(ValueError):
        settle_time(time, values, 1.0, 0.01)


def test_release_is_the_last_held_point():
    print("hold released between 20 us and 20.1 us")
    time = np.linspace(0, 40e-6, 401)
    held = np.where(time <= 20e-6, 1.0, 0.0)
    index = release_index(time, held)
    assert time[index] == pytest.approx(20e-6)
    assert held[index + 1] == 0.0


@pytest.mark.parametrize("held, message", [
    ([0.0, 1.0, 0.0, 0.0], "does not start"),
    ([1.0, 1.0, 1.0, 1.0], "never released"),
    ([1.0, 0.0, 1.0, 0.0], "asserted again"),
])
def test_holds_that_are_not_one_clean_release_fail(held, message):
    with pytest.raises(ValueError, match=message):
        release_index([0.0, 1.0, 2.0, 3.0], held)


@pytest.mark.parametrize("time, held", [
    ([0.0], [1.0]),
    ([0.0, 1.0, 2.0], [1.0, float("nan"), 0.0]),
    ([0.0, 1.0], [1.0, 0.0, 0.0]),
])
def test_garbled_hold_records_fail(time, held):
    with pytest.raises(ValueError):
        release_index(time, held)
