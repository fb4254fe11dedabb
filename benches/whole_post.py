"""Whole-circuit conversion check"""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, crossings, frequency_ratio, level_at, print_figures, read_table

BOLTZMANN_OVER_Q = 8.617333e-5
READOUT_PERIODS = 64
SETTLE_PERIODS = 16
GUARD_PERIODS = 2
DRIFT_WINDOW_PERIODS = 8
# Readout f2/f1 over I2/I1: CFC1's ring runs at 2 x I1 and CFC2's at I2/2
READOUT_GAIN = 0.25
DIGITAL = ["cal", *(f"trim{bit}" for bit in range(5)), "done", "sat", *(f"dout{bit}" for bit in range(16)), *(f"res{bit}" for bit in range(8))]
NAMES = ["clk1", "clk2", *DIGITAL, "i1", "i2"]


def word(table, prefix, width, when, threshold):
    return sum(level_at(table["time"], table[f"{prefix}{bit}"], when, threshold) << bit for bit in range(width))


def trim_windows(table, edges1, threshold):
    """(code, f2/f1) for each stretch of constant trim code while cal is high, skipping the settling periods."""
    time = table["time"]
    cal = table["cal"] > threshold
    code = sum((table[f"trim{bit}"] > threshold).astype(int) << bit for bit in range(5))
    change = np.nonzero((np.diff(code) != 0) | (np.diff(cal.astype(int)) != 0))[0] + 1
    bounds = [0, *change, time.size - 1]
    windows = []
    for first, last in zip(bounds[:-1], bounds[1:]):
        if not cal[first]:
            continue
        start, stop = time[first], time[last - 1]
        later = edges1[edges1 > start]
        if later.size <= GUARD_PERIODS:
            continue
        start = later[GUARD_PERIODS]
        try:
            windows.append((int(code[first]), frequency_ratio(table["clk2_edges"], edges1, start, stop)))
        except MeasureError:
            continue
    return windows


def trim_line(windows):
    """Codes, log period ratio T2/T1 of each window, and the straight line fitted through them in code."""
    codes = np.array([code for code, _ in windows], float)
    ratios = np.array([ratio for _, ratio in windows], float)
    if np.unique(codes).size < 3:
        raise MeasureError("fewer than three trim codes were held during calibration")
    periods = np.log(1.0 / ratios)
    slope, offset = np.polyfit(codes, periods, 1)
    return codes, ratios, periods, slope, offset


def trim_response(windows):
    """Pairs of windows whose f2/f1 does not fall as the code rises, and the fitted step in % of period a code."""
    codes, ratios, _, slope, _ = trim_line(windows)
    wrong = sum(1 for a in range(len(windows)) for b in range(len(windows))
                if codes[a] < codes[b] and ratios[a] <= ratios[b])
    return wrong, 100.0 * slope


def trim_fit_error(windows):
    """Largest distance, in codes, of a window's f2/f1 from the straight line in code through all windows."""
    codes, _, periods, slope, offset = trim_line(windows)
    if slope == 0:
        raise MeasureError("f2/f1 does not move with the trim code")
    return float(np.max(np.abs((periods - offset) / slope - codes)))


def drift_windows(table, edges1, cal_fall, threshold, periods=DRIFT_WINDOW_PERIODS):
    """(start, trim code, f2/f1) in windows of clk1 periods from the fall of cal to the end of the record."""
    after = edges1[edges1 > cal_fall]
    code = sum((table[f"trim{bit}"] > threshold).astype(int) << bit for bit in range(5))
    windows = []
    for first in range(0, after.size - periods, periods):
        start, stop = after[first], after[first + periods]
        held = np.unique(code[(table["time"] >= start) & (table["time"] <= stop)])
        if held.size != 1:
            raise MeasureError(f"the trim code changed between {start:.6g} s and {stop:.6g} s after cal fell")
        windows.append((float(start), int(held[0]), frequency_ratio(table["clk2_edges"], edges1, start, stop)))
    if not windows:
        raise MeasureError(f"fewer than {periods} clk1 periods after cal fell")
    return windows


def print_drift(windows, cal_fall, stream=None):
    """One line a window: periods after cal fell, time, trim code and f2/f1 against the first window."""
    stream = stream or sys.stderr
    print("whole: f2/f1 in windows of eight clk1 periods after cal fell", file=stream)
    print("whole:  periods    ms after cal  code  f2/f1      change %", file=stream)
    for index, (start, code, ratio) in enumerate(windows):
        change = 100.0 * (ratio / windows[0][2] - 1.0)
        print(f"whole: {index * DRIFT_WINDOW_PERIODS:4d}-{(index + 1) * DRIFT_WINDOW_PERIODS:<4d} "
              f"{1e3 * (start - cal_fall):10.4f}  {code:4d}  {ratio:.6f}  {change:+8.3f}", file=stream)


