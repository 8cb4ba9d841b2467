# ============================================================================
# test_mismatch.py   instance spread within one mismatch sample
# ============================================================================
import pytest

from measure import mismatch
from measure.spectrum import ReadingError


def test_known_mean_and_sigma():
    mean, sigma = mismatch.spread([1.0, 3.0, 5.0, 7.0], 5.0)
    assert mean == pytest.approx(4.0)
    assert sigma == pytest.approx(2.581989, rel=1e-6)


def test_doubled_spread_doubles_sigma_in_any_order():
    narrow = mismatch.spread([-2.0, 0.5, 1.0, 2.5], 1.0)[1]
    wide = mismatch.spread([5.0, -4.0, 1.0, 2.0], 1.0)[1]
    assert wide == pytest.approx(2 * narrow)


def test_identical_instances_fail():
    with pytest.raises(ReadingError, match="no mismatch"):
        mismatch.spread([0.05] * 16, 0.05)


def test_too_few_or_garbled_values_fail():
    with pytest.raises(ReadingError, match="too few"):
        mismatch.spread([1.0, 2.0], 1.0)
    with pytest.raises(ReadingError, match="not finite"):
        mismatch.spread([1.0, float("nan"), 2.0], 1.0)


def test_gather_in_order_and_missing_name_fails():
    values = {"trip0": [0.1], "trip1": [-0.2], "trip2": [0.3]}
    assert mismatch.gather(values, "trip", 3) == [0.1, -0.2, 0.3]
    with pytest.raises(ReadingError, match="trip3"):
        mismatch.gather(values, "trip", 4)
