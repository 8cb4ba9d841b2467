# ============================================================================
# biquad.py   MFB bandpass biquad with finite OTA gain
# ============================================================================
"""R1 from X to A, R3 across A, C2 from A to the virtual ground G, C1 from
the output back to A and R2 from the output to G. The OTA drives the output
to -A(f) times G, with A its gain under its real load; with A infinite the
response from A's source is the textbook

    H(s) = -(s / (R1 C1)) / (s^2 + s (C1 + C2) / (R2 C1 C2) + 1 / (R1p R2 C1 C2)),

where R1p is R1 in parallel with R3 / 2.
"""

import numpy


def ideal(frequency, r1, r2, r3, c1, c2):
    """Textbook response from an ideal source at X, infinite OTA gain."""
    s = 2j * numpy.pi * numpy.asarray(frequency, float)
    r1p = 1 / (1 / r1 + 2 / r3)
    return -(s / (r1 * c1)) / (s * s + s * (c1 + c2) / (r2 * c1 * c2) + 1 / (r1p * r2 * c1 * c2))


def centre_hz(r1, r2, r3, c1, c2):
    r1p = 1 / (1 / r1 + 2 / r3)
    return 1 / (2 * numpy.pi * numpy.sqrt(r1p * r2 * c1 * c2))


def elements(circuit, parameters, code, x, a, g, out, rc_scale=1.0):
    """The biquad's resistors, banks and wire loads."""
    frequency = circuit.frequency
    circuit.two_port(x, a, parameters.port("r1", frequency, rc_scale))
    circuit.two_port(a, a, parameters.port("r3", frequency, rc_scale), crossed=True)
    circuit.two_port(a, g, parameters.bank("c2_bank", code, frequency, rc_scale))
    circuit.two_port(out, a, parameters.bank("c1_bank", code, frequency, rc_scale))
    circuit.two_port(g, out, parameters.port("r2", frequency, rc_scale))
    circuit.shunt(a, parameters.wire("a", frequency, rc_scale))
    circuit.shunt(g, parameters.wire("g", frequency, rc_scale))


def stamp(circuit, parameters, code, x, a, g, out, rc_scale=1.0):
    """The biquad with its OTA and the block's measured extra admittances at A and G."""
    elements(circuit, parameters, code, x, a, g, out, rc_scale)
    frequency = circuit.frequency
    circuit.shunt(a, parameters.extra("a", code, frequency * rc_scale))
    circuit.shunt(g, parameters.extra("g", code, frequency * rc_scale))
    circuit.inverting_amplifier(out, g, parameters.ota_gain(code, frequency))


def element_currents(parameters, code, frequency, voltages):
    """Currents that the biquad's elements draw out of A and G at the given node voltages."""
    from .network import HalfCircuit

    half = HalfCircuit(("x", "a", "g", "out"), frequency)
    elements(half, parameters, code, "x", "a", "g", "out")
    vector = numpy.stack([voltages[node] for node in ("x", "a", "g", "out")], axis=-1)
    currents = numpy.einsum("fij,fj->fi", half.matrix, vector)
    return {"a": currents[:, 1], "g": currents[:, 2]}
