# ============================================================================
# test_loop.py   opened calibration loop and its zero-phase crossing
# ============================================================================
import numpy
import pytest

from measure import loop
from measure.ngspice import SimulationError
from measure.spectrum import ReadingError

RESONATOR = """\
.subckt resonator xp xn outp outn code0 code1 code2 code3 code4 cal_a cal_b vcm ibn pd vdd vss
xcore  vgp vgn ap an outp outn code0 code1 code2 code3 code4 vcm ibn pd vdd vss  resonator_core
xr2p   vgp   outn  vss  rppd  w=2u  l=36.73u
xinvb  cal_b  cal_bb  vdd  vss  inverter
xmap   ap     outn    ta     vss  sg13_lv_nmos  w=42.5u l=0.2u   ng=85
xman   an     outp    ta     vss  sg13_lv_nmos  w=42.5u l=0.2u   ng=85
xrak   an     rgb     vdd    vdd  sg13_lv_pmos  w=2u    l=0.5u   ng=1
.ends resonator
.subckt other a b
r1 a b 1k
.ends other
"""


def bandpass(frequency, centre, q, lag=0.0):
    ratio = frequency / centre
    return 2.0 * numpy.exp(-1j * lag * ratio) / (1 + 1j * q * (ratio - 1 / ratio))


def test_opened_moves_the_gates_and_ties_the_enables():
    text = loop.opened(RESONATOR)
    assert "xmap ap gaten ta vss" in text
    assert "xman an gatep ta vss" in text
    assert "xr2p   vgp   outn" in text
    assert "xinvb  cal_a  cal_ab" in text
    assert "vloopp gatep loopp dc 0 ac 0" in text
    assert "rloopp loopp outp 1m" in text
    assert text.count(".subckt resonator ") == 1
    assert ".subckt other a b" in text


def test_opened_fails_without_gates_or_resonator():
    with pytest.raises(SimulationError, match="found 0 transconductor gates"):
        loop.opened(RESONATOR.replace("outn    ta", "xq      ta").replace("outp    ta", "xq      ta"))
    with pytest.raises(SimulationError, match="no subcircuit resonator"):
        loop.opened(".subckt other a b\nr1 a b 1k\n.ends other\n")


def test_crossing_of_a_known_bandpass():
    frequency = numpy.linspace(9e6, 11e6, 51)
    crossing, magnitude = loop.zero_phase(frequency, bandpass(frequency, 10.03e6, 2))
    assert crossing == pytest.approx(10.03e6, rel=1e-4)
    assert magnitude == pytest.approx(2.0, rel=1e-3)


def test_a_lag_moves_the_crossing_down():
    frequency = numpy.linspace(9e6, 11e6, 201)
    crossing, _ = loop.zero_phase(frequency, bandpass(frequency, 10e6, 2, lag=numpy.radians(4)))
    # a bandpass of Q 2 turns by 4 rad per unit of relative frequency near its centre
    assert crossing / 10e6 == pytest.approx(1 - numpy.radians(4) / 4, abs=2e-3)
    assert crossing < 10e6


def test_an_inverted_loop_has_no_crossing():
    frequency = numpy.linspace(9e6, 11e6, 51)
    with pytest.raises(ReadingError, match="found 0"):
        loop.zero_phase(frequency, -bandpass(frequency, 10e6, 2))


def test_garbled_input_fails():
    frequency = numpy.linspace(9e6, 11e6, 51)
    response = bandpass(frequency, 10e6, 2)
    with pytest.raises(ReadingError, match="do not rise"):
        loop.zero_phase(frequency[::-1], response)
    with pytest.raises(ReadingError, match="equal-length"):
        loop.zero_phase(frequency[:-1], response)
    with pytest.raises(ReadingError, match="not finite"):
        loop.zero_phase(frequency, numpy.where(frequency > 10.5e6, numpy.nan, response))
    with pytest.raises(ReadingError, match="found 0"):
        loop.zero_phase(frequency[:10], response[:10])
