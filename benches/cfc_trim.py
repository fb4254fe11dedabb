"""CFC trim search in cal mode"""

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, crossings, print_figures, read_table

UNTRIMMED = 16
CODES = range(32)
COUNT_PERIODS = 1024
# Expected cal periods: start-up before the first window, then each code's hold, enough for three edges of
# either ring after the first period, which is skipped since the trim lands inside a ramp
START_PERIODS = 2
HOLD_PERIODS = 4.2
SKIP_PERIODS = 1
# Step limit of the oscillator bench. At 1/25 of a period single periods scattered by 1 to 4 %, and a
# sample at tt cost more CPU time, not less.
STEPS_PER_PERIOD = 800
# Supply charge of one cal period at CFC2's ring current, by corner supply, a few percent above the periods
# of the ring benches. It sizes the first untrimmed run only: a run that holds too few ring periods is run
# again at the period it measured, and every later run is sized from the untrimmed run's own periods.
PERIOD_CHARGE = {1.62: 0.245e-12, 1.8: 0.225e-12, 1.98: 0.23e-12}
UNTRIMMED_ATTEMPTS = 3
# CFC2's ring runs at half its input current: four units in its diode against two in its source
CFC2_GAIN = 0.5
# Trim step by corner supply, from this bench's fitted LSB; it places the first window of codes only
DESIGN_LSB = {1.62: 0.0055, 1.8: 0.0074, 1.98: 0.0065}
VREF2_TAP = 47 / 50
TRACES = ["clk1", "clk2", "ring1", "ring2"]
KLU = ".options klu\n"
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


# Period measurements

# Code search

def guess_code(ratio, lsb):
    """Code expected to bring T1/T2 to 1 from the untrimmed ratio at the design's step, two codes inside the bank.

    T1/T2 falls as the code rises, since each code adds capacitance to CFC2.
    """
    return int(min(max(round(UNTRIMMED + math.log(ratio) / math.log(1.0 + lsb)), CODES[0] + 2), CODES[-1] - 2))


def best_code(ratios):
    """Code whose T1/T2 lies nearest 1."""
    if not ratios:
        raise MeasureError("no code was run")
    return min(sorted(ratios), key=lambda code: abs(math.log(ratios[code])))


def neighbourhood(best):
    return [code for code in range(best - 2, best + 3) if code in CODES]


def count_steps(ratios, best):
    """Counts over 2^10 periods of f1 at each code around the best, and the step between neighbours."""
    codes = neighbourhood(best)
    missing = [code for code in codes if code not in ratios]
    if missing:
        raise MeasureError(f"codes {missing} were not run")
    counts = [COUNT_PERIODS * ratios[code] for code in codes]
    return codes, counts, list(np.diff(counts))


def flat_steps(steps, lsb_pct):
    """Steps that fall outside half to one and a half LSB, or rise as the code rises."""
    unit = COUNT_PERIODS * lsb_pct / 100.0
    if not unit > 0:
        raise MeasureError("the LSB is not positive")
    return sum(1 for step in steps if not 0.5 * unit <= -step <= 1.5 * unit)


# Decks

# Pocket diodes of the core, as (subcircuit path, count)
POCKETS = [("xcore.xdiv", 50), ("xcore.xstv", 16), ("xcore.xatv", 1)]
# Comparator pockets, one unnumbered pocket a delay cell
CELL_POCKETS = [f"xcfc{ring}.xring.xcell{cell}.xpk" for ring in (1, 2) for cell in (1, 2, 3)]
RINGS = ("xcfc1", "xcfc2")


def core_separator(netlist=None):
    """How the core's inner instances are named in the netlist that signoff supplies.

    The extraction is flat, so a pocket that the schematic calls xdiv.xpk1 is xdiv_xpk1 there. signoff renames
    such paths in plain decks, but not in the decks that a command writes.
    """
    netlist = netlist or os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        return "."
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise MeasureError(f"{netlist}: {error}") from None
    return "_" if re.search(r"^xdiv_xpk1\s", text, re.MULTILINE | re.IGNORECASE) else "."


