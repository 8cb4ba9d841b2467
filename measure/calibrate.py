# ============================================================================
# calibrate.py   bank code of the corner under test
# ============================================================================
"""The model's search, and AC runs of the transistor stage at its code.

The model takes its parameters from one block simulation at the corner under
test (measure/blocks.py) and applies the calibration's rule and target to its
settled oscillation at each trial code. A bench then runs the transistor
stage at the code found: the stage's response from the pins to the residue
output, clocks held and the flash and DAC frozen, with the whole input network
and the next stage's load in place.

Each AC run also writes the biquad's own response from the summing node X,
|v(out)/v(X)|. Its peak lies about 10% above the stage's at typical, because
X's source resistance is larger than R1, so a search on it would move every
code by about seven steps.
"""

import re

from model import oscillation

from . import blocks, ngspice, search, spectrum, testbench

SWEEP = (6e6, 18e6, 81)

# Nodes that follow one bit of the bank code: code lines and their drivers,
# switch gates and the bottom plates of the bits (the ladder's are not).
CODED = re.compile(r"^(?!.*xladder)(.*?(?:\.gateb|\.gate|\.bot|\.code|\.xcode|^code))(\d)(\D.*|)$")
PRIMED = 16

# The settling run only seeds operating points, so it takes the trapezoidal
# rule with KLU at 2.5 ns: 0.72 of the CPU time of gear at 1 ns, and the same
# settled state within 1.4 mV at typical, slow_cold and fast_hot (ngspice -b on
# copies of the settling deck, schematic).
SETTLING = "method=trap klu=1"
SETTLING_STEP = 2.5e-9


def prime(code, place):
    """Node voltages of a settled state, clocks stopped low.

    With the clock held, every latch of the flash and the DAC holds its state,
    and an operating point alone lands on their metastable middle, with the DAC
    switches half on. A transient from a quiet input, started from rest (uic)
    because that operating point is as hard to find, settles them at
    mid-scale, and the solution found there seeds the operating point. Three
    clocks take the restart through to two DAC latchings; the analog part
    then settles with the clock stopped, which costs half the CPU time of
    clocking it throughout and leaves the same state within 1 mV.
    """
    cycles = 3
    stop = 9 * testbench.PERIOD
    control = "\n".join([
        f"{testbench.transient(stop, SETTLING_STEP)} uic",
        "wrnodev prime.txt",
        "let settled = 1",
        "print settled",
    ])
    body = testbench.stage(code, clock=cycles) + f"\n.options {SETTLING}"
    values, _ = ngspice.run("prime", testbench.deck("stage settled with the clock stopped", body, control), place)
    if "settled" not in values:
        raise ngspice.SimulationError("prime: the settling transient did not finish")
    state = {}
    for line in (place / "prime.txt").read_text().splitlines():
        match = re.match(r"\.ic v\((\S+)\) = (\S+)", line)
        if match:
            state[match[1]] = match[2]
    if not state:
        raise ngspice.SimulationError("prime: the settled state holds no node")
    return state


def seeds(state, code):
    """.nodeset lines for one code from the state settled at code 16.

    At code 16 bits 0 to 3 are off and bit 4 is on, so a node of bit i takes
    the value of the same node of bit 4 where bit i is on at this code, and of
    bit 0 where it is off.
    """
    on = testbench.bits(code)
    lines = []
    for node, value in state.items():
        match = CODED.match(node)
        if match:
            value = state.get(f"{match[1]}{4 if on[int(match[2])] else 0}{match[3]}", value)
        lines.append(f".nodeset v({node})={value}")
    return lines


def response_deck(code, name, nodesets=()):
    start, stop, points = SWEEP
    control = "\n".join([
        "op",
        f"ac lin {points} {start:.6g} {stop:.6g}",
        "let gain = (v(outp)-v(outn))/(v(inp)-v(inn))",
        "let resonator = (v(outp)-v(outn))/(v(xbench.xdut.xp)-v(xbench.xdut.xn))",
        "let pins = v(inp)-v(inn)",
        f"wrdata {name}.txt gain",
        f"wrdata {name}_resonator.txt resonator",
        f"wrdata {name}_pins.txt pins",
        "let settled = 1",
        "print settled",
    ])
    body = "\n".join([testbench.stage(code, clock=False), *nodesets])
    return testbench.deck(f"stage response at code {code}", body, control)


def response(code, place=None, state=None):
    """(frequency, magnitude) of the stage gain and of the resonator at one code, by name."""
    place = place or ngspice.folder()
    name = f"response_code{code}"
    state = prime(PRIMED, place) if state is None else state
    values, _ = ngspice.run(name, response_deck(code, name, seeds(state, code)), place)
    if "settled" not in values:
        raise ngspice.SimulationError(f"{name}: the AC run did not finish")
    return {"stage": spectrum.ac_magnitude(place / f"{name}.txt"),
            "resonator": spectrum.ac_magnitude(place / f"{name}_resonator.txt")}


def pin_ratio(code, frequency, place=None):
    """Pin voltage per volt of source EMF at one frequency, from the run of that code."""
    place = place or ngspice.folder()
    return spectrum.interpolate(*spectrum.ac_magnitude(place / f"response_code{code}_pins.txt"), frequency)


def model_search(place=None, noise=False):
    """(code, trials, parameters): the model's search on the corner's block parameters, with the OTA's noise table if asked."""
    parameters = blocks.measure(place or ngspice.folder(), corner=ngspice.corner(), noise=noise)
    code, trials = search.search(lambda trial: oscillation.frequency_hz(trial, parameters=parameters))
    return code, trials, parameters


def calibrated(place=None):
    """(code, trials, responses, state) at the code of the model's search.

    responses maps the code to its transistor responses by name; state is the
    settled state of prime(), whose seeds() let a later run of the same bench
    start its operating point there.
    """
    place = place or ngspice.folder()
    code, trials, _ = model_search(place)
    state = prime(PRIMED, place)
    return code, trials, {code: response(code, place, state)}, state


def model_oscillation(codes, place=None):
    """Lines with the model's settled oscillation and stage peak at the corner, for a bench that prints its own beside them."""
    parameters = blocks.measure(place or ngspice.folder(), corner=ngspice.corner())
    lines = ["* model: settled oscillation and stage peak from block parameters at this corner"]
    for code in codes:
        lines += [f"model_oscillation_mhz_code{code} = {oscillation.frequency_hz(code, parameters=parameters) / 1e6:.5f}",
                  f"model_peak_mhz_code{code} = {oscillation.peak_hz(code, parameters=parameters) / 1e6:.5f}"]
    return lines


def report(code, trials):
    """Lines that a bench prints about its search."""
    lines = [f"searched_code = {code}"]
    for trial, frequency, cycles, kept in trials:
        lines.append(f"* trial code {trial:2d}: model oscillation {frequency / 1e6:.4f} MHz, count {cycles}, "
                     f"{'kept' if kept else 'cleared'}")
    return lines
