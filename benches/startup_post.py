"""Start-up from a supply ramp"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, crossings, print_figures, read_table, worst

# Cell 2 of each ring marks its periods: its output and its timing capacitor
NAMES = ["clk1", "clk2", "cell_out1", "cell_out2", "cell_cap1", "cell_cap2", "vr1", "vr2", "t30", "vdda"]
# A ring runs on its timing capacitors once cell 2's capacitor reaches this share of the ideal VREF2
TIMED_SHARE = 0.5
# The last few ring periods give the period and its spread at the end of the run
LAST_PERIODS = 4
# A period is clean when it is within this share of the one before; the run must end on enough of them
STEP_TOLERANCE = 0.1
TAP = 30
VREF2_TAP = 47


def clock_against_ring(clock_edges, ring_edges):
    """Clock edges inside each ring period, and the sum of their distance from one a period."""
    ring_edges = np.asarray(ring_edges, float)
    if ring_edges.size < 2:
        raise MeasureError("the ring completed no period")
    counts = np.histogram(np.asarray(clock_edges, float), bins=ring_edges)[0]
    return int(counts.sum()), int(np.abs(counts - 1).sum())


def last_periods(ring_edges, count=LAST_PERIODS):
    """Mean and spread (max - min over mean) of the last count ring periods."""
    periods = np.diff(np.asarray(ring_edges, float))
    if periods.size < count:
        raise MeasureError(f"{periods.size} ring periods, fewer than the {count} judged")
    tail = periods[-count:]
    mean = float(np.mean(tail))
    return mean, float((tail.max() - tail.min()) / mean)


def clean_tail(ring_edges, tolerance=STEP_TOLERANCE):
    """Start of the last run of periods that each stay within tolerance of the one before, and its length."""
    ring_edges = np.asarray(ring_edges, float)
    periods = np.diff(ring_edges)
    if periods.size < 2:
        raise MeasureError(f"{periods.size} ring periods, too few to judge")
    jumps = np.nonzero(np.abs(periods[1:] / periods[:-1] - 1) > tolerance)[0] + 1
    first = int(jumps[-1]) if jumps.size else 0
    return float(ring_edges[first]), int(periods.size - first)


def analyse(table, vdd, vref):
    """Figures of the start-up from one record."""
    time = table["time"]
    figures = {}
    spreads, extras, references, cleans = [], [], [], []
    vref2 = VREF2_TAP * vref / 50
    for ring in (1, 2):
        clock_edges = crossings(time, table[f"clk{ring}"], vdd / 2)
        ring_edges = crossings(time, table[f"cell_out{ring}"], vdd / 2)
        timed = crossings(time, table[f"cell_cap{ring}"], TIMED_SHARE * vref2)
        if clock_edges.size == 0:
            raise MeasureError(f"clk{ring} never rose")
        if timed.size == 0:
            raise MeasureError(f"ring {ring} never charged its capacitor to {TIMED_SHARE * vref2:.3g} V")
        edges, extra = clock_against_ring(clock_edges, ring_edges)
        period, spread = last_periods(ring_edges)
        clean_from, clean = clean_tail(ring_edges)
        figures[f"clk{ring}_first_edge_us"] = 1e6 * clock_edges[0]
        figures[f"ring{ring}_timed_us"] = 1e6 * timed[0]
        figures[f"ring{ring}_periods"] = ring_edges.size - 1
        figures[f"clk{ring}_edges"] = edges
        figures[f"extra_edges{ring}"] = extra
        figures[f"ring{ring}_clean_us"] = 1e6 * clean_from
        figures[f"ring{ring}_clean_periods"] = clean
        figures[f"clk{ring}_period_us"] = 1e6 * period
        figures[f"clk{ring}_spread_pct"] = 100 * spread
        spreads.append(spread)
        extras.append(extra)
        cleans.append(clean)
        references.append(table[f"vr{ring}"][-1] / vref2 - 1)
    figures["extra_edges"] = sum(extras)
    figures["period_spread_pct"] = 100 * max(spreads)
    figures["clean_periods"] = min(cleans)

    # references against their ideal shares of V_REF at the end
    figures["vr_error_pct"] = 100 * worst(references)
    figures["t30_mv"] = 1e3 * table["t30"][-1]
    figures["t30_error_pct"] = 100 * (table["t30"][-1] / (TAP * vref / 50) - 1)
    figures["stop_ms"] = 1e3 * time[-1]
    return figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    vref = float(os.environ.get("SIGNOFF_VREF", "0.4"))
    print(f"startup: reading {folder / 'startup.dat'}", file=sys.stderr)
    table = read_table(folder / "startup.dat", NAMES)
    if table["vdda"][-1] < 0.95 * vdd:
        raise MeasureError(f"the supply ends at {table['vdda'][-1]:.3g} V, below 95 % of {vdd} V")
    print_figures(analyse(table, vdd, vref))


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, ValueError) as error:
        print(f"startup: {error}", file=sys.stderr)
        sys.exit(1)