def pocket_resets(pockets=POCKETS, cell_pockets=CELL_POCKETS, separator=None):
    """altermod lines that zero each pocket diode's series resistance.

    The kit gives each pocket junction about 1e-10 ohm in series, whose 1e10 S swamps every sub-nanoampere
    node; zero resistance changes nothing physical. The lines must run in the deck's own .control.
    """
    separator = separator or core_separator()
    paths = [f"{path}{separator}xpk{index}" for path, count in pockets for index in range(1, count + 1)]
    return "".join(f"altermod {path}:diodeint rs=0\n" for path in paths + cell_pockets)


def trim_sources(schedule, edge=20e-9):
    """PWL drives of the five trim bits through 1 kOhm, holding each (start time, code) of the schedule."""
    if not schedule or schedule[0][0] != 0:
        raise MeasureError("the trim schedule must start at time 0")
    lines = []
    for bit in range(5):
        points = []
        level = (schedule[0][1] >> bit) & 1
        points.append(f"0 {{vdd*{level}}}")
        for when, code in schedule[1:]:
            new = (code >> bit) & 1
            if new != level:
                points.append(f"{when:.6g} {{vdd*{level}}} {when + edge:.6g} {{vdd*{new}}}")
                level = new
        lines.append(f"vtrim{bit} trim_drive{bit} 0 pwl({' '.join(points)})")
        lines.append(f"rtrim{bit} trim_drive{bit} trim{bit} 1k")
    return "\n".join(lines)


def kick(states=None):
    """Initial conditions that start each ring with one token, as the oscillator bench does.

    states maps a ring to (charging cell, its capacitor voltage); the cell after it in the ring is the tripped
    one. Left out, each ring starts with cell 3 charging from 0.1 V and cell 1 tripped.
    """
    states = states or {ring: (3, 0.1) for ring in RINGS}
    nodes = []
    for ring, (cell, volts) in states.items():
        tripped = cell % 3 + 1
        nodes += [f"v({ring}.o{tripped})={{vdd}}", f"v({ring}.c{tripped})=0.45", f"v({ring}.c{cell})={volts:.4g}"]
    return ".ic " + " ".join(nodes)


def nodesets():
    filters = [f"v({ring}.xfilter.r{index})=0.376" for ring in RINGS for index in range(1, 15)]
    return "\n".join([
        ".nodeset v(i1)={vdd-0.87} v(i2)={vdd-0.8} v(bias1)={vdd-0.87} v(bias2)={vdd-0.8}",
        ".nodeset v(xcfc1.nb)=0.3 v(xcfc2.nb)=0.35 v(vref2)=0.376",
        *(f".nodeset v({ring}.vr)=0.376" for ring in RINGS),
        *(f".nodeset v({ring}.xring.xregen.s)={{vdd}} v({ring}.xring.xregen.qb)=0" for ring in RINGS),
        *(f".nodeset {node}" for node in filters),
    ])


CLOCK_LOADS = """* clock buffers and wire loads as in the top level
xclk1 out1 0 0 vdda vdda clk1 sky130_fd_sc_hd__buf_2
xclk2 out2 0 0 vdda vdda clk2 sky130_fd_sc_hd__buf_2
cclk1 clk1 0 5f
cclk2 clk2 0 5f
cw_out1 out1 0 5f
cw_out2 out2 0 5f
cw_bias2 bias2 0 20f
cw_vref2 vref2 0 20f
cw_i1 i1 0 10f
cw_i2 i2 0 10f
"""


def deck(schedule, stop, step, transient=True, states=None, cal=True, stopped=(), control=""):
    """Core and both CFCs, in cal mode unless told, started from a checked operating point with one cell of each
    ring kicked.

    A stopped ring has its VREF2 input on VDDA, so that its comparators never trip. control holds .control lines
    run before the analysis.
    """
    vref2 = {ring: "vdda" if ring in stopped else "vref2" for ring in RINGS}
    return f"""* cfc trim run
.include "{os.environ['SIGNOFF_HEADER']}"
.include "{os.environ['SIGNOFF_NETLIST']}"
.include "{os.environ['PDK_ROOT']}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
{solver(transient)}
* supply, reference and cal
vsupply vdda 0 {{vdd}}
vreference reference 0 {{vref}}
rreference reference vref 10k
vcal cal_drive 0 {{vdd*{int(cal)}}}
rcal cal_drive cal 1k

* trim code through the logic's output impedance
{trim_sources(schedule)}

* core and converters, CFC1 on CFC2's bias in cal
xcore vref vdda 0 i1 i2 vref2 sensor_core
xcfc1 vdda 0 i1 bias1 bias2 cal 0 0 0 0 vdda {vref2['xcfc1']} out1 cfc_k4
xcfc2 vdda 0 i2 bias2 bias2 0 trim0 trim1 trim2 trim3 trim4 {vref2['xcfc2']} out2 cfc

{CLOCK_LOADS}cw_cal cal 0 10f
cw_trim0 trim0 0 5f
cw_trim1 trim1 0 5f
cw_trim2 trim2 0 5f
cw_trim3 trim3 0 5f
cw_trim4 trim4 0 5f

* kick one cell of each running ring
{kick(states)}
{nodesets()}

.control
{pocket_resets()}{control}{analysis(stop, step, transient)}.endc
.end
"""


