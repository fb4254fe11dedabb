"""Resolution estimate from small-signal noise"""

import numpy as np


def period_sigma(frequency, current_density, current, period):
    """Relative noise of the mean input current over one period.

    current_density is the input-referred noise in A/sqrt(Hz) on the frequency grid of a .noise run. The
    period's average passes each frequency with |sinc(f*period)|^2. ngspice has no periodic noise analysis,
    so this treats the ring as an ideal integrator of its input current: an estimate.
    """
    frequency, density = np.asarray(frequency, float), np.asarray(current_density, float)
    if frequency.size < 2 or frequency.shape != density.shape or np.any(np.diff(frequency) <= 0):
        raise ValueError("the noise spectrum needs two or more rising frequencies")
    if not (current > 0 and period > 0) or np.any(~np.isfinite(density)):
        raise ValueError("the noise, current or period is not usable")
    weight = np.sinc(frequency * period) ** 2
    return float(np.sqrt(np.trapezoid(density ** 2 * weight, frequency)) / current)


def count_sigma(ratio, n, period_sigma1, period_sigma2):
    """Count noise over 2^n periods of f1 with white noise averaging over each window's periods."""
    periods1 = 2.0 ** n
    relative = np.hypot(period_sigma1 / np.sqrt(periods1), period_sigma2 / np.sqrt(periods1 * ratio))
    return float(periods1 * ratio * relative)
