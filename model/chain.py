"""Full conversion chain under mismatch"""

from dataclasses import dataclass

import numpy as np
from scipy.interpolate import CubicSpline, PchipInterpolator

from . import controller
from .cfc import MID_CODE, mirror_gain, period_scale
from .sensor import pair_mismatch_gain, ratio_with_vds1_error

STEP_LOG2 = 10
TRIM_LOW, TRIM_HIGH = 0.0, 60.0
SPAN = np.arange(0.0, 71.0, 1.0)


@dataclass(frozen=True)
class Mismatch:
    """One-sigma mismatch of the devices that the model carries."""
    # M1 and M2, 210 fingers of 1 x 1 um each
    pair_vth: float = 0.3e-3
    # V_DS1 against VREF/50 from the divider and stack
    vds1_error: float = 0.025
    # one self-cascoded pfet unit of the CFC mirrors (8.25 x 8 um), CFC1's diode one unit, CFC2's four
    unit_vth: float = 0.72e-3
    cfc1_diode_units: int = 1
    cfc2_diode_units: int = 4
    source_units: int = 2
    # comparator offset of one delay cell, three cells a ring
    comparator_offset: float = 1.5e-3
    # relative spread of the fixed delay of each ring
    delay: float = 0.10
    nfet_slope: float = 1.3
    pfet_slope: float = 1.3


CAUSES = ("curvature", "bow", "pair", "vds1", "diodes", "trim", "delay", "quantization", "noise")


@dataclass(frozen=True)
class Draw:
    pair_delta: float = 0.0
    vds1_error: float = 0.0
    diode_delta: float = 0.0
    source1: float = 0.0
    source2: float = 0.0
    offset1: float = 0.0
    offset2: float = 0.0
    delay1: float = 0.0


def draw_mismatch(rng, count, sigma=Mismatch()):
    """Independent draws of every device difference that the model carries."""
    unit = sigma.unit_vth
    return [Draw(pair_delta=rng.normal(0, sigma.pair_vth * np.sqrt(2)),
                 vds1_error=rng.normal(0, sigma.vds1_error),
                 diode_delta=rng.normal(0, unit * np.sqrt(1 / sigma.cfc1_diode_units + 1 / sigma.cfc2_diode_units)),
                 source1=rng.normal(0, unit / np.sqrt(sigma.source_units)),
                 source2=rng.normal(0, unit / np.sqrt(sigma.source_units)),
                 offset1=rng.normal(0, sigma.comparator_offset / np.sqrt(3)),
                 offset2=rng.normal(0, sigma.comparator_offset / np.sqrt(3)),
                 delay1=rng.normal(0, sigma.delay))
            for _ in range(count)]