def solver(transient):
    """KLU for the transients only: the operating point fails under it and falls back to a transient one."""
    return KLU if transient else ""


def analysis(stop, step, transient):
    if not transient:
        # A plain operating point of the rings has only metastable solutions and fails at gmin = 1e-15, so the
        # start of a short transient from the kicked state, with the divider at DC, stands in for it.
        probes = {"v(vref2)": "v(vref2)"}
        probes.update({f"@r.{ring}.xdiode.rstrap[i]": f"op_{ring}" for ring in RINGS})
        lines = ["* check the operating point with the divider at DC", f"save {' '.join(probes)}", "tran 1n 2n"]
        for index, probe in enumerate(probes):
            lines += [f"let start{index} = {probe}[0]", f"echo {probe} = $&start{index}"]
        return "\n".join(lines) + "\n"
    saved = "v(clk1) v(clk2) v(xcfc1.c1) v(xcfc2.c1)"
    # Gear, since trapezoidal ringing on the output stage's nanosecond edges trips it early now and then
    return f"option method=gear\nsave {saved}\ntran {step:.4g} {stop:.4g} 0 {step:.4g}\nrusage all\nwrdata run.dat {saved}\n"


def simulate(folder, name, text):
    """Run one deck in its own folder; a failed run or a transient operating point raises.

    A run whose operating point fails is stopped as soon as ngspice says so and run again on the other solver
    (KLU or the default), since a ring started from a transient operating point can crawl for many minutes and
    each solver fails some mismatch samples at ss that the other solves.
    """
    run = folder / name
    run.mkdir(parents=True, exist_ok=True)
    (run / ".spiceinit").write_text(SPICEINIT)
    print(f"cfc_trim: running {name}", file=sys.stderr, flush=True)
    log, fell_back = ngspice(run, text)
    if fell_back:
        other = text.replace(KLU, "") if KLU in text else text.replace("\n", "\n" + KLU, 1)
        print(f"cfc_trim: {name}: the operating point failed, running again on the other solver",
              file=sys.stderr, flush=True)
        log, fell_back = ngspice(run, other)
    if fell_back:
        raise MeasureError(f"{name}: the operating point failed on both solvers and became a transient one")
    if re.search(r"^\s*(Error|error)\b|fatal", log, re.MULTILINE):
        raise MeasureError(f"{name}: ngspice failed, see {run / 'run.log'}")
    return run, log


def ngspice(run, text):
    """Run deck.sp in run, stopping at a transient operating point; the log and whether it stopped there."""
    (run / "deck.sp").write_text(text)
    with open(run / "stdout.log", "w") as stdout:
        process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=run, stdout=stdout, stderr=subprocess.PIPE,
                                   text=True)
        errors, fell_back = [], False
        for line in process.stderr:
            errors.append(line)
            if re.search(r"transient op", line, re.IGNORECASE):
                fell_back = True
                process.kill()
                break
        process.wait()
    log = (run / "stdout.log").read_text() + "".join(errors)
    (run / "run.log").write_text(log)
    fell_back = fell_back or bool(re.search(r"transient op", log, re.IGNORECASE))
    if process.returncode != 0 and not fell_back:
        raise MeasureError(f"{run.name}: ngspice failed, see {run / 'run.log'}")
    return log, fell_back


