"""Injection lock between the two CFCs"""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, read_table
import cfc_trim as trim

PHASES = 8
START_PERIODS = 2
# A lone ring's periods after the kick follow a pattern of four to five periods that depends on its starting
# state, so a window of two patterns is held: over five periods its mean moved by 0.4 % between starting states.
HOLD_PERIODS = 9
# Step limit; 800 and 1600 steps a period gave the same lone-ring periods within 0.1 %
STEPS_PER_PERIOD = 400
# Slope of I2/I1 a degree on the core (ratio bench), which places the readout run only
RATIO_SLOPE = 0.0093
READOUT_GAIN = 4
# Charging cells in ring order: cell 3, then 2, then 1
SEGMENTS = (3, 2, 1)
REFERENCE_STATE = (3, 0.1)
# Windows of three codes for the best-code search, each centred on the last fit
SEARCH_WINDOWS = 3


# Relative phases

def position(cell, volts, vref2):
    """Place of a ring state within its period, in charging segments (0 to 3)."""
    return SEGMENTS.index(cell) + volts / vref2


def phase_state(phase, vref2, reference=REFERENCE_STATE):
    """State of CFC2 that starts it phase periods (0 to 1) ahead of CFC1's reference state.

    The capacitor voltage stays under 95 % of VREF2, so that no cell starts tripped.
    """
    if not 0 <= phase < 1:
        raise MeasureError(f"phase {phase} lies outside one period")
    place = (position(*reference, vref2) + 3 * phase) % 3
    segment = int(place)
    return SEGMENTS[segment], 0.95 * vref2 * (place - segment)


def readout_temperature(ratio, temperature, gain=READOUT_GAIN, slope=RATIO_SLOPE, low=0.0, high=70.0):
    """Temperature within the range at which I2/(gain I1) comes nearest a whole number, from I2/I1 at one point."""
    if not ratio > 0:
        raise MeasureError(f"I2/I1 = {ratio} is not positive")
    readout = ratio / gain
    edges = [(low, readout + slope / gain * (low - temperature)), (high, readout + slope / gain * (high - temperature))]
    targets = range(max(1, math.floor(min(value for _, value in edges))), math.ceil(max(value for _, value in edges)) + 1)
    best = None
    for target in targets:
        place = min(max(temperature + (target - readout) * gain / slope, low), high)
        distance = abs(readout + slope / gain * (place - temperature) - target)
        if best is None or distance < best[0]:
            best = (distance, place, target)
    return best[1], best[2]


def next_guess(ratios):
    """Code expected to bring T1/T2 to 1, from a straight fit of log T1/T2 over the codes run, and the fitted step in %.

    T1/T2 falls as the code rises, so a step that is not positive fails.
    """
    codes = sorted(ratios)
    if len(codes) < 2 or any(not ratios[code] > 0 for code in codes):
        raise MeasureError("fewer than two codes, or a ratio that is not positive")
    slope, offset = np.polyfit(codes, [math.log(ratios[code]) for code in codes], 1)
    lsb = 100.0 * (math.exp(-slope) - 1.0)
    if not lsb > 0:
        raise MeasureError(f"the trim step is {lsb:.4g} % a code")
    guess = int(min(max(round(-offset / slope), trim.CODES[0]), trim.CODES[-1]))
    return guess, lsb


def spread_pct(ratios):
    """Largest difference between the period ratios of the phases, in % of their mean."""
    values = [float(value) for value in ratios]
    if len(values) < 2 or any(not value > 0 for value in values):
        raise MeasureError("fewer than two phases, or a ratio that is not positive")
    return 100.0 * (max(values) - min(values)) / (sum(values) / len(values))


# Runs

class Lock(trim.Bench):
    def transient(self, name, codes, **options):
        """One run holding each code for HOLD_PERIODS after the start, at the lock bench's own step limit.

        KLU is left out at the low supply only, since at ss_0C_1v62 an untrimmed run took over 5 CPU minutes with
        it and 23 s without, while at tt and ff it saves about a fifth.
        """
        return self.run(name, codes, start=START_PERIODS, hold=HOLD_PERIODS, steps=STEPS_PER_PERIOD,
                        klu=self.vdd > 1.7, **options)

    def currents_at(self, temperature):
        """I1 and I2 at the operating point at another temperature."""
        text = trim.deck([(0.0, trim.UNTRIMMED)], 0, 0, transient=False, control=f"option temp={temperature:.4g}\n")
        _, log = trim.simulate(self.folder, "op_readout", text)
        return tuple(abs(trim.printed(log, f"@r.{ring}.xdiode.rstrap[i]"))
                     for ring in trim.RINGS)

    def ratios(self, name, codes, **options):
        table, windows, stop = self.transient(name, codes, **options)
        return trim.window_ratios(table, windows, stop, self.ring_level)

    def lone_period(self, name, code, ring, **options):
        """Period of one ring while the other is stopped."""
        other = [each for each in trim.RINGS if each != ring]
        table, windows, stop = self.transient(name, [code], stopped=tuple(other), **options)
        trace = "ring1" if ring == "xcfc1" else "ring2"
        edges = trim.crossings(table["time"], table[trace], self.ring_level)
        return trim.window_period(edges, windows[0][0], stop, trim.SKIP_PERIODS, name)


