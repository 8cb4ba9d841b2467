# ============================================================================
# testbench.py   whole-stage testbench text for the command benches
# ============================================================================
"""Sources around the stage_bench subcircuit of benches/bench_models.sp.

Every digital pin is driven through the bench driver from an ideal source
with 100 ps edges, and the load sits on bench supplies, so the stage's own
currents are those of vdd, vref and the ibias pin.
"""

import math

import numpy

from . import ngspice, residue, segments
from .spectrum import ReadingError, read_table

PERIOD = 25e-9
EDGE = 100e-12
FULL_SCALE = 0.4

# Whole-stage transients run on gear integration at a 1 ns largest step with
# KLU, which the method check holds against the sparse solver at every
# corner. The trapezoidal rule at 2.5 ns took 0.6 to 0.7 of the CPU time
# but moved the peak residue by 6.5 and 30 points of full scale at the cold
# corners (one flash decision near the top threshold). Other analyses keep
# the header's options; KLU breaks .noise.
STEP = 0.25e-9
LONGEST = 1e-9
TRANSIENT = "method=gear klu=1"


def bits(code):
    if not 0 <= code <= 31:
        raise ValueError(f"bank code {code} is outside 0 to 31")
    return [code >> bit & 1 for bit in range(5)]


def stage(code, clock=True, pd="0", cal="0", tone=(0.0, 10e6, 0.0), start=0.0):
    """Bench lines around one stage_bench instance (benches/bench_models.sp).

    tone is (peak differential amplitude at the source, frequency, delay).
    clock True runs the clock, False holds it low (for .ac and .noise), a
    number gives that many pulses before it stops low, and a list of
    (first rising edge, pulses) runs it in those stretches only, each on the
    grid of the first. pd and cal are source texts, or PWL points (time,
    share of vdd). A run that goes on from a checkpoint has every source
    shifted by its start, where the clock must be low.
    """
    amplitude, frequency, delay = tone
    if clock is True:
        clock_lines = [f"vclk    clk_in   0  {clock_pulses(_first_rise(start), True)}"]
    elif clock is False:
        clock_lines = ["vclk    clk_in   0  dc 0"]
    elif isinstance(clock, int):
        if start:
            raise ValueError("a counted clock cannot be shifted")
        clock_lines = [f"vclk    clk_in   0  {clock_pulses(PERIOD / 2, clock)}"]
    else:
        remaining = shift_stretches(clock, start)
        clock_lines = clock_stretches(remaining) if remaining else ["vclk    clk_in   0  dc 0"]
    wave = sine(amplitude / 2, frequency, delay, start)
    lines = [
        "vdd     vdd      0  {vdd}",
        "vref    vref     0  {vref}",
        "vbench  vbench   0  {vdd}",
        "vrefb   vrefb    0  {vref}",
        f"vinp    emfp     0  dc 0.6 ac 0.5 {wave}",
        f"vinn    emfn     0  dc 0.6 ac 0.5 180 {sine(-amplitude / 2, frequency, delay, start)}",
        "vibias  ibias_source ibias 0",
        *clock_lines,
        f"vpd     pd_in    0  {pd if isinstance(pd, str) else pwl(pd, start, 'vdd')}",
        f"vcal    cal_in   0  {cal if isinstance(cal, str) else pwl(cal, start, 'vdd')}",
    ]
    lines += [f"vcode{bit}  code{bit}_in 0  dc {'{vdd}' if value else '0'}" for bit, value in enumerate(bits(code))]
    lines += [
        "xbench emfp emfn clk_in pd_in cal_in code0_in code1_in code2_in code3_in code4_in",
        "+ inp inn outp outn osc d0 d1 d2 d3 d4 d5 d6 d7 ibias_source ibias vdd vref vbench vrefb 0 stage_bench",
    ]
    return "\n".join(lines)


