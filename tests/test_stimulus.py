# ============================================================================
# test_stimulus.py   osc stimulus of the calibration logic's testbench
# ============================================================================
import math

import pytest

from measure import stimulus


def settled(frequency_hz, **options):
    options.setdefault("growth_ns", None)
    options.setdefault("phase", 0.1234)
    return stimulus.Oscillation(lambda code: frequency_hz, **options)


@pytest.mark.parametrize("cycles", [256, 267, 269, 512])
def test_known_frequency_gives_its_count(cycles):
    decisions = stimulus.sample(settled(stimulus.frequency_for_count(cycles)), 16, 1200)
    assert stimulus.count(decisions, skip=1) == cycles


def test_ten_megahertz_counts_256():
    assert stimulus.count(stimulus.sample(settled(10e6), 16, 400), skip=1) == 256
    assert stimulus.count(stimulus.sample(settled(5e6), 16, 700), skip=1) == 512


def test_count_between_whole_cycles_is_floor_or_ceiling():
    found = {stimulus.count(stimulus.sample(settled(stimulus.frequency_for_count(267.4), phase=phase), 16, 400),
                            skip=1)
             for phase in (0.0, 0.13, 0.29, 0.47, 0.61, 0.83)}
    assert found <= {267, 268} and found


def test_frequency_follows_the_code():
    oscillation = stimulus.Oscillation(lambda code: 10e6 if code == 16 else 5e6, growth_ns=None, phase=0.1)
    assert stimulus.count(stimulus.sample(oscillation, 15, 700), skip=1) == 512


def test_rising_edges_only():
    assert stimulus.rising_edges([0, 0, 1, 1, 0, 1, 0]) == [2, 5]
    assert stimulus.rising_edges([1, 1, 0, 0]) == []


def test_offset_above_the_kick_steps_once_and_sticks():
    oscillation = settled(10e6, growth_ns=math.inf, offset_mv=3.0)
    decisions = stimulus.sample(oscillation, 16, 200)
    assert decisions == [1] * 200
    with pytest.raises(stimulus.StimulusError, match="rising edges"):
        stimulus.count(decisions)


def test_growth_from_the_kick_until_the_set_point():
    oscillation = stimulus.Oscillation(lambda code: 10e6, offset_mv=3.0)
    oscillation.kick()
    assert oscillation.amplitude_mv == stimulus.KICK_MV
    oscillation.advance(stimulus.GROWTH_NS, 16, running=True)
    assert oscillation.amplitude_mv == pytest.approx(stimulus.KICK_MV * math.e)
    oscillation.advance(10 * stimulus.GROWTH_NS, 16, running=True)
    assert oscillation.amplitude_mv == stimulus.SET_POINT_MV


def test_decay_when_stopped():
    oscillation = settled(10e6)
    oscillation.kick()
    oscillation.advance(stimulus.DECAY_NS, 16, running=False)
    assert oscillation.amplitude_mv == pytest.approx(stimulus.SET_POINT_MV / math.e)


def test_tone_adds_to_the_level():
    quiet = settled(10e6, phase=0.25)
    toned = settled(10e6, phase=0.25, tone=stimulus.Tone(1e6, 20.0, phase=0.25))
    for oscillation in (quiet, toned):
        oscillation.kick()
    assert quiet.level() == pytest.approx(stimulus.SET_POINT_MV)
    assert toned.level() == pytest.approx(stimulus.SET_POINT_MV + 20.0)


def test_garbled_inputs_fail():
    with pytest.raises(stimulus.StimulusError):
        stimulus.rising_edges([0, 1, 2])
    with pytest.raises(stimulus.StimulusError):
        stimulus.count([0, 1, 0, 1])
    with pytest.raises(stimulus.StimulusError):
        stimulus.frequency_for_count(0)
    with pytest.raises(stimulus.StimulusError):
        stimulus.Oscillation(lambda code: -1.0).advance(10.0, 16, running=True)
    oscillation = settled(10e6)
    oscillation.advance(50.0, 16, running=True)
    with pytest.raises(stimulus.StimulusError, match="back"):
        oscillation.advance(40.0, 16, running=True)


# ---------------------------------------------------------------------------
# Pulling by a tone
# ---------------------------------------------------------------------------

def average_frequency(oscillation, span_ns, step_ns=12.5):
    """Cycles per second over span_ns of running oscillation, from phase steps shorter than half a period."""
    oscillation.kick()
    start, total = oscillation.time_ns, 0.0
    for step in range(1, round(span_ns / step_ns) + 1):
        before = oscillation.phase
        oscillation.advance(start + step * step_ns, 16, running=True)
        total += (oscillation.phase - before) % 1.0
    return total / (span_ns * 1e-9)


def pulled(free_hz, tone_hz, lock_hz):
    return settled(free_hz, tone=stimulus.Tone(tone_hz, 0.0), lock_of=lambda code: lock_hz)


def test_tone_inside_the_lock_range_takes_the_oscillation():
    oscillation = pulled(10e6, 10.2e6, 300e3)
    average_frequency(oscillation, 5000.0)
    assert average_frequency(oscillation, 20000.0) == pytest.approx(10.2e6, rel=1e-5)


@pytest.mark.parametrize("tone_hz, counted_hz", [(10.5e6, 10.1e6), (9.5e6, 9.9e6)])
def test_tone_outside_the_lock_range_beats(tone_hz, counted_hz):
    # 500 kHz off with 300 kHz of lock range beats at 400 kHz: 20 beats in 50 us
    assert average_frequency(pulled(10e6, tone_hz, 300e3), 50000.0) == pytest.approx(counted_hz, rel=2e-4)


def test_locked_tone_sets_the_count():
    free = 10.15e6
    assert stimulus.count(stimulus.sample(settled(free), 16, 1200), skip=1) == 252
    locked = pulled(free, stimulus.frequency_for_count(250), 200e3)
    assert stimulus.count(stimulus.sample(locked, 16, 1200), skip=20) == 250


def test_no_pull_without_a_lock_range_or_out_of_cal():
    assert average_frequency(pulled(10e6, 10.2e6, 0.0), 10000.0) == pytest.approx(10e6, rel=1e-6)
    oscillation = pulled(10e6, 10.2e6, 300e3)
    oscillation.advance(1000.0, 16, running=False)
    assert oscillation.phase == pytest.approx((0.1234 + 10e6 * 1e-6) % 1.0)


@pytest.mark.parametrize("bad", [-1.0, float("nan"), float("inf")])
def test_garbled_lock_range_fails(bad):
    with pytest.raises(stimulus.StimulusError, match="lock range"):
        pulled(10e6, 10.2e6, bad).advance(10.0, 16, running=True)


def test_lock_range_without_a_tone_fails():
    with pytest.raises(stimulus.StimulusError, match="without a tone"):
        stimulus.Oscillation(lambda code: 10e6, lock_of=lambda code: 1e3)
