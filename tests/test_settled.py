# ============================================================================
# test_settled.py   frequency and amplitude of a settled oscillation
# ============================================================================
import numpy
import pytest

from measure import settled
from measure.spectrum import ReadingError


def waveform(frequency, amplitude, stop=2e-6, offset=0.0, growth=0.0, seed=1):
    """A sine on uneven time steps of 0.2 to 1 ns, as a transient writes it."""
    steps = numpy.random.default_rng(seed).uniform(0.2e-9, 1e-9, int(stop / 0.2e-9))
    time = numpy.concatenate([[0.0], numpy.cumsum(steps)])
    time = numpy.append(time[time < stop], stop)
    envelope = amplitude * numpy.exp(growth * time)
    return time, offset + envelope * numpy.sin(2 * numpy.pi * frequency * time + 0.3)


def test_known_sine():
    time, signal = waveform(9.137e6, 0.15)
    reading = settled.settled(time, signal, 0.5e-6, 2e-6)
    assert reading.frequency == pytest.approx(9.137e6, rel=2e-5)
    assert reading.amplitude == pytest.approx(0.15, rel=3e-3)
    assert reading.periods == 13


def test_twice_the_frequency_and_half_the_amplitude():
    time, signal = waveform(2 * 9.137e6, 0.075)
    reading = settled.settled(time, signal, 0.5e-6, 2e-6)
    assert reading.frequency == pytest.approx(2 * 9.137e6, rel=2e-5)
    assert reading.amplitude == pytest.approx(0.075, rel=3e-3)


def test_offset_and_sign_do_not_move_the_frequency():
    time, signal = waveform(7.61e6, 0.12, offset=0.04)
    upright = settled.settled(time, signal, 0.4e-6, 2e-6)
    inverted = settled.settled(time, -signal, 0.4e-6, 2e-6)
    assert upright.frequency == pytest.approx(7.61e6, rel=2e-5)
    assert inverted.frequency == pytest.approx(7.61e6, rel=2e-5)
    assert upright.amplitude == pytest.approx(0.12, rel=3e-3)


def test_rising_crossings_of_a_ramp():
    time = numpy.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = numpy.array([-1.0, 1.0, -1.0, -0.5, 1.5])
    assert settled.rising_crossings(time, signal) == pytest.approx([0.5, 3.25])


def test_growing_oscillation_is_not_settled():
    time, signal = waveform(9.5e6, 0.01, growth=2e6)
    with pytest.raises(ReadingError, match="not settled"):
        settled.settled(time, signal, 0.5e-6, 2e-6)


def test_frequency_drift_is_not_settled():
    time = numpy.linspace(0, 2e-6, 20001)
    phase = 2 * numpy.pi * (9e6 * time + 0.5 * 2e11 * time**2)
    with pytest.raises(ReadingError, match="frequency moved"):
        settled.settled(time, 0.15 * numpy.sin(phase), 0.5e-6, 2e-6)


def test_too_few_periods():
    time, signal = waveform(9.5e6, 0.15)
    with pytest.raises(ReadingError, match="whole periods"):
        settled.settled(time, signal, 1.5e-6, 2e-6)


def test_window_outside_the_waveform():
    time, signal = waveform(9.5e6, 0.15)
    with pytest.raises(ReadingError, match="outside"):
        settled.measure(time, signal, 0.5e-6, 3e-6)


def test_garbled_waveforms():
    time, signal = waveform(9.5e6, 0.15)
    broken = signal.copy()
    broken[100] = numpy.nan
    with pytest.raises(ReadingError, match="not finite"):
        settled.measure(time, broken, 0.5e-6, 2e-6)
    with pytest.raises(ReadingError, match="do not rise"):
        settled.measure(time[::-1], signal, 0.5e-6, 2e-6)
    with pytest.raises(ReadingError, match="equal-length"):
        settled.measure(time, signal[:-1], 0.5e-6, 2e-6)
    with pytest.raises(ReadingError, match="flat"):
        settled.measure(time, numpy.zeros_like(time), 0.5e-6, 2e-6)