def _first_rise(start):
    """Local time of the free-running clock's first rising edge, seen from start, where the clock must be low."""
    if not start:
        return PERIOD / 2
    if (start - PERIOD / 2) % PERIOD < PERIOD / 2 + EDGE:
        raise ValueError(f"the clock is not low at {start * 1e9:.3f} ns")
    return PERIOD / 2 + math.ceil((start - PERIOD / 2) / PERIOD) * PERIOD - start


def sine(peak, frequency, delay, start=0.0):
    """A sine source about 0.6 V that began at delay, seen from start."""
    if start <= delay:
        return f"sin(0.6 {peak:.6g} {frequency:.6g} {delay - start:.6g})"
    phase = (360 * frequency * (start - delay)) % 360
    return f"sin(0.6 {peak:.6g} {frequency:.6g} 0 0 {phase:.9g})"


def pwl(points, start=0.0, scale=""):
    """A PWL source of (time, value) points seen from start; with scale "vdd" the values are shares of vdd."""
    points = [(float(time), float(value)) for time, value in points]
    if not points or any(later <= earlier for (earlier, _), (later, _) in zip(points, points[1:])):
        raise ValueError("PWL points must be given in rising time")
    times = numpy.array([time for time, _ in points])
    values = numpy.array([value for _, value in points])
    kept = [(0.0, float(numpy.interp(start, times, values)))] if start > 0 else []
    kept += [(time - start, value) for time, value in points if time > start or (time == start == 0)]
    text = " ".join(f"{time:.9g} {f'{{vdd*{value:.9g}}}' if scale == 'vdd' else f'{value:.9g}'}" for time, value in kept)
    return f"pwl({text})"


def shift_stretches(stretches, start):
    """Clock stretches seen from start, without the pulses that rose before it; the clock must be low at start."""
    if not start:
        return stretches
    shifted = []
    for first, count in stretches:
        rises = [first + index * PERIOD for index in range(int(count))]
        if any(rise <= start < rise + PERIOD / 2 + EDGE for rise in rises):
            raise ValueError(f"the clock is not low at {start * 1e9:.3f} ns")
        later = [rise for rise in rises if rise > start]
        if later:
            shifted.append((later[0] - start, len(later)))
    return shifted


def clock_pulses(first, count=True):
    """Clock pulse source from its first rising edge, for count pulses or for ever."""
    tail = ")" if count is True else f" {int(count)})"
    return f"pulse(0 {{vdd}} {first:.6g} {EDGE:.3g} {EDGE:.3g} {PERIOD / 2 - EDGE:.6g} {PERIOD:.6g}" + tail


def clock_stretches(stretches):
    """Clock sources in series, one for each (first rising edge, pulses) stretch.

    Only one source pulses at a time, so their sum is the clock. A stretch
    must start on the grid of the first and after the one before has ended.
    """
    stretches = [(float(first), int(count)) for first, count in stretches]
    if not stretches:
        raise ValueError("a clock needs at least one stretch")
    for (first, count), (later, _) in zip(stretches, stretches[1:]):
        if later < first + count * PERIOD:
            raise ValueError(f"the clock stretch at {later * 1e9:.2f} ns starts before the one before has ended")
    origin = stretches[0][0]
    for first, count in stretches:
        if count < 1 or abs((first - origin) / PERIOD - round((first - origin) / PERIOD)) > 1e-6:
            raise ValueError(f"the clock stretch at {first * 1e9:.2f} ns is off the grid or empty")
    nodes = ["clk_in"] + [f"clk_part{index}" for index in range(1, len(stretches))] + ["0"]
    return [f"vclk{index:<3} {nodes[index]:<8} {nodes[index + 1]}  {clock_pulses(first, count)}"
            for index, (first, count) in enumerate(stretches)]


def transient(stop, longest=None):
    """The transient line of a whole-stage run, at the sign-off largest step unless another is given."""
    return f"tran {STEP:.3g} {stop:.6g} 0 {LONGEST if longest is None else longest:.3g}"


