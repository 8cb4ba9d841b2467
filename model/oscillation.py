# ============================================================================
# oscillation.py   settled calibration oscillation of a bank code
# ============================================================================
"""Frequency that the calibration logic counts at each bank code.

The settled oscillation runs at RATIO times the stage's peak, and the stage's
peak comes from the stage's equations with the corner's block parameters.
RATIO is the settled oscillation over the stage's peak at code 16 at typical.
"""

import functools
import math

from . import calibration, stage
from . import parameters as known

CLOCK_HZ = 40e6
PERIODS = 64
CENTRE_HZ = 10e6
BITS = 5
TOP_CODE = 2**BITS - 1

# settled oscillation over the stage's peak, code 16, typical
RATIO = 0.93525


def peak_hz(code, rc_scale=1.0, parameters=None):
    """Stage peak at a code, with every RC product scaled by rc_scale."""
    if not 0 <= code <= TOP_CODE or int(code) != code:
        raise ValueError(f"bank code {code} is outside 0 to {TOP_CODE}")
    if not rc_scale > 0 or math.isinf(rc_scale):
        raise ValueError(f"RC scale {rc_scale!r} is not a positive finite number")
    return _peak(int(code), float(rc_scale), parameters or known.typical())[0]


@functools.lru_cache(maxsize=4096)
def _peak(code, rc_scale, parameters):
    return stage.peak(code, parameters, rc_scale)


def frequency_hz(code, rc_scale=1.0, parameters=None, ratio=RATIO):
    """Settled oscillation at a code, with every RC product scaled by rc_scale.

    parameters are the corner's block parameters (typical when None).
    """
    return ratio * peak_hz(code, rc_scale, parameters)


def largest_step(parameters=None):
    """Largest relative step of the oscillation between neighbouring codes."""
    frequencies = [peak_hz(code, 1.0, parameters) for code in range(TOP_CODE + 1)]
    return max(lower / higher - 1 for lower, higher in zip(frequencies, frequencies[1:]))


def target_count(ratio=RATIO, step=None):
    """Target count whose landing window is closest to symmetric about 10 MHz.

    A bit is kept while the floor count is at or below the target, so it is
    kept down to a peak of CLOCK_HZ PERIODS / (ratio (target + 1)), and the
    window runs from there to one largest step above it. The step is the
    typical bank's unless given.
    """
    step = largest_step() if step is None else step
    return calibration.centred_target(ratio, step, CLOCK_HZ, PERIODS, CENTRE_HZ)