class Chain:
    """The converter at one corner, built from its block data."""

    def __init__(self, blocks, sigma=Mismatch()):
        self.blocks, self.sigma = blocks, sigma
        dc = blocks["dc"]
        temp = np.asarray(dc["temp"], float)
        self.dc_ratio = CubicSpline(temp, np.asarray(dc["i2"], float) / np.asarray(dc["i1"], float))
        self.dc_vds1 = CubicSpline(temp, np.asarray(dc["vds1"], float))
        self.a_bulk = blocks["kit_law"]["a_bulk"]
        rings = blocks["rings"]
        ring_temp = np.array([ring["temp"] for ring in rings], float)
        quotient = np.array([ring["f2f1"] / ring["i2i1"] for ring in rings])
        self.quotient = PchipInterpolator(ring_temp, quotient)
        charge2 = np.array([ring["charge2"] for ring in rings])
        self.charge2 = PchipInterpolator(ring_temp, charge2)
        trim = blocks["trim"]
        self.bank = np.asarray(trim["bank_f"], float)
        self.swing27 = trim["swing_per_f"]
        self.charge27 = float(self.charge2(27.0))
        self.vref2 = blocks["vref2"]
        self.delay_share = blocks["delay_share1"]
        self.noise = blocks["noise"]
        self.searches = {}

    # Blocks against temperature

    def ratio(self, celsius, draw=Draw(), causes=CAUSES):
        nominal = float(self.dc_ratio(celsius))
        if "curvature" not in causes:
            low, high = (float(self.dc_ratio(t)) for t in (TRIM_LOW, TRIM_HIGH))
            nominal = low + (high - low) * (celsius - TRIM_LOW) / (TRIM_HIGH - TRIM_LOW)
        if "vds1" in causes and draw.vds1_error:
            vds1 = float(self.dc_vds1(celsius))
            nominal = ratio_with_vds1_error(nominal, vds1, celsius, self.a_bulk, draw.vds1_error)
        if "pair" in causes:
            nominal = nominal * pair_mismatch_gain(draw.pair_delta, celsius, self.sigma.nfet_slope)
        return float(nominal)

    def cfc_quotient(self, celsius, causes=CAUSES):
        """(f2/f1)/(I2/I1) of the transistors with both CFCs at the mid code."""
        return float(self.quotient(celsius if "bow" in causes else 27.0))

    def cal_ratio(self, celsius, draw=Draw(), causes=CAUSES):
        """f2/f1 in cal at each code, both rings on CFC2's bias."""
        swing = self.swing27 * self.charge27 / float(self.charge2(celsius))
        scale = period_scale(self.bank, swing)
        mismatch = 1.0
        if "trim" in causes:
            slope = self.sigma.pfet_slope
            ring1 = (1 + draw.offset1 / self.vref2) / mirror_gain(draw.source1, celsius, slope)
            ring2 = (1 + draw.offset2 / self.vref2) / mirror_gain(draw.source2, celsius, slope)
            mismatch = ring1 / ring2
        return mismatch / scale

    # One conversion

    def search(self, celsius, draw, rng, role):
        """Code and res of the search at one temperature, kept for later runs over the same draws.

        The search runs the controller edge by edge and takes milliseconds, so each draw, temperature and role
        (trim point or reading) is searched once, with the window phase drawn then, and every cause run that
        includes the trim reuses it.
        """
        key = (draw, float(celsius), role)
        if key not in self.searches:
            cal = self.cal_ratio(celsius, draw)
            found = controller.search(lambda code: float(cal[code]), STEP_LOG2, rng.random())
            self.searches[key] = (found.code, found.res)
        return self.searches[key]

    def convert(self, celsius, draw, rng, n, causes=CAUSES, correct=True, role="reading"):
        """f2/f1 that the host reads from one conversion: D/2^N, over (1 + res/2^10) when corrected."""
        cal = self.cal_ratio(celsius, draw, causes)
        if "trim" in causes:
            code, res = self.search(celsius, draw, rng, role)
        else:
            code, res = MID_CODE, 0
        ratio = self.ratio(celsius, draw, causes) * self.cfc_quotient(celsius, causes) * cal[code]
        if "diodes" in causes:
            ratio = ratio * mirror_gain(draw.diode_delta, celsius, self.sigma.pfet_slope)
        if "delay" in causes:
            current_ratio = 4.0 / self.ratio(celsius)
            ratio = ratio * (1 + draw.delay1 * self.delay_share * (current_ratio - 1))
        if "noise" in causes:
            ratio = ratio * (1 + rng.normal(0, self.noise_sigma(n)))
        if "quantization" in causes:
            ratio = controller.readout(ratio, n, rng.random()) / 2.0 ** n
        return ratio / (1 + res / 2.0 ** STEP_LOG2) if correct else ratio

    def noise_sigma(self, n):
        """Relative noise of f2/f1 over a readout window of 2^n periods of f1, white-noise estimate."""
        periods1 = 2.0 ** n
        periods2 = periods1 * self.noise["f2f1"]
        return float(np.hypot(self.noise["period_sigma1"] / np.sqrt(periods1),
                              self.noise["period_sigma2"] / np.sqrt(periods2)))

    # Temperature error after the two-point trim

    def errors(self, draws, seed, n, causes=CAUSES, span=SPAN, correct=True):
        """Reading minus temperature for each draw over span, trimmed at 0 and 60 C on its own conversions."""
        rng = np.random.default_rng(seed)
        result = np.empty((len(draws), len(span)))
        for index, draw in enumerate(draws):
            low, high = (self.convert(t, draw, rng, n, causes, correct, "trim") for t in (TRIM_LOW, TRIM_HIGH))
            readings = np.array([self.convert(t, draw, rng, n, causes, correct) for t in span])
            result[index] = TRIM_LOW + (TRIM_HIGH - TRIM_LOW) * (readings - low) / (high - low) - span
        return result


def three_sigma(errors):
    """Largest |mean| + 3 sigma over temperature, across draws."""
    errors = np.asarray(errors, float)
    if errors.ndim != 2 or errors.shape[0] < 2:
        raise ValueError("three sigma needs two or more draws")
    return float(np.max(np.abs(errors.mean(axis=0)) + 3 * errors.std(axis=0, ddof=1)))


def shares(chain, draws, seed, n, span=SPAN):
    """3-sigma figure of each cause alone."""
    result = {}
    for cause in CAUSES:
        result[cause] = three_sigma(chain.errors(draws, seed, n, causes=(cause,), span=span))
    return result


def search_error(chain, draws, seed, celsius=27.0):
    """Largest distance over the draws of the searched code from the code whose cal f2/f1 is nearest 1."""
    rng = np.random.default_rng(seed)
    worst = 0
    for draw in draws:
        cal = chain.cal_ratio(celsius, draw)
        best = int(np.argmin(np.abs(np.log(cal))))
        found = controller.search(lambda code: float(cal[code]), STEP_LOG2, rng.random())
        worst = max(worst, abs(found.code - best))
    return worst
