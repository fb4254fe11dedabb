"""Plot of the model's 3-sigma envelope"""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

RESULTS = Path(__file__).resolve().parents[1] / "doc" / "results"


def read_envelope(path):
    rows = [row for row in csv.reader(line for line in open(path) if not line.startswith("#"))]
    header, data = rows[0], rows[1:]
    if header != ["corner", "n", "temp_c", "mean_error_c", "sigma_c"] or not data:
        raise ValueError(f"{path} is not an envelope table")
    return data


def main(results=RESULTS):
    data = read_envelope(results / "sweeps_envelope.csv")
    figure, axis = plt.subplots(figsize=(6, 3.5), dpi=100)

    # draw mean +/- 3 sigma of each corner at N = 10
    for corner in dict.fromkeys(row[0] for row in data):
        rows = [row for row in data if row[0] == corner and row[1] == "10"]
        temp = [float(row[2]) for row in rows]
        upper = [float(row[3]) + 3 * float(row[4]) for row in rows]
        lower = [float(row[3]) - 3 * float(row[4]) for row in rows]
        line, = axis.plot(temp, upper, label=corner)
        axis.plot(temp, lower, color=line.get_color())

    axis.axhline(2.0, color="gray", linestyle="--", linewidth=0.8)
    axis.axhline(-2.0, color="gray", linestyle="--", linewidth=0.8)
    axis.set_xlabel("Temperature (°C)")
    axis.set_ylabel("Error, mean ± 3σ (°C)")
    axis.set_title("Model inaccuracy after two-point trim, N = 10")
    axis.legend(fontsize=8)
    axis.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(results / "sweeps.png")
    print(f"plot: wrote {results / 'sweeps.png'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