def printed(log, name):
    match = re.search(rf"^{re.escape(name)}\s*=\s*(\S+)", log, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise MeasureError(f"{name} was not printed")
    return float(match.group(1))


def check_operating_point(vref2, current1, current2, vref):
    """Fail unless VREF2 sits on its tap and both currents flow with a ratio near the sensor's."""
    if abs(vref2 / (VREF2_TAP * vref) - 1.0) > 0.05:
        raise MeasureError(f"VREF2 is {1e3 * vref2:.1f} mV at the operating point")
    if not (current1 > 0 and current2 > 0 and 2.0 < current2 / current1 < 6.0):
        raise MeasureError(f"operating point currents {current1:.4g} A and {current2:.4g} A")


def extra_clock_edges(table, threshold, level):
    """Rising clock edges beyond one a ring period, over both clocks, after each ring's first period."""
    extra = 0
    for clock, ring in (("clk1", "ring1"), ("clk2", "ring2")):
        periods = crossings(table["time"], table[ring], level)
        if periods.size < 2:
            continue
        edges = crossings(table["time"], table[clock], threshold)
        extra += max(0, int(np.count_nonzero((edges > periods[0]) & (edges <= periods[-1]))) - (periods.size - 1))
    return extra


def window_period(edges, start, end, skip, name):
    """Mean period of the edges within (start, end] after skipping the first ones."""
    inside = edges[(edges > start) & (edges <= end)][skip:]
    if inside.size < 3:
        raise MeasureError(f"{name}: {inside.size} edges after the skipped ones, 3 needed")
    return float((inside[-1] - inside[0]) / (inside.size - 1))


def window_ratios(table, schedule, stop, level, skip=SKIP_PERIODS):
    """T1/T2 and both mean periods for each code held, skipping the first ring periods after each change.

    Periods are timed on each ring's first timing capacitor, which crosses level once a period whatever the
    output stage does.
    """
    edges1 = crossings(table["time"], table["ring1"], level)
    edges2 = crossings(table["time"], table["ring2"], level)
    bounds = [when for when, _ in schedule[1:]] + [stop]
    results = {}
    for (start, code), end in zip(schedule, bounds):
        period1, period2 = (window_period(edges, start, end, skip, f"code {code}, ring {ring}")
                            for ring, edges in ((1, edges1), (2, edges2)))
        results[code] = (period1 / period2, period1, period2)
    return results


def longest_period(table, level, fallback):
    """Longest ring period seen on either ring's first timing capacitor, or fallback with fewer than two crossings."""
    found = [np.diff(edges).max() for edges in (crossings(table["time"], table[ring], level) for ring in ("ring1", "ring2"))
             if edges.size >= 2]
    return float(max(found)) if len(found) == 2 else fallback


class Bench:
    def __init__(self, folder, vdd, vref):
        self.folder, self.vdd, self.vref = folder, vdd, vref
        self.period = None
        supply = round(vdd, 2)
        if supply not in PERIOD_CHARGE:
            raise MeasureError(f"no period estimate for a supply of {vdd} V")
        self.period_charge, self.lsb = PERIOD_CHARGE[supply], DESIGN_LSB[supply]
        self.ring_level = 0.5 * VREF2_TAP * vref
        self.extra_edges = 0

    def operating_point(self):
        _, log = simulate(self.folder, "op", deck([(0.0, UNTRIMMED)], 0, 0, transient=False))
        vref2 = printed(log, "v(vref2)")
        current1 = abs(printed(log, "@r.xcfc1.xdiode.rstrap[i]"))
        current2 = abs(printed(log, "@r.xcfc2.xdiode.rstrap[i]"))
        check_operating_point(vref2, current1, current2, self.vref)
        self.period = self.period_charge / (CFC2_GAIN * current2)
        return vref2, current1, current2

    def run(self, name, codes, start=START_PERIODS, hold=HOLD_PERIODS, steps=STEPS_PER_PERIOD, klu=True,
            **options):
        """One transient holding each code for a set number of expected periods after a start-up.

        options go to the deck (states, cal, stopped, control). Edges are counted on running rings only.
        """
        schedule, when = [], 0.0
        for index, code in enumerate(codes):
            schedule.append((when, code))
            when += ((start if index == 0 else 0) + hold) * self.period
        text = deck(schedule, when, self.period / steps, **options)
        if not klu:
            text = text.replace(KLU, "")
        run, _ = simulate(self.folder, name, text)
        table = read_table(run / "run.dat", TRACES)
        if not options.get("stopped"):
            self.extra_edges += extra_clock_edges(table, self.vdd / 2, self.ring_level)
        windows = [(start * self.period if index == 0 else at, code) for index, (at, code) in enumerate(schedule)]
        return table, windows, when

    def ratios(self, name, codes, **options):
        table, schedule, stop = self.run(name, codes, **options)
        return window_ratios(table, schedule, stop, self.ring_level)

    def untrimmed(self, attempts=UNTRIMMED_ATTEMPTS):
        """The untrimmed code, run again at the measured period while a run holds too few ring periods."""
        for attempt in range(attempts):
            table, schedule, stop = self.run(f"untrimmed{attempt}", [UNTRIMMED])
            try:
                return window_ratios(table, schedule, stop, self.ring_level)
            except MeasureError as error:
                # Take a tenth more than the longest period seen, or twice the estimate if a ring ran no period.
                measured = 1.1 * longest_period(table, self.ring_level, 2.0 * self.period / 1.1)
                print(f"cfc_trim: untrimmed run {attempt}: {error}; {1e6 * self.period:.4g} us a period was "
                      f"estimated, {1e6 * measured:.4g} us taken", file=sys.stderr, flush=True)
                self.period = max(measured, self.period)
        raise MeasureError(f"the untrimmed code held too few ring periods in {attempts} runs")


def search(bench):
    """Untrimmed code first, then the other codes around the estimate, then around the best for as long as it moves."""
    ratios, periods = {}, {}

    def record(found):
        for code, (ratio, period1, period2) in found.items():
            ratios[code], periods[code] = ratio, (period1, period2)
            print(f"cfc_trim: code {code:2d}  T1/T2 = {ratio:.5f}", file=sys.stderr, flush=True)

    record(bench.untrimmed())
    bench.period = max(periods[UNTRIMMED])
    guess = guess_code(ratios[UNTRIMMED], bench.lsb)

    # run the untrimmed code once
    record(bench.ratios("around_guess", [code for code in neighbourhood(guess) if code not in ratios]))
    # run further windows until every neighbour of the best code has run
    # Each window adds at least one code, so the loop ends within the bank.
    for window in range(1, len(CODES) + 1):
        best = best_code(ratios)
        missing = [code for code in neighbourhood(best) if code not in ratios]
        if not missing:
            break
        record(bench.ratios(f"around_best{window}", missing))
    return ratios, periods, fitted_lsb(ratios, best), best


def fitted_lsb(ratios, best):
    """Trim step in % of period a code, fitted over the codes run around the best."""
    codes = [code for code in neighbourhood(best) if code in ratios]
    if len(codes) < 3:
        raise MeasureError("fewer than three codes around the best were run")
    slope = np.polyfit(codes, [math.log(ratios[code]) for code in codes], 1)[0]
    return 100.0 * (math.exp(-slope) - 1.0)


def child_cpu():
    """CPU seconds of the ngspice runs so far."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    vref = float(os.environ.get("SIGNOFF_VREF", "0.4"))
    try:
        bench = Bench(folder, vdd, vref)
        vref2, current1, current2 = bench.operating_point()
        ratios, periods, lsb, best = search(bench)
        codes, counts, steps = count_steps(ratios, best)
        flat = flat_steps(steps, lsb)
    except (MeasureError, OSError, KeyError) as error:
        print(f"cfc_trim: {error}", file=sys.stderr)
        return 1

    figures = {
        "op_vref2_mv": 1e3 * vref2,
        "op_i1_pa": 1e12 * current1,
        "op_i2_pa": 1e12 * current2,
        "untrimmed_error_pct": 100.0 * abs(ratios[UNTRIMMED] - 1.0),
        "best_code": best,
        "ratio_error_pct": 100.0 * abs(ratios[best] - 1.0),
        "lsb_pct": lsb,
        "range_pct": 31 * lsb,
        "flat_steps": flat,
        "clock_extra_edges": bench.extra_edges,
        "cfc1_period_us": 1e6 * periods[best][0],
        "cfc2_period_us": 1e6 * periods[best][1],
        "period_charge_fc": 1e15 * CFC2_GAIN * current2 * periods[UNTRIMMED][1],
        "cpu_s": child_cpu(),
    }
    for code, count in zip(codes, counts):
        figures[f"count_best{code - best:+d}".replace("+", "_p").replace("-", "_m")] = count
    for index, step in enumerate(steps):
        figures[f"count_step{codes[index] - best:+d}".replace("+", "_p").replace("-", "_m")] = step
    try:
        print_figures(figures)
    except MeasureError as error:
        print(f"cfc_trim: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
