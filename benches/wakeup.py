#!/usr/bin/env python3
# ============================================================================
# wakeup.py   power-down from full scale, three releases to a settled residue
# ============================================================================
import collections
import math
import pathlib
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from measure import bench, calibrate, ngspice, segments, settling, testbench  # noqa: E402

# ----------------------------------------------------------------------------
# Stimulus and judgement
# ----------------------------------------------------------------------------
TONE_HZ    = 10e6
TONE_PEAK  = 0.02
TONE       = 1 / TONE_HZ
PHASES     = (0.2, 0.6, 0.9)        # release, in clock periods after a rising edge
ENDS       = (1, -1, 1)             # code held through power-down: top, bottom, top
HOLD       = 400e-9                 # pd rise to release
LEAD       = 2                      # clock periods ahead of the release
REACH      = 650e-9                 # largest figure a window can measure
CONFIRM    = TONE
TOLERANCE  = 0.01
QUIET      = 0.1

# The tone crosses zero upwards on the first rising clock edge, so its peaks
# and troughs fall on rising edges, where the flash decides.
ORIGIN = testbench.PERIOD / 2

# The last period of the last window is the steady state of every release, so
# that window confirms three periods, as a window judged against its own last
# period must. The other windows are judged against that settled reference,
# and one tone period inside the band takes their error through both of its
# lobes; what is left is the resonator's own decay, about 70 ns a time
# constant, which cannot carry it out again.
REFERENCE_CONFIRM = 3 * TONE

# The entry leaves a residue that falls below the quiet limit about 250 ns
# into the hold at typical, so HOLD leaves room for the slower corners.

Cycle = collections.namedtuple("Cycle", "end zero peak entry restart release stop")


def schedule():
    """The three power-down cycles in sequence.

    A half period of full-scale tone takes the flash, and half a clock later
    the DAC, to the end code at its peak or trough, and pd rises before the
    next flash decision. The window after each release ends REACH plus its
    confirmation later, and the next burst starts at the following zero
    crossing of its sign.
    """
    cycles, start = [], ORIGIN
    for index, (phase, end) in enumerate(zip(PHASES, ENDS)):
        offset = ORIGIN if end > 0 else ORIGIN + TONE / 2
        zero = offset + math.ceil((start - offset) / TONE - 1e-9) * TONE
        peak = zero + TONE / 4
        entry = peak + 0.75 * testbench.PERIOD
        edges = math.ceil((entry + HOLD - phase * testbench.PERIOD - ORIGIN) / testbench.PERIOD)
        edge = ORIGIN + edges * testbench.PERIOD
        release = edge + phase * testbench.PERIOD
        confirm = REFERENCE_CONFIRM if index == len(PHASES) - 1 else CONFIRM
        cycles.append(Cycle(end, zero, peak, entry, edge - LEAD * testbench.PERIOD, release, release + REACH + confirm))
        start = cycles[-1].stop
    return cycles


def stimulus(cycles):
    """(burst envelope points, pd points as shares of vdd, clock stretches, no-checkpoint intervals).

    No checkpoint falls on a ramp or in power-down, where an ngspice resume
    stops at once on a time step too small.

    The clock stops after the DAC has latched the end code and restarts LEAD
    periods before the release. Its edges would set the time step through the
    hold, and the stage gates its clock input in power-down, so only that
    input's gate sees the difference.
    """
    ramp = 0.5e-9
    burst, pd, avoid = [(0.0, 0.0)], [(0.0, 0.0)], []
    for cycle in cycles:
        burst += [(cycle.zero - ramp, 0), (cycle.zero + ramp, 1),
                  (cycle.zero + TONE / 2 - ramp, 1), (cycle.zero + TONE / 2 + ramp, 0)]
        pd += [(cycle.entry, 0), (cycle.entry + testbench.EDGE, 1),
               (cycle.release, 1), (cycle.release + testbench.EDGE, 0)]
        avoid += [(cycle.zero - ramp, cycle.zero + ramp), (cycle.zero + TONE / 2 - ramp, cycle.zero + TONE / 2 + ramp),
                  (cycle.entry, cycle.release + testbench.EDGE)]

    stretches, first = [], ORIGIN
    for cycle in cycles:
        stretches.append((first, round((cycle.peak - first) / testbench.PERIOD) + 1))
        first = cycle.restart
    stretches.append((first, math.ceil((cycles[-1].stop - first) / testbench.PERIOD)))
    return burst, pd, stretches, avoid


