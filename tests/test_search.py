# ============================================================================
# test_search.py   calibration search rule
# ============================================================================
import pytest

from measure import search
from model import calibration, oscillation


def bank(rc, step=0.0208, centre_code=14):
    """Oscillation of a bank whose capacitance grows by one step a code, scaled by rc, at a ratio of 0.957."""
    return lambda code: 0.957 * 10e6 * (1 + step * centre_code) / ((1 + step * code) * rc)


def test_counts():
    assert search.count(10e6) == 256
    assert search.count(5e6) == 512
    assert search.count(10.1e6) == 253


def test_target_comes_from_the_typical_bank_and_ratio():
    step = oscillation.largest_step()
    assert 0.015 < step < 0.03
    assert search.target() == oscillation.target_count() == calibration.centred_target(oscillation.RATIO, step)


def test_nominal_bank_lands_on_its_centre_code():
    code, trials = search.search(bank(1.0), target_count=268)
    assert code == 14
    assert [trial[0] for trial in trials] == [16, 8, 12, 14, 15]


def bank_with_msb_count(cycles):
    """Code 16 counts the given cycles, larger codes are slow and smaller ones fast."""
    return lambda code: search.PERIODS * search.CLOCK_HZ / cycles if code == 16 else 8e6 if code > 16 else 11e6


def test_keeps_a_bit_at_the_target_and_clears_one_count_above():
    assert search.search(bank_with_msb_count(269.5), target_count=269)[0] == 16
    assert search.search(bank_with_msb_count(270.5), target_count=269)[0] == 15


def test_rc_spread_window_of_the_model_bank():
    """The landing window of the model's typical bank over RC 0.8 to 1.2 in 0.1% steps, printed."""
    worst = calibration.sweep(lambda code, rc: oscillation.peak_hz(code, rc), oscillation.RATIO, search.target())
    low, high = worst["window"]
    print(f"\nlanding window {low * 100:+.3f}% to {high * 100:+.3f}% over {worst['points']} RC points, "
          f"worst time {worst['time_s'] * 1e6:.2f} us")
    assert -0.02 < low < 0 < high < 0.02


def test_slow_resonator_fails_at_code_zero():
    with pytest.raises(search.SearchError, match="code 0"):
        search.search(lambda code: 8e6)


def test_fast_resonator_fails_at_top_code():
    with pytest.raises(search.SearchError, match="code 31"):
        search.search(lambda code: 12e6)
    with pytest.raises(search.SearchError, match="code 31"):
        search.search(bank(0.75), target_count=268)


def test_top_code_kept_when_one_more_step_would_be_too_slow():
    frequency = bank(0.785)
    code, _ = search.search(frequency, target_count=268)
    assert code == 31
    assert search.count(frequency(31)) <= 268 < search.count(frequency(32))


def test_code_zero_kept_when_it_is_fast_enough():
    frequencies = {0: 9.6e6}
    code, trials = search.search(lambda code: frequencies.get(code, 9.0e6), target_count=268)
    assert code == 0 and trials[-1][0] == 0


@pytest.mark.parametrize("bad", [0.0, -1e6, float("nan"), float("inf")])
def test_garbled_frequency_fails(bad):
    with pytest.raises(search.SearchError):
        search.count(bad)
