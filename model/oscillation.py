# ============================================================================
# oscillation.py   settled calibration oscillation of a bank code
# ============================================================================
"""Frequency that the calibration logic counts at each bank code.

Every RC product of the signal path scales with one bank of cap_cmim units,
fixed units plus code times the LSB, so the stage's peak goes as the inverse
of that capacitance and of the resistor corner. The settled oscillation runs
at RATIO times the stage's peak.
"""

import math

CLOCK_HZ = 40e6
PERIODS = 64
CENTRE_HZ = 10e6
BITS = 5

# bank, in 0.30 pF units
FIXED_UNITS = 52.85
LSB_UNITS = 1.1

# stage peak at code 16, typical (tune testbench, schematic)
PEAK_CODE16_HZ = 9.540e6

# settled oscillation over the stage's peak, code 16, typical
RATIO = 0.957


def capacitance_units(code):
    if not 0 <= code < 2**BITS:
        raise ValueError(f"bank code {code} is outside 0 to {2**BITS - 1}")
    return FIXED_UNITS + code * LSB_UNITS


def peak_hz(code, rc_scale=1.0):
    """Stage peak at a code, with every RC product scaled by rc_scale."""
    if not rc_scale > 0:
        raise ValueError(f"RC scale {rc_scale!r} is not positive")
    return PEAK_CODE16_HZ * capacitance_units(16) / capacitance_units(code) / rc_scale


def frequency_hz(code, rc_scale=1.0):
    """Settled oscillation at a code, with every RC product scaled by rc_scale."""
    return RATIO * peak_hz(code, rc_scale)


def largest_step():
    """Relative peak step from code 0 to 1, the bank's largest."""
    return LSB_UNITS / FIXED_UNITS


def target_count(ratio=RATIO):
    """Target count whose landing window is closest to symmetric about 10 MHz.

    A bit is kept while the floor count is at or below the target, so it is
    kept down to a peak of CLOCK_HZ PERIODS / (ratio (target + 1)), and the
    window runs from there to one largest step above it.
    """
    nominal = PERIODS * CLOCK_HZ / (ratio * CENTRE_HZ)

    def skew(target):
        low = PERIODS * CLOCK_HZ / (ratio * (target + 1))
        return abs(math.log(low * (1 + largest_step()) / CENTRE_HZ) + math.log(low / CENTRE_HZ))

    return min(range(math.floor(nominal) - 4, math.ceil(nominal) + 8), key=skew)
