"""Clock measurements"""

import math
import sys

import numpy as np


class MeasureError(ValueError):
    pass


def read_table(path, names):
    """Read an ngspice wrdata file into {name: array}, with time first."""
    try:
        rows = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from None

    # wrdata repeats the time column before every vector
    if rows.shape[0] < 2 or rows.shape[1] != 2 * len(names):
        raise MeasureError(f"{path}: {rows.shape[1]} columns for {len(names)} vectors")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: a value is not a number")
    table = {"time": rows[:, 0]}
    for index, name in enumerate(names):
        table[name] = rows[:, 2 * index + 1]
    if np.any(np.diff(table["time"]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return table


def crossings(time, value, level, rising=True):
    """Times at which value crosses level in one direction, linearly interpolated."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value differ in length or hold fewer than two points")
    below = value < level
    if rising:
        index = np.nonzero(below[:-1] & ~below[1:])[0]
    else:
        index = np.nonzero(~below[:-1] & below[1:])[0]
    t0, t1, v0, v1 = time[index], time[index + 1], value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def periods_between(edges, start, stop):
    """Periods of the edges that lie wholly within [start, stop]."""
    edges = np.asarray(edges, float)
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < 3:
        raise MeasureError(f"fewer than three edges between {start:.6g} s and {stop:.6g} s")
    return np.diff(inside)


def frequency_ratio(edges_fast, edges_slow, start, stop):
    """f_fast/f_slow from the mean periods of both clocks within one window."""
    return float(np.mean(periods_between(edges_slow, start, stop)) / np.mean(periods_between(edges_fast, start, stop)))


def level_at(time, value, when, threshold):
    """Logic level (0 or 1) of an analog signal at a given time."""
    if when < time[0] or when > time[-1]:
        raise MeasureError(f"{when:.6g} s lies outside the record")
    return int(np.interp(when, time, value) > threshold)


def worst(values):
    """The value of largest magnitude, keeping its sign."""
    values = [float(value) for value in values]
    if not values or any(math.isnan(value) for value in values):
        raise MeasureError("no values, or a value that is not a number")
    return max(values, key=abs)


def print_figures(figures, stream=None):
    """Print each figure as 'name = value' for sign-off; a value that is not a finite number raises first."""
    stream = stream or sys.stdout
    bad = []
    for name, value in figures.items():
        try:
            finite = math.isfinite(float(value))
        except (TypeError, ValueError):
            finite = False
        if not finite:
            bad.append(name)
    if not figures or bad:
        raise MeasureError(f"figures that are not finite numbers: {bad or 'none given'}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", file=stream)
