"""CFC trim search in cal mode"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, crossings, periods_between, read_table

ROOT = Path(__file__).resolve().parents[1]
TOP = ROOT / "analog" / "sultdc_analog.spice"
UNTRIMMED = 16
CODES = range(32)
SKIP_PERIODS = 3
MEASURE_PERIODS = 12
COUNT_PERIODS = 1024
STEPS_PER_PERIOD = 200
# Charge budget of one period (three cells at cap high with the mid code), used only to size the first run
PERIOD_CAPACITANCE = 300e-15
VREF2_TAP = 47 / 50
# One cell of each ring starts charged so that the ring leaves its operating point at once
KICK = ["xtop.xcfc1.c1", "xtop.xcfc2.c1"]
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


# Period measurements

def cal_periods(table, threshold, skip=SKIP_PERIODS, count=MEASURE_PERIODS):
    """Mean periods of clk1 and clk2 over one window of whole clk1 periods after skipping the first ones."""
    edges1 = crossings(table["time"], table["clk1"], threshold)
    edges2 = crossings(table["time"], table["clk2"], threshold)
    if edges1.size < skip + count + 1:
        raise MeasureError(f"{edges1.size} clk1 edges, {skip + count + 1} needed")
    start, stop = edges1[skip], edges1[skip + count]
    return float(np.mean(periods_between(edges1, start, stop))), float(np.mean(periods_between(edges2, start, stop)))


def lone_period(table, name, threshold, skip=SKIP_PERIODS, count=MEASURE_PERIODS):
    """Mean period of one clock after skipping its first periods."""
    edges = crossings(table["time"], table[name], threshold)
    if edges.size < skip + count + 1:
        raise MeasureError(f"{edges.size} {name} edges, {skip + count + 1} needed")
    return float(np.mean(np.diff(edges[skip:skip + count + 1])))


# Code search

def estimate_code(code_a, ratio_a, code_b, ratio_b):
    """Code at which T1/T2 reaches 1, with log T1/T2 straight in code; clamped to the bank."""
    if code_a == code_b:
        raise MeasureError("two runs at one code cannot give a slope")
    slope = (math.log(ratio_b) - math.log(ratio_a)) / (code_b - code_a)
    if slope >= 0:
        raise MeasureError(f"T1/T2 does not fall as the code rises ({ratio_a:.5f} at {code_a}, {ratio_b:.5f} at {code_b})")
    return int(min(max(round(code_a - math.log(ratio_a) / slope), CODES[0]), CODES[-1]))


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


def lsb_from_runs(code_a, ratio_a, code_b, ratio_b):
    """Mean trim step in % of period a code between two runs."""
    if code_a == code_b:
        raise MeasureError("two runs at one code cannot give a step")
    return 100.0 * (math.exp((math.log(ratio_a) - math.log(ratio_b)) / (code_b - code_a)) - 1.0)


# Decks

def top_copy(folder, stopped=None):
    """The analog top with PDK_ROOT filled in, and one ring stopped by holding its VREF2 input at VDDA."""
    text = TOP.read_text().replace("$PDK_ROOT", os.environ["PDK_ROOT"])
    tag = "both"
    if stopped:
        tag = f"{stopped}_stopped"
        lines = text.splitlines()
        hits = [n for n, line in enumerate(lines) if line.split()[:1] == [stopped]]
        if len(hits) != 1 or len(lines[hits[0]].split()) != 15:
            raise MeasureError(f"{TOP} has no single {stopped} instance with 13 ports")
        tokens = lines[hits[0]].split()
        tokens[12] = "VDDA"
        lines[hits[0]] = " ".join(tokens)
        text = "\n".join(lines) + "\n"
    path = folder / f"top_{tag}.spice"
    path.write_text(text)
    return path


def deck(top, code, analysis):
    bits = "\n".join(
        f"vtrim{bit} trim_drive{bit} 0 {{vdd*{(code >> bit) & 1}}}\nrtrim{bit} trim_drive{bit} trim{bit} 1k"
        for bit in range(5))
    return f"""* cfc trim run at code {code}
.include "{os.environ['SIGNOFF_HEADER']}"
.include "{os.environ['SIGNOFF_NETLIST']}"
.include "{top}"

* supply, reference and cal
vsupply vdda 0 {{vdd}}
vreference reference 0 {{vref}}
rreference reference vref 10k
vcal cal_drive 0 {{vdd}}
rcal cal_drive cal 1k

* trim code through the logic's output impedance
{bits}

* analog top, clocks loaded by the logic's inputs
xtop vdda 0 vref cal trim0 trim1 trim2 trim3 trim4 clk1 clk2 sultdc_analog
cclk1 clk1 0 5f
cclk2 clk2 0 5f

{analysis}
.end
"""


# Pocket diodes of the core, as (subcircuit path, count)
POCKETS = [("xtop.xcore.xdiv", 50), ("xtop.xcore.xstv", 16), ("xtop.xcore.xatv", 1)]
# Comparator pockets, one unnumbered pocket a delay cell
CELL_POCKETS = [f"xtop.xcfc{ring}.xcell{cell}.xpk" for ring in (1, 2) for cell in (1, 2, 3)]


def pocket_resets(pockets=POCKETS, cell_pockets=CELL_POCKETS):
    """altermod lines that zero each pocket diode's series resistance.

    The kit gives each pocket junction about 1e-10 ohm in series, whose 1e10 S swamps every sub-nanoampere
    node; zero resistance changes nothing physical. The lines must run in the deck's own .control.
    """
    paths = [f"{path}.xpk{index}" for path, count in pockets for index in range(1, count + 1)] + cell_pockets
    return "".join(f"altermod {path}:diodeint rs=0\n" for path in paths)


def operating_point_analysis():
    return f""".control
{pocket_resets()}op
print v(xtop.vref2) @r.xtop.rsense1[i] @r.xtop.rsense2[i]
.endc"""


def transient_analysis(stop, step):
    kick = " ".join(f"v({node})=0" for node in KICK)
    return f""".ic {kick}
