#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_phase_noise.py  Output phase noise by source from a noise bench run
# ------------------------------------------------------------------------------
import csv
import sys
import textwrap

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

LABELS = {
    "bias":         "bias",
    "coarse_dac":   "coarse DAC",
    "band_mirror":  "band mirror",
    "fine_dac":     "fine DAC",
    "prop_source":  "proportional source",
    "ring_flicker": "ring, flicker",
    "ring_thermal": "ring, thermal",
    "detector":     "detector",
    "total":        "total, in loop",
    "free_running": "DCO alone",
}


def read_run(path):
    """Notes, crossover (Hz) and the columns of a phase_noise.csv."""
    notes, rows = {}, []
    with open(path, newline="") as stream:
        lines = stream.read().splitlines()
    for line in lines:
        if line.startswith("#"):
            text = line[1:].strip()
            key, _, value = text.partition(" = ")
            notes[key if value else text] = value
        elif line.strip():
            rows.append(line)
    table = list(csv.DictReader(rows))
    if not table or "offset_hz" not in table[0] or "crossover_hz" not in notes:
        raise ValueError(f"{path}: not a noise bench table")
    columns = {name: [float(row[name]) for row in table] for name in table[0]}
    return notes, float(notes["crossover_hz"]), columns


def main(table, output, title):
    notes, crossover, columns = read_run(table)
    offsets = columns.pop("offset_hz")
    figure, axes = plt.subplots(figsize=(7.5, 4.6))
    for name, values in columns.items():
        source = name[:-len("_dbc")]
        style = {"total": dict(color="black", linewidth=2.6, zorder=1),
                 "free_running": dict(color="grey", linestyle="--", linewidth=1.2, zorder=1),
                 "detector": dict(color="tab:olive", linewidth=1.1, zorder=2)}.get(
                     source, dict(linewidth=1.1, zorder=2))
        axes.semilogx(offsets, values, label=LABELS.get(source, source), **style)
    axes.axvline(crossover, color="tab:red", linewidth=0.8, linestyle=":")
    axes.text(crossover, axes.get_ylim()[1], f" crossover {crossover / 1e6:.3g} MHz", color="tab:red",
              fontsize=8, va="top")
    figures = [f"{label} {notes[key]} ps" for key, label in (("rj_ps", "linearised"), ("rj_recurrence_ps", "recurrence"))
               if key in notes]
    if figures:
        axes.text(0.99, 0.90, "rj, 10 kHz to 25 MHz: " + ", ".join(figures), transform=axes.transAxes,
                  fontsize=8, ha="right", va="top")
    axes.set_xlim(offsets[0], offsets[-1])
    axes.set_xlabel("offset from 800 MHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title("\n".join(textwrap.wrap(title, 90)), fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, ncol=2, loc="lower left")
    figure.tight_layout()
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: plot_phase_noise.py phase_noise.csv OUTPUT.png TITLE")
    main(*sys.argv[1:])
