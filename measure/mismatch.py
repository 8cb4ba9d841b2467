# ============================================================================
# mismatch.py   spread of many instances within one mismatch sample
# ============================================================================
import math

from .spectrum import ReadingError

# Instances of one nominal circuit agree to well under this share of their
# value when no mismatch model is loaded.
IDENTICAL = 1e-6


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
        raise ReadingError("every instance gave the same value, so no mismatch was drawn; run with mismatch samples")
    return mean, sigma
