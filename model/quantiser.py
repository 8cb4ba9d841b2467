# ============================================================================
# quantiser.py   nine-level flash with offsets and aperture
# ============================================================================
"""Eight comparators on the ladder's thresholds, each with its own offset,
sampling the pin voltage at the clock edge plus the aperture. Comparator j
decides +1 when the differential input lies above its threshold plus its
offset, and drives DAC element j.
"""

import numpy

THRESHOLDS_V = (-0.35, -0.25, -0.15, -0.05, 0.05, 0.15, 0.25, 0.35)
STEP_V = 0.1


def decisions(samples, offsets=None, thresholds=THRESHOLDS_V):
    """+1 or -1 for each sample (rows) and comparator (columns)."""
    samples = numpy.asarray(samples, float)
    thresholds = numpy.asarray(thresholds, float)
    offsets = numpy.zeros_like(thresholds) if offsets is None else numpy.asarray(offsets, float)
    if offsets.shape != thresholds.shape:
        raise ValueError(f"expected {len(thresholds)} offsets, got {offsets.shape}")
    return numpy.where(samples[..., None] > thresholds + offsets, 1.0, -1.0)


def level(decided, step=STEP_V):
    """Quantised level of each sample, step / 2 times the sum of its decisions."""
    return step / 2 * numpy.sum(decided, axis=-1)


def sampling_instants(count, period, aperture, start=0.0):
    """Instants at which the comparators sample: each clock edge plus the aperture."""
    return start + numpy.arange(count) * period + aperture
