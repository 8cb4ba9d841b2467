# ============================================================================
# testbench.py   whole-stage testbench text for the command benches
# ============================================================================
"""Sources around the stage_bench subcircuit of benches/bench_models.sp.

Every digital pin is driven through the bench driver from an ideal source
with 100 ps edges, and the load sits on bench supplies, so the stage's own
currents are those of vdd, vref and the ibias pin.
"""

from . import ngspice

PERIOD = 25e-9
EDGE = 100e-12
FULL_SCALE = 0.4

# Transient steps of the whole-stage runs. A 2.5 ns largest step agreed with
# the 1 ns gear reference at every corner but stopped on a time step too
# small in a fifth of the stage runs, and the retry at a tighter tolerance
# cost twice a whole run. At 1 ns the typical stage testbench took 898 CPU
# seconds, against 2762 s with the retry at 2.5 ns.
STEP = 0.25e-9
LONGEST = 1e-9


def bits(code):
    if not 0 <= code <= 31:
        raise ValueError(f"bank code {code} is outside 0 to 31")
    return [code >> bit & 1 for bit in range(5)]


def stage(code, clock=True, pd="0", cal="0", tone=(0.0, 10e6, 0.0)):
    """Bench lines around one stage_bench instance (benches/bench_models.sp).

    tone is (peak differential amplitude at the source, frequency, delay).
    clock True runs the clock, False holds it low (for .ac and .noise), a
    number gives that many pulses before it stops low, and a list of
    (first rising edge, pulses) runs it in those stretches only, each on the
    grid of the first.
    """
    amplitude, frequency, delay = tone
    if clock is True or clock is False or isinstance(clock, int):
        clock_lines = [f"vclk    clk_in   0  {clock_pulses(PERIOD / 2, clock)}" if clock else "vclk    clk_in   0  dc 0"]
    else:
        clock_lines = clock_stretches(clock)
    lines = [
        "vdd     vdd      0  {vdd}",
        "vref    vref     0  {vref}",
        "vbench  vbench   0  {vdd}",
        "vrefb   vrefb    0  {vref}",
        f"vinp    emfp     0  dc 0.6 ac 0.5 sin(0.6 {amplitude / 2:.6g} {frequency:.6g} {delay:.6g})",
        f"vinn    emfn     0  dc 0.6 ac 0.5 180 sin(0.6 {-amplitude / 2:.6g} {frequency:.6g} {delay:.6g})",
        "vibias  ibias_source ibias 0",
        *clock_lines,
        f"vpd     pd_in    0  {pd}",
        f"vcal    cal_in   0  {cal}",
    ]
    lines += [f"vcode{bit}  code{bit}_in 0  dc {'{vdd}' if value else '0'}" for bit, value in enumerate(bits(code))]
    lines += [
        "xbench emfp emfn clk_in pd_in cal_in code0_in code1_in code2_in code3_in code4_in",
        "+ inp inn outp outn osc d0 d1 d2 d3 d4 d5 d6 d7 ibias_source ibias vdd vref vbench vrefb 0 stage_bench",
    ]
    return "\n".join(lines)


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


def stage_control(wave, longest=None):
    """Control lines of the 0 dBFS run: average power after settling, and the waveform file."""
    stop = SETTLE + WINDOW
    return "\n".join([
        "save outp outn inp inn d0 d1 d2 d3 d4 d5 d6 d7 vdd vref ibias vdd#branch vref#branch vibias#branch xbench.clk",
        transient(stop, longest),
        "let vout = v(outp)-v(outn)",
        "let vin = v(inp)-v(inn)",
        "let power = -(i(vdd)*v(vdd)) - (i(vref)*v(vref)) + i(vibias)*v(ibias)",
        f"meas tran power_avg avg power from={SETTLE:.6g} to={stop:.6g}",
        "let clk = v(xbench.clk)",
        "linearize vout vin d0 d1 d2 d3 d4 d5 d6 d7 clk",
        f"wrdata {wave} vout vin d0 d1 d2 d3 d4 d5 d6 d7 clk",
        "let settled = 1",
        "print settled",
    ])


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
