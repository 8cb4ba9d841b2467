# ============================================================================
# search.py   successive-approximation bank search of the calibration
# ============================================================================
"""The calibration's search rule, applied to trial oscillation frequencies.

The logic counts 40 MHz clock cycles over 64 oscillation periods and keeps a
bit while the count is at or below its target, so the search ends on the
largest code that is fast enough. The target is the RTL's, set once from the
model at typical (model.oscillation.target_count); it is never set per
corner.
"""

import math

from model import calibration, oscillation

CLOCK_HZ = oscillation.CLOCK_HZ
PERIODS = oscillation.PERIODS
CENTRE_HZ = oscillation.CENTRE_HZ
BITS = oscillation.BITS
TOP_CODE = oscillation.TOP_CODE


class SearchError(Exception):
    """The bank cannot reach the target at this corner."""


def target():
    """The logic's target count, from the typical bank as read."""
    return oscillation.target_count()


def count(frequency_hz):
    """Whole clock cycles that the logic counts across 64 periods."""
    if not frequency_hz > 0 or math.isinf(frequency_hz):
        raise SearchError(f"trial frequency {frequency_hz!r} Hz is not a positive finite number")
    return calibration.count(frequency_hz)


def search(frequency_of, target_count=None):
    """Search the bank from its most significant bit.

    frequency_of(code) gives the settled oscillation in Hz at that code.
    Returns (code, trials), where trials lists (code, frequency, count, kept).
    A search that ends on an end code fails when the bank could not have
    reached the target there.
    """
    target_count = target() if target_count is None else target_count
    code, trials = 0, []
    for bit in reversed(range(BITS)):
        trial = code | 1 << bit
        frequency = frequency_of(trial)
        cycles = count(frequency)
        kept = cycles <= target_count
        trials.append((trial, frequency, cycles, kept))
        if kept:
            code = trial

    if code == TOP_CODE:
        # The step from code 30 to 31 tells whether one more step would still be fast enough.
        top, below = trials[-1][1], trials[-2][1]
        if count(top * top / below) <= target_count:
            raise SearchError(f"the search ended at code {TOP_CODE}, which counts {trials[-1][2]}, and one more step "
                              f"would still count at most the target {target_count}: the bank cannot slow the "
                              "resonator enough at this corner")
    if code == 0:
        frequency = frequency_of(0)
        cycles = count(frequency)
        trials.append((0, frequency, cycles, cycles <= target_count))
        if cycles > target_count:
            raise SearchError(f"the search ended at code 0, which counts {cycles} against the target {target_count}: "
                              "the bank cannot speed the resonator up enough at this corner")
    return code, trials
