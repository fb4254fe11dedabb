"""Model bench: block simulations, then the model at its corner"""

import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from cfc_trim import (CLOCK_LOADS, KLU, SPICEINIT, child_cpu, core_separator, kick, ngspice, nodesets, pocket_resets, printed,
                      simulate, trim_sources, window_ratios)
from measure import MeasureError, crossings, print_figures, read_table

# The model package shares this script's name, so the project's root must come first on the path.
sys.path.insert(0, str(ROOT))

from model import blocks as block_data
from model.cfc import CFC1_RING_GAIN, CFC2_RING_GAIN, MID_CODE, NOMINAL_K, delay_share, \
    fit_period_law, fit_swing, lsb
from model.chain import Chain, draw_mismatch, search_error, shares, three_sigma
from model.noise import count_sigma, period_sigma
from model.sensor import fit_kit_law

RING_TEMPERATURES = (0, 20, 40, 60, 70)
AGREEMENT_TEMPERATURE = 27
CORE_TEMPERATURES = tuple(range(0, 71, 5))
# Supply charge of one CFC1 period at its ring current of 2 x I1, rounded up from the measured 0.22 to 0.25 pC
PERIOD_CHARGE = 0.3e-12
# The longest period measured at the mid code, with a tenth to spare, for placing code changes
LONG_PERIOD_CHARGE = 0.27e-12
# Window of ten clk1 periods from the seventh rising edge: the gate lines and I1 settle by about 2 % over the
# first six periods after the kick
WINDOW_FIRST, WINDOW_LAST = 7, 17
# Codes of CFC2 held after the agreement window at 27 C, each for a skipped and four measured periods
TRIM_CODES = (0, 31)
TRIM_HOLD = 5
RING_LEVEL = 0.2
ELECTRON = 1.602176634e-19
DRAWS = 200
# Readings every 2 C in the bench; the sweeps take every degree
SPAN = np.arange(0.0, 71.0, 2.0)
SEED = 20261222
NOISE_FREQUENCIES = "dec 10 0.01 10meg"
TRACES = ["clk1", "clk2", "ring1", "ring2", "current1", "current2"]
PARALLEL_RUNS = 2


# Run sizing

def ring_span(current1, periods):
    """Time of a number of CFC1 periods at its ring current of 2 x I1."""
    if not current1 > 0:
        raise MeasureError(f"I1 of {current1:.3g} A cannot size a ring run")
    return periods * PERIOD_CHARGE / (CFC1_RING_GAIN * current1)


def step_limit(current1):
    """Step limit of a ring run: 1/16000 of 20 periods of 0.3 pC, about 1/600 of a period.

    A limit of that size with Gear integration holds the numerical spread of single periods near 0.2 %: at twice
    the limit they spread by 0.5 %, and trapezoidal ringing on the output stage's nanosecond edges tripped it
    early now and then.
    """
    return ring_span(current1, 20) / 16000


# Decks

def header(klu):
    return f"""* model block run
.include "{os.environ['SIGNOFF_HEADER']}"
.include "{os.environ['SIGNOFF_NETLIST']}"
.include "{os.environ['PDK_ROOT']}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.options gshunt=1e-15
{KLU if klu else ''}"""


def converters(cfc1_vref2="vref2", cfc2_vref2="vref2", trim="0 0 0 0 vdda"):
    """Core and both CFCs in readout, each input current through its own ammeter."""
    return f"""* supply and reference
vsupply vdda 0 {{vdd}}
vreference reference 0 {{vref}}
rreference reference vref 10k

* core and converters, CFC1 on its own bias at the mid code
xcore vref vdda 0 i1 i2 vref2 sensor_core
vsense1 cfc_i1 i1 0
vsense2 cfc_i2 i2 0
xcfc1 vdda 0 cfc_i1 bias1 bias2 0 0 0 0 0 vdda {cfc1_vref2} out1 cfc_k4
xcfc2 vdda 0 cfc_i2 bias2 bias2 0 {trim} {cfc2_vref2} out2 cfc

{CLOCK_LOADS}"""


