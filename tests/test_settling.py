# ============================================================================
# test_settling.py   settling time after a power-down release
# ============================================================================
import numpy
import pytest

from measure import settling
from measure.spectrum import ReadingError

PERIOD = 100e-9


def envelope_wave(release, tau, stop=1.2e-6):
    time = numpy.arange(0, stop, 0.1e-9)
    grow = numpy.where(time < release, 0.0, 1 - numpy.exp(-(time - release) / tau))
    return time, 0.04 * grow * numpy.sin(2 * numpy.pi * 10e6 * time)


def test_known_envelope_settles_at_log_of_tolerance():
    time, signal = envelope_wave(200e-9, 60e-9)
    settled = settling.settle_time(time, signal, 200e-9, PERIOD, 0.01)
    assert settled == pytest.approx(60e-9 * numpy.log(100), abs=6e-9)


def test_slower_envelope_takes_longer_and_factor_two_shows():
    time, fast = envelope_wave(200e-9, 40e-9)
    _, slow = envelope_wave(200e-9, 80e-9)
    quick = settling.settle_time(time, fast, 200e-9, PERIOD, 0.01)
    late = settling.settle_time(time, slow, 200e-9, PERIOD, 0.01)
    assert late == pytest.approx(2 * quick, rel=0.1)


def test_unsettled_and_short_records_fail():
    time, signal = envelope_wave(200e-9, 300e-9)
    with pytest.raises(ReadingError, match="still outside"):
        settling.settle_time(time, signal, 200e-9, PERIOD, 0.01)
    with pytest.raises(ReadingError, match="shorter"):
        settling.settle_time(time[:3000], signal[:3000], 200e-9, PERIOD, 0.01)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ReadingError):
        settling.read(tmp_path / "absent.txt")


def wake_wave(release, tau, before=0.0, stop=1.2e-6):
    """An envelope from release on, and a sine of share before times the final amplitude ahead of it."""
    time, signal = envelope_wave(release, tau, stop)
    running = before * 0.04 * numpy.sin(2 * numpy.pi * 10e6 * time)
    return time, numpy.where(time < release, running, signal)


def test_wake_time_reads_settling_and_the_level_before_release():
    time, signal = wake_wave(300e-9, 60e-9, before=0.05)
    settled, share = settling.wake_time(time, signal, 300e-9, PERIOD, 0.01, 0.1)
    assert settled == pytest.approx(60e-9 * numpy.log(100), abs=6e-9)
    assert share == pytest.approx(0.05, abs=0.003)


def test_sine_running_at_release_is_void():
    time = numpy.arange(0, 1.2e-6, 0.1e-9)
    signal = 0.04 * numpy.sin(2 * numpy.pi * 10e6 * time)
    with pytest.raises(ReadingError, match="void"):
        settling.wake_time(time, signal, 300e-9, PERIOD, 0.01, 0.1)


def test_twice_the_quiet_level_is_void():
    time, signal = wake_wave(300e-9, 60e-9, before=0.2)
    with pytest.raises(ReadingError, match="void"):
        settling.wake_time(time, signal, 300e-9, PERIOD, 0.01, 0.1)


@pytest.mark.parametrize("early, late", [(0.03, -0.06), (-0.06, 0.03)])
def test_peak_before_release_takes_the_larger_in_either_order(early, late):
    time = numpy.arange(0, 400e-9, 0.1e-9)
    signal = numpy.zeros_like(time)
    signal[(time > 220e-9) & (time < 222e-9)] = early
    signal[(time > 290e-9) & (time < 292e-9)] = late
    assert settling.peak_before(time, signal, 300e-9, PERIOD) == pytest.approx(0.06)
    assert settling.peak_before(time, signal, 300e-9, 50e-9) == pytest.approx(abs(late))


def test_record_starting_after_the_quiet_window_fails(tmp_path):
    time, signal = wake_wave(300e-9, 60e-9)
    late = time > 250e-9
    with pytest.raises(ReadingError, match="too late"):
        settling.wake_time(time[late], signal[late], 300e-9, PERIOD, 0.01, 0.1)
    (tmp_path / "wake.txt").write_text("0 0.1\n1e-9 zero\n")
    with pytest.raises(ReadingError, match="not a row"):
        settling.read(tmp_path / "wake.txt")
