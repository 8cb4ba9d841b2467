# ============================================================================
# test_mismatch.py   instance spread, statistical models and trip search
# ============================================================================
import pytest

from measure import mismatch
from measure.spectrum import ReadingError

SEARCH = mismatch.Search(0.032, 5, first=5e-9, period=25e-9, start=12.5e-9, width=1e-9, ramp=100e-12)


# ----------------------------------------------------------------------------
# Spread and worst instance
# ----------------------------------------------------------------------------
def test_known_mean_and_sigma():
    mean, sigma = mismatch.spread([1.0, 3.0, 5.0, 7.0], 5.0)
    assert mean == pytest.approx(4.0)
    assert sigma == pytest.approx(2.581989, rel=1e-6)


def test_doubled_spread_doubles_sigma_in_any_order():
    narrow = mismatch.spread([-2.0, 0.5, 1.0, 2.5], 1.0)[1]
    wide = mismatch.spread([5.0, -4.0, 1.0, 2.0], 1.0)[1]
    assert wide == pytest.approx(2 * narrow)


def test_negative_mean_keeps_its_sign():
    mean, _ = mismatch.spread([-5.0, -3.0, -4.0], 4.0)
    assert mean == pytest.approx(-4.0)


def test_identical_instances_fail():
    with pytest.raises(ReadingError, match="no mismatch"):
        mismatch.spread([0.05] * 16, 0.05)


def test_too_few_or_garbled_values_fail():
    with pytest.raises(ReadingError, match="too few"):
        mismatch.spread([1.0, 2.0], 1.0)
    with pytest.raises(ReadingError, match="not finite"):
        mismatch.spread([1.0, float("nan"), 2.0], 1.0)


def test_worst_is_signed_and_found_in_either_order():
    assert mismatch.worst([100.0, 101.0, 99.0, 96.0]) == pytest.approx(-3.0)
    assert mismatch.worst([96.0, 99.0, 101.0, 100.0]) == pytest.approx(-3.0)
    assert mismatch.worst([100.0, 104.0, 99.0, 97.0]) == pytest.approx(4.0)
    assert mismatch.worst([97.0, 99.0, 104.0, 100.0]) == pytest.approx(4.0)


def test_worst_of_nothing_or_garbled_fails():
    with pytest.raises(ReadingError):
        mismatch.worst([])
    with pytest.raises(ReadingError):
        mismatch.worst([1.0, float("inf")])


def test_gather_in_order_and_missing_name_fails():
    values = {"trip0": [0.1], "trip1": [-0.2], "trip2": [0.3]}
    assert mismatch.gather(values, "trip", 3) == [0.1, -0.2, 0.3]
    with pytest.raises(ReadingError, match="trip3"):
        mismatch.gather(values, "trip", 4)
    with pytest.raises(ReadingError, match="trip1"):
        mismatch.gather({"trip0": [0.1], "trip1": [float("nan")]}, "trip", 2)


# ----------------------------------------------------------------------------
# Statistical models
# ----------------------------------------------------------------------------
CORNER = """.lib /kit/models/cornerMOSlv.lib mos_ss
.lib /kit/models/cornerMOShv.lib mos_ss
.lib /kit/models/cornerRES.lib res_wcs
.lib /kit/models/cornerCAP.lib cap_wcs
.lib /kit/models/cornerHBT.lib hbt_wcs
.lib /kit/models/cornerDIO.lib dio_ss
.include /kit/models/sg13g2_bondpad.lib
.option seed=1 method=gear rshunt=1e12
.temp 85
"""


def test_every_kit_corner_switches_to_its_mismatch_twin():
    text = mismatch.with_mismatch(CORNER)
    for section in ("mos_ss", "res_wcs", "cap_wcs", "hbt_wcs"):
        assert f" {section}_mismatch\n" in text
    assert text.count("mos_ss_mismatch") == 2
    assert "dio_ss\n" in text and "dio_ss_mismatch" not in text
    assert text.count("seed=") == 1 and ".temp 85" in text


