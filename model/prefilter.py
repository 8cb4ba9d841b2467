# ============================================================================
# prefilter.py   summing resistor and banked capacitor at X
# ============================================================================
"""R_in from the lattice to X and a bank from X to ground. With X's own
resistance (R_in, the DAC elements and R1 in parallel) the bank sets a
first-order lowpass near fs/2.
"""

import numpy


def corner_hz(resistance, capacitance):
    """Corner of the X pole, 1 / (2 pi R C)."""
    return 1 / (2 * numpy.pi * resistance * capacitance)


def stamp(circuit, parameters, code, lattice_out, x, rc_scale=1.0):
    frequency = circuit.frequency
    circuit.two_port(lattice_out, x, parameters.port("input_resistor", frequency, rc_scale))
    series, plus, minus = parameters.bank("prefilter_bank", code, frequency, rc_scale)
    circuit.shunt(x, series + plus)
    circuit.shunt(x, parameters.wire("x", frequency, rc_scale))
