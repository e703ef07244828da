#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_tuning.py  DCO coarse tuning curves from dco bench runs
# ------------------------------------------------------------------------------
import csv
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt


def read_curve(path):
    codes, freqs, measured = [], [], []
    with open(path, newline="") as stream:
        for row in csv.DictReader(stream):
            codes.append(int(row["code"]))
            freqs.append(float(row["frequency_mhz"]))
            measured.append(row["measured"] == "1")
    if len(codes) != 512:
        raise ValueError(f"{path}: {len(codes)} codes, expected 512")
    return codes, freqs, measured


def main(output, runs):
    figure, axes = plt.subplots(figsize=(7, 4.2))
    for label, path in runs:
        codes, freqs, measured = read_curve(path)
        line, = axes.plot(codes, freqs, label=label)
        axes.plot([c for c, m in zip(codes, measured) if m], [f for f, m in zip(freqs, measured) if m],
                  "o", color=line.get_color(), markersize=3)
    for target in (400, 800):
        axes.axhline(target, color="grey", linewidth=0.6, linestyle="--")
    axes.set_xlabel("coarse code (fine code 512)")
    axes.set_ylabel("DCO frequency (MHz)")
    axes.set_title("BATON coarse tuning, extracted core (dots: transients, line: DC current interpolation)")
    axes.title.set_fontsize(9)
    axes.legend()
    figure.tight_layout()
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) < 3 or any("=" not in item for item in sys.argv[2:]):
        sys.exit("usage: plot_tuning.py OUTPUT.png LABEL=coarse_curve.csv ...")
    main(sys.argv[1], [item.split("=", 1) for item in sys.argv[2:]])
