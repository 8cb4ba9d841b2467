# ============================================================================
# test_margin.py   two-injection loop gain and phase margin
# ============================================================================
import numpy
import pytest

from measure import margin
from measure.spectrum import ReadingError

FREQUENCY = numpy.logspace(5, 10, 251)


def two_pole(frequency, gain=1000.0, first=1e5, second=100e6):
    s = 1j * frequency
    return gain / ((1 + s / first) * (1 + s / second))


def test_two_injection_recovers_the_loop_gain_through_a_loading_break():
    loop = two_pole(FREQUENCY)
    ratio = 0.3 + 0.2j * FREQUENCY / 1e8      # Zs/Zl, growing with frequency as a gate capacitance does
    tv = loop * (1 + ratio) + ratio
    ti = loop * (1 + 1 / ratio) + 1 / ratio
    assert margin.two_injection(tv, ti) == pytest.approx(loop, rel=1e-9)
    assert not numpy.allclose(tv, loop, rtol=0.05)


def test_margin_of_a_known_two_pole_loop():
    crossover, degrees = margin.margin(FREQUENCY, two_pole(FREQUENCY))
    # crossover on a fine grid
    fine = numpy.logspace(7, 9, 200001)
    exact = fine[numpy.argmin(numpy.abs(numpy.abs(two_pole(fine)) - 1))]
    phase = -numpy.degrees(numpy.arctan(exact / 1e5) + numpy.arctan(exact / 100e6))
    assert crossover == pytest.approx(exact, rel=0.01)
    assert degrees == pytest.approx(180 + phase, abs=0.5)
    assert 45 < degrees < 60


def test_a_third_pole_lowers_the_margin():
    loop = two_pole(FREQUENCY) / (1 + 1j * FREQUENCY / 300e6)
    assert margin.margin(FREQUENCY, loop)[1] < margin.margin(FREQUENCY, two_pole(FREQUENCY))[1] - 10


def test_worst_code_is_the_smallest_margin_in_either_order():
    assert margin.worst({0: 52.0, 31: 61.0}) == (0, 52.0)
    assert margin.worst({0: 61.0, 31: 52.0}) == (31, 52.0)


def test_figures_read_both_loops_and_pick_the_worst(tmp_path):
    for name, gains in (("dm", {0: 1000.0, 31: 3000.0}), ("cm", {0: 300.0, 31: 100.0})):
        for code, gain in gains.items():
            loop = two_pole(FREQUENCY, gain=gain)
            ratio = 0.5
            tv, ti = loop * (1 + ratio) + ratio, loop * (1 + 1 / ratio) + 1 / ratio
            rows = [f"{f} {a.real} {a.imag} {f} {b.real} {b.imag}" for f, a, b in zip(FREQUENCY, tv, ti)]
            (tmp_path / f"{name}_code{code}.txt").write_text("\n".join(rows) + "\n")
    found = margin.figures(tmp_path, (0, 31))
    assert found["dm_phase_margin_deg"] == found["dm_phase_margin_deg_code31"] < found["dm_phase_margin_deg_code0"]
    assert found["cm_phase_margin_deg"] == found["cm_phase_margin_deg_code0"] < found["cm_phase_margin_deg_code31"]
    assert found["cm_dc_loop_gain_db_code31"] == pytest.approx(20 * numpy.log10(abs(two_pole(1e5, gain=100.0))), abs=0.01)


def test_no_crossover_and_garbled_tables_fail(tmp_path):
    with pytest.raises(ReadingError):
        margin.margin(FREQUENCY, 0.5 * two_pole(FREQUENCY) / 1000)
    (tmp_path / "dm_code0.txt").write_text("1e5 1 0 1e5 1\n")
    with pytest.raises(ReadingError):
        margin.read(tmp_path / "dm_code0.txt")
    with pytest.raises(ReadingError):
        margin.read(tmp_path / "missing.txt")