def core_deck(separator):
    """Core loaded by both CFCs, each temperature's state from the kicked start of a short transient.

    A plain operating point of the rings has only metastable solutions and fails at gmin = 1e-15, and with the
    rings held it fails too, so the first point of a short transient from the kicked state, with the divider
    at DC, stands in for it at each temperature.
    """
    vds1 = f"v(xcore.xstv{separator}s1)"
    lines = [header(klu=True), converters(), "* kick one cell of each ring", kick(), nodesets(), "", ".control",
             pocket_resets(), f"save i(vsense1) i(vsense2) {vds1} v(vref) v(vref2) v(i1) v(i2)"]
    for celsius in CORE_TEMPERATURES:
        lines += [f"option temp={celsius}", "tran 1n 2n"]
        for name, vector in (("i1", "i(vsense1)"), ("i2", "i(vsense2)"), ("vds1", vds1), ("vref", "v(vref)"),
                             ("vref2", "v(vref2)"), ("node1", "v(i1)"), ("node2", "v(i2)")):
            lines += [f"let {name}_t{celsius} = {vector}[0]", f"echo core_{name}_t{celsius} = $&{name}_t{celsius}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def noise_deck(node1, node2):
    """Output current noise of the core into each CFC input, the inputs held at their running voltages.

    .noise needs an operating point, which the running rings do not have, so each CFC input is held by a
    noiseless source at the voltage that the kicked start gave, and its current is read through a
    current-controlled probe. The CFC mirrors' own noise is added by equation. The default solver runs it,
    since KLU breaks .noise.
    """
    return f"""{header(klu=False)}
* supply and reference
vsupply vdda 0 {{vdd}}
vreference reference 0 {{vref}}
rreference reference vref 10k
xcore vref vdda 0 i1 i2 vref2 sensor_core
cw_vref2 vref2 0 20f

* inputs held, currents probed
vhold1 i1 0 dc {node1:.6g}
vhold2 i2 0 dc {node2:.6g}
hprobe1 probe1 0 vhold1 1
hprobe2 probe2 0 vhold2 1
inoise1 0 i1 dc 0 ac 1
inoise2 0 i2 dc 0 ac 1

.control
{pocket_resets(cell_pockets=[])}
option temp={AGREEMENT_TEMPERATURE}
noise v(probe1) inoise1 {NOISE_FREQUENCIES}
setplot noise1
wrdata noise1.dat inoise_spectrum
noise v(probe2) inoise2 {NOISE_FREQUENCIES}
setplot noise3
wrdata noise2.dat inoise_spectrum
.endc
.end
"""


def bank_deck(vc_level, vdd):
    """CFC2's trim bank alone at every code, its capacitance from a 1 kHz .ac point."""
    lines = [header(klu=False),
             "* trim bank at its ramp's middle",
             f"vramp vc 0 dc {vc_level:.4g} ac 1",
             "xbank vc 0 t0 t1 t2 t3 t4 cfc_trim"]
    lines += [f"vbit{bit} t{bit} 0 dc 0" for bit in range(5)]
    lines += [".control", "* capacitance at each code"]
    for code in range(32):
        lines += [f"alter vbit{bit} dc = {vdd if (code >> bit) & 1 else 0}" for bit in range(5)]
        lines += ["ac lin 1 1k 1k", f"let bank{code} = -imag(i(vramp))/(2*pi*1e3)",
                  f"echo bank_code{code}_f = $&bank{code}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def ring_deck(celsius, stop, limit, schedule):
    """Core and both CFCs in readout from the kicked state, CFC2's code held as the schedule says."""
    saved = "v(clk1) v(clk2) v(xcfc1.c2) v(xcfc2.c2) i(vsense1) i(vsense2)"
    return f"""{header(klu=True)}
{converters(trim="trim0 trim1 trim2 trim3 trim4")}
* CFC2's code through the logic's output impedance
{trim_sources(schedule)}
cw_trim0 trim0 0 5f
cw_trim1 trim1 0 5f
cw_trim2 trim2 0 5f
cw_trim3 trim3 0 5f
cw_trim4 trim4 0 5f

* kick one cell of each ring
{kick()}
{nodesets()}

.control
option temp={celsius}
{pocket_resets()}
* Gear, since trapezoidal ringing on the output stage's nanosecond edges trips it early now and then
option method=gear
save {saved}
tran {limit / 5:.4g} {stop:.4g} 0 {limit:.4g}
rusage all
wrdata run.dat {saved}
.endc
.end
"""


# Block measurements

def read_core(log):
    """Core figures at each temperature of CORE_TEMPERATURES, as arrays by name."""
    figures = {}
    for name in ("i1", "i2", "vds1", "vref", "vref2", "node1", "node2"):
        figures[name] = np.array([printed(log, f"core_{name}_t{celsius}") for celsius in CORE_TEMPERATURES])
    if np.any(figures["i1"] <= 0) or np.any(figures["i2"] <= 0):
        raise MeasureError("an input current does not flow from its CFC into the core")
    return np.array(CORE_TEMPERATURES, float), figures


def with_mirror(core_density, current, gain):
    """Input-referred current noise of a CFC: the core's, the input diode's and the ring source's.

    Each mirror device is taken as a shot-noise source, 2qI, and the source's is referred to the input
    through the mirror's gain.
    """
    shot = 2 * ELECTRON * current * (1 + 1 / gain)
    return np.sqrt(np.asarray(core_density, float) ** 2 + shot)


def window_average(time, value, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("fewer than two points inside the window")
    return float(np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def ring_figures(table, vdd, first=WINDOW_FIRST, last=WINDOW_LAST):
    """f1, f2, the window's currents, extra clock edges and the single-period spread of a ring run.

    The window runs from clk1's first to last rising edge. clk2 is timed over its whole periods inside it.
    Each ring period is one rise of cell 2's capacitor through 0.2 V, and each clock must give exactly one
    rising edge between two of them.
    """
    time, half = table["time"], vdd / 2
    edges1 = crossings(time, table["clk1"], half)
    if edges1.size < last:
        raise MeasureError(f"clk1 rose {edges1.size} times, {last} needed")
    start, stop = edges1[first - 1], edges1[last - 1]
    edges2 = crossings(time, table["clk2"], half)
    inside2 = edges2[(edges2 >= start) & (edges2 <= stop)]
    if inside2.size < 3:
        raise MeasureError("clk2 rose fewer than three times in the window")
    f1 = (last - first) / (stop - start)
    f2 = (inside2.size - 1) / (inside2[-1] - inside2[0])
    current1 = window_average(time, table["current1"], start, stop)
    current2 = window_average(time, table["current2"], start, stop)

    extra = 0
    for clock, ring in (("clk1", "ring1"), ("clk2", "ring2")):
        rings = crossings(time, table[ring], RING_LEVEL)
        rings = rings[(rings >= start) & (rings <= stop)]
        if rings.size < 2:
            raise MeasureError(f"{ring} crossed {RING_LEVEL} V fewer than twice in the window")
        clocks = crossings(time, table[clock], half)
        edges = np.count_nonzero((clocks >= rings[0]) & (clocks <= rings[-1]))
        extra += abs(int(edges) - (rings.size - 1))

    spread = 0.0
    for edges in (edges1[first - 1:last], inside2):
        periods = np.diff(edges)
        spread = max(spread, 100 * (periods.max() - periods.min()) / ((periods.max() + periods.min()) / 2))
    return {"f1": f1, "f2": f2, "f2f1": f2 / f1, "i1": current1, "i2": current2, "i2i1": current2 / current1,
            "charge1": CFC1_RING_GAIN * current1 / f1, "charge2": CFC2_RING_GAIN * current2 / f2,
            "extra_edges": extra, "spread_pct": spread, "window": (start, stop)}


def tracking_error(rings):
    """Largest temperature error that f2/f1 adds to I2/I1, both read after the two-point trim at 0 and 60 C."""
    by_temp = {ring["temp"]: ring for ring in rings}
    if 0 not in by_temp or 60 not in by_temp:
        raise MeasureError("the two-point trim needs runs at 0 and 60 C")

    def reading(key, celsius):
        low, high = by_temp[0][key], by_temp[60][key]
        return 60 * (by_temp[celsius][key] - low) / (high - low)

    return {celsius: reading("f2f1", celsius) - reading("i2i1", celsius) for celsius in sorted(by_temp)}


# Runs

class Runs:
    def __init__(self, folder, vdd):
        self.folder, self.vdd = folder, vdd

    def core(self):
        _, log = simulate(self.folder, "core", core_deck(core_separator()))
        return read_core(log)

    def noise(self, node1, node2):
        run = self.folder / "noise"
        run.mkdir(parents=True, exist_ok=True)
        (run / ".spiceinit").write_text(SPICEINIT)
        print("model: running .noise of the core", file=sys.stderr, flush=True)
        log, fell_back = ngspice(run, noise_deck(node1, node2))
        if fell_back or re.search(r"^\s*error\b|fatal", log, re.MULTILINE | re.IGNORECASE):
            raise MeasureError(f"the noise run failed, see {run / 'run.log'}")
        return [read_table(run / name, ["inoise"]) for name in ("noise1.dat", "noise2.dat")]

    def bank(self, vc_level):
        run, log = simulate(self.folder, "bank", bank_deck(vc_level, self.vdd))
        values = [float(value) for _, value in re.findall(r"^bank_code(\d+)_f = (\S+)", log, re.MULTILINE)]
        if len(values) != 32:
            raise MeasureError(f"the bank run printed {len(values)} of 32 codes")
        return np.array(values)

    def ring(self, name, celsius, current1, periods, schedule=((0.0, MID_CODE),)):
        stop = ring_span(current1, periods)
        run, _ = simulate(self.folder, name, ring_deck(celsius, stop, step_limit(current1), list(schedule)))
        return read_table(run / "run.dat", TRACES), stop


def tracking_run(runs, celsius, current1):
    """Ring run at one temperature: 16 periods of 0.3 pC first, the whole 20 only if clk1 rose too few times."""
    name = f"ring_t{celsius}"
    table, _ = runs.ring(name, celsius, current1, 16)
    if crossings(table["time"], table["clk1"], runs.vdd / 2).size < WINDOW_LAST + 1:
        table, _ = runs.ring(name, celsius, current1, 20)
    figures = ring_figures(table, runs.vdd)
    figures["temp"] = float(celsius)
    return figures


def trim_run(runs, current1):
    """Ring run at 27 C: the agreement window at the mid code, then CFC2 at each of TRIM_CODES."""
    period = ring_span(current1, 1) * LONG_PERIOD_CHARGE / PERIOD_CHARGE
    first_change = (WINDOW_LAST + 1.5) * period
    schedule = [(0.0, MID_CODE)] + [(first_change + index * TRIM_HOLD * period, code)
                                    for index, code in enumerate(TRIM_CODES)]
    stop = first_change + len(TRIM_CODES) * TRIM_HOLD * period
    run, _ = simulate(runs.folder, "ring_trim", ring_deck(AGREEMENT_TEMPERATURE, stop, step_limit(current1), schedule))
    table = read_table(run / "run.dat", TRACES)
    figures = ring_figures(table, runs.vdd)
    if figures["window"][1] > first_change:
        raise MeasureError("the agreement window runs past the first code change")
    windows = [(figures["window"][0], MID_CODE)] + schedule[1:]
    ratios = window_ratios(table, windows, stop, RING_LEVEL)
    return figures, {code: 1.0 / ratios[code][0] for code in ratios}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    started = time.process_time()
    runs = Runs(folder, vdd)
    try:
        # core over temperature, loaded by both CFCs
        temp, core = runs.core()
        i1, i2, vds1 = core["i1"], core["i2"], core["vds1"]
        ratio = i2 / i1
        a_bulk, offset = fit_kit_law(temp, ratio, vds1)
        vref2_27 = float(np.interp(AGREEMENT_TEMPERATURE, temp, core["vref2"]))
        node = [float(np.interp(AGREEMENT_TEMPERATURE, temp, core[name])) for name in ("node1", "node2")]

        # trim bank, and the ring runs two at a time
        with ThreadPoolExecutor(PARALLEL_RUNS) as pool:
            bank_job = pool.submit(runs.bank, vref2_27 / 2)
            noise_job = pool.submit(runs.noise, *node)
            ring_jobs = [pool.submit(tracking_run, runs, celsius, float(np.interp(celsius, temp, i1)))
                         for celsius in RING_TEMPERATURES]
            trim_job = pool.submit(trim_run, runs, float(np.interp(AGREEMENT_TEMPERATURE, temp, i1)))
            bank = bank_job.result()
            noise = noise_job.result()
            rings = [job.result() for job in ring_jobs]
            agreement_ring, trim_ratios = trim_job.result()

        # trim bank and its swing
        codes = [MID_CODE, *TRIM_CODES]
        swing = fit_swing(codes, [trim_ratios[code] for code in codes], bank)
        bits = [bank[1 << bit] - bank[0] for bit in range(5)]

        # period against current for each CFC
        law1 = fit_period_law([CFC1_RING_GAIN * ring["i1"] for ring in rings], [1 / ring["f1"] for ring in rings])
        law2 = fit_period_law([CFC2_RING_GAIN * ring["i2"] for ring in rings], [1 / ring["f2"] for ring in rings])
        share1 = delay_share(*law1, CFC1_RING_GAIN * agreement_ring["i1"])

        # noise over a period of each CFC at 27 C
        sigma1, sigma2 = (period_sigma(table["time"], with_mirror(table["inoise"], current, gain), current, 1 / frequency)
                          for table, current, gain, frequency in
                          ((noise[0], agreement_ring["i1"], CFC1_RING_GAIN, agreement_ring["f1"]),
                           (noise[1], agreement_ring["i2"], CFC2_RING_GAIN, agreement_ring["f2"])))

        blocks = {
            "corner": os.environ.get("SIGNOFF_CORNER", ""),
            "vref2": vref2_27,
            "delay_share1": share1,
            "dc": {"temp": temp.tolist(), "i1": i1.tolist(), "i2": i2.tolist(), "vds1": vds1.tolist()},
            "kit_law": {"a_bulk": a_bulk, "offset": offset},
            "rings": [{key: ring[key] for key in block_data.RING_KEYS} for ring in rings],
            "trim": {"bank_f": bank.tolist(), "swing_per_f": swing},
            "noise": {"period_sigma1": sigma1, "period_sigma2": sigma2, "f2f1": agreement_ring["f2f1"]},
        }
        block_data.save(blocks, folder / "blocks.json")
        # keep a copy for the temperature sweeps when asked
        if os.environ.get("MODEL_BLOCKS_DIR"):
            block_data.save(blocks, Path(os.environ["MODEL_BLOCKS_DIR"]) / f"{blocks['corner']}.json")
        simulation_cpu = child_cpu()

        # model at its corner
        print("model: running the model", file=sys.stderr, flush=True)
        chain = Chain(blocks)
        draws = draw_mismatch(np.random.default_rng(SEED), DRAWS)
        model_f2f1 = chain.ratio(AGREEMENT_TEMPERATURE) * chain.cfc_quotient(AGREEMENT_TEMPERATURE)
        inaccuracy = {n: three_sigma(chain.errors(draws, SEED + n, n, span=SPAN)) for n in (10, 13)}
        uncorrected = three_sigma(chain.errors(draws, SEED + 10, 10, span=SPAN, correct=False))
        causes = shares(chain, draws, SEED + 10, 10, span=SPAN)
        search = search_error(chain, draws, SEED)
        tracking = tracking_error(rings)
    except (MeasureError, block_data.BlockDataError, OSError, KeyError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    slope = (np.interp(60, temp, ratio) - np.interp(0, temp, ratio)) / 60
    ratio27 = float(np.interp(AGREEMENT_TEMPERATURE, temp, ratio))
    figures = {
        "i2i1_27c": ratio27,
        "slope_per_c": slope,
        "vds1_0c_mv": 1e3 * vds1[0],
        "vds1_70c_mv": 1e3 * vds1[-1],
        "vds1_drift_ppm_per_c": 1e6 * (vds1[-1] / vds1[0] - 1) / 70,
        "a_bulk": a_bulk,
        "kit_law_offset": offset,
    }
    for bit, value in enumerate(bits):
        figures[f"trim_bit{bit}_ff"] = 1e15 * value
    figures["trim_lsb_pct"] = 100 * lsb(bank, swing)
    figures["trim_range_pct"] = 100 * swing * (bank[31] - bank[0])
    for code in codes:
        figures[f"trim_t2_t1_code{code}"] = trim_ratios[code]
    figures.update({"cfc1_charge_pc": 1e12 * law1[0], "cfc1_delay_us": 1e6 * law1[1],
                    "cfc2_charge_pc": 1e12 * law2[0], "cfc2_delay_us": 1e6 * law2[1], "cfc1_delay_share": share1})
    for ring in rings:
        celsius = int(ring["temp"])
        figures.update({f"f1_t{celsius}_hz": ring["f1"], f"f2_t{celsius}_hz": ring["f2"],
                        f"f2f1_t{celsius}": ring["f2f1"], f"i2i1_t{celsius}": ring["i2i1"]})
    for celsius, error in tracking.items():
        if celsius not in (0, 60):
            figures[f"tracking_t{int(celsius)}_c"] = error
    figures["tracking_error_c"] = max(abs(error) for error in tracking.values())
    figures["extra_edges"] = sum(ring["extra_edges"] for ring in rings) + agreement_ring["extra_edges"]
    figures["period_spread_pct"] = max(ring["spread_pct"] for ring in rings)

    transistor_f2f1 = agreement_ring["f2f1"]
    figures.update({
        "f2f1_27c_transistors": transistor_f2f1,
        "f2f1_27c_model": model_f2f1,
        "f2f1_error_pct": 100 * abs(model_f2f1 / transistor_f2f1 - 1),
        "cfc1_gain_k": agreement_ring["i2i1"] / transistor_f2f1,
        "cfc1_gain_error_pct": 100 * (agreement_ring["i2i1"] / transistor_f2f1 / NOMINAL_K - 1),
        "search_code_error": search,
        "inaccuracy_3sigma_c": inaccuracy[10],
        "inaccuracy_3sigma_n10_c": inaccuracy[10],
        "inaccuracy_3sigma_n13_c": inaccuracy[13],
        "inaccuracy_uncorrected_3sigma_c": uncorrected,
        "mismatch_draws": DRAWS,
        "mismatch_seed": SEED,
    })
    for cause, value in causes.items():
        figures[f"share_{cause}_c"] = value
    for n in (10, 13):
        counts = count_sigma(transistor_f2f1, n, sigma1, sigma2)
        figures[f"noise_estimate_counts_n{n}"] = counts
        figures[f"noise_estimate_c_n{n}"] = counts / (2 ** n * slope / NOMINAL_K)
    figures["simulation_cpu_s"] = simulation_cpu
    figures["model_cpu_s"] = time.process_time() - started
    try:
        print_figures(figures)
    except MeasureError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