.save v(clk1) v(clk2)
.control
{pocket_resets()}tran {step:.4g} {stop:.4g} 0 {step:.4g}
wrdata run.dat v(clk1) v(clk2)
.endc"""


def simulate(folder, name, text):
    """Run one deck in its own folder; a failed run or a transient operating point raises."""
    run = folder / name
    run.mkdir(parents=True, exist_ok=True)
    (run / "deck.sp").write_text(text)
    (run / ".spiceinit").write_text(SPICEINIT)
    print(f"cfc_trim: running {name}", file=sys.stderr, flush=True)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=run, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (run / "run.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*(Error|error)\b|fatal", log, re.MULTILINE):
        raise MeasureError(f"{name}: ngspice failed, see {run / 'run.log'}")
    if re.search(r"transient op", log, re.IGNORECASE):
        raise MeasureError(f"{name}: the operating point failed and became a transient one")
    return run, log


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


class Bench:
    def __init__(self, folder, vdd, vref):
        self.folder, self.vdd, self.vref = folder, vdd, vref
        self.tops = {}
        self.period = None

    def top(self, stopped=None):
        if stopped not in self.tops:
            self.tops[stopped] = top_copy(self.folder, stopped)
        return self.tops[stopped]

    def operating_point(self):
        _, log = simulate(self.folder, "op", deck(self.top(), UNTRIMMED, operating_point_analysis()))
        vref2 = printed(log, "v(xtop.vref2)")
        current1 = printed(log, "@r.xtop.rsense1[i]")
        current2 = printed(log, "@r.xtop.rsense2[i]")
        check_operating_point(vref2, current1, current2, self.vref)
        self.period = 3 * vref2 * PERIOD_CAPACITANCE / current2
        return vref2, current1, current2

    def transient(self, name, code, stopped=None):
        stop = 2.0 * (SKIP_PERIODS + MEASURE_PERIODS + 3) * self.period
        run, _ = simulate(self.folder, name, deck(self.top(stopped), code,
                                                  transient_analysis(stop, self.period / STEPS_PER_PERIOD)))
        return read_table(run / "run.dat", ["clk1", "clk2"])

    def ratio(self, code):
        table = self.transient(f"code{code:02d}", code)
        period1, period2 = cal_periods(table, self.vdd / 2)
        self.period = max(period1, period2)
        return period1 / period2, period1, period2


def search(bench):
    """Untrimmed run, one run 8 codes away for the slope, then the codes around the estimate."""
    ratios, periods = {}, {}

    def run(code):
        if code not in ratios:
            ratios[code], *periods[code] = bench.ratio(code)
            print(f"cfc_trim: code {code:2d}  T1/T2 = {ratios[code]:.5f}", file=sys.stderr, flush=True)

    run(UNTRIMMED)
    other = UNTRIMMED + 8 if ratios[UNTRIMMED] > 1 else UNTRIMMED - 8
    run(other)
    lsb = lsb_from_runs(UNTRIMMED, ratios[UNTRIMMED], other, ratios[other])
    guess = estimate_code(UNTRIMMED, ratios[UNTRIMMED], other, ratios[other])
    for code in neighbourhood(guess):
        run(code)
    best = best_code(ratios)
    for code in neighbourhood(best):
        run(code)
    return ratios, periods, lsb, best_code(ratios)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    vref = float(os.environ.get("SIGNOFF_VREF", "0.4"))
    bench = Bench(folder, vdd, vref)
    try:
        vref2, current1, current2 = bench.operating_point()
        ratios, periods, lsb, best = search(bench)
        codes, counts, steps = count_steps(ratios, best)

        # compare each ring alone with the pair at the best code
        alone1 = lone_period(bench.transient("cfc1_alone", best, stopped="xcfc2"), "clk1", vdd / 2)
        alone2 = lone_period(bench.transient("cfc2_alone", best, stopped="xcfc1"), "clk2", vdd / 2)
    except (MeasureError, OSError, KeyError) as error:
        print(f"cfc_trim: {error}", file=sys.stderr)
        return 1

    beside1, beside2 = periods[best]
    figures = {
        "op_vref2_mv": 1e3 * vref2,
        "op_i1_pa": 1e12 * current1,
        "op_i2_pa": 1e12 * current2,
        "untrimmed_error_pct": 100.0 * abs(ratios[UNTRIMMED] - 1.0),
        "best_code": best,
        "ratio_error_pct": 100.0 * abs(ratios[best] - 1.0),
        "lsb_pct": lsb,
        "range_pct": 31 * lsb,
        "runs": len(ratios) + 2,
        "flat_steps": flat_steps(steps, lsb),
        "cfc1_alone_us": 1e6 * alone1,
        "cfc1_beside_us": 1e6 * beside1,
        "cfc1_alone_shift_pct": 100.0 * (beside1 / alone1 - 1.0),
        "cfc2_alone_us": 1e6 * alone2,
        "cfc2_beside_us": 1e6 * beside2,
        "cfc2_alone_shift_pct": 100.0 * (beside2 / alone2 - 1.0),
    }
    for code, count in zip(codes, counts):
        figures[f"count_best{code - best:+d}".replace("+", "_p").replace("-", "_m")] = count
    for index, step in enumerate(steps):
        figures[f"count_step{codes[index] - best:+d}".replace("+", "_p").replace("-", "_m")] = step
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
