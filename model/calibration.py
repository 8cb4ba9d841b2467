# ============================================================================
# calibration.py   the calibration loop and its successive approximation
# ============================================================================
"""The logic's search applied to a settled oscillation, and its timing.

The logic counts 40 MHz clock cycles over 64 rising edges of osc and keeps a
bit while that floor count is at or below the target. The settled
oscillation runs below the loop's small-signal crossing by a pull that grows
with its amplitude.
"""

import dataclasses
import math

CLOCK_HZ = 40e6
PERIODS = 64
SETTLE_PERIODS = 4
BITS = 5

# first full period after cal rises: kick growth and the 3 to 6 clock check
START_BOUND_S = 2e-6

# clocks from a count's end to the next bit's code, and from the last to done
BIT_OVERHEAD_CLOCKS = 2


def settled_ratio(crossing, amplitude, pull_per_volt):
    """Settled oscillation over the stage's peak: the crossing pulled down by the amplitude."""
    return crossing * (1 - pull_per_volt * amplitude)


def count(frequency_hz, clock_hz=CLOCK_HZ, periods=PERIODS):
    """Whole clock cycles that the logic counts across 64 periods."""
    if not frequency_hz > 0 or math.isinf(frequency_hz):
        raise ValueError(f"oscillation {frequency_hz!r} Hz is not a positive finite number")
    return math.floor(periods * clock_hz / frequency_hz)


def centred_target(ratio, step, clock_hz=CLOCK_HZ, periods=PERIODS, centre_hz=10e6):
    """The target whose landing window, from the lowest kept peak to one step above it, is most nearly centred."""
    nominal = periods * clock_hz / (ratio * centre_hz)

    def skew(target):
        low = periods * clock_hz / (ratio * (target + 1))
        return abs(math.log(low * (1 + step) / centre_hz) + math.log(low / centre_hz))

    return min(range(math.floor(nominal) - 4, math.ceil(nominal) + 8), key=skew)


@dataclasses.dataclass
class Landing:
    code: int
    time_s: float
    trials: list


def search(oscillation_of, target, start_s=START_BOUND_S):
    """The logic's search from the most significant bit.

    oscillation_of(code) is the settled oscillation in Hz. Each bit waits 4
    periods at its code and counts 64, and the first edge takes start_s.
    """
    code, time, trials = 0, start_s, []
    for bit in reversed(range(BITS)):
        trial = code | 1 << bit
        frequency = oscillation_of(trial)
        cycles = count(frequency)
        kept = cycles <= target
        trials.append((trial, frequency, cycles, kept))
        time += (SETTLE_PERIODS + PERIODS) / frequency + BIT_OVERHEAD_CLOCKS / CLOCK_HZ
        if kept:
            code = trial
    return Landing(code, time, trials)


# ---------------------------------------------------------------------------
# Spread of the RC products
# ---------------------------------------------------------------------------

SPREAD = (0.8, 1.2, 0.001)
RATIO_ERROR = 0.003
MODEL_ERROR = 0.002


def spread_points(spread=SPREAD):
    low, high, step = spread
    return [round(low + index * step, 9) for index in range(int(round((high - low) / step)) + 1)]


def about_nominal(corner_rc, spread=SPREAD):
    """The spread of RC scales at a corner whose own RC product is corner_rc, so that the product runs over the spread about nominal."""
    low, high, step = spread
    return low / corner_rc, high / corner_rc, step / corner_rc


