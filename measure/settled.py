# ============================================================================
# settled.py   frequency and amplitude of a settled oscillation
# ============================================================================
"""Readings of a free-running oscillation from a transient waveform.

The frequency comes from the rising crossings of the waveform through its
middle level, each interpolated linearly between the two time points that
bracket it, over a whole number of periods. The amplitude is the mean over
those periods of half the peak-to-peak swing of each.
"""

import collections

import numpy

from .spectrum import ReadingError

# fewest whole periods in a reading, and the largest difference between the
# two halves of the window that still counts as settled
PERIODS = 4
FREQUENCY_DRIFT = 2e-4
AMPLITUDE_DRIFT = 0.02

Oscillation = collections.namedtuple("Oscillation", "frequency amplitude periods")


def _checked(time, signal):
    time = numpy.asarray(time, float)
    signal = numpy.asarray(signal, float)
    if time.ndim != 1 or time.shape != signal.shape or len(time) < 3:
        raise ReadingError("a waveform needs equal-length time and signal vectors of three points or more")
    if not (numpy.all(numpy.isfinite(time)) and numpy.all(numpy.isfinite(signal))):
        raise ReadingError("the waveform holds a value that is not finite")
    if numpy.any(numpy.diff(time) <= 0):
        raise ReadingError("the waveform's time points do not rise")
    return time, signal


def rising_crossings(time, signal, level=0.0):
    """Times at which the signal rises through level, interpolated linearly."""
    time, signal = _checked(time, signal)
    shifted = signal - level
    index = numpy.flatnonzero((shifted[:-1] < 0) & (shifted[1:] >= 0))
    share = -shifted[index] / (shifted[index + 1] - shifted[index])
    return time[index] + share * (time[index + 1] - time[index])


def measure(time, signal, start, stop):
    """Oscillation(frequency, amplitude, periods) over the whole periods between start and stop."""
    time, signal = _checked(time, signal)
    if not time[0] <= start < stop <= time[-1]:
        raise ReadingError(f"the window {start:.4g} to {stop:.4g} s lies outside the waveform, "
                           f"{time[0]:.4g} to {time[-1]:.4g} s")
    inside = (time >= start) & (time <= stop)
    low, high = signal[inside].min(), signal[inside].max()
    if not high > low:
        raise ReadingError("the waveform is flat in the window")
    crossings = rising_crossings(time[inside], signal[inside], (low + high) / 2)
    periods = len(crossings) - 1
    if periods < PERIODS:
        raise ReadingError(f"{periods} whole periods in the window, at least {PERIODS} needed")
    frequency = periods / (crossings[-1] - crossings[0])
    swings = []
    for first, last in zip(crossings, crossings[1:]):
        cycle = signal[(time >= first) & (time < last)]
        swings.append((cycle.max() - cycle.min()) / 2)
    return Oscillation(float(frequency), float(numpy.mean(swings)), periods)


def settled(time, signal, start, stop):
    """measure() over the window, which must hold a settled oscillation.

    The window's two halves must agree on frequency within FREQUENCY_DRIFT
    and on amplitude within AMPLITUDE_DRIFT, or the oscillation is still
    growing or drifting and the reading fails.
    """
    whole = measure(time, signal, start, stop)
    middle = (start + stop) / 2
    early, late = measure(time, signal, start, middle), measure(time, signal, middle, stop)
    drift = abs(late.frequency / early.frequency - 1)
    if drift > FREQUENCY_DRIFT:
        raise ReadingError(f"the oscillation is not settled: its frequency moved by {drift:.2e} "
                           f"between the window's halves")
    drift = abs(late.amplitude / early.amplitude - 1)
    if drift > AMPLITUDE_DRIFT:
        raise ReadingError(f"the oscillation is not settled: its amplitude moved by {drift:.2%} "
                           f"between the window's halves")
    return whole
