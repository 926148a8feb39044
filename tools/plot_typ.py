#!/usr/bin/env python3
# ==============================================================================
# plot_typ.py : waveform plot of one module run
# ==============================================================================
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from kurtau import measure


def main(folder, target, title):
    columns = measure.read_wrdata(Path(folder) / "module.dat")
    time = columns["time"] * 1e6
    figure, axes = plt.subplots(3, 1, figsize=(8, 6), sharex=True)

    axes[0].plot(time, columns["v(xdut.o1)"], linewidth=0.6, label="o1")
    axes[0].plot(time, columns["v(xdut.o2)"], linewidth=0.6, label="o2")
    axes[0].set_ylabel("V")
    axes[0].set_ylim(0.6, 1.4)
    axes[0].legend(loc="upper right")

    axes[1].plot(time, 1e3 * columns["v(xdut.mid1)"], linewidth=0.6)
    axes[1].set_ylabel("middle node, mV")

    axes[2].plot(time, columns["v(sel_mim)"], label="sel_mim")
    axes[2].plot(time, columns["v(valid)"], label="valid")
    axes[2].set_ylabel("V")
    axes[2].set_xlabel("time, us")
    axes[2].legend(loc="upper left")

    axes[0].set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(target, dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:4]))
