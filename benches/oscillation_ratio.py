#!/usr/bin/env python3
# ============================================================================
# oscillation_ratio.py   settled calibration oscillation against the stage peak
# ============================================================================
import argparse
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from measure import bench, calibrate, loop, ngspice, settled, spectrum, testbench  # noqa: E402

CODES = (0, 16, 31)

# stage peak, coarse then fine, and the loop gain below it
COARSE = (5e6, 20e6, 76)
FINE = (0.96, 1.04, 81)
LOOP = (0.88, 1.0, 81)

# cal rises 2.5 ns after a rising clock edge, as the logic drives it
CAL = 90e-9
SETTLE = 1.0e-6

# cal_b closes two flash clocks after cal_a; the clock stops a clock later
CLOSED = 4 * testbench.PERIOD
WINDOW_PERIODS = 11
STEP = 1e-9
MARGIN = 5e-9
TRANSIENT = "method=trap klu=1"

# 0 V series sources that open the loop at the preamplifier's gates
LOOP_SOURCES = ("@v.xbench.xdut.xres.vloopp[acmag]", "@v.xbench.xdut.xres.vloopn[acmag]")
GATES = "(v(xbench.xdut.xres.gatep)-v(xbench.xdut.xres.gaten))"


# ----------------------------------------------------------------------------
# Stage peak and loop gain
# ----------------------------------------------------------------------------

def ac_control(code, vdd):
    """Stage response with cal low, then the opened loop with cal high.

    With cal low the opened copy is the stage itself, so the first two sweeps
    are the stage response as the tune testbench takes it
    (calibrate.response_deck), over a coarse sweep wide enough for code 0 at
    fast_cold and then fine around its largest point.
    """
    start, stop, points = COARSE
    low, high, fine = FINE
    first, last, steps = LOOP
    gain = "(v(outp)-v(outn))/(v(inp)-v(inn))"
    return "\n".join([
        "op",
        f"ac lin {points} {start:.6g} {stop:.6g}",
        f"let coarse = mag({gain})",
        "let centre = vecmax(real(frequency) * (coarse ge vecmax(coarse)))",
        *[f"let {name} = centre * {share}" for name, share in
          (("low", low), ("high", high), ("first", first), ("last", last))],
        *[f"set {name} = $&{name}" for name in ("low", "high", "first", "last")],
        f"ac lin {fine} $low $high",
        f"let stage = {gain}",
        f"wrdata peak_code{code}.txt stage",
        f"alter vcal dc={vdd}",
        "alter @vinp[acmag]=0",
        "alter @vinn[acmag]=0",
        *[f"alter {source}=1" for source in LOOP_SOURCES],
        "op",
        f"ac lin {steps} $first $last",
        f"let loop = (v(outp)-v(outn))/{GATES}",
        f"wrdata loop_code{code}.txt loop",
        "let settled = 1",
        "print settled",
    ])


def small_signal(code, state, place, vdd):
    """(stage peak Hz, loop crossing Hz, loop gain there) at one code."""
    body = "\n".join([testbench.stage(code, clock=False), *calibrate.seeds(state, code)])
    models = ngspice._flatten(ngspice.ROOT / "benches" / "bench_models.sp", set())
    deck = "\n".join([
        f"stage peak and calibration loop gain at code {code}",
        ngspice.header(),
        loop.opened(ngspice.circuit()),
        models,
        body,
        ".control",
        ac_control(code, vdd),
        ".endc",
        ".end",
    ])
    name = f"loop_code{code}"
    values, _ = ngspice.run(name, deck, place)
    if "settled" not in values:
        raise ngspice.SimulationError(f"{name}: the AC runs did not finish")
    table = spectrum.read_table(place / f"peak_code{code}.txt", 3)
    peak, _ = spectrum.peak(table[:, 0], abs(table[:, 1] + 1j * table[:, 2]))
    table = spectrum.read_table(place / f"loop_code{code}.txt", 3)
    crossing, gain = loop.zero_phase(table[:, 0], table[:, 1] + 1j * table[:, 2])
    return peak, crossing, gain


# ----------------------------------------------------------------------------
# Settled oscillation
# ----------------------------------------------------------------------------

