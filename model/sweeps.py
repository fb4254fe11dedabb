"""Temperature sweeps of the model at every corner"""

import argparse
import datetime
import sys
from pathlib import Path

import numpy as np

from . import blocks as block_data
from .chain import CAUSES, SPAN, Chain, draw_mismatch, search_error, shares, three_sigma

CORNERS = ("tt_27C_1v80", "ss_0C_1v62", "ff_70C_1v98")
READOUTS = (10, 13)
DRAWS = 500
SEED = 20261222
BLOCK_FIGURES = ("i2i1_0c", "i2i1_70c", "slope_per_c", "vds1_0c_mv", "vds1_70c_mv", "a_bulk", "trim_lsb_pct",
                 "f2f1_0c", "f2f1_27c", "f2f1_70c", "period_sigma1_ppm", "period_sigma2_ppm")


def block_figures(blocks):
    """The few block figures that the sweeps rest on, for the committed table."""
    dc, rings = blocks["dc"], {ring["temp"]: ring for ring in blocks["rings"]}
    temp = np.asarray(dc["temp"], float)
    ratio = np.asarray(dc["i2"], float) / np.asarray(dc["i1"], float)
    chain = Chain(blocks)
    bank = np.asarray(blocks["trim"]["bank_f"], float)
    return {
        "i2i1_0c": ratio[0], "i2i1_70c": ratio[-1],
        "slope_per_c": (np.interp(60, temp, ratio) - ratio[0]) / 60,
        "vds1_0c_mv": 1e3 * dc["vds1"][0], "vds1_70c_mv": 1e3 * dc["vds1"][-1],
        "a_bulk": blocks["kit_law"]["a_bulk"],
        "trim_lsb_pct": 100 * blocks["trim"]["swing_per_f"] * (bank[17] - bank[16]),
        "f2f1_0c": rings[0.0]["f2f1"], "f2f1_27c": chain.ratio(27.0) * chain.cfc_quotient(27.0),
        "f2f1_70c": rings[70.0]["f2f1"],
        "period_sigma1_ppm": 1e6 * blocks["noise"]["period_sigma1"],
        "period_sigma2_ppm": 1e6 * blocks["noise"]["period_sigma2"],
    }


def sweep(blocks, draws, seed):
    """Errors of every draw over 0 to 70 C for each readout length, and the shares at N = 10."""
    chain = Chain(blocks)
    errors = {n: chain.errors(draws, seed + n, n) for n in READOUTS}
    return chain, errors, shares(chain, draws, seed + 10, 10), search_error(chain, draws, seed)


def write_csv(path, header, rows, note):
    with open(path, "w") as stream:
        stream.write(f"# {note}\n")
        stream.write(",".join(header) + "\n")
        for row in rows:
            stream.write(",".join(f"{value:.6g}" if isinstance(value, float) else str(value) for value in row) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("blocks", type=Path, help="folder of CORNER.json block data from the model bench")
    parser.add_argument("results", type=Path, help="folder for the recorded results")
    parser.add_argument("--draws", type=int, default=DRAWS)
    args = parser.parse_args(argv)

    note = "made by make sweeps (python3 -m model.sweeps) from the model bench's block data; do not edit"
    draws = draw_mismatch(np.random.default_rng(SEED), args.draws)
    summary, envelope, per_draw, figures, failures = [], [], [], [], []
    for corner in CORNERS:
        print(f"sweeps: {corner}", flush=True)
        try:
            blocks = block_data.load(args.blocks / f"{corner}.json")
            _, errors, causes, search = sweep(blocks, draws, SEED)
        except (block_data.BlockDataError, ValueError, KeyError) as error:
            print(f"sweeps: {corner}: {error}", file=sys.stderr)
            failures.append((corner, str(error)))
            continue
        figures.append([corner] + [float(value) for value in block_figures(blocks).values()])
        for n, table in errors.items():
            mean, sigma = table.mean(axis=0), table.std(axis=0, ddof=1)
            summary.append((corner, n, three_sigma(table), float(np.max(np.abs(table))), search,
                            *(causes[cause] if n == 10 else float("nan") for cause in CAUSES)))
            envelope += [(corner, n, float(t), float(m), float(s)) for t, m, s in zip(SPAN, mean, sigma)]
            per_draw += [(corner, n, index, float(np.max(np.abs(row))), float(SPAN[np.argmax(np.abs(row))]))
                         for index, row in enumerate(table)]

    args.results.mkdir(parents=True, exist_ok=True)
    write_csv(args.results / "sweeps_envelope.csv", ["corner", "n", "temp_c", "mean_error_c", "sigma_c"], envelope, note)
    write_csv(args.results / "sweeps_draws.csv", ["corner", "n", "draw", "worst_error_c", "at_c"], per_draw, note)
    write_csv(args.results / "model_blocks.csv", ["corner", *BLOCK_FIGURES], figures, note)
    write_report(args.results / "sweeps.md", summary, failures, args.draws)
    return 1 if failures else 0


def write_report(path, summary, failures, draws):
    today = datetime.date.today().isoformat()
    lines = [
        "# Model temperature sweeps",
        "",
        f"These results were recorded by `make sweeps` on {today}. The model bench ran each corner's block "
        "simulations (core, trim bank and both rings, schematic CFCs, extracted core), and `python3 -m model.sweeps` "
        f"then converted at every degree from 0 to 70 °C with {draws} mismatch draws (seed {SEED}), each draw trimmed "
        "at 0 and 60 °C on its own conversions. The counts are corrected by the residual `res`. The figures come "
        "from the model.",
        "",
        "| Corner | N | 3σ inaccuracy (°C) | Worst draw (°C) | Search error (codes) |",
        "|---|---|---|---|---|",
    ]
    for corner, n, sigma3, worst, search, *_ in summary:
        lines.append(f"| {corner} | {n} | {sigma3:.2f} | {worst:.2f} | {search} |")
    lines += ["", "The 3σ share of each cause alone at N = 10, in °C:", "",
              "| Corner | " + " | ".join(CAUSES) + " |", "|---" * (len(CAUSES) + 1) + "|"]
    for row in summary:
        if row[1] == 10:
            lines.append(f"| {row[0]} | " + " | ".join(f"{value:.2f}" for value in row[5:]) + " |")
    lines += ["", "The 3σ envelope against temperature is plotted in sweeps.png (`python3 -m model.plot`), "
              "and its values are in sweeps_envelope.csv. Each draw's worst error and where it falls are in "
              "sweeps_draws.csv. model_blocks.csv holds the block figures that the sweeps rest on.", ""]
    if failures:
        lines += ["## Failures", ""] + [f"- {corner}: {error}" for corner, error in failures] + [""]
    else:
        lines += ["Every corner's block data was read and swept.", ""]
    path.write_text("\n".join(lines))


if __name__ == "__main__":
    sys.exit(main())
