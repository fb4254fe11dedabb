#!/usr/bin/env python3
"""Datasheet plots from the recorded results under doc/results."""
import csv
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
RESULTS = ROOT / "doc" / "results"
FIGURES = ROOT / "doc" / "figures"
CORNERS = ["tt_27C_1v80", "ss_0C_1v62", "ff_70C_1v98"]
COLOURS = {"tt_27C_1v80": "tab:blue", "ss_0C_1v62": "tab:green", "ff_70C_1v98": "tab:red"}


def read_table(path):
    """Rows of a recorded CSV as dicts, skipping its provenance comments."""
    with path.open() as handle:
        rows = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    if not rows:
        raise ValueError(f"{path}: no rows")
    return rows


def new_axes(title, xlabel, ylabel):
    figure, axes = plt.subplots(figsize=(6.0, 3.6), dpi=100)
    axes.set_title(title, fontsize=10)
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, alpha=0.3)
    return figure, axes


def save(figure, name):
    FIGURES.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(FIGURES / name)
    plt.close(figure)
    print(f"wrote doc/figures/{name}")


def plot_temperature_error():
    rows = read_table(RESULTS / "ratio_sweep.csv")
    figure, axes = new_axes("I2/I1 after the two-point trim at 0 and 60 °C", "Temperature (°C)",
                            "Temperature error (°C)")
    for corner in CORNERS:
        for view, style in (("extracted", "-"), ("schematic", ":")):
            points = [(float(row["temp_c"]), float(row["error_c"])) for row in rows
                      if row["corner"] == corner and row["view"] == view]
            if len(points) != 71:
                raise ValueError(f"ratio_sweep.csv: {corner} {view} has {len(points)} points, not 71")
            axes.plot(*zip(*points), style, color=COLOURS[corner], label=f"{corner}, {view}")
    axes.axhline(1.0, color="black", linewidth=0.8)
    axes.axhline(-1.0, color="black", linewidth=0.8)
    axes.legend(fontsize=7)
    save(figure, "temperature_error.png")


def plot_tracking():
    rows = read_table(RESULTS / "tracking.csv")
    figure, axes = new_axes("CFC gain against k = 4: f2/f1 over I2/(4 I1) - 1", "Temperature (°C)", "Gain error (%)")
    for corner in CORNERS:
        points = [(float(row["temp_c"]), float(row["gain_error_pct"])) for row in rows if row["corner"] == corner]
        if len(points) < 2:
            raise ValueError(f"tracking.csv: {corner} has {len(points)} points")
        axes.plot(*zip(*points), "o-", color=COLOURS[corner], label=corner)
    axes.legend(fontsize=7)
    save(figure, "cfc_tracking.png")


def plot_trim_steps():
    rows = read_table(RESULTS / "trim_steps.csv")
    figure, axes = new_axes("CFC2 period step per trim code", "Code (step to the next)", "Step (%)")
    for corner in CORNERS:
        points = [(int(row["code"]), float(row["step_pct"])) for row in rows if row["corner"] == corner]
        if len(points) != 31:
            raise ValueError(f"trim_steps.csv: {corner} has {len(points)} steps, not 31")
        axes.plot(*zip(*points), ".-", color=COLOURS[corner], label=corner)
    axes.set_ylim(bottom=0)
    axes.legend(fontsize=7)
    save(figure, "trim_steps.png")


def main():
    plot_temperature_error()
    plot_tracking()
    plot_trim_steps()


if __name__ == "__main__":
    sys.exit(main())
