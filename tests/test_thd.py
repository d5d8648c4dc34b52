import numpy as np
import pytest

from measure.thd import spectrum_dbc, thd_db


def record(amplitudes, settle_periods=3, periods=5):
    frequency = 100e3
    time = np.linspace(0, (settle_periods + periods) / frequency, 40001)
    signal = sum(amplitude * np.sin(2 * np.pi * frequency * order * time + 0.3 * order)
                 for order, amplitude in amplitudes.items())
    return time, signal


def test_known_harmonics():
    time, signal = record({1: 1.0, 2: 0.01, 3: 0.003})
    expected = 20 * np.log10(np.sqrt(0.01**2 + 0.003**2))
    assert thd_db(time, signal, 100e3, 5) == pytest.approx(expected, abs=0.1)


def test_harmonic_found_by_frequency_not_size():
    time, signal = record({1: 0.5, 2: 0.05})
    assert thd_db(time, signal, 100e3, 5) == pytest.approx(-20.0, abs=0.1)
    time, signal = record({1: 0.05, 2: 0.5})
    assert thd_db(time, signal, 100e3, 5) == pytest.approx(20.0, abs=0.1)


def test_clean_tone_reads_far_below_the_limit():
    time, signal = record({1: 0.2})
    assert thd_db(time, signal, 100e3, 5) < -80


def test_short_record_fails():
    time = np.linspace(0, 20e-6, 2001)
    with pytest.raises(ValueError, match="shorter"):
        thd_db(time, np.sin(2 * np.pi * 100e3 * time), 100e3, 5)


def test_silent_record_fails():
    time = np.linspace(0, 80e-6, 8001)
    with pytest.raises(ValueError, match="no tone"):
        thd_db(time, np.zeros_like(time), 100e3, 5)


def test_spectrum_reads_each_harmonic_at_its_own_frequency():
    time, signal = record({1: 1.0, 2: 0.01, 3: 0.003})
    frequencies, levels = spectrum_dbc(time, signal, 100e3, 5)
    assert frequencies[5] == pytest.approx(100e3)
    assert levels[5] == pytest.approx(0.0)
    assert levels[10] == pytest.approx(-40.0, abs=0.05)
    assert levels[15] == pytest.approx(20 * np.log10(0.003), abs=0.05)
    assert levels[20] < -100


def test_spectrum_is_relative_to_the_tone_not_the_largest_line():
    time, signal = record({1: 0.05, 2: 0.5})
    _, levels = spectrum_dbc(time, signal, 100e3, 5)
    assert levels[10] == pytest.approx(20.0, abs=0.05)


def test_spectrum_window_keeps_the_tone_out_of_the_bins_between_harmonics():
    time, signal = record({1: 1.0})
    _, levels = spectrum_dbc(time, signal, 100e3, 5)
    assert levels[4] == pytest.approx(-6.02, abs=0.05)
    assert max(levels[7], levels[8], levels[12]) < -100


def test_spectrum_of_a_short_record_fails():
    time = np.linspace(0, 20e-6, 2001)
    with pytest.raises(ValueError, match="shorter"):
        spectrum_dbc(time, np.sin(2 * np.pi * 100e3 * time), 100e3, 5)


def test_spectrum_of_a_silent_record_fails():
    time = np.linspace(0, 80e-6, 8001)
    with pytest.raises(ValueError, match="no tone"):
        spectrum_dbc(time, np.zeros_like(time), 100e3, 5)
