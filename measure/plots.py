"""Datasheet plots from fresh bench runs"""

import os
import sys
from concurrent.futures import ThreadPoolExecutor

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import matplotlib.ticker
import numpy as np

from measure.__main__ import differential_gain, scalar
from measure.rawfile import RawFileError, read_raw
from measure.runs import CORNERS, run_bench
from measure.thd import spectrum_dbc, thd_db

# each worker runs one bench through its corners, so at most this many simulations run at once
WORKERS = 3
TONE = 100e3
PERIODS = 5
HARMONICS = 9
SPECTRUM_TOP = 2e6
NOISE_LIMIT_NV = 100


def simulate(bench, corner):
    print(f"plots: {bench} at {corner}", flush=True)
    _, folder, _ = run_bench(bench, corner)
    plots = read_raw(os.path.join(folder, f"{bench}.raw"))
    print(f"plots: {bench} at {corner} done", flush=True)
    return plots


def new_axes():
    return plt.subplots(figsize=(5.5, 3.6), dpi=100)


def finish(figure, axes, title, run, path, **legend):
    axes.set_title(f"{title}\n{run}", fontsize=10)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8, **legend)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    print(f"plots: wrote {path}", flush=True)


# gain against VCTRL at the five corners
def gain_law_data():
    curves = {}
    for corner in CORNERS:
        plots = simulate("ac", corner)
        control = [scalar(plot, "vctrl_dc") * 1000 for plot in plots]
        gain = [20 * np.log10(differential_gain(plot)[0]) for plot in plots]
        curves[corner] = (control, gain)
    return curves


def gain_law_plot(curves, path):
    figure, axes = new_axes()
    for corner, (control, gain) in curves.items():
        axes.plot(control, gain, marker="o", markersize=3, label=corner)
    axes.set_xlabel("VCTRL - VBIAS (mV)")
    axes.set_ylabel("gain at 100 kHz (dB)")
    finish(figure, axes, "Gain law", "bench ac, five corners, extracted core", path)


# frequency response at maximum gain
def response_data():
    curves = {}
    for corner in CORNERS:
        plot = simulate("bw", corner)[0]
        curves[corner] = (np.real(plot["frequency"]), 20 * np.log10(differential_gain(plot)))
    return curves


def response_plot(curves, path):
    figure, axes = new_axes()
    for corner, (frequency, gain) in curves.items():
        axes.semilogx(frequency, gain, label=corner)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain (dB)")
    finish(figure, axes, "Response at maximum gain into 200 fF",
           "bench bw, five corners, extracted core", path)


# input-referred noise at maximum gain
def noise_data():
    curves = {}
    for corner in CORNERS:
        plot = simulate("noise", corner)[0]
        frequency = np.real(plot["frequency"])
        if frequency[0] > 1e3 or frequency[-1] < 1e6:
            raise RawFileError(f"the noise sweep at {corner} runs from {frequency[0]:g} to "
                               f"{frequency[-1]:g} Hz, too narrow for the plot")
        curves[corner] = (frequency, np.abs(plot["inoise_spectrum"]) * 1e9)
    return curves


def noise_plot(curves, path):
    figure, axes = new_axes()
    for corner, (frequency, density) in curves.items():
        axes.loglog(frequency, density, label=corner)
    axes.axhline(NOISE_LIMIT_NV, color="black", linestyle="--", linewidth=0.8, label="limit, at 200 kHz")
    axes.axvline(200e3, color="gray", linestyle=":", linewidth=0.8)
    axes.set_xlabel("frequency (Hz)")
    axes.yaxis.set_major_locator(matplotlib.ticker.LogLocator(subs=(1.0, 2.0, 5.0)))
    axes.yaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    axes.yaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axes.set_ylabel("input noise (nV/rtHz)")
    finish(figure, axes, "Input-referred noise at maximum gain",
           "bench noise, five corners, extracted core", path, loc="upper right", ncol=3)


# output spectrum at maximum gain, 400 mVpp differential out
def spectrum_data():
    plots = simulate("thd", "tt")
    if len(plots) != 2:
        raise RawFileError(f"thd.raw holds {len(plots)} records, not 2")
    plot = plots[0]
    time = np.real(plot["time"])
    output = np.real(plot["v(voutp)"] - plot["v(voutn)"])
    frequency, level = spectrum_dbc(time, output, TONE, PERIODS)
    return frequency, level, thd_db(time, output, TONE, PERIODS, HARMONICS)


def spectrum_plot(data, path):
    frequency, level, thd = data
    shown = frequency <= SPECTRUM_TOP
    figure, axes = new_axes()
    axes.plot(frequency[shown] / 1e6, level[shown], linewidth=0.8)

    # mark the harmonics that the THD figure sums
    orders = np.arange(2, HARMONICS + 1)
    bins = orders * PERIODS
    axes.plot(frequency[bins] / 1e6, level[bins], "o", color="tab:red", markersize=4,
              label=f"H2 to H{HARMONICS}, THD {thd:.1f} dB")
    for order, index in zip(orders, bins):
        axes.annotate(f"{order}", (frequency[index] / 1e6, level[index]), textcoords="offset points",
                      xytext=(0, 5), ha="center", fontsize=7)
    axes.set_xlim(0, SPECTRUM_TOP / 1e6)
    axes.set_ylim(-220, 10)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("differential output (dBc)")
    finish(figure, axes, "Output spectrum at maximum gain, 400 mVpp differential",
           "bench thd, tt, extracted core", path)


PLOTS = (
    ("gain_law.png", gain_law_data, gain_law_plot),
    ("response.png", response_data, response_plot),
    ("noise.png", noise_data, noise_plot),
    ("spectrum.png", spectrum_data, spectrum_plot),
)


def main(arguments):
    if len(arguments) != 1:
        print("usage: python3 -m measure.plots FOLDER", file=sys.stderr)
        return 2
    folder = arguments[0]
    os.makedirs(folder, exist_ok=True)

    # simulate in worker threads, draw in this one, since pyplot is not thread-safe
    failed = False
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = [(name, pool.submit(collect), draw) for name, collect, draw in PLOTS]
        for name, job, draw in jobs:
            try:
                draw(job.result(), os.path.join(folder, name))
            except (RuntimeError, RawFileError, ValueError, KeyError) as error:
                print(f"plots: {name} failed: {error}", file=sys.stderr)
                failed = True
    if failed:
        return 1
    print(f"plots: wrote {len(PLOTS)} plots into {folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