def deck(code, state, cycles, quiet, full, start=0.0, initial=(), part="wakeup"):
    """The part of the run from start, its operating point started from the search's settled state
    or, after a stiff stop, from the checkpoint's (initial)."""
    burst, pd, stretches, avoid = stimulus(cycles)
    now = f"(time + {start:.9g})" if start else "time"
    tone = f"({quiet:.6g} + {full - quiet:.6g}*v(burst))*sin({2 * math.pi * TONE_HZ:.10g}*({now} - {ORIGIN:.6g}))"
    sources = [
        f"vburst  burst    0  {testbench.pwl(burst, start)}",
        f"binp    emfp     0  v = 0.6 + 0.5*{tone}",
        f"binn    emfn     0  v = 0.6 - 0.5*{tone}",
    ]
    lines = testbench.stage(code, clock=stretches, pd=pd, start=start).splitlines()
    body = [line for line in lines if not line.startswith(("vinp ", "vinn "))] + sources
    body += calibrate.seeds(state, code) + list(initial) + [f".options {testbench.TRANSIENT}"]

    stop = cycles[-1].stop
    times = segments.checkpoints(start, stop, testbench.LONGEST, avoid=avoid)
    bits = " ".join(f"d{bit}" for bit in range(8))
    control = "\n".join([
        f"save outp outn xbench.clk xbench.pd {bits}",
        *segments.control(testbench.transient(stop - start), start, times, part),
        "let vout = v(outp)-v(outn)",
        "let clk = v(xbench.clk)",
        "let pd = v(xbench.pd)",
        f"linearize vout clk pd {bits}",
        f"wrdata {part}_wave.txt vout clk pd {bits}",
        "let settled = 1",
        "print settled",
    ])
    return testbench.deck("wake-up from full scale at three release phases", "\n".join(body), control)


SIGNALS = ("vout", "clk", "pd", *(f"d{bit}" for bit in range(8)))


def run(code, state, cycles, quiet, full, place):
    """The whole run, carried past any stiff stop, as (time, vout, clock, pd, *bits)."""
    def build(start, initial, part):
        return deck(code, state, cycles, quiet, full, start, initial, part)

    parts = segments.run("wakeup", build, cycles[-1].stop, place, minutes=40)
    waves = [dict(zip(("time", *SIGNALS), settling.read(place / f"{part.name}_wave.txt", len(SIGNALS))))
             for part in parts]
    wave = segments.stitch(waves, parts)
    return (wave["time"], *(wave[name] for name in SIGNALS)), parts


def judge(wave, cycles, supply):
    """(settling time, share before the release, clock high) of each release, and the steady amplitude."""
    time, vout, clock, _, *bits = wave
    steady = settling.reference(time, vout, cycles[-1].stop, TONE)
    found = []
    for cycle in cycles:
        held = [numpy.interp(cycle.entry, time, bit) > supply / 2 for bit in bits]
        if held != [cycle.end > 0] * 8:
            raise settling.ReadingError(f"the DAC was not at its {'top' if cycle.end > 0 else 'bottom'} code when pd"
                                        f" rose at {cycle.entry * 1e9:.2f} ns (bits {''.join(str(int(bit)) for bit in held)})")
        confirm = REFERENCE_CONFIRM if cycle is cycles[-1] else CONFIRM
        share = settling.quiet_share(time, vout, cycle.release, TONE, steady.amplitude, QUIET)
        settled = settling.settle_time(time, vout, cycle.release, cycle.stop, steady, TOLERANCE, confirm)
        found.append((settled, share, bool(numpy.interp(cycle.release, time, clock) > supply / 2)))
    if len({high for _, _, high in found}) < 2:
        raise settling.ReadingError("the releases did not see the clock both high and low")
    return found, steady.amplitude


def wakeup():
    code, trials, _, state = calibrate.calibrated()
    place = ngspice.folder()
    ratio = calibrate.pin_ratio(code, TONE_HZ, place)
    cycles = schedule()
    wave, parts = run(code, state, cycles, TONE_PEAK / ratio, testbench.FULL_SCALE / ratio, place)
    found, amplitude = judge(wave, cycles, ngspice.parameter("vdd", 1.2))

    lines = calibrate.report(code, trials) + [f"steady_amplitude_mv = {amplitude * 1e3:.3f}",
                                              f"transient_parts = {len(parts)}"]
    for phase, cycle, (settled, share, high) in zip(PHASES, cycles, found):
        name = f"phase{round(phase * 100)}"
        lines += [f"* release at {cycle.release * 1e9:.2f} ns, clock {'high' if high else 'low'},"
                  f" DAC held at its {'top' if cycle.end > 0 else 'bottom'} code",
                  f"quiet_{name}_pct = {share * 100:.2f}",
                  f"settle_{name}_ns = {settled * 1e9:.2f}"]
    lines.append(f"settle_ns = {settling.worst(settled for settled, _, _ in found)[1] * 1e9:.2f}")
    return lines


if __name__ == "__main__":
    bench.main("wakeup", wakeup)
