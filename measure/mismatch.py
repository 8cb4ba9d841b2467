# ============================================================================
# mismatch.py   spread of many instances within one mismatch draw
# ============================================================================
import dataclasses
import math
import re

from .spectrum import ReadingError

# Instances of one nominal circuit agree to well under this share of their
# value when no mismatch model is loaded.
IDENTICAL = 1e-6

# Kit sections that have a _mismatch twin with the same corner parameters
SECTION = re.compile(r"""^([ \t]*\.lib[ \t]+['"]?\S*?corner(MOSlv|MOShv|RES|CAP|HBT)\.lib['"]?[ \t]+)(\w+)[ \t]*$""",
                     re.I | re.M)
SEED = re.compile(r"^\s*\.options?\b.*\bseed\s*=", re.I | re.M)


# ----------------------------------------------------------------------------
# Statistical models
# ----------------------------------------------------------------------------
def with_mismatch(header, seed=1):
    """The header with every kit corner section switched to its _mismatch twin.

    signoff loads the plain corner sections in a corner run, and the twins
    with a seed of their own only in a sample run (--samples). Switched on
    here, one corner run draws every instance's devices from the header's
    fixed seed, and every corner sees the same dies. The twins carry the same
    corner parameters and add the kit's agauss draws, one per instance. A
    header without a seed of its own gets this one, since ngspice otherwise
    seeds from the clock and no two runs would agree.
    """
    found = []

    def twin(match):
        section = match[3]
        if section.lower().endswith("_stat"):
            raise ReadingError(f"the header loads the process statistics section {section}, which has no mismatch twin")
        found.append(match[2].lower())
        if not section.lower().endswith("_mismatch"):
            section += "_mismatch"
        return match[1] + section

    text = SECTION.sub(twin, header)
    if "moslv" not in found:
        raise ReadingError("the header loads no sg13_lv MOS corner, so its mismatch can't be switched on")
    if not SEED.search(text):
        text = text.rstrip("\n") + f"\n.option seed={seed}\n"
    return text


# ----------------------------------------------------------------------------
# Instance figures
# ----------------------------------------------------------------------------
def gather(values, prefix, count):
    """The numbers printed as prefix0 to prefix<count - 1>, in order."""
    found = []
    for index in range(count):
        numbers = values.get(f"{prefix}{index}")
        if not numbers or not math.isfinite(numbers[0]):
            raise ReadingError(f"no value was printed for {prefix}{index}")
        found.append(float(numbers[0]))
    return found


def spread(numbers, scale):
    """(mean, sample standard deviation) of numbers.

    scale is the size against which instances count as identical, which
    shows that no mismatch model was loaded and the spread means nothing.
    """
    numbers = [float(number) for number in numbers]
    if len(numbers) < 3:
        raise ReadingError(f"{len(numbers)} instances are too few for a spread")
    if not all(math.isfinite(number) for number in numbers):
        raise ReadingError("an instance's value is not finite")
    mean = sum(numbers) / len(numbers)
    sigma = math.sqrt(sum((number - mean) ** 2 for number in numbers) / (len(numbers) - 1))
    if sigma <= IDENTICAL * abs(scale):
        raise ReadingError("every instance gave the same value, so no mismatch was drawn")
    return mean, sigma


def worst(numbers):
    """The signed deviation from the mean of the instance farthest from it."""
    numbers = [float(number) for number in numbers]
    if not numbers or not all(math.isfinite(number) for number in numbers):
        raise ReadingError("the instances hold no finite values")
    mean = sum(numbers) / len(numbers)
    return max((number - mean for number in numbers), key=abs)


# ----------------------------------------------------------------------------
# Successive-approximation trip search
# ----------------------------------------------------------------------------
@dataclasses.dataclass(frozen=True)
class Search:
    """A trip point search run by every comparator at once, one decision a clock.

    After each decision the comparator's own trial input moves against the
    decision's sign by a step that halves from span / 2, so after n decisions
    the trial lies within span / 2**n of a trip point anywhere inside
    +-span. Decision k is taken at the clock edge first + k period, and its
    step is spread over the window from start to start + width after it,
    with linear ramps of ramp at both ends, which the width includes.
    """

    span: float
    decisions: int
    first: float
    period: float
    start: float
    width: float
    ramp: float

    def __post_init__(self):
        if self.span <= 0 or self.decisions < 1:
            raise ReadingError("a search needs a positive span and at least one decision")
        if not 0 < self.ramp < self.width or self.start + self.width + self.ramp >= self.period:
            raise ReadingError("the step windows must fit within a clock period")

    def steps(self):
        return [self.span / 2 ** (index + 1) for index in range(self.decisions)]

    def edges(self):
        return [self.first + index * self.period for index in range(self.decisions)]

    def resolution(self):
        return self.span / 2 ** self.decisions

    def rate(self):
        """PWL points (time, volts per second) of the step rate."""
        points = [(0.0, 0.0)]
        for edge, step in zip(self.edges(), self.steps()):
            begin, level = edge + self.start, step / self.width
            points += [(begin, 0.0), (begin + self.ramp, level), (begin + self.width, level),
                       (begin + self.width + self.ramp, 0.0)]
        return points

    def settled(self):
        """The time after which the last step is in."""
        return self.edges()[-1] + self.start + self.width + self.ramp

    def check(self, offsets):
        """Fail where a trial ended at the end of the search, so that its trip point may lie beyond.

        The outermost trial is span (1 - 2**-n) and the next one inwards lies
        two resolutions below it, so the line is drawn between them.
        """
        edge = self.span - 2 * self.resolution()
        beyond = [offset for offset in offsets if abs(offset) > edge]
        if beyond:
            raise ReadingError(f"{len(beyond)} trials ended at the +-{self.span * 1e3:.0f} mV end of the search")


def replay(search, decide):
    """The final trial of a model comparator stepped by the search's rate.

    decide(trial) is True where the comparator decides high. Each window
    integrates the rate against the sign of the decision taken at the edge
    before it, as the testbench's trial integrators do.
    """
    trial, sign, edges = 0.0, None, search.edges()
    points = search.rate()
    for (t0, r0), (t1, r1) in zip(points, points[1:]):
        while edges and edges[0] <= t0:
            sign = 1.0 if decide(trial) else -1.0
            edges.pop(0)
        if r0 or r1:
            if sign is None:
                raise ReadingError("the rate moves the trial before the first decision")
            trial -= sign * 0.5 * (r0 + r1) * (t1 - t0)
    return trial
