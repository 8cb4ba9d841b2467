# ============================================================================
# stage.py   small-signal response of the whole stage
# ============================================================================
"""The stage from its pins to its outputs with the clocks held: lattice,
prefilter, the DAC's legs frozen at mid-scale, and the biquad. Gains are
differential output over differential pin voltage, as the AC testbenches
read them.
"""

import math

import numpy

from . import biquad, dac, lattice, network, prefilter
from . import parameters as known

NODES = ("pin", "lattice_out", "x", "a", "g", "out")
PEAK_SWEEP = (6e6, 16e6, 81)


def circuit(frequency, code, parameters=None, rc_scale=1.0):
    parameters = parameters or known.typical()
    half = network.HalfCircuit(NODES, frequency)
    lattice.stamp(half, parameters, code, "pin", "lattice_out", rc_scale)
    prefilter.stamp(half, parameters, code, "lattice_out", "x", rc_scale)
    dac.stamp(half, parameters, "x", rc_scale)
    biquad.stamp(half, parameters, code, "x", "a", "g", "out", rc_scale)
    return half


def gain(frequency, code, parameters=None, rc_scale=1.0):
    """Complex gain from the pins to the outputs, v(outp,outn) / v(inp,inn).

    The half circuit's output node is outn, so the differential output is
    minus twice it against twice the pin's half.
    """
    half = circuit(frequency, code, parameters, rc_scale)
    half.drive("pin", 1.0)
    return -half.solve()["out"]


def transimpedance(frequency, code, parameters=None, rc_scale=1.0):
    """Differential output per unit of half-circuit current into X, the pins held."""
    half = circuit(frequency, code, parameters, rc_scale)
    half.drive("pin", 0.0)
    half.inject("x", 1.0)
    return -2 * half.solve()["out"]


def peak(code, parameters=None, rc_scale=1.0, sweep=PEAK_SWEEP):
    """(frequency, height) of the largest |gain|, refined by a parabola in log magnitude and one finer pass."""
    start, stop, points = sweep
    frequency = numpy.linspace(start / rc_scale, stop / rc_scale, points)
    magnitude = numpy.abs(gain(frequency, code, parameters, rc_scale))
    index = int(numpy.argmax(magnitude))
    if index in (0, points - 1):
        raise ValueError(f"code {code}, RC scale {rc_scale}: the peak lies outside "
                         f"{frequency[0] / 1e6:.3f} to {frequency[-1] / 1e6:.3f} MHz")
    step = frequency[1] - frequency[0]
    fine = numpy.linspace(frequency[index] - step, frequency[index] + step, 21)
    magnitude = numpy.abs(gain(fine, code, parameters, rc_scale))
    index = int(numpy.argmax(magnitude))
    index = min(max(index, 1), len(fine) - 2)
    left, middle, right = numpy.log(magnitude[index - 1:index + 2])
    bend = left - 2 * middle + right
    shift = 0.5 * (left - right) / bend if bend < 0 else 0.0
    height = math.exp(middle - 0.25 * (left - right) * shift)
    return float(fine[index] + shift * (fine[1] - fine[0])), height


def input_path(frequency, code, parameters=None, rc_scale=1.0):
    """X's half-circuit voltage per volt at the pins, through the lattice and R_in under X's real load."""
    half = circuit(frequency, code, parameters, rc_scale)
    half.drive("pin", 1.0)
    return half.solve()["x"]


def quantiser_path(frequency, code, parameters=None, aperture=0.0, delay=0.0, rc_scale=1.0):
    """X's half-circuit voltage per volt at the pins through an ideal quantiser and the DAC, pins held.

    A level q drives the eight legs with q / STEP_V decisions of +-vref/2
    each, sampled at the aperture and held from half a period plus the
    DAC's delay, so the path delays by a period plus the delay less the
    aperture and weights by sinc(f T).
    """
    from . import quantiser, residue

    frequency = numpy.asarray(frequency, float)
    half = circuit(frequency, code, parameters, rc_scale)
    half.drive("pin", 0.0)
    legs = sum(dac.ELEMENTS // 2 * dac.leg_admittance(parameters or known.typical(), frequency, switch, rc_scale)
               for switch in "pn") / dac.ELEMENTS
    # one volt on the half circuit's pin is two volts of differential input to the flash
    half.inject("x", 2 * residue.DAC_SIGN * residue.VREF_V / 2 * legs / (quantiser.STEP_V / 2))
    sampled = numpy.exp(2j * numpy.pi * frequency * aperture)
    return half.solve()["x"] * sampled * dac.hold(frequency, delay)


def path_mismatch(frequency, code, parameters=None, aperture=0.0, delay=0.0, rc_scale=1.0):
    """(gain error, phase error in degrees) of the quantiser path against the input path at X."""
    ratio = -quantiser_path(frequency, code, parameters, aperture, delay, rc_scale) / input_path(
        frequency, code, parameters, rc_scale)
    return numpy.abs(ratio) - 1, numpy.degrees(numpy.angle(ratio))
