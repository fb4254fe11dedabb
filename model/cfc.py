"""Current-to-frequency converters"""

import numpy as np

from .sensor import thermal_voltage

CODES = 32
MID_CODE = 16
# Ring current over input current, from the unit counts of each mirror
CFC1_RING_GAIN = 2.0
CFC2_RING_GAIN = 0.5
NOMINAL_K = CFC1_RING_GAIN / CFC2_RING_GAIN


def bank_capacitance(bit_farads, stray=0.0):
    """Capacitance of the trim bank at every code, from the capacitance that each bit adds."""
    bits = np.asarray(bit_farads, float)
    if bits.shape != (5,):
        raise ValueError("the trim bank has five bits")
    codes = np.arange(CODES)
    return stray + np.array([sum(bits[bit] for bit in range(5) if (code >> bit) & 1) for code in codes])


def period_scale(bank, swing):
    """CFC2's period at each code over its period at the mid code.

    swing is the period's relative change per farad of bank capacitance at the mid code.
    """
    bank = np.asarray(bank, float)
    return 1.0 + swing * (bank - bank[MID_CODE])


def fit_swing(codes, period_ratios, bank):
    """Relative period change per farad from T2/T1 measured at a few codes, fitted through the mid code."""
    codes = list(codes)
    if MID_CODE not in codes or len(codes) < 2:
        raise ValueError("the trim fit needs the mid code and at least one other")
    ratios = np.asarray(period_ratios, float)
    reference = ratios[codes.index(MID_CODE)]
    delta = np.array([bank[code] - bank[MID_CODE] for code in codes])
    change = ratios / reference - 1.0
    if not np.any(delta != 0):
        raise ValueError("the codes run add no capacitance")
    return float(np.dot(delta, change) / np.dot(delta, delta))


def lsb(bank, swing, code=MID_CODE):
    """Relative period step of the least significant bit at code."""
    bank = np.asarray(bank, float)
    return swing * (bank[code | 1] - bank[code & ~1])


def mirror_gain(delta_vth, celsius, slope_factor):
    """Current factor of a weak-inversion mirror whose output sits delta_vth above its diode."""
    return np.exp(-np.asarray(delta_vth, float) / (slope_factor * thermal_voltage(celsius)))


def fit_period_law(ring_current, period):
    """Charge Q and fixed delay t_d of period = Q/I + t_d over the runs, least squares in I*period."""
    current, period = np.asarray(ring_current, float), np.asarray(period, float)
    if current.size < 2 or current.shape != period.shape:
        raise ValueError("the period law needs two or more runs")
    delay, charge = np.polyfit(current, current * period, 1)
    return float(charge), float(delay)


def delay_share(charge, delay, current):
    """Share of a period taken by the fixed delay at a ring current."""
    return delay * current / (charge + delay * current)
