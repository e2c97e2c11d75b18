#!/usr/bin/env python3
"""Writes the lock-transient PNG from the loop bench's lock.csv."""

import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def main(source, target):
    data = np.loadtxt(source, delimiter=",", skiprows=1)
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.plot(data[:, 0], data[:, 1], marker=".", linewidth=0.8)
    axes.axhline(0, color="grey", linewidth=0.5)
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("phase 32 - next phase 0 (ps)")
    axes.set_title("Whitap lock at tt, 400 MHz (loop bench, 12.5 ps step)")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    main(*sys.argv[1:3])
