"""Total harmonic distortion"""

import numpy as np

from measure.gainlaw import whole_periods


def thd_db(time, signal, frequency, periods, harmonics=9):
    """THD in dB of the last whole periods of a record, from an FFT of a uniform resampling."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.size < 2 or np.any(np.diff(time) < 0):
        raise ValueError("the record needs rising time points")
    stop = time[-1]
    start = stop - periods / frequency
    if start < time[0]:
        raise ValueError("the record is shorter than the periods asked for")

    # resample so that each bin is one whole tone period
    count = 2 ** int(np.ceil(np.log2(max(64 * periods, 4 * harmonics * periods))))
    grid = start + np.arange(count) * (stop - start) / count
    values = np.interp(grid, time, signal)
    spectrum = np.abs(np.fft.rfft(values - values.mean()))

    fundamental = spectrum[periods]
    if fundamental <= 0:
        raise ValueError("the record holds no tone at the fundamental")
    bins = [periods * order for order in range(2, harmonics + 1) if periods * order < spectrum.size]
    distortion = np.sqrt(np.sum(spectrum[bins] ** 2))
    return float(20 * np.log10(distortion / fundamental))


def spectrum_dbc(time, signal, frequency, periods, count=8192):
    """Hann-windowed spectrum of the last whole periods of a record, in dB relative to the tone.

    Returns the bin frequencies and their levels. The record spans whole periods, so the tone and
    each harmonic fall on a bin and the window spreads them into their two neighbours only.
    """
    time, signal, start, stop = whole_periods(time, signal, frequency, periods)

    # resample uniformly and window
    grid = start + np.arange(count) * (stop - start) / count
    values = np.interp(grid, time, signal)
    values = (values - values.mean()) * np.hanning(count + 1)[:count]
    spectrum = np.abs(np.fft.rfft(values))

    # scale to the tone's own bin
    fundamental = spectrum[periods]
    if fundamental <= 0:
        raise ValueError("the record holds no tone at the fundamental")
    level = 20 * np.log10(np.maximum(spectrum, fundamental * 1e-15) / fundamental)
    return np.arange(spectrum.size) * frequency / periods, level