# The stage testbench's 0 dBFS run: the tone sits a quarter of the window's
# inverse above fs/4, so the sampling phase walks the whole 90 degree symmetry
# period of fs/4 within the window.
SETTLE = 400e-9
WINDOW = 1.5e-6
TONE_HZ = 10e6 + 1 / (4 * WINDOW)

# power drawn from the supply, the reference and the bias pin
POWER = "-(i(vdd)*v(vdd)) - (i(vref)*v(vref)) + i(vibias)*v(ibias)"


def stage_control(part, start=0.0, longest=None):
    """Control lines of one part of the 0 dBFS run: its waveform and its energy since its start."""
    stop = SETTLE + WINDOW
    step = LONGEST if longest is None else longest
    times = segments.checkpoints(start, stop, step)
    return "\n".join([
        "save outp outn inp inn d0 d1 d2 d3 d4 d5 d6 d7 vdd vref ibias vdd#branch vref#branch vibias#branch xbench.clk",
        *segments.control(transient(stop - start, longest), start, times, part),
        "let vout = v(outp)-v(outn)",
        "let vin = v(inp)-v(inn)",
        f"let power = {POWER}",
        "let energy = integ(power)",
        "let clk = v(xbench.clk)",
        "linearize vout vin d0 d1 d2 d3 d4 d5 d6 d7 clk energy",
        f"wrdata {part}_wave.txt vout vin d0 d1 d2 d3 d4 d5 d6 d7 clk",
        f"wrdata {part}_energy.txt energy",
        "let settled = 1",
        "print settled",
    ])


def stage_run(name, code, amplitude, seeds, place, longest=None, options=None, frequency=TONE_HZ, delay=0.0):
    """The 0 dBFS run, carried past any stiff stop: (stitched waveform, average power after settling, parts).

    The power is the energy drawn from SETTLE to the end over that time, from
    the integral of each part's raw time points. options replace TRANSIENT.
    """
    stop = SETTLE + WINDOW

    def build(start, initial, part):
        lines = [stage(code, clock=True, tone=(amplitude, frequency, delay), start=start), *seeds, *initial]
        lines.append(f".options {TRANSIENT if options is None else options}")
        return deck(f"stage at 0 dBFS from {start * 1e9:.3f} ns", "\n".join(lines), stage_control(part, start, longest))

    parts = segments.run(name, build, stop, place, minutes=40)
    waves = []
    for part in parts:
        wave = residue.read(place / f"{part.name}_wave.txt")
        table = read_table(place / f"{part.name}_energy.txt", 2)
        time, energy = table[:, 0], table[:, 1]
        if len(time) != len(wave["time"]) or numpy.any(numpy.abs(time - wave["time"]) > 1e-15):
            raise ReadingError(f"{part.name}: the energy and the waveform have different time points")
        waves.append(wave | {"energy": energy})
    wave = segments.stitch(waves, parts, cumulative=("energy",))
    drawn = numpy.interp([SETTLE, stop], wave["time"], wave["energy"])
    return wave, float(drawn[1] - drawn[0]) / (stop - SETTLE), parts


def peak_residue(name, code, amplitude, seeds, place, frequency, delay=0.0, levels=9):
    """Peak output in % of full scale of one 0 dBFS run, which must stand (residue.judge)."""
    wave, _, _ = stage_run(name, code, amplitude, seeds, place, frequency=frequency, delay=delay)
    found = residue.summary(wave, SETTLE + delay, FULL_SCALE, PERIOD)
    reasons = residue.judge(found, levels=levels)
    if reasons:
        raise ReadingError(f"{name}: the run does not stand: " + "; ".join(reasons))
    return found["peak_output_pct"]


def deck(title, body, control):
    """A whole deck: corner header, circuits, bench models, bench lines and control block."""
    models = ngspice._flatten(ngspice.ROOT / "benches" / "bench_models.sp", set())
    return "\n".join([
        title,
        ngspice.header(),
        ngspice.circuit(),
        models,
        body,
        ".control",
        control,
        ".endc",
        ".end",
    ])
