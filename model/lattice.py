# ============================================================================
# lattice.py   banked RC lattice at the input pins
# ============================================================================
"""Series arms R from each pin to its own output, banked cross arms C from
each pin to the opposite output. Unloaded, the lattice is the all-pass
(1 - sRC) / (1 + sRC); in the stage it is loaded by R_in and X, which the
stage's network solves.
"""

import numpy


def all_pass(frequency, resistance, capacitance):
    """Unloaded transfer of the lattice, (1 - sRC) / (1 + sRC)."""
    s = 2j * numpy.pi * numpy.asarray(frequency, float)
    return (1 - s * resistance * capacitance) / (1 + s * resistance * capacitance)


def stamp(circuit, parameters, code, pin, out, rc_scale=1.0):
    frequency = circuit.frequency
    circuit.two_port(pin, out, parameters.port("lattice_arm", frequency, rc_scale))

    # The bank runs from the opposite output (plus) to the pin (minus).
    circuit.two_port(out, pin, parameters.bank("lattice_bank", code, frequency, rc_scale), crossed=True)

    circuit.shunt(pin, parameters.wire("pin", frequency, rc_scale))
    circuit.shunt(out, parameters.wire("lattice_out", frequency, rc_scale))