def window_mean(time, value, start, stop):
    """Time average of a sampled signal over [start, stop], with linear interpolation at both ends."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.6g} s to {stop:.6g} s lies outside the record")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, value)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points)) / (stop - start))


def current_ratio(table, start, stop):
    """I2/I1 averaged over the readout window, from the currents into the CFC inputs."""
    current1 = window_mean(table["time"], table["i1"], start, stop)
    current2 = window_mean(table["time"], table["i2"], start, stop)
    if current1 <= 0 or current2 <= 0:
        raise MeasureError(f"input currents {current1:.4g} A and {current2:.4g} A do not flow into the core")
    return current2 / current1, current1, current2


def analyse(table, vdd, temp_c, vref):
    threshold = vdd / 2
    time = table["time"]
    edges1 = crossings(time, table["clk1"], threshold)
    table["clk2_edges"] = crossings(time, table["clk2"], threshold)

    # find the readout phase
    done_edges = crossings(time, table["done"], threshold)
    if done_edges.size == 0:
        raise MeasureError("done never rose")
    done_at = done_edges[0]
    cal_falls = crossings(time, table["cal"], threshold, rising=False)
    cal_falls = cal_falls[cal_falls < done_at]
    if cal_falls.size == 0:
        raise MeasureError("cal never fell before done")
    after_cal = edges1[edges1 > cal_falls[-1]]
    if after_cal.size < SETTLE_PERIODS + READOUT_PERIODS:
        raise MeasureError("too few clk1 periods between the end of calibration and done")
    start = after_cal[SETTLE_PERIODS]
    stop = after_cal[SETTLE_PERIODS + READOUT_PERIODS]
    ratio = frequency_ratio(table["clk2_edges"], edges1, start, stop)
    middle = after_cal[SETTLE_PERIODS + READOUT_PERIODS // 2]
    first_half = frequency_ratio(table["clk2_edges"], edges1, start, middle)
    second_half = frequency_ratio(table["clk2_edges"], edges1, middle, stop)

    # trace the readout in short windows
    print_drift(drift_windows(table, edges1, cal_falls[-1], threshold), cal_falls[-1])

    # read the latched outputs
    when = min(done_at + 0.5 * (stop - start) / READOUT_PERIODS, time[-1])
    count = word(table, "dout", 16, when, threshold)
    residual = word(table, "res", 8, when, threshold)
    residual -= 256 * (residual >= 128)
    code = word(table, "trim", 5, cal_falls[-1] - 1e-9, threshold)
    sat = level_at(time, table["sat"], when, threshold)

    # check calibration against the trim
    windows = trim_windows(table, edges1, threshold)
    wrong, step = trim_response(windows)
    fit_error = trim_fit_error(windows)
    currents, current1, current2 = current_ratio(table, start, stop)
    final = [found for held, found in windows if held == code]
    if not final:
        raise MeasureError("no calibration window held the final code")
    theory = 1.0 / (1.0 - math.exp(-vref / 50 / (BOLTZMANN_OVER_Q * (temp_c + 273.15))))
    return {
        "readout_count": count,
        "ratio_64": READOUT_PERIODS * ratio,
        "count_error": abs(count - READOUT_PERIODS * ratio),
        "trim_code": code,
        "res": residual,
        "sat": sat,
        "trim_order_errors": wrong,
        "trim_step_pct": step,
        "cal_match_pct": 100.0 * (final[-1] - 1.0),
        "trim_fit_error_codes": fit_error,
        "search_windows": len(windows),
        "i1_pa": 1e12 * current1,
        "i2_pa": 1e12 * current2,
        "current_ratio": currents,
        "ratio_vs_current_pct": 100.0 * (ratio / (READOUT_GAIN * currents) - 1.0),
        "ratio_vs_theory_pct": 100.0 * (ratio / (READOUT_GAIN * theory) - 1.0),
        "readout_drift_pct": 100.0 * (second_half / first_half - 1.0),
        "done_ms": 1e3 * done_at,
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp_c = float(os.environ["SIGNOFF_TEMP"])
    vref = float(os.environ.get("SIGNOFF_VREF", "0.4"))
    print(f"reading {folder / 'whole.dat'}", file=sys.stderr)
    try:
        figures = analyse(read_table(folder / "whole.dat", NAMES), vdd, temp_c, vref)
        print_figures(figures)
    except (MeasureError, KeyError) as error:
        print(f"whole: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
