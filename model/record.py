# ============================================================================
# record.py   residue records over mismatch, level and frequency
# ============================================================================
"""Peak residue of the stage under drawn comparator offsets and element
weights, and over input level and frequency, from the model's residue.
"""

import math
import tomllib

import numpy

from . import quantiser, residue

THRESHOLDS_MV = numpy.array(quantiser.THRESHOLDS_V) * 1e3
PHASES = 32
POINT = 0.9987


class RecordError(Exception):
    """A mismatch table is missing or garbled."""


def mismatch(path, corner):
    """(offset means in V, offset sigmas in V, element weight sigma) of a corner, eight thresholds each."""
    try:
        table = tomllib.loads(open(path).read())[corner]
        known = {50: table["offset_p50"], -50: table["offset_n50"], 350: table["offset_p350"], -350: table["offset_n350"]}
        weight = float(table["weight_sigma"]) / 100
    except (OSError, KeyError, tomllib.TOMLDecodeError, TypeError, ValueError) as error:
        raise RecordError(f"{path}: no mismatch figures for corner {corner} ({error})") from None
    if any(len(pair) != 2 or pair[1] <= 0 for pair in known.values()) or not weight > 0:
        raise RecordError(f"{path}: corner {corner} holds a sigma that is not positive")
    means, sigmas = [], []
    for threshold in THRESHOLDS_MV:
        side = 1 if threshold > 0 else -1
        inner, outer = known[50 * side], known[350 * side]
        share = (abs(threshold) - 50) / 300
        means.append((inner[0] + share * (outer[0] - inner[0])) * 1e-3)
        sigmas.append((inner[1] + share * (outer[1] - inner[1])) * 1e-3)
    return numpy.array(means), numpy.array(sigmas), weight


def percentile_point(values, point=POINT):
    """The value that the given share of the draws does not exceed."""
    values = numpy.sort(numpy.asarray(values, float))
    if len(values) == 0:
        raise RecordError("no draws")
    return float(values[min(len(values) - 1, int(math.ceil(point * len(values))) - 1)])


def quarter_phases(count=PHASES):
    """Tone phases over the 90 degree symmetry period of a tone at fs/4."""
    return numpy.linspace(0, math.pi / 2, count, endpoint=False)


def monte_carlo(model, means, sigmas, weight_sigma, phases, draws=1000, seed=1, amplitude=residue.FULL_SCALE_V,
                cycles=1):
    """Peak residue, share of full scale, of each draw at the record's tone, worst over the phases given."""
    generator = numpy.random.default_rng(seed)
    found = []
    for _ in range(draws):
        offsets = means + sigmas * generator.standard_normal(len(sigmas))
        weights = 1 + weight_sigma * generator.standard_normal(len(sigmas))
        found.append(model.peak(cycles, amplitude, phases, offsets, weights))
    return numpy.array(found)


def spectrum(model, cycles, amplitude, phase, offsets=None):
    """(frequency, output amplitude) on the record's bins up to half the clock, from one period of the output."""
    waveform, _ = model.output(cycles, amplitude, phase, offsets)
    lines = numpy.fft.rfft(waveform) / len(waveform) * 2
    frequency = numpy.arange(len(lines)) * residue.CLOCK_HZ / model.clocks
    keep = frequency <= residue.CLOCK_HZ / 2
    return frequency[keep], numpy.abs(lines[keep])
