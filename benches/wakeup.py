#!/usr/bin/env python3
# ============================================================================
# wakeup.py   power-down release to a settled residue, code held
# ============================================================================
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from measure import bench, calibrate, ngspice, settling, testbench  # noqa: E402

TONE_HZ = 10e6
TONE_PEAK = 0.02
RELEASE = 200e-9
AFTER = 900e-9
PHASES = (0.0, 1 / 3, 2 / 3)


def run(code, phase, amplitude, place):
    release = RELEASE + phase * testbench.PERIOD
    stop = release + AFTER
    pd = f"pwl(0 {{vdd}} {release:.6g} {{vdd}} {release + testbench.EDGE:.6g} 0)"
    name = f"wakeup_phase{round(phase * 100)}"
    control = "\n".join([
        "save outp outn",
        testbench.transient(stop),
        "let vout = v(outp)-v(outn)",
        "linearize vout",
        f"wrdata {name}.txt vout",
        "let settled = 1",
        "print settled",
    ])
    body = testbench.stage(code, clock=True, pd=pd, tone=(amplitude, TONE_HZ, 0.0))
    values, _ = ngspice.run(name, testbench.deck(f"wake-up at phase {phase}", body, control), place, minutes=20)
    if "settled" not in values:
        raise ngspice.SimulationError(f"{name}: the transient did not finish")
    time, vout = settling.read(place / f"{name}.txt")
    return settling.settle_time(time, vout, release, 1 / TONE_HZ, 0.01)


def wakeup():
    code, trials, _, _ = calibrate.calibrated()
    place = ngspice.folder()
    amplitude = TONE_PEAK / calibrate.pin_ratio(code, TONE_HZ, place)
    times = [run(code, phase, amplitude, place) for phase in PHASES]
    lines = calibrate.report(code, trials)
    lines += [f"settle_phase{round(phase * 100)}_ns = {time * 1e9:.2f}" for phase, time in zip(PHASES, times)]
    lines.append(f"settle_ns = {max(times) * 1e9:.2f}")
    return lines


if __name__ == "__main__":
    bench.main("wakeup", wakeup)
