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
