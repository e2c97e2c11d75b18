#!/usr/bin/env python3
"""Writes the supply bench's PNG: vdd, the bias nodes and clk_out's error over the ripple."""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from whitap import supply


def main(folder, target):
    folder = Path(folder)
    data = np.load(folder / "supply_waves.npy")
    time_ns, waves = data[:, 0] * 1e9, data[:, 1:]
    errors = np.loadtxt(folder / "clk_out_errors.csv", delimiter=",", skiprows=1, ndmin=2)
    start = supply.QUIET_START_S * 1e9
    shown = time_ns >= start

    figure, axes = plt.subplots(4, 1, figsize=(7, 7), dpi=100, sharex=True)
    axes[0].plot(time_ns[shown], waves[shown, supply.SUPPLY], linewidth=0.8)
    axes[0].set_ylabel("vdd (V)")
    for column, name in ((supply.VCN, "vcn"), (supply.VCP, "vcp"), (supply.VCTRL, "vctrl")):
        trace = waves[shown, column]
        axes[1].plot(time_ns[shown], (trace - trace.mean()) * 1e3, linewidth=0.8, label=name)
    axes[1].set_ylabel("less mean (mV)")
    axes[1].legend(fontsize=7, loc="upper right")
    axes[2].plot(time_ns[shown], waves[shown, supply.CLK_OUT], linewidth=0.6)
    axes[2].set_ylabel("clk_out (V)")
    axes[3].plot(errors[:, 0], errors[:, 1] - errors[:, 1].mean(), marker=".", linewidth=0.8)
    axes[3].set_ylabel("clk_out error (ps)")
    axes[3].set_xlabel("time (ns)")
    for axis in axes:
        axis.axvline(supply.RIPPLE_START_S * 1e9, color="grey", linewidth=0.5)
        axis.axvline(supply.MEASURE_START_S * 1e9, color="grey", linewidth=0.5, linestyle="--")
        axis.grid(alpha=0.3)
    axes[0].set_title("Whitap supply bench at tt, 20 mV pp at 50 MHz (extracted interpolator)")
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    main(*sys.argv[1:3])
