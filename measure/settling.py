# ============================================================================
# settling.py   settling time of a periodic response after a release
# ============================================================================
import numpy

from .spectrum import ReadingError, read_table


def read(path):
    table = read_table(path, 2)
    return table[:, 0], table[:, 1]


def settle_time(time, signal, release, period, tolerance):
    """Time from release until the signal stays within tolerance of its steady-state waveform's amplitude.

    The steady state is the last whole period of the record, repeated
    backwards. The record must hold at least three periods after the last
    excursion, so the reference is not itself still settling.
    """
    time, signal = numpy.asarray(time, float), numpy.asarray(signal, float)
    if time[-1] - release < 4 * period:
        raise ReadingError("the record after the release is shorter than four periods")
    last = time >= time[-1] - period
    reference_time, reference = time[last], signal[last]
    amplitude = 0.5 * (reference.max() - reference.min())
    if amplitude <= 0:
        raise ReadingError("the steady-state waveform is flat")
    after = time >= release
    phase = (time[after] - reference_time[0]) % period + reference_time[0]
    error = numpy.abs(signal[after] - numpy.interp(phase, reference_time, reference, period=period))
    outside = numpy.nonzero(error > tolerance * amplitude)[0]
    if len(outside) == 0:
        return 0.0
    settled = time[after][outside[-1]]
    if time[-1] - settled < 3 * period:
        raise ReadingError(f"the signal is still outside {tolerance:.1%} {(time[-1] - settled) * 1e9:.0f} ns before the end")
    return float(settled - release)