def phase_runs(bench, label, code, vref2, **options):
    """T1/T2 beside each other from each relative phase, and each ring's period alone from the same starting state."""
    ratios, lone2 = [], []
    for index in range(PHASES):
        states = {"xcfc1": REFERENCE_STATE, "xcfc2": phase_state(index / PHASES, vref2)}
        found = bench.ratios(f"{label}_phase{index}", [code], states=states, **options)
        ratios.append(found[code])
        lone2.append(bench.lone_period(f"{label}_cfc2_alone{index}", code, "xcfc2", states=states, **options))
        print(f"lock: {label} phase {index}/{PHASES}  T1/T2 = {ratios[-1][0]:.5f}  CFC2 alone {lone2[-1]:.6g} s",
              file=sys.stderr, flush=True)
    # Both rings keep their kick, since the operating point of an unkicked ring fails.
    states = {"xcfc1": REFERENCE_STATE, "xcfc2": phase_state(0.0, vref2)}
    lone1 = bench.lone_period(f"{label}_cfc1_alone", code, "xcfc1", states=states, **options)
    return ratios, lone1, lone2


def net_ratios(ratios, lone1, lone2):
    """T1/T2 beside each other over T1/T2 of the same starting states alone, for each phase.

    A lone ring's mean period over a short window depends on its starting state; dividing by it leaves the change
    that the other ring makes.
    """
    if len(ratios) != len(lone2) or not ratios:
        raise MeasureError("beside and alone runs differ in number")
    values = [float(value) for value in [lone1, *lone2]]
    if any(not value > 0 for value in values):
        raise MeasureError("a lone period is not positive")
    return [ratio[0] / (lone1 / period) for ratio, period in zip(ratios, lone2)]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    vref = float(os.environ.get("SIGNOFF_VREF", "0.4"))
    temperature = float(os.environ["SIGNOFF_TEMP"])
    bench = Lock(folder, vdd, vref)
    try:
        vref2, current1, current2 = bench.operating_point()

        # find the best code in cal
        untrimmed = bench.untrimmed()
        bench.period = max(untrimmed[trim.UNTRIMMED][1:])
        guess = trim.guess_code(untrimmed[trim.UNTRIMMED][0], bench.lsb)
        # keep the untrimmed window, so that code 16 runs once
        around = {trim.UNTRIMMED: untrimmed[trim.UNTRIMMED][0]}
        for window in range(SEARCH_WINDOWS):
            codes = [code for code in range(guess - 1, guess + 2) if code in trim.CODES and code not in around]
            if not codes:
                break
            found = bench.ratios(f"around_guess{window}", codes)
            around.update({code: ratio for code, (ratio, _, _) in found.items()})
            guess, lsb = next_guess(around)
        best = trim.best_code(around)
        print(f"lock: best code {best}, step {lsb:.3f} % a code", file=sys.stderr, flush=True)

        # cal at the best code from eight relative phases, each beside the other ring and alone
        cal, cal_lone1, cal_lone2 = phase_runs(bench, "cal", best, vref2)

        # one cal run at a tighter tolerance, to tell numerical error from coupling
        tight = bench.ratios("cal_reltol", [best], states={"xcfc1": REFERENCE_STATE, "xcfc2": phase_state(0, vref2)},
                             control="option reltol=1e-5\n")[best][0]

        # readout where f2/f1 comes nearest a whole number
        place, target = readout_temperature(current2 / current1, temperature)
        cal_period = bench.period
        bench.period = cal_period * current2 / bench.currents_at(place)[1]
        readout, readout_lone1, readout_lone2 = phase_runs(bench, "readout", best, vref2, cal=False,
                                                           control=f"option temp={place:.3g}\n")
        cal_net = net_ratios(cal, cal_lone1, cal_lone2)
        readout_net = net_ratios(readout, readout_lone1, readout_lone2)
    except (MeasureError, OSError, KeyError, ValueError) as error:
        print(f"lock: {error}", file=sys.stderr)
        return 1

    half = lsb / 2
    cal_ratios = [ratio for ratio, _, _ in cal]
    readout_ratios = [ratio for ratio, _, _ in readout]
    cal_lone = [cal_lone1 / period for period in cal_lone2]
    figures = {
        "best_code": best,
        "lsb_pct": lsb,
        "cal_phase_spread_pct": spread_pct(cal_ratios),
        "cal_phase_spread_half_lsb": spread_pct(cal_ratios) / half,
        "cal_alone_spread_half_lsb": spread_pct(cal_lone) / half,
        "cal_coupling_half_lsb": spread_pct(cal_net) / half,
        "readout_temp_c": place,
        "readout_target": target,
        "readout_ratio": sum(readout_ratios) / len(readout_ratios),
        "readout_phase_spread_pct": spread_pct(readout_ratios),
        "readout_phase_spread_half_lsb": spread_pct(readout_ratios) / half,
        "readout_coupling_half_lsb": spread_pct(readout_net) / half,
        "reltol_shift_pct": 100.0 * (tight / cal_ratios[0] - 1.0),
        "reltol_shift_half_lsb": 100.0 * abs(tight / cal_ratios[0] - 1.0) / half,
        "cfc1_alone_shift_pct": 100.0 * (sum(period1 for _, period1, _ in cal) / len(cal) / cal_lone1 - 1.0),
        "cfc2_alone_shift_pct": 100.0 * (sum(period2 / lone for (_, _, period2), lone in zip(cal, cal_lone2))
                                         / len(cal) - 1.0),
        "clock_extra_edges": bench.extra_edges,
        "cpu_s": trim.child_cpu(),
    }
    figures["phase_change_half_lsb"] = max(figures["cal_coupling_half_lsb"], figures["readout_coupling_half_lsb"])
    figures["alone_shift_quarter_lsb"] = max(abs(figures["cfc1_alone_shift_pct"]),
                                             abs(figures["cfc2_alone_shift_pct"])) / (lsb / 4)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
