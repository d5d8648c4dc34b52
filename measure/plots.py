"""Datasheet plots from fresh bench runs"""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from measure.__main__ import differential_gain, scalar
from measure.rawfile import read_raw
from measure.runs import CORNERS, run_bench


def simulate(bench, corner):
    print(f"plots: {bench} at {corner}", flush=True)
    _, folder, _ = run_bench(bench, corner)
    return read_raw(os.path.join(folder, f"{bench}.raw"))


def gain_law_plot(path):
    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    for corner in CORNERS:
        plots = simulate("ac", corner)
        control = [scalar(plot, "vctrl_dc") * 1000 for plot in plots]
        gain = [20 * np.log10(differential_gain(plot)[0]) for plot in plots]
        axes.plot(control, gain, marker="o", markersize=3, label=corner)
    axes.set_xlabel("VCTRL - VBIAS (mV)")
    axes.set_ylabel("gain at 100 kHz (dB)")
    axes.set_title("Gain law, extracted core, bench ac")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def response_plot(path):
    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    for corner in CORNERS:
        plot = simulate("bw", corner)[0]
        frequency = np.real(plot["frequency"])
        axes.semilogx(frequency, 20 * np.log10(differential_gain(plot)), label=corner)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain (dB)")
    axes.set_title("Maximum gain into 200 fF, extracted core, bench bw")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(arguments):
    if len(arguments) != 1:
        print("usage: python3 -m measure.plots FOLDER", file=sys.stderr)
        return 2
    os.makedirs(arguments[0], exist_ok=True)
    try:
        gain_law_plot(os.path.join(arguments[0], "gain_law.png"))
        response_plot(os.path.join(arguments[0], "response.png"))
    except RuntimeError as error:
        print(error, file=sys.stderr)
        return 1
    print(f"plots: wrote {arguments[0]}/gain_law.png and response.png")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
