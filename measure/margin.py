# ============================================================================
# margin.py   OTA loop gains from two injections, margins
# ============================================================================
"""Loop gain and phase margin of the resonator's OTA loops.

The loop-gain deck (benches/stability_loop.inc) writes, for each loop and
code, Tv from a voltage injection and Ti from a current injection at the
same break. With Zs/Zl the ratio of the impedances on either side of the
break, Tv = T (1 + Zs/Zl) + Zs/Zl and Ti = T (1 + Zl/Zs) + Zl/Zs, so
T = (Tv Ti - 1) / (Tv + Ti + 2) holds whatever current the OTA's input draws.
"""

import numpy

from .spectrum import ReadingError, read_table

LOOPS = ("dm", "cm")


def loop_sweep(frequency, loop):
    """Frequency and complex loop gain as arrays, or a ReadingError for a sweep that cannot be read."""
    frequency = numpy.asarray(frequency, float)
    loop = numpy.asarray(loop, complex)
    if len(frequency) < 2 or len(frequency) != len(loop):
        raise ReadingError("a loop reading needs at least two points of equal-length frequency and loop gain")
    if numpy.any(numpy.diff(frequency) <= 0):
        raise ReadingError("the sweep's frequencies do not rise")
    if not numpy.all(numpy.isfinite(loop)) or numpy.any(loop == 0):
        raise ReadingError("the loop gain is zero or not finite somewhere in the sweep")
    return frequency, loop


def two_injection(tv, ti):
    """Loop gain from the voltage and current injection ratios."""
    tv = numpy.asarray(tv, complex)
    ti = numpy.asarray(ti, complex)
    return (tv * ti - 1) / (tv + ti + 2)


def read(path):
    """(frequency, Tv, Ti) from wrdata's columns: frequency, real and imaginary part, twice."""
    table = read_table(path, 6)
    if numpy.any(table[:, 0] != table[:, 3]):
        raise ReadingError(f"{path}: the two injections were swept on different frequencies")
    return table[:, 0], table[:, 1] + 1j * table[:, 2], table[:, 4] + 1j * table[:, 5]


def margin(frequency, loop):
    """(crossover frequency, phase margin in degrees) at the last fall of |T| through 1.

    The phase is unwrapped from the lowest frequency, where a negative
    feedback loop written as T sits near zero degrees.
    """
    frequency, loop = loop_sweep(frequency, loop)
    decibels = 20 * numpy.log10(numpy.abs(loop))
    phase = numpy.degrees(numpy.unwrap(numpy.angle(loop)))
    falls = numpy.nonzero((decibels[:-1] >= 0) & (decibels[1:] < 0))[0]
    if not len(falls):
        raise ReadingError(f"the loop gain does not fall through 0 dB from {frequency[0]:.4g} to {frequency[-1]:.4g} Hz")
    index = falls[-1]
    share = decibels[index] / (decibels[index] - decibels[index + 1])
    logs = numpy.log10(frequency[index:index + 2])
    crossover = 10 ** (logs[0] + share * (logs[1] - logs[0]))
    at = phase[index] + share * (phase[index + 1] - phase[index])
    return float(crossover), float(180 + at)


def worst(margins):
    """(code, margin) of the smallest margin in a {code: margin} map."""
    if not margins:
        raise ReadingError("no code's margin to compare")
    code = min(margins, key=lambda key: margins[key])
    return code, margins[code]


def figures(place, codes):
    """Printed figures of both loops at each code, the worst margins and the CM loop's gain at the sweep's start."""
    found = {}
    for name in LOOPS:
        margins = {}
        for code in codes:
            frequency, tv, ti = read(place / f"{name}_code{code}.txt")
            loop = two_injection(tv, ti)
            crossover, margins[code] = margin(frequency, loop)
            found[f"{name}_phase_margin_deg_code{code}"] = margins[code]
            found[f"{name}_crossover_mhz_code{code}"] = crossover / 1e6
            if name == "cm":
                found[f"cm_dc_loop_gain_db_code{code}"] = float(20 * numpy.log10(abs(loop[0])))
        found[f"{name}_phase_margin_deg"] = worst(margins)[1]
    return found
