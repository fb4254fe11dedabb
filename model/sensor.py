"""Current-ratio sensor"""

import numpy as np

BOLTZMANN_OVER_Q = 8.617333262e-5
ZERO_CELSIUS = 273.15


def thermal_voltage(celsius):
    return BOLTZMANN_OVER_Q * (np.asarray(celsius, float) + ZERO_CELSIUS)


def ratio_ideal(vds1, celsius):
    """I2/I1 = 1/(1 - exp(-V_DS1/V_T)) for M2 saturated and M1 at V_DS1."""
    return 1.0 / (1.0 - np.exp(-np.asarray(vds1, float) / thermal_voltage(celsius)))


def ratio_kit(vds1, celsius, a_bulk, offset):
    """I2/I1 as the kit's BSIM4 gives it at small V_DS1: offset + V_T/(A_bulk*V_DS1)."""
    return offset + thermal_voltage(celsius) / (a_bulk * np.asarray(vds1, float))


def fit_kit_law(celsius, ratio, vds1):
    """A_bulk and the offset of ratio_kit, least squares over the simulated points."""
    x = thermal_voltage(celsius) / np.asarray(vds1, float)
    slope, offset = np.polyfit(x, np.asarray(ratio, float), 1)
    if not slope > 0:
        raise ValueError("I2/I1 does not rise with V_T/V_DS1")
    return 1.0 / slope, offset


def pair_mismatch_gain(delta_vth, celsius, slope_factor):
    """Factor on I2/I1 from M2's threshold delta_vth above M1's, both in weak inversion."""
    return np.exp(-np.asarray(delta_vth, float) / (slope_factor * thermal_voltage(celsius)))


def vds1_with_error(vds1, celsius, error_27):
    """V_DS1 off by a fraction error_27 at 27 C that scales with V_T.

    The error comes from current mismatch in the divider and stack, whose voltage goes as n*V_T*ln(ratio).
    """
    scale = thermal_voltage(celsius) / thermal_voltage(27.0)
    return np.asarray(vds1, float) * (1.0 + np.asarray(error_27, float) * scale)


def ratio_with_vds1_error(ratio, vds1, celsius, a_bulk, error_27):
    """Shift I2/I1 by the kit law's change for a V_DS1 error, keeping the simulated curvature."""
    nominal = thermal_voltage(celsius) / (a_bulk * np.asarray(vds1, float))
    moved = thermal_voltage(celsius) / (a_bulk * vds1_with_error(vds1, celsius, error_27))
    return np.asarray(ratio, float) + moved - nominal
