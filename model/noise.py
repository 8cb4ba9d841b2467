# ============================================================================
# noise.py   thermal noise of the resistor groups and the OTA
# ============================================================================
"""Input-referred noise of the stage from its resistors and its OTA.

Each resistor adds a noise current of 4kT/R per hertz across its ends, each
side's resistor on its own. The OTA adds its input-referred voltage noise at
its input, the density that the block run measured at the corner. Every
source is taken to the output through the stage's network and referred to
the pins by the stage's gain. The temperature is the corner's unless one is
given.
"""

import numpy

from . import dac, stage
from . import parameters as known

BOLTZMANN = 1.380649e-23
BAND = (7.5e6, 12.5e6, 101)

# resistor groups: (two-port name, first node, second node, crossed)
GROUPS = {
    "lattice_arms": [("lattice_arm", "pin", "lattice_out", False)],
    "input_resistors": [("input_resistor", "lattice_out", "x", False)],
    "r1": [("r1", "x", "a", False)],
    "r3": [("r3", "a", "a", True)],
    "r2": [("r2", "g", "out", False)],
}


def current_density(resistance, kelvin):
    """Thermal noise current density of a resistor, 4kT/R, in A^2/Hz."""
    return 4 * BOLTZMANN * kelvin / resistance


def integrate(frequency, density):
    """Root of the trapezoidal integral of a density over frequency."""
    frequency, density = numpy.asarray(frequency, float), numpy.asarray(density, float)
    return float(numpy.sqrt(numpy.sum((density[1:] + density[:-1]) / 2 * numpy.diff(frequency))))


def _output_per_current(frequency, code, parameters, first, second, crossed):
    """Differential output per unit noise current through a resistor from its first node to its second."""
    half = stage.circuit(frequency, code, parameters)
    half.drive("pin", 0.0)
    if crossed:
        # a resistor across the pair: its current leaves the p side and enters the n side
        half.inject(first, -1.0)
    else:
        if first != "pin":
            half.inject(first, -0.5)
        if second != "out":
            half.inject(second, 0.5)
    return -2 * half.solve()["out"]


def group_densities(code, parameters=None, band=BAND, kelvin=None):
    """Input-referred noise density of each group, V^2/Hz over the band, by name."""
    parameters = parameters or known.typical()
    kelvin = parameters.kelvin if kelvin is None else kelvin
    start, stop, points = band
    frequency = numpy.linspace(start, stop, points)
    gain = numpy.abs(stage.gain(frequency, code, parameters))
    found = {}
    for group, members in GROUPS.items():
        total = numpy.zeros(points)
        for name, first, second, crossed in members:
            series = parameters.port(name, [1e6])[0][0].real
            sides = 1 if crossed else 2
            transfer = _output_per_current(frequency, code, parameters, first, second, crossed)
            total += sides * numpy.abs(transfer) ** 2 * current_density(1 / series, kelvin)
        found[group] = total / gain**2

    # DAC legs at X, each side's eight in parallel
    legs = sum(dac.ELEMENTS // 2 * dac.leg_admittance(parameters, [1e6], switch)[0].real for switch in "pn")
    transfer = _output_per_current(frequency, code, parameters, "pin", "x", False)
    found["dac"] = 2 * numpy.abs(transfer) ** 2 * current_density(1 / legs, kelvin) / gain**2

    # OTA input noise, differential at its input
    half = stage.circuit(frequency, code, parameters)
    half.drive("pin", 0.0)
    found["ota"] = numpy.abs(_with_input_source(half)) ** 2 * parameters.ota_density(frequency) ** 2 / gain**2
    return frequency, found


def _with_input_source(half):
    """Differential output per volt of differential source in series with the OTA's input."""
    matrix = half.matrix.copy()
    source = numpy.zeros(matrix.shape[:2], complex)
    for output, control, gain in half.amplifiers:
        i = half._at(output)
        matrix[:, i, :] = 0
        matrix[:, i, i] = 1
        matrix[:, i, half._at(control)] = gain
        source[:, i] = -gain * 0.5
    for node, voltage in half.fixed.items():
        i = half._at(node)
        matrix[:, i, :] = 0
        matrix[:, i, i] = 1
        source[:, i] = voltage
    voltages = numpy.linalg.solve(matrix, source[..., None])[..., 0]
    return -2 * voltages[:, half._at("out")]


def input_referred(code, parameters=None, band=BAND, kelvin=None):
    """(total uVrms, uVrms of each group) over the band."""
    frequency, found = group_densities(code, parameters, band, kelvin)
    shares = {group: integrate(frequency, density) * 1e6 for group, density in found.items()}
    total = integrate(frequency, sum(found.values())) * 1e6
    return total, shares
