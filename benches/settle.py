"""Divider settling from power-up, in cal periods"""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from cfc_trim import UNTRIMMED, Bench, child_cpu, pocket_resets, printed, simulate
from measure import MeasureError, print_figures, read_table

ROOT = Path(__file__).resolve().parents[1]
CONTROLLER = ROOT / "rtl" / "sultdc_ctrl.sv"
# Power-good rises this long after the supply ramp starts, as in the whole-circuit bench
POWER_GOOD = 1e-3
SETTLED = 1e-3
# Run length by corner (slow, typical, fast supply), above six tail time constants of the first runs
STOP = {1.62: 0.6, 1.8: 0.06, 1.98: 0.015}
POINTS = 3000
SETTLE_POCKETS = [("xcore.xdiv", 50), ("xcore.xstv", 16), ("xcore.xatv", 1)]
CELL_POCKETS = [f"xcell{ring}{cell}.xpk" for ring in (1, 2) for cell in (1, 2, 3)]


# Settling figures

def last_outside(time, error, bound):
    """Last time at which |error| exceeds bound, interpolated onto the bound; the first sample if never."""
    time, error = np.asarray(time, float), np.abs(np.asarray(error, float))
    if time.shape != error.shape or time.size < 2:
        raise MeasureError("time and error differ in length or hold fewer than two points")
    if error[-1] > bound:
        raise MeasureError(f"the error ends at {100 * error[-1]:.3g} %, outside {100 * bound:.3g} %")
    outside = np.nonzero(error > bound)[0]
    if outside.size == 0:
        return float(time[0])
    index = outside[-1]
    t0, t1, e0, e1 = time[index], time[index + 1], error[index], error[index + 1]
    return float(t0 + (e0 - bound) * (t1 - t0) / (e0 - e1))


def settling(time, value, final, start, bound=SETTLED):
    """Time from start until value stays within bound of final, and the tail's time constant.

    The time constant comes from the last exits of the 10 and 1 times bound bands.
    """
    if not final > 0:
        raise MeasureError("the settled value is not positive")
    error = np.asarray(value, float) / final - 1.0
    late = np.asarray(time) >= start
    if np.count_nonzero(late) < 2:
        raise MeasureError("the record ends before power-good")
    time, error = np.asarray(time, float)[late], error[late]
    wide = last_outside(time, error, 10 * bound)
    narrow = last_outside(time, error, bound)
    if narrow == wide == time[0]:
        return 0.0, 0.0
    if narrow <= wide:
        raise MeasureError("the tail does not fall through both bands in order")
    return narrow - start, (narrow - wide) / math.log(10.0)


def controller_start(path=CONTROLLER):
    """The RTL's default START."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"{path}: {error}") from None
    match = re.search(r"parameter\s+int\s+START\s*=\s*(\d+)", text)
    if not match:
        raise MeasureError(f"{path}: no START default")
    return int(match.group(1))


def start_needed(settle_time, tau, period):
    """Cal periods after power-good for 0.1 % and for six time constants, and the larger."""
    if not period > 0:
        raise MeasureError("the cal period is not positive")
    edges = settle_time / period
    six = 6 * tau / period
    return edges, six, int(math.ceil(max(edges, six)))


# Deck

def held_cells():
    lines = []
    for ring in (1, 2):
        lines.append(f"xsource{ring} vdda pg{ring} src{ring} cfc_source")
        for cell in (1, 2, 3):
            lines.append(f"xcell{ring}{cell} vdda 0 vdda o{ring}{cell} c{ring}{cell} src{ring} pg{ring} nb{ring} vr{ring} cfc_delay")
        lines.append(f"xregen{ring} vdda 0 vdda out{ring} pg{ring} nb{ring} cfc_regen")
    return "\n".join(lines)


def deck(stop):
    """Core from the supply ramp, loaded by both CFCs with their rings held."""
    step = stop / POINTS
    return f"""* divider settling run
.include "{os.environ['SIGNOFF_HEADER']}"
.include "{os.environ['SIGNOFF_NETLIST']}"

* supply and reference ramps, with DC levels for the settled operating point
vsupply supply 0 dc {{vdd}} pwl(0 0 200u {{vdd}})
rsupply supply vdda 10
vreference reference 0 dc {{vref}} pwl(0 0 200u {{vref}})
rreference reference vref 10k

* core
xcore vref vdda 0 i1 i2 vref2 sensor_core

* CFC loads of the core, CFC1 in cal
* Each CFC's input diodes, gate-line select, VREF2 filter, cells and output stage, with every cell held in
* reset by its input. A running ring would set the run's steps for hundreds of periods.
xdiode1 vdda i1 bias1 cfc_diode1
xbias1 vdda 0 bias1 bias2 vdda pg1 nb1 cfc_bias
xdiode2 vdda i2 bias2 cfc_diode4
xbias2 vdda 0 bias2 bias2 0 pg2 nb2 cfc_bias
xfilter1 vdda 0 vref2 vr1 cfc_filter
xfilter2 vdda 0 vref2 vr2 cfc_filter
{held_cells()}
cw_bias2 bias2 0 20f
cw_vref2 vref2 0 20f
cw_i1 i1 0 10f
cw_i2 i2 0 10f
.nodeset v(i1)={{vdd-0.92}} v(i2)={{vdd-0.8}} v(bias1)={{vdd-0.92}} v(bias2)={{vdd-0.8}}

.options klu
.control
{pocket_resets(SETTLE_POCKETS, CELL_POCKETS)}
* settled levels
op
print v(xcore.t30) v(vref2) v(xcore.t1) v(xcore.t49)

* power-up
save v(xcore.t30) v(vref2) v(i1) v(i2)
tran {step:.4g} {stop:.4g} 0 {step:.4g}
wrdata run.dat v(xcore.t30) v(vref2) v(i1) v(i2)
.endc
.end
"""


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    vref = float(os.environ.get("SIGNOFF_VREF", "0.4"))
    stop = STOP.get(round(vdd, 2))
    try:
        if stop is None:
            raise MeasureError(f"no run length for a supply of {vdd} V")
        figures = {"controller_start": controller_start()}

        # settle from zero
        cpu = child_cpu()
        run, log = simulate(folder, "ramp", deck(stop))
        final = printed(log, "v(xcore.t30)")
        table = read_table(run / "run.dat", ["t30", "vref2", "i1", "i2"])
        settle_time, tau = settling(table["time"], table["t30"], final, POWER_GOOD)
        figures["settle_ms"] = 1e3 * settle_time
        figures["tau_ms"] = 1e3 * tau
        print(f"settle: t30 {1e3 * final:.3f} mV, 0.1 % at {1e3 * settle_time:.3f} ms after power-good,"
              f" tail {1e3 * tau:.3f} ms", file=sys.stderr, flush=True)
        figures["t30_mv"] = 1e3 * final
        figures["t30_tap_error_pct"] = 100.0 * (final / (30 * vref / 50) - 1.0)

        # cal period at the untrimmed code, from the kicked rings
        bench = Bench(folder, vdd, vref)
        bench.operating_point()
        ratio, period1, period2 = bench.ratios("cal", [UNTRIMMED])[UNTRIMMED]
        figures["cal_period_us"] = 1e6 * period1
        edges, six, needed = start_needed(settle_time, tau, period1)
        figures["settle_periods"] = edges
        figures["six_tau_periods"] = six
        figures["start_needed"] = needed
        figures["start_margin"] = figures["controller_start"] - needed
        figures["cpu_s"] = child_cpu() - cpu
        print_figures(figures)
    except (MeasureError, OSError, KeyError) as error:
        print(f"settle: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
