# ============================================================================
# settling.py   settling time of a periodic response after a release
# ============================================================================
import collections

import numpy

from .spectrum import ReadingError, read_table

Reference = collections.namedtuple("Reference", "time signal amplitude period")


def read(path, columns=1):
    """Time and each signal of a wrdata file holding that many vectors."""
    table = read_table(path, 2 * columns)
    return (table[:, 0], *(table[:, 2 * index + 1] for index in range(columns)))


def _record(time, signal):
    time, signal = numpy.asarray(time, float), numpy.asarray(signal, float)
    if time.ndim != 1 or time.shape != signal.shape or len(time) < 2:
        raise ReadingError("a record needs equal-length time and signal of at least two points")
    if numpy.any(numpy.diff(time) <= 0):
        raise ReadingError("the record's time does not rise")
    if not numpy.all(numpy.isfinite(signal)):
        raise ReadingError("the record holds a value that is not finite")
    return time, signal


def reference(time, signal, end, period):
    """Steady-state waveform: the whole period of the record that ends at end."""
    time, signal = _record(time, signal)
    if time[0] > end - period or time[-1] < end:
        raise ReadingError(f"the record does not hold the period before {end * 1e9:.1f} ns")
    inside = (time >= end - period) & (time <= end)
    amplitude = 0.5 * (signal[inside].max() - signal[inside].min())
    if amplitude <= 0:
        raise ReadingError("the steady-state waveform is flat")
    return Reference(time[inside], signal[inside], amplitude, period)


def deviation(time, signal, steady):
    """Distance of each sample from the steady-state waveform at the same phase."""
    time, signal = _record(time, signal)
    start = steady.time[0]
    phase = (time - start) % steady.period + start
    return numpy.abs(signal - numpy.interp(phase, steady.time, steady.signal, period=steady.period))


def settle_time(time, signal, release, end, steady, tolerance, confirm):
    """Time from release until the signal stays within tolerance of the steady-state amplitude.

    The record from release to end is judged, and its last excursion must lie
    at least confirm before end, so that a late one cannot be missed.
    """
    time, signal = _record(time, signal)
    if time[0] > release or time[-1] < end:
        raise ReadingError(f"the record does not cover {release * 1e9:.1f} to {end * 1e9:.1f} ns")
    judged = (time >= release) & (time <= end)
    error = deviation(time[judged], signal[judged], steady)
    outside = numpy.nonzero(error > tolerance * steady.amplitude)[0]
    last = time[judged][outside[-1]] if len(outside) else release
    if end - last < confirm:
        raise ReadingError(f"the signal is still outside {tolerance:.1%} {(end - last) * 1e9:.0f} ns before the end"
                           f" of its window, {(end - release) * 1e9:.0f} ns after the release")
    return float(last - release)


def quiet_share(time, signal, release, span, amplitude, limit):
    """Largest magnitude over span before release, as a share of the steady-state amplitude.

    The figure of a release is void unless the share is below limit, because
    a stage that never powered down would settle at once.
    """
    time, signal = _record(time, signal)
    if amplitude <= 0:
        raise ReadingError("the steady-state amplitude must be positive")
    if time[0] > release - span or time[-1] < release:
        raise ReadingError(f"the record does not hold the {span * 1e9:.0f} ns before the release at {release * 1e9:.1f} ns")
    share = float(numpy.abs(signal[(time >= release - span) & (time <= release)]).max() / amplitude)
    if share >= limit:
        raise ReadingError(f"void: the output before the release at {release * 1e9:.1f} ns reaches {share:.1%} of the"
                           f" steady-state amplitude, not below {limit:.0%}, so the stage had not powered down")
    return share


def worst(figures):
    """Index and value of the largest figure."""
    figures = [float(figure) for figure in figures]
    if not figures or not all(numpy.isfinite(figures)):
        raise ReadingError("no finite figure to take the worst of")
    index = int(numpy.argmax(figures))
    return index, figures[index]
