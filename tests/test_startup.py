import numpy as np
import pytest

from measure.startup import settle_time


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
