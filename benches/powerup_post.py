"""Power-up conversion check"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, crossings, frequency_ratio, level_at, print_figures, worst
from startup_post import clock_against_ring

# Columns of powerup.dat after time, as wrdata names them
COLUMNS = {
    "pgood": "v(pgood)", "clk1": "v(clk1)", "clk2": "v(clk2)", "cell_out1": "v(xtop.xcfc1.o2)", "cell_out2": "v(xtop.xcfc2.o2)",
    "cal": "v(cal)", "code": "code", "done": "v(done)", "sat": "v(sat)", "count": "count", "residual": "residual",
    "i1": "@r.xtop.rsense1[i]", "i2": "@r.xtop.rsense2[i]", "ps_offset1": "ps_offset1", "ps_offset2": "ps_offset2",
}
START_PERIODS = 1536
RESET_PERIODS = 2
READOUT_PERIODS = 64
SETTLE_PERIODS = 16
# Readout f2/f1 over I2/I1: CFC1's ring runs at 2 x I1 and CFC2's at I2/2
READOUT_GAIN = 0.25


def read_record(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames into {name: array}."""
    try:
        with open(path) as stream:
            header = stream.readline().split()
            rows = np.loadtxt(stream, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from None
    expected = ["time", *COLUMNS.values()]
    if header != expected:
        raise MeasureError(f"{path}: columns {header}, expected {expected}")
    if rows.shape[0] < 2 or rows.shape[1] != len(expected):
        raise MeasureError(f"{path}: {rows.shape[1]} columns for {len(expected)} names")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: a value is not a number")
    table = {"time": rows[:, 0]}
    table.update({name: rows[:, index + 1] for index, name in enumerate(COLUMNS)})
    if np.any(np.diff(table["time"]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return table


def value_at(time, value, when):
    if not time[0] <= when <= time[-1]:
        raise MeasureError(f"{when:.6g} s lies outside the record")
    return float(np.interp(when, time, value))


def search_start(edges1, good_at, start_periods=START_PERIODS):
    """The clk1 edge at which the controller leaves START: two edges of reset release, then START."""
    after = edges1[edges1 > good_at]
    index = RESET_PERIODS + start_periods
    if after.size <= index:
        raise MeasureError(f"{after.size} clk1 edges after power-good, fewer than the {index + 1} before the search")
    return float(after[index])


def analyse(table, vdd, start_periods=START_PERIODS):
    threshold = vdd / 2
    time = table["time"]
    edges1 = crossings(time, table["clk1"], threshold)
    edges2 = crossings(time, table["clk2"], threshold)
    figures = {}

    # find power-good, the search and the readout
    cal_falls = crossings(time, table["cal"], threshold, rising=False)
    done_edges = crossings(time, table["done"], threshold)
    if done_edges.size == 0:
        raise MeasureError("done never rose")
    done_at = done_edges[0]
    cal_falls = cal_falls[cal_falls < done_at]
    if cal_falls.size == 0:
        raise MeasureError("cal never fell before done")
    good_edges = crossings(time, table["pgood"], threshold)
    if good_edges.size == 0:
        raise MeasureError("power-good never rose")
    good_at = float(good_edges[0])
    searched = search_start(edges1, good_at, start_periods)
    after_cal = edges1[edges1 > cal_falls[-1]]
    if after_cal.size < SETTLE_PERIODS + READOUT_PERIODS + 1:
        raise MeasureError("too few clk1 periods between the end of calibration and done")
    start = after_cal[SETTLE_PERIODS]
    stop = after_cal[SETTLE_PERIODS + READOUT_PERIODS]
    ratio = frequency_ratio(edges2, edges1, start, stop)

    # read the latched outputs half a readout period after done
    when = min(done_at + 0.5 * (stop - start) / READOUT_PERIODS, time[-1])
    count = int(round(value_at(time, table["count"], when)))
    residual = int(round(value_at(time, table["residual"], when)))
    residual -= 256 * (residual >= 128)
    code = int(round(value_at(time, table["code"], cal_falls[-1] - 1e-9)))
    inside = (time >= start) & (time <= stop)
    current1, current2 = float(np.mean(table["i1"][inside])), float(np.mean(table["i2"][inside]))
    if current1 == 0 or current2 / current1 <= 0:
        raise MeasureError(f"input currents {current1:.4g} A and {current2:.4g} A do not flow the same way")
    figures.update({
        "readout_count": count,
        "ratio_64": READOUT_PERIODS * ratio,
        "count_error": abs(count - READOUT_PERIODS * ratio),
        "trim_code": code,
        "res": residual,
        "sat": level_at(time, table["sat"], when, threshold),
        "ratio_vs_current_pct": 100.0 * (ratio / (READOUT_GAIN * current2 / current1) - 1.0),
        "good_ms": 1e3 * good_at,
        "search_ms": 1e3 * searched,
        "done_ms": 1e3 * done_at,
        "stop_ms": 1e3 * time[-1],
    })

    # gate lines of the output stages against the diode lines
    offsets = []
    for ring in (1, 2):
        at_search = 1e3 * value_at(time, table[f"ps_offset{ring}"], searched)
        figures[f"ps_offset{ring}_search_mv"] = at_search
        figures[f"ps_offset{ring}_done_mv"] = 1e3 * value_at(time, table[f"ps_offset{ring}"], done_at)
        offsets.append(at_search)
    figures["ps_offset_search_mv"] = worst(offsets)

    # clock edges against ring periods, over the run and from the search on
    extras, extras_search = [], []
    for ring, clock in ((1, edges1), (2, edges2)):
        ring_edges = crossings(time, table[f"cell_out{ring}"], threshold)
        _, extra = clock_against_ring(clock, ring_edges)
        _, extra_search = clock_against_ring(clock, ring_edges[ring_edges >= searched])
        figures[f"extra_edges{ring}"] = extra
        figures[f"extra_edges{ring}_search"] = extra_search
        extras.append(extra)
        extras_search.append(extra_search)
    figures["extra_edges"] = sum(extras)
    figures["extra_edges_search"] = sum(extras_search)
    return figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    print(f"powerup: reading {folder / 'powerup.dat'}", file=sys.stderr)
    try:
        print_figures(analyse(read_record(folder / "powerup.dat"), vdd))
    except (MeasureError, KeyError) as error:
        print(f"powerup: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
