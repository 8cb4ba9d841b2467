# ============================================================================
# dac.py   eight-element resistive DAC at X
# ============================================================================
"""Each element has a leg a side, a resistor from X to a switch node that is
switched to vref or to ground. In differential mode a leg is a source of
+-vref/2 behind the leg's admittance at X. The code is latched on the
falling clock edge and held for a period, so the DAC's waveform is the
sampled code held from T/2 plus the latch delay, and weights each frequency
by the zero-order hold, T sinc(f T), with its images at k fs +- f.
"""

import numpy

CLOCK_HZ = 40e6
PERIOD = 1 / CLOCK_HZ
ELEMENTS = 8


def leg_admittance(parameters, frequency, switch, rc_scale=1.0):
    """A leg seen from X, its switch node loaded by the on switch, the other side's off switch and the wire."""
    series, at_switch, at_x = parameters.port("dac_resistor", frequency, rc_scale)
    other = "n" if switch == "p" else "p"
    on = parameters.port(f"dac_switch_{switch}_on", frequency, rc_scale)
    off = parameters.port(f"dac_switch_{other}_off", frequency, rc_scale)
    node = at_switch + on[0] + on[1] + off[0] + off[1] + parameters.wire("dac_switch", frequency, rc_scale)
    return at_x + series * node / (series + node)


def legs(parameters, frequency, rc_scale=1.0):
    """Admittances of the eight legs on one side at mid-scale, four through each switch type."""
    return [leg_admittance(parameters, frequency, "p" if element < ELEMENTS // 2 else "n", rc_scale)
            for element in range(ELEMENTS)]


def stamp(circuit, parameters, x, rc_scale=1.0):
    half = ELEMENTS // 2
    for switch in ("p", "n"):
        circuit.shunt(x, half * leg_admittance(parameters, circuit.frequency, switch, rc_scale))


def hold(frequency, delay):
    """Sampled code to held waveform: zero-order hold from T/2 plus the latch delay."""
    frequency = numpy.asarray(frequency, float)
    return numpy.sinc(frequency * PERIOD) * numpy.exp(-2j * numpy.pi * frequency * (PERIOD / 2 + PERIOD / 2 + delay))


def weights(conductances):
    """Element weights, each element's conductance over the mean."""
    conductances = numpy.asarray(conductances, float)
    if conductances.shape != (ELEMENTS,) or numpy.any(conductances <= 0):
        raise ValueError(f"expected {ELEMENTS} positive element conductances")
    return conductances / conductances.mean()
