# ----------------------------------------------------------------------------
# plots.py
# Datasheet curves from the model's corner runs
# ----------------------------------------------------------------------------

import argparse
import csv
import json
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from snapsense.model import failure

CORNERS = ["tt", "ss", "ff", "sf", "fs"]
BIAS_STYLE = {"fbb": "-", "zbb": "--", "rbb": ":"}
FIGURE_SIZE = (6.4, 3.6)


def load_runs(folder):
    runs = {}
    for corner in CORNERS:
        path = Path(folder) / corner / "model.json"
        if not path.exists():
            raise SystemExit(f"{path}: missing, run the model at {corner} first")
        runs[corner] = json.loads(path.read_text())
    return runs


def bitline_plot(runs, path):
    figure, axis = plt.subplots(figsize=FIGURE_SIZE)
    for index, (corner, run) in enumerate(runs.items()):
        colour = f"C{index}"
        model = run["model"][run["bin"]]
        axis.plot(1e12 * np.array(model["time"]), 1e3 * np.array(model["differential"]),
                  color=colour, label=f"{corner} ({run['bin'].upper()}) model")
        transistors = run["transistors"]
        axis.plot(1e12 * np.array(transistors["time"]), 1e3 * np.array(transistors["differential"]),
                  color=colour, linestyle="none", marker=".", markersize=2)
    axis.axvline(1e12 * runs["tt"]["sense_delay"], color="grey", linewidth=0.8)
    axis.set_xlim(-100, 700)
    axis.set_xlabel("time after wordline 50% (ps)")
    axis.set_ylabel("bitline differential (mV)")
    axis.set_title("Model (lines) against the drawn core (dots)", fontsize=10)
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    return figure, path


def failure_plot(runs, path):
    figure, axis = plt.subplots(figsize=FIGURE_SIZE)
    for index, (corner, run) in enumerate(runs.items()):
        sigma = failure.sigma_total(run["sigma_offset_mv"], run["sigma_noise_mv"]) / 1000
        for bias, style in BIAS_STYLE.items():
            curve = run["model"][bias]
            time = np.array(curve["time"])
            keep = time > 0
            log_p = [failure.log10_q(dv / sigma) for dv in np.array(curve["sense"])[keep]]
            axis.plot(1e12 * time[keep], log_p, color=f"C{index}", linestyle=style,
                      label=f"{corner} {bias.upper()}")
    axis.axhline(-9, color="grey", linewidth=0.8)
    axis.set_xlim(0, 100)
    axis.set_ylim(-15, 0)
    axis.set_xlabel("sense delay after wordline 50% (ps)")
    axis.set_ylabel("log10 read failure probability")
    axis.set_title("Offset from separate instances, noise a .noise estimate", fontsize=10)
    axis.legend(fontsize=6, ncol=3)
    axis.grid(alpha=0.3)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    return figure, path


def misdetection_plot(table, path):
    with open(table) as handle:
        rows = [row for row in csv.DictReader(handle)]
    if not rows:
        raise SystemExit(f"{table}: no rows")
    fingers = np.array([float(row["fingers"]) for row in rows])
    percent = np.array([float(row["misdetect_pct"]) for row in rows])
    figure, axis = plt.subplots(figsize=FIGURE_SIZE)
    axis.semilogx(fingers, percent, marker="o")
    axis.axvline(16, color="grey", linewidth=0.8)
    axis.set_xlabel("replica fingers of 2 um")
    axis.set_ylabel("misdetection probability (%)")
    axis.set_title("Corner misdetection at 27 C, tt run", fontsize=10)
    axis.grid(alpha=0.3, which="both")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    return figure, path


def main(argv=None):
    parser = argparse.ArgumentParser(description="draw the model's datasheet curves")
    parser.add_argument("runs", help="folder with one model run folder for each corner")
    parser.add_argument("output", help="folder for the PNG files")
    parser.add_argument("--misdetect", required=True,
                        help="misdetect.csv of the misdetection's typical run")
    parser.add_argument("--note", default="", help="source line printed under each plot")
    arguments = parser.parse_args(argv)
    runs = load_runs(arguments.runs)
    output = Path(arguments.output)
    drawn = [bitline_plot(runs, output / "model_bitline.png"),
             failure_plot(runs, output / "model_read_failure.png"),
             misdetection_plot(Path(arguments.misdetect), output / "model_misdetection.png")]
    for figure, path in drawn:
        figure.text(0.99, 0.01, arguments.note, fontsize=6, color="grey", ha="right", va="bottom")
        figure.savefig(path, dpi=100)


if __name__ == "__main__":
    main()
