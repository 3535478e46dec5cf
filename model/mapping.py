"""Datasheet mapping from CODE to temperature."""

# From tools/bias_sweep.py at tt (schematic of kt_bias, alpha = 7, VREFQ = R at 25 C,
# the R2/R error of the decimator folded in). The model replaces these once it exists.
A_KELVIN = 840.4
B_KELVIN = 2.52

CYCLES = 64
CODE_PER_MU = 16 * CYCLES * (CYCLES - 1) // 2     # 32256
CODE_AT_ZERO_MU = -4096
CODE_MAX = 16383


def mu_from_code(code):
    """Ratio alpha*dVBE/R that a code stands for."""
    return (code - CODE_AT_ZERO_MU) / CODE_PER_MU


def temperature(code):
    """Reading in degrees Celsius for an untrimmed code."""
    return A_KELVIN * mu_from_code(code) + B_KELVIN - 273.15


def code_for(celsius):
    """Ideal code of a die temperature, for checks."""
    mu = (celsius + 273.15 - B_KELVIN) / A_KELVIN
    return round(mu * CODE_PER_MU + CODE_AT_ZERO_MU)
