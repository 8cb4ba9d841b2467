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