def clock_stop():
    """Pulses of a clock that runs until both calibration switches are closed, then stays low."""
    first = testbench.PERIOD / 2
    return [(first, int((CAL + CLOSED - first) // testbench.PERIOD) + 1)]


def window(crossing):
    """Reading window: SETTLE after cal, WINDOW_PERIODS long at the crossing frequency."""
    return CAL + SETTLE, CAL + SETTLE + WINDOW_PERIODS / crossing


def oscillation(code, crossing, state, place, clocked=False, step=STEP):
    """Settled oscillation at one code: clock stopped low once both switches are closed, or running throughout."""
    start, stop = window(crossing)
    clock = True if clocked else clock_stop()
    name = f"{'clocked' if clocked else 'settled'}_code{code}"
    body = "\n".join([
        testbench.stage(code, clock=clock, cal=[(0, 0), (CAL, 0), (CAL + testbench.EDGE, 1)]),
        *calibrate.seeds(state, code),
        f".options {TRANSIENT}",
    ])
    control = "\n".join([
        "save outp outn",
        testbench.transient(stop + MARGIN, step),
        "let difference = v(outp)-v(outn)",
        f"wrdata {name}.txt difference",
        "let settled = 1",
        "print settled",
    ])
    values, _ = ngspice.run(name, testbench.deck(f"settled calibration oscillation at code {code}", body, control), place)
    if "settled" not in values:
        raise ngspice.SimulationError(f"{name}: the transient did not finish")
    table = spectrum.read_table(place / f"{name}.txt", 2)
    return settled.settled(table[:, 0], table[:, 1], start, stop)


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def ratio(codes=CODES, clocked=False, step=STEP):
    """Rows' figures at each code; with clocked, a clocked run beside each stopped one as well."""
    place = ngspice.folder()
    vdd = ngspice.parameter("vdd", 1.2)
    state = calibrate.prime(calibrate.PRIMED, place)
    lines = ["* stage peak from AC with the clocks held, oscillation settled with the clock stopped, schematic"]
    figures = {"frequency_ratio": [], "amplitude_mv": [], "loop_gain": []}
    for code in codes:
        peak, crossing, gain = small_signal(code, state, place, vdd)
        stopped = oscillation(code, crossing, state, place, step=step)
        lines += [
            f"peak_mhz_code{code} = {peak / 1e6:.5f}",
            f"crossing_mhz_code{code} = {crossing / 1e6:.5f}",
            f"oscillation_mhz_code{code} = {stopped.frequency / 1e6:.5f}",
            f"crossing_ratio_code{code} = {crossing / peak:.5f}",
            f"ratio_code{code} = {stopped.frequency / peak:.5f}",
            f"amplitude_mv_code{code} = {stopped.amplitude * 1e3:.2f}",
            f"loop_gain_code{code} = {gain:.3f}",
        ]
        if clocked:
            running = oscillation(code, crossing, state, place, clocked=True, step=step)
            lines += [
                f"clocked_mhz_code{code} = {running.frequency / 1e6:.5f}",
                f"clocked_amplitude_mv_code{code} = {running.amplitude * 1e3:.2f}",
                f"clocked_against_stopped_pct_code{code} = {(running.frequency / stopped.frequency - 1) * 100:.4f}",
            ]
        figures["frequency_ratio"].append(f"{stopped.frequency / peak:.5f}")
        figures["amplitude_mv"].append(f"{stopped.amplitude * 1e3:.2f}")
        figures["loop_gain"].append(f"{gain:.3f}")
    for name, values in figures.items():
        lines += [f"{name} = {value}" for value in values]
    return lines


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="settled calibration oscillation against the stage peak")
    parser.add_argument("--clocked", action="store_true", help="also run each code with the clock running throughout")
    parser.add_argument("--codes", default=",".join(map(str, CODES)))
    parser.add_argument("--step", type=float, default=STEP, help="largest transient step, s")
    arguments = parser.parse_args()
    codes = tuple(int(code) for code in arguments.codes.split(","))
    bench.main("oscillation_ratio", lambda: ratio(codes, arguments.clocked, arguments.step))
