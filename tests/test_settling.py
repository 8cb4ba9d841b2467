# ============================================================================
# test_settling.py   settling time and quiet level around a power-down release
# ============================================================================
import numpy
import pytest

from measure import settling
from measure.spectrum import ReadingError

PERIOD = 100e-9
AMPLITUDE = 0.04
STEP = 0.25e-9


def tone(time):
    return AMPLITUDE * numpy.sin(2 * numpy.pi * time / PERIOD)


def wake(release, tau, before=0.0, stop=1.6e-6):
    """A tone whose envelope grows from release on, with a share of it running before."""
    time = numpy.arange(0, stop, STEP)
    grow = numpy.where(time < release, before, 1 - numpy.exp(-(time - release) / tau))
    return time, grow * tone(time)


def steady(time, signal):
    return settling.reference(time, signal, time[-1], PERIOD)


# ----------------------------------------------------------------------------
# Reference and settling
# ----------------------------------------------------------------------------
def test_reference_is_the_last_period_and_its_amplitude():
    time, signal = wake(200e-9, 30e-9)
    found = steady(time, signal)
    assert found.amplitude == pytest.approx(AMPLITUDE, rel=1e-3)
    assert found.time[0] == pytest.approx(time[-1] - PERIOD, abs=STEP)


def test_known_envelope_settles_at_log_of_tolerance():
    time, signal = wake(200e-9, 60e-9)
    settled = settling.settle_time(time, signal, 200e-9, time[-1], steady(time, signal), 0.01, 3 * PERIOD)
    assert settled == pytest.approx(60e-9 * numpy.log(100), abs=6e-9)


def test_slower_envelope_takes_twice_as_long():
    time, fast = wake(200e-9, 40e-9)
    _, slow = wake(200e-9, 80e-9)
    quick = settling.settle_time(time, fast, 200e-9, time[-1], steady(time, fast), 0.01, 3 * PERIOD)
    late = settling.settle_time(time, slow, 200e-9, time[-1], steady(time, slow), 0.01, 3 * PERIOD)
    assert late == pytest.approx(2 * quick, rel=0.1)


def test_reference_from_a_later_stretch_judges_an_earlier_window():
    time, signal = wake(200e-9, 60e-9)
    settled = settling.settle_time(time, signal, 200e-9, 700e-9, steady(time, signal), 0.01, PERIOD)
    assert settled == pytest.approx(60e-9 * numpy.log(100), abs=6e-9)


def test_sign_of_the_error_does_not_matter():
    time, signal = wake(200e-9, 60e-9)
    mirrored = 2 * tone(time) - signal
    settled = settling.settle_time(time, mirrored, 200e-9, time[-1], steady(time, mirrored), 0.01, 3 * PERIOD)
    assert settled == pytest.approx(60e-9 * numpy.log(100), abs=6e-9)


def test_window_that_ends_unsettled_or_too_soon_fails():
    time, signal = wake(200e-9, 300e-9)
    with pytest.raises(ReadingError, match="still outside"):
        settling.settle_time(time, signal, 200e-9, time[-1], steady(time, signal), 0.01, 3 * PERIOD)
    time, signal = wake(200e-9, 60e-9)
    with pytest.raises(ReadingError, match="still outside"):
        settling.settle_time(time, signal, 200e-9, 400e-9, steady(time, signal), 0.01, PERIOD)


def test_window_outside_the_record_fails():
    time, signal = wake(200e-9, 60e-9)
    with pytest.raises(ReadingError, match="does not cover"):
        settling.settle_time(time, signal, 200e-9, 2e-6, steady(time, signal), 0.01, PERIOD)
    with pytest.raises(ReadingError, match="does not hold"):
        settling.reference(time, signal, 50e-9, PERIOD)


# ----------------------------------------------------------------------------
# Quiet level before the release
# ----------------------------------------------------------------------------
def test_quiet_share_reads_the_level_before_the_release():
    time, signal = wake(300e-9, 60e-9, before=0.05)
    share = settling.quiet_share(time, signal, 300e-9, PERIOD, AMPLITUDE, 0.1)
    assert share == pytest.approx(0.05, abs=0.002)


