#!/usr/bin/env python3
# ============================================================================
# wakeup.py   power-down from full scale, release to a settled residue
# ============================================================================
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from measure import bench, calibrate, ngspice, settling, testbench  # noqa: E402

TONE_HZ = 10e6
TONE_PEAK = 0.02
OVERDRIVE = 1.2
ENTER = 100e-9
HELD = 700e-9
AFTER = 900e-9
PHASES = (0.1, 0.45, 0.75)
TOLERANCE = 0.01
QUIET = 0.1


def hold_sources(body, level):
    """The bench lines with a full-scale step in series with the transducer, removed during power-down.

    The step holds the flash, and so the DAC, at code 8 until pd is high. It
    sits between each EMF source and ground, so the tone runs on unchanged.
    """
    fall, gone = ENTER + 25e-9, ENTER + 50e-9
    lines, count = re.subn(r"(?m)^(vin([pn])\s+emf\2\s+)0(\s)", r"\1hold\2\3", body)
    if count != 2:
        raise ngspice.SimulationError("wakeup: the transducer sources were not found in the bench lines")
    for side, sign in (("p", 1), ("n", -1)):
        value = sign * level / 2
        lines += f"\nvhold{side}  hold{side}  0  pwl(0 {value:.6g} {fall:.6g} {value:.6g} {gone:.6g} 0)"
    return lines


def run(code, phase, amplitude, hold, place):
    # The resonator's capacitors keep a few mV of differential charge for some
    # hundreds of ns after pd rises, so pd is held long enough for the quiet
    # check to see the powered-down stage rather than that tail.
    release = ENTER + HELD + phase * testbench.PERIOD
    stop = release + AFTER
    pd = (f"pwl(0 0 {ENTER:.6g} 0 {ENTER + testbench.EDGE:.6g} {{vdd}} {release:.6g} {{vdd}}"
          f" {release + testbench.EDGE:.6g} 0)")
    name = f"wakeup_phase{round(phase * 100)}"
    before = ENTER - 2e-9
    control = "\n".join([
        "save outp outn vdd d0 d1 d2 d3 d4 d5 d6 d7",
        testbench.transient(stop),
        *[f"meas tran held{bit} find v(d{bit}) at={before:.6g}" for bit in range(8)],
        f"meas tran supply find v(vdd) at={before:.6g}",
        "let vout = v(outp)-v(outn)",
        "linearize vout",
        f"wrdata {name}.txt vout",
        "let settled = 1",
        "print settled",
    ])
    body = hold_sources(testbench.stage(code, clock=True, pd=pd, tone=(amplitude, TONE_HZ, 0.0)), hold)
    values, _ = ngspice.run(name, testbench.deck(f"wake-up at phase {phase}", body, control), place, minutes=20)
    if "settled" not in values or "supply" not in values:
        raise ngspice.SimulationError(f"{name}: the transient did not finish")
    held = [bit for bit in range(8) if f"held{bit}" not in values or values[f"held{bit}"][0] < values["supply"][0] / 2]
    if held:
        raise settling.ReadingError(f"{name}: the DAC was not at code 8 when pd rose (bits {held} low)")
    time, vout = settling.read(place / f"{name}.txt")
    return settling.wake_time(time, vout, release, 1 / TONE_HZ, TOLERANCE, QUIET)


def wakeup():
    code, trials, _ = calibrate.calibrated()
    place = ngspice.folder()
    ratio = calibrate.pin_ratio(code, TONE_HZ, place)
    amplitude = TONE_PEAK / ratio
    hold = OVERDRIVE * testbench.FULL_SCALE / ratio
    found = [run(code, phase, amplitude, hold, place) for phase in PHASES]
    lines = calibrate.report(code, trials)
    for phase, (time, share) in zip(PHASES, found):
        lines.append(f"settle_phase{round(phase * 100)}_ns = {time * 1e9:.2f}")
        lines.append(f"quiet_phase{round(phase * 100)}_pct = {share * 100:.2f}")
    lines.append(f"settle_ns = {max(time for time, _ in found) * 1e9:.2f}")
    return lines


if __name__ == "__main__":
    bench.main("wakeup", wakeup)
