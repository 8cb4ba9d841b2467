# ============================================================================
# loop.py   calibration loop opened at the transconductor's gates
# ============================================================================
"""The resonator with its calibration loop broken, and readings of the loop gain.

The transconductor's gates are the MOS gates on outp and outn inside the
resonator. The opened copy moves them to gatep and gaten and puts a series
voltage source from each output to its gates, so the gates still load the
outputs. Both enables follow cal_a, so the whole transconductor is on in a DC
operating point with the clock held.
"""

import re

import numpy

from . import probe
from .margin import loop_sweep
from .ngspice import SimulationError, without
from .spectrum import ReadingError

GATES = {"outp": "gatep", "outn": "gaten"}
# A 0 V source straight from an output to its gate stopped the operating
# point with cal high at slow_cold, code 0, on the extracted core (gmin and
# source stepping both failed, even from a settled seed); 1 mohm in series
# lets it converge and is nothing beside the gates' impedance.
SOURCES = ("vloopp gatep loopp dc 0 ac 0", "rloopp loopp outp 1m",
           "vloopn gaten loopn dc 0 ac 0 180", "rloopn loopn outn 1m")
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")


def opened(text):
    """The circuit text with the resonator replaced by its opened copy."""
    lines = probe.subcircuit(text, "resonator")
    moved = 0
    body = [lines[0]]
    for line in lines[1:-1]:
        words = line.split()
        if words and words[0].lower().startswith("x") and any(word.lower() in MOS for word in words):
            if len(words) > 2 and words[2].lower() in GATES:
                words[2] = GATES[words[2].lower()]
                moved += 1
                line = " ".join(words)
        line = re.sub(r"\bcal_b\b", "cal_a", line)
        line = re.sub(r"\bcal_bb\b", "cal_ab", line)
        body.append(line)
    if moved < 2:
        raise SimulationError(f"found {moved} transconductor gates on outp or outn in the resonator, expected 2 or more")
    copy = "\n".join(body + list(SOURCES) + [lines[-1]])
    return copy + "\n" + without(text.replace("\n+", " "), {"resonator"})


def zero_phase(frequency, response):
    """Frequency at which a complex loop gain crosses zero phase with a positive real part.

    The crossing is interpolated linearly in phase between the two points that
    bracket it. Exactly one crossing must lie inside the sweep.
    """
    frequency, response = loop_sweep(frequency, response)
    phase = numpy.angle(response)
    found = [index for index in range(len(phase) - 1)
             if phase[index] >= 0 > phase[index + 1] or phase[index] < 0 <= phase[index + 1]
             if response[index].real > 0 and response[index + 1].real > 0]
    if len(found) != 1:
        raise ReadingError(f"expected one zero-phase crossing from {frequency[0]:.4g} to {frequency[-1]:.4g} Hz, "
                           f"found {len(found)}")
    index = found[0]
    share = phase[index] / (phase[index] - phase[index + 1])
    crossing = frequency[index] + share * (frequency[index + 1] - frequency[index])
    magnitude = numpy.interp(crossing, frequency[index:index + 2], numpy.abs(response[index:index + 2]))
    return crossing, float(magnitude)
