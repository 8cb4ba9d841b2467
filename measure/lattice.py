# ============================================================================
# lattice.py   lattice testbench deck at a searched bank code
# ============================================================================
"""The lattice testbench's AC deck, run at the code of the interim search.

The deck is kept runnable by hand at its own code, so the command testbench
takes its text, drops its includes, sets the code and puts the corner
header and the circuits in their place.
"""

import math
import re

from . import ngspice, testbench

CODE = re.compile(r"^(\.param\s+code\s*=\s*)(\S+)(.*)$", re.I | re.M)
FIGURES = ("lattice_target_delay_ns", "lattice_phase_error_deg", "lattice_gain_error_pct")


def deck(template, code, header, circuit):
    """The deck text at one bank code, with the given corner header and circuit text."""
    testbench.bits(code)
    title, _, body = template.partition("\n")
    if not title.strip() or title.lstrip().startswith(("*", ".")):
        raise ValueError("the lattice deck must begin with its title line")
    if len(CODE.findall(body)) != 1:
        raise ValueError("the lattice deck must set .param code exactly once")
    body = CODE.sub(lambda match: f"{match[1]}{code}{match[3]}", body)
    lines = [line for line in body.splitlines() if not ngspice.INCLUDE.match(line)]
    return "\n".join([title, header, circuit, *lines])


def figures(values):
    """Lines of the three lattice figures, each printed exactly once by the deck.

    The target delay is the whole quantiser delay, so it must exceed one
    clock period; a deck that lost its delay parameter reads exactly one.
    """
    found = {}
    for name in FIGURES:
        printed = values.get(name, [])
        if len(printed) != 1 or not math.isfinite(printed[0]):
            raise ngspice.SimulationError(f"lattice: {name} was printed {len(printed)} times or is not a number")
        found[name] = printed[0]
    if not found["lattice_target_delay_ns"] > testbench.PERIOD * 1e9:
        raise ngspice.SimulationError(f"lattice: the target delay of {found['lattice_target_delay_ns']} ns "
                                      "is not longer than one clock period")
    return [f"{name} = {value:.4f}" for name, value in found.items()]
