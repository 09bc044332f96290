#!/usr/bin/env python3
# =============================================================================
# plot_loop_curve.py
# Datasheet plot of code against input
# =============================================================================

import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read_curves(path):
    with open(path) as handle:
        rows = [line for line in handle if not line.startswith("#")]
    table = list(csv.DictReader(rows))
    if not table:
        raise SystemExit(f"{path}: no rows")
    corners = [name for name in table[0] if name != "input_v"]
    inputs = [float(row["input_v"]) for row in table]
    return inputs, {corner: [float(row[corner]) for row in table] for corner in corners}


def main(source, target):
    inputs, curves = read_curves(source)
    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=100)
    for corner, codes in curves.items():
        axes.plot(inputs, codes, marker="o", markersize=3, label=corner)
    axes.set_xlabel("Input (V)")
    axes.set_ylabel("Code (500 ns window)")
    axes.set_title("Code against input, extracted loop")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_loop_curve.py CSV PNG")
    main(sys.argv[1], sys.argv[2])