class PeakTable:
    """A code's peak against RC scale, from exact values on a coarse grid and cubic interpolation.

    Four neighbouring points of a grid in 1% steps give the peak within
    about 0.02%, the grain of the OTA's gain table.
    """

    def __init__(self, peak_of, spread=SPREAD, step=0.01):
        low, high, _ = spread
        step = step * low / SPREAD[0]
        self.grid = [round(low - 2 * step + index * step, 9) for index in range(int(round((high - low) / step)) + 5)]
        self.step = step
        self.peak_of = peak_of
        self.rows = {}

    def __call__(self, code, rc):
        if code not in self.rows:
            self.rows[code] = [self.peak_of(code, point) for point in self.grid]
        position = (rc - self.grid[0]) / self.step
        first = min(max(int(math.floor(position)) - 1, 0), len(self.grid) - 4)
        if not 0 <= position <= len(self.grid) - 1:
            raise ValueError(f"RC scale {rc} lies outside the table from {self.grid[0]} to {self.grid[-1]}")
        total = 0.0
        for index in range(first, first + 4):
            weight = 1.0
            for other in range(first, first + 4):
                if other != index:
                    weight *= (position - other) / (index - other)
            total += weight * self.rows[code][index]
        return total


def edges(landing_of, spread=SPREAD, tolerance=1e-7):
    """RC scales on either side of each landing change next to the lowest and highest codes landed on."""
    points = spread_points(spread)
    codes = [landing_of(rc) for rc in points]
    lowest, highest = min(codes), max(codes)
    found = []
    for (low, code_low), (high, code_high) in zip(zip(points, codes), zip(points[1:], codes[1:])):
        if code_low == code_high or not {code_low, code_high} & {lowest, lowest + 1, highest, highest - 1}:
            continue
        while high - low > tolerance:
            middle = (low + high) / 2
            if landing_of(middle) == code_low:
                low = middle
            else:
                high = middle
        found += [low, high]
    return found


def sweep(peak_of, ratio, target, spread=SPREAD, pull_of=None):
    """Worst calibration time and landing error over the RC spread.

    peak_of(code, rc) is the model's stage peak in Hz. The oscillation that
    is counted is the ratio, off by RATIO_ERROR in either sign, times that
    peak, and the landing error is taken on the peak off by MODEL_ERROR in
    either sign. pull_of(code, rc), where given, is the relative pull of an
    input tone, and the count is pulled by it in either sign as well. The RC
    points on both sides of each change of landing code next to the lowest
    and the highest code landed on are added.
    Returns a dict with the worst time and error and where they fell, and
    the worst error without the tone.
    """
    peak_of = PeakTable(peak_of, spread)
    pull_of = PeakTable(pull_of, spread) if pull_of else None
    tones = (0, 1, -1) if pull_of else (0,)
    cases = [(ratio_sign * RATIO_ERROR, model_sign * MODEL_ERROR, tone)
             for ratio_sign in (0, 1, -1) for model_sign in (0, 1, -1) for tone in tones]

    def land(rc, ratio_error=0.0, tone=0):
        def counted(code):
            pulled = 1 + tone * pull_of(code, rc) if tone else 1.0
            return ratio * (1 + ratio_error) * peak_of(code, rc) * pulled

        return search(counted, target)

    points = spread_points(spread)
    extra = []
    for ratio_error, tone in sorted({(ratio_error, tone) for ratio_error, _, tone in cases}):
        extra += edges(lambda rc: land(rc, ratio_error, tone).code, spread)
    worst = {"time_s": 0.0, "error": 0.0, "quiet_error": 0.0}
    low_error, high_error = math.inf, -math.inf
    for rc in points + extra:
        for ratio_error, model_error, tone in cases:
            landing = land(rc, ratio_error, tone)
            error = peak_of(landing.code, rc) * (1 + model_error) / 10e6 - 1
            low_error, high_error = min(low_error, error), max(high_error, error)
            if landing.time_s > worst["time_s"]:
                worst.update(time_s=landing.time_s, time_rc=rc, time_case=(ratio_error, model_error, tone))
            if abs(error) > abs(worst["error"]):
                worst.update(error=error, error_rc=rc, error_code=landing.code,
                             error_case=(ratio_error, model_error, tone))
            if not tone and abs(error) > abs(worst["quiet_error"]):
                worst["quiet_error"] = error
    worst.update(window=(low_error, high_error), points=len(points) + len(extra))
    return worst