def test_sine_running_at_release_is_void():
    time = numpy.arange(0, 1.2e-6, STEP)
    signal = tone(time)
    with pytest.raises(ReadingError, match="void"):
        settling.quiet_share(time, signal, 300e-9, PERIOD, AMPLITUDE, 0.1)


def test_twice_the_quiet_limit_is_void_and_half_of_it_is_not():
    time, signal = wake(300e-9, 60e-9, before=0.2)
    with pytest.raises(ReadingError, match="void"):
        settling.quiet_share(time, signal, 300e-9, PERIOD, AMPLITUDE, 0.1)
    time, signal = wake(300e-9, 60e-9, before=0.05)
    assert settling.quiet_share(time, signal, 300e-9, PERIOD, AMPLITUDE, 0.1) < 0.1


@pytest.mark.parametrize("early, late", [(0.003, -0.006), (-0.006, 0.003)])
def test_quiet_share_takes_the_larger_excursion_in_either_order(early, late):
    time = numpy.arange(0, 400e-9, STEP)
    signal = numpy.zeros_like(time)
    signal[(time > 220e-9) & (time < 222e-9)] = early
    signal[(time > 290e-9) & (time < 292e-9)] = late
    assert settling.quiet_share(time, signal, 300e-9, PERIOD, AMPLITUDE, 0.5) == pytest.approx(0.006 / AMPLITUDE)
    assert settling.quiet_share(time, signal, 300e-9, 50e-9, AMPLITUDE, 0.5) == pytest.approx(abs(late) / AMPLITUDE)


def test_quiet_share_needs_the_span_before_the_release():
    time, signal = wake(300e-9, 60e-9)
    late = time > 250e-9
    with pytest.raises(ReadingError, match="does not hold"):
        settling.quiet_share(time[late], signal[late], 300e-9, PERIOD, AMPLITUDE, 0.1)


# ----------------------------------------------------------------------------
# Worst release
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("figures, index", [([420e-9, 510e-9, 380e-9], 1), ([510e-9, 420e-9, 380e-9], 0),
                                            ([380e-9, 420e-9, 510e-9], 2)])
def test_worst_is_the_largest_in_any_order(figures, index):
    assert settling.worst(figures) == (index, pytest.approx(510e-9))


def test_worst_of_nothing_or_not_a_number_fails():
    with pytest.raises(ReadingError):
        settling.worst([])
    with pytest.raises(ReadingError):
        settling.worst([400e-9, float("nan")])


# ----------------------------------------------------------------------------
# Garbled input
# ----------------------------------------------------------------------------
def test_missing_file_fails(tmp_path):
    with pytest.raises(ReadingError):
        settling.read(tmp_path / "absent.txt")


def test_garbled_or_short_table_fails(tmp_path):
    (tmp_path / "wake.txt").write_text("0 0.1 0 1.2\n1e-9 zero 1e-9 1.2\n")
    with pytest.raises(ReadingError, match="not a row"):
        settling.read(tmp_path / "wake.txt", 2)
    (tmp_path / "short.txt").write_text("0 0.1\n1e-9 0.2\n")
    with pytest.raises(ReadingError, match="columns"):
        settling.read(tmp_path / "short.txt", 2)


def test_table_columns_come_back_in_order(tmp_path):
    (tmp_path / "wake.txt").write_text("0 0.1 0 1.2\n1e-9 0.2 1e-9 0.0\n")
    time, vout, clock = settling.read(tmp_path / "wake.txt", 2)
    assert list(time) == [0, 1e-9] and list(vout) == [0.1, 0.2] and list(clock) == [1.2, 0.0]


def test_falling_time_or_unequal_lengths_fail():
    time, signal = wake(200e-9, 60e-9)
    with pytest.raises(ReadingError, match="does not rise"):
        settling.reference(time[::-1], signal, time[-1], PERIOD)
    with pytest.raises(ReadingError, match="equal-length"):
        settling.quiet_share(time, signal[:-1], 300e-9, PERIOD, AMPLITUDE, 0.1)