def test_a_sample_header_is_left_as_it_is():
    sample = mismatch.with_mismatch(CORNER).replace("seed=1", "seed=7")
    assert mismatch.with_mismatch(sample) == sample


def test_a_hand_run_header_gets_a_fixed_seed():
    hand = ".lib cornerMOSlv.lib mos_tt\n.lib cornerRES.lib res_typ\n.param vdd=1.2 vref=0.8\n"
    text = mismatch.with_mismatch(hand)
    assert ".lib cornerMOSlv.lib mos_tt_mismatch" in text and "res_typ_mismatch" in text
    assert text.rstrip().endswith(".option seed=1")


def test_a_header_without_mos_models_or_with_statistics_fails():
    with pytest.raises(ReadingError, match="no sg13_lv MOS"):
        mismatch.with_mismatch(".lib /kit/models/cornerRES.lib res_typ\n")
    with pytest.raises(ReadingError, match="statistics"):
        mismatch.with_mismatch(".lib /kit/models/cornerMOSlv.lib mos_tt_stat\n")


# ----------------------------------------------------------------------------
# Trip search
# ----------------------------------------------------------------------------
def test_steps_halve_from_half_the_span():
    assert SEARCH.steps() == pytest.approx([16e-3, 8e-3, 4e-3, 2e-3, 1e-3])
    assert SEARCH.resolution() == pytest.approx(1e-3)


def test_rate_windows_carry_the_steps_after_each_edge():
    points = SEARCH.rate()
    areas = [0.5 * (r0 + r1) * (t1 - t0) for (t0, r0), (t1, r1) in zip(points, points[1:])]
    assert sum(areas) == pytest.approx(sum(SEARCH.steps()))
    assert points[1][0] == pytest.approx(5e-9 + 12.5e-9)
    assert SEARCH.settled() == pytest.approx(5e-9 + 4 * 25e-9 + 12.5e-9 + 1.1e-9)


@pytest.mark.parametrize("trip", [-0.0297, -0.0123, -0.0041, 0.0, 0.00062, 0.0049, 0.0188, 0.0285])
def test_replay_lands_within_the_resolution_of_the_trip(trip):
    found = mismatch.replay(SEARCH, lambda trial: trial > trip)
    assert found == pytest.approx(trip, abs=SEARCH.resolution() * 1.0001)
    SEARCH.check([found])


def test_a_trip_beyond_the_span_fails():
    for trip in (0.04, -0.04):
        with pytest.raises(ReadingError, match="end of the search"):
            SEARCH.check([mismatch.replay(SEARCH, lambda trial: trial > trip)])


def test_a_swapped_decision_runs_to_the_end_and_fails():
    found = mismatch.replay(SEARCH, lambda trial: trial < -0.0123)
    assert found == pytest.approx(SEARCH.span - SEARCH.resolution())
    with pytest.raises(ReadingError, match="end of the search"):
        SEARCH.check([found])


def test_windows_outside_a_period_fail():
    with pytest.raises(ReadingError, match="fit"):
        mismatch.Search(0.032, 5, first=5e-9, period=25e-9, start=24e-9, width=1e-9, ramp=100e-12)
    with pytest.raises(ReadingError, match="span"):
        mismatch.Search(0.0, 5, first=5e-9, period=25e-9, start=12.5e-9, width=1e-9, ramp=100e-12)


def test_trials_at_the_end_of_the_search_fail_in_either_direction():
    outermost = SEARCH.span - SEARCH.resolution()
    SEARCH.check([outermost - 2 * SEARCH.resolution(), 0.0, -0.02])
    with pytest.raises(ReadingError, match="1 trials"):
        SEARCH.check([0.001, outermost])
    with pytest.raises(ReadingError, match="1 trials"):
        SEARCH.check([-outermost, 0.001])
