# ============================================================================
# residue.py   peak residue and flash decisions from the stage transient
# ============================================================================
import numpy

from .spectrum import ReadingError, read_table

SIGNALS = ("vout", "vin", "d0", "d1", "d2", "d3", "d4", "d5", "d6", "d7", "clk")
THRESHOLDS = numpy.arange(-0.35, 0.351, 0.1)
# A comparator may sit up to three sigma of its 6 mV offset target away from
# its threshold, so a decision counts as wrong only beyond that.
GUARD = 3 * 0.006
# The clock pin's edge leads the comparators' sampling instant by the clock
# buffer and the latch's own aperture; a decision counts as wrong only where
# the input is clear of every threshold over that much time.
APERTURE = 1e-9


def read(path):
    """The stage waveform: time and each signal, from wrdata's (time, value) pairs."""
    table = read_table(path, 2 * len(SIGNALS))
    wave = {"time": table[:, 0]}
    for index, name in enumerate(SIGNALS):
        wave[name] = table[:, 2 * index + 1]
    if numpy.any(numpy.diff(wave["time"]) <= 0):
        raise ReadingError(f"{path}: time does not rise")
    return wave


def rising_edges(time, clock):
    """Times where the clock crosses half its swing upward."""
    middle = 0.5 * (clock.max() + clock.min())
    if clock.max() - clock.min() < 0.5:
        raise ReadingError("the clock does not toggle")
    above = clock > middle
    index = numpy.nonzero(~above[:-1] & above[1:])[0]
    fraction = (middle - clock[index]) / (clock[index + 1] - clock[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def decisions(wave, start, period):
    """(input at each sampling edge, thermometer count read back a period later, bubble, input drift
    over the aperture) from start on."""
    time = wave["time"]
    high = 0.5 * (wave["clk"].max() + wave["clk"].min())
    samples = []
    for edge in rising_edges(time, wave["clk"]):
        later = edge + 0.75 * period
        if edge < start or later > time[-1]:
            continue
        level = numpy.interp(edge, time, wave["vin"])
        drift = abs(numpy.interp(edge + APERTURE, time, wave["vin"]) - level)
        bits = [numpy.interp(later, time, wave[f"d{index}"]) > high for index in range(8)]
        count = sum(bits)
        samples.append((level, count, bits != [index < count for index in range(8)], drift))
    if not samples:
        raise ReadingError("no sampling edge lies inside the window")
    return samples


def summary(wave, start, full_scale, period):
    """Peak output and input as % of full scale, levels seen and decision errors after start."""
    inside = wave["time"] >= start
    if inside.sum() < 10:
        raise ReadingError("the window after settling holds under ten points")
    found = decisions(wave, start, period)
    errors = 0
    for level, count, bubble, drift in found:
        clear = numpy.all(numpy.abs(THRESHOLDS - level) > GUARD + drift)
        expected = int(numpy.sum(level > THRESHOLDS))
        errors += bubble or (clear and count != expected)
    return {
        "peak_output_pct": 100 * numpy.abs(wave["vout"][inside]).max() / full_scale,
        "input_peak_pct": 100 * numpy.abs(wave["vin"][inside]).max() / full_scale,
        "levels_seen": len({sample[1] for sample in found}),
        "code_errors": int(errors),
    }


def judge(found, reach=0.99, levels=9):
    """Reasons why a stage run does not exercise the quantiser, or an empty list.

    The input must reach full scale (reach is the share of it that counts),
    at least levels of the nine flash levels must appear (every one of them
    unless told), and no decision clear of a threshold may be wrong.
    """
    reasons = []
    if not found["input_peak_pct"] >= 100 * reach:
        reasons.append(f"the input peaks at {found['input_peak_pct']:.2f}% of full scale, short of {100 * reach:.0f}%")
    if found["levels_seen"] < levels:
        reasons.append(f"{found['levels_seen']} of the nine flash levels were seen, fewer than {levels}")
    if found["code_errors"] != 0:
        reasons.append(f"{found['code_errors']} flash decisions clear of a threshold were wrong")
    return reasons
