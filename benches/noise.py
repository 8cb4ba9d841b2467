#!/usr/bin/env python3
# ============================================================================
# noise.py   input-referred noise estimate over 7.5 to 12.5 MHz
# ============================================================================
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from measure import bench, calibrate, ngspice, noise, testbench  # noqa: E402

BAND = (7.5e6, 12.5e6, 101)


def estimate():
    code, trials, _, state = calibrate.calibrated()
    place = ngspice.folder()
    start, stop, points = BAND
    control = "\n".join([
        "op",
        f"ac lin {points} {start:.6g} {stop:.6g}",
        "let gain = (v(outp)-v(outn))/(v(inp)-v(inn))",
        "wrdata noise_gain.txt gain",
        f"noise v(outp,outn) vinp lin {points} {start:.6g} {stop:.6g} 1",
        "setplot noise1",
        "wrdata noise_output.txt onoise_spectrum",
        "setplot noise2",
        "print all",
        "let settled = 1",
        "print settled",
    ])
    body = "\n".join([testbench.stage(code, clock=False), *calibrate.seeds(state, code)])
    values, log = ngspice.run("noise", testbench.deck("stage noise", body, control), place)
    if "settled" not in values:
        raise ngspice.SimulationError("noise: the noise run did not finish")
    total = noise.input_referred(place / "noise_output.txt", place / "noise_gain.txt")
    shares = noise.shares(log)
    lines = calibrate.report(code, trials) + [
        "* .noise estimate of a clocked circuit: clocks held, comparators and DAC frozen",
        f"input_noise_uvrms = {total * 1e6:.3f}",
    ]
    lines += [f"share_{group}_pct = {share:.2f}" for group, share in shares.items()]
    return lines


if __name__ == "__main__":
    bench.main("noise", estimate)
