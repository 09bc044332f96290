#!/usr/bin/env python3
# =============================================================================
# plot_datasheet.py
# Datasheet plots from the model bench's records
# =============================================================================

import argparse
import json
import math
import os
import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import miyrin_model  # noqa: E402
import spectrum  # noqa: E402

RECORD = "model.json"
CODE_PLOT = "model_code_vs_input.png"
SPECTRUM_PLOT = "model_spectrum.png"

# A rebuilt model must give the bench's own SNDR
REBUILD_TOLERANCE_DB = 0.01

SPECTRUM_FLOOR_DB = -140.0
CURVE_POINTS = 801


class PlotError(Exception):
    pass


# -----------------------------------------------------------------------------
# Records
# -----------------------------------------------------------------------------

def read_record(folder):
    """One corner's record: its name, its rebuilt model and its printed figures."""
    path = os.path.join(folder, RECORD)
    try:
        with open(path) as handle:
            record = json.load(handle)
    except (OSError, ValueError) as error:
        raise PlotError(f"{path}: {error}")
    if not isinstance(record, dict):
        raise PlotError(f"{path}: not a model record")
    corner = record.get("corner")
    if not isinstance(corner, str) or not corner:
        raise PlotError(f"{path}: no corner")
    figures = record.get("figures")
    if not isinstance(figures, dict):
        raise PlotError(f"{path}: no figures")
    for name in ("sndr_db", "thd_db"):
        value = figures.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise PlotError(f"{path}: {name} is missing or not a number")
    try:
        model = miyrin_model.Model(record.get("runs"), record.get("blocks"))
        rebuilt = model.sine_figures()["sndr_db"]
    except (miyrin_model.ModelError, spectrum.SpectrumError) as error:
        raise PlotError(f"{path}: {error}")
    if abs(rebuilt - figures["sndr_db"]) > REBUILD_TOLERANCE_DB:
        raise PlotError(f"{path}: the rebuilt model gives {rebuilt:.2f} dB, the bench printed "
                        f"{figures['sndr_db']:.2f} dB")
    return {"corner": corner, "model": model, "figures": figures, "folder": folder}


def read_records(folders):
    records = [read_record(folder) for folder in folders]
    corners = [record["corner"] for record in records]
    if not records:
        raise PlotError("no model records given")
    if len(set(corners)) != len(corners):
        raise PlotError("two records of one corner: " + ", ".join(corners))
    return records


def worst_sndr(records):
    return min(records, key=lambda record: record["figures"]["sndr_db"])


# -----------------------------------------------------------------------------
# Plots
# -----------------------------------------------------------------------------

def plot_codes(records, target):
    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=100)
    for record in records:
        model = record["model"]
        inputs = np.linspace(model.span[0], model.span[1], CURVE_POINTS)
        line, = axes.plot(inputs, model.convert(inputs), linewidth=0.9, label=record["corner"])
        axes.plot([run["input"] for run in model.runs], [run["code"] for run in model.runs], linestyle="none",
                  marker="o", markersize=3, color=line.get_color())
    axes.set_xlabel("Input (V)")
    axes.set_ylabel("Code")
    axes.set_title("Code against input, model (markers: block runs)", fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


def plot_spectrum(record, target):
    model = record["model"]
    shares, level = spectrum.dbfs_spectrum(model.sine_codes(), miyrin_model.sine_cycles(),
                                           miyrin_model.LEVEL_DBFS)
    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=100)
    axes.plot(shares * miyrin_model.SAMPLE_RATE / 1e3, np.maximum(level, SPECTRUM_FLOOR_DB), linewidth=0.5)
    axes.set_xlabel("Frequency (kHz)")
    axes.set_ylabel("Level (dBFS)")
    axes.set_ylim(bottom=max(SPECTRUM_FLOOR_DB, np.floor(np.min(level) / 10) * 10 - 10), top=5)
    figures = record["figures"]
    axes.set_title(f"Model spectrum, {record['corner']}: SNDR {figures['sndr_db']:.2f} dB, "
                   f"THD {figures['thd_db']:.2f} dBc", fontsize=10)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


def main(arguments):
    parser = argparse.ArgumentParser(description="Datasheet plots from the model bench's records")
    parser.add_argument("target", help="folder of the PNGs")
    parser.add_argument("folders", nargs="+", help="model bench run folders, one a corner")
    options = parser.parse_args(arguments)
    try:
        records = read_records(options.folders)
        os.makedirs(options.target, exist_ok=True)
        plot_codes(records, os.path.join(options.target, CODE_PLOT))
        worst = worst_sndr(records)
        plot_spectrum(worst, os.path.join(options.target, SPECTRUM_PLOT))
    except (PlotError, miyrin_model.ModelError, spectrum.SpectrumError, OSError) as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1
    for record in records:
        print(f"{record['corner']}: {record['folder']}, SNDR {record['figures']['sndr_db']:.2f} dB")
    print(f"spectrum of {worst['corner']}, the lowest SNDR")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
