"""Generates doc/tuning_curves.png, line frequency against vctrl per band, from line bench logs."""

import argparse
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

FIGURE = re.compile(r"^\s*([a-z0-9_]+)\s*=\s*([-+0-9.eE]+)\s*$")
BANDS = 4
POINTS = 4


def read_figures(path):
    figures = {}
    for line in pathlib.Path(path).read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def curves(figures, path):
    missing = [f"vctrl_p{point}_v" for point in range(POINTS) if f"vctrl_p{point}_v" not in figures]
    missing += [f"d_b{band}_p{point}_ps" for band in range(BANDS) for point in range(POINTS)
                if f"d_b{band}_p{point}_ps" not in figures]
    if missing:
        sys.exit(f"{path}: no {', '.join(missing)}")
    vctrl = [figures[f"vctrl_p{point}_v"] for point in range(POINTS)]
    return vctrl, [[1e6 / figures[f"d_b{band}_p{point}_ps"] for point in range(POINTS)]
                   for band in range(BANDS)]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("logs", nargs="+", help="CORNER=LOG, the printed figures of one line run each")
    parser.add_argument("--out", default="doc/tuning_curves.png")
    args = parser.parse_args()

    styles = ["-", "--", ":"]
    colors = ["tab:blue", "tab:orange", "tab:green", "tab:red"]
    figure, axes = plt.subplots(figsize=(5, 3.6), dpi=90)
    for index, item in enumerate(args.logs):
        corner, _, path = item.partition("=")
        if not path:
            sys.exit(f"expected CORNER=LOG, got {item}")
        vctrl, frequency = curves(read_figures(path), path)
        for band in range(BANDS):
            axes.plot(vctrl, frequency[band], styles[index % len(styles)], color=colors[band], marker="o",
                      markersize=3, label=f"band {band}" if index == 0 else None)
        axes.plot([], [], styles[index % len(styles)], color="gray", label=corner)

    # lock frequency and the locked range rows
    axes.axhline(400, color="black", linewidth=0.6)
    axes.axhline(300, color="gray", linewidth=0.5, linestyle="-.")
    axes.axhline(500, color="gray", linewidth=0.5, linestyle="-.")

    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("1 / D (MHz)")
    axes.set_title("Matrix line tuning, schematic", fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(args.out)


if __name__ == "__main__":
    main()
