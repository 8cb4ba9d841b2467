#!/usr/bin/env python3
# ============================================================================
# method_check.py   stage transient against its gear reference
# ============================================================================
"""Runs the stage bench's 0 dBFS transient under the sign-off options and
under the gear reference they replaced, at the searched code, and prints how
far the peak residue, the power and the flash decisions move.

With --each, the two intermediate settings run too, so that each change is
timed on its own.
"""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

import numpy  # noqa: E402

from measure import bench, calibrate, ngspice, residue, testbench  # noqa: E402

# name: (options added after the header, largest time step)
REFERENCE = ("gear", "method=gear klu=0 rshunt=1e12", 1e-9)
STEPS = [("gear_klu", "method=gear klu=1", 1e-9), ("trap_klu", "method=trap klu=1", 1e-9),
         ("trap_klu_long", "method=trap klu=1", 2.5e-9)]
SIGNOFF = ("signoff", None, None)

# Agreement asked of the sign-off options at every corner, in % of full scale.
PEAK_TOLERANCE = 1.0


def transient(name, options, longest, code, amplitude, place, seeds):
    before = ngspice.cpu_seconds()
    wave, power, _ = testbench.stage_run(name, code, amplitude, seeds, place, longest, options)
    return wave, power, ngspice.cpu_seconds() - before


def compare(reference, candidate):
    """Peak residue of each, the rms and largest output difference, and differing decisions."""
    wave, other = reference[0], candidate[0]
    inside = wave["time"] >= testbench.SETTLE
    moved = numpy.interp(wave["time"][inside], other["time"], other["vout"]) - wave["vout"][inside]
    first = residue.decisions(wave, testbench.SETTLE, testbench.PERIOD)
    second = residue.decisions(other, testbench.SETTLE, testbench.PERIOD)
    differing = sum(a[1] != b[1] for a, b in zip(first, second)) + abs(len(first) - len(second))
    found = [residue.summary(run[0], testbench.SETTLE, testbench.FULL_SCALE, testbench.PERIOD) for run in (reference, candidate)]
    return {
        "peak_pct": (found[0]["peak_output_pct"], found[1]["peak_output_pct"]),
        "rms_mv": 1e3 * float(numpy.sqrt(numpy.mean(moved ** 2))),
        "largest_mv": 1e3 * float(numpy.abs(moved).max()),
        "differing": differing,
        "decisions": len(first),
        "power_pct": 100 * (candidate[1] / reference[1] - 1),
    }


def check():
    code, trials, _, state = calibrate.calibrated()
    place = ngspice.folder()
    amplitude = testbench.FULL_SCALE / calibrate.pin_ratio(code, testbench.TONE_HZ, place)
    settings = [REFERENCE] + (STEPS if "--each" in sys.argv else []) + [SIGNOFF]
    seeds = calibrate.seeds(state, code)
    runs = {name: transient(name, options, longest, code, amplitude, place, seeds)
            for name, options, longest in settings}

    lines = calibrate.report(code, trials) + [f"* sign-off options: {ngspice.options()} {testbench.TRANSIENT}, largest step {testbench.LONGEST:.3g} s"]
    for name, _, _ in settings:
        lines.append(f"cpu_s_{name} = {runs[name][2]:.1f}")
    found = {name: compare(runs["gear"], runs[name]) for name, _, _ in settings[1:]}
    lines.append(f"peak_output_pct_gear = {found['signoff']['peak_pct'][0]:.3f}")
    lines.append(f"decisions = {found['signoff']['decisions']}")
    for name, figures in found.items():
        lines += [
            f"peak_output_pct_{name} = {figures['peak_pct'][1]:.3f}",
            f"peak_shift_pct_{name} = {figures['peak_pct'][1] - figures['peak_pct'][0]:.3f}",
            f"rms_difference_mv_{name} = {figures['rms_mv']:.3f}",
            f"largest_difference_mv_{name} = {figures['largest_mv']:.3f}",
            f"differing_decisions_{name} = {figures['differing']}",
            f"power_shift_pct_{name} = {figures['power_pct']:.3f}",
            f"cpu_ratio_{name} = {runs[name][2] / runs['gear'][2]:.3f}",
        ]
    shift = abs(found["signoff"]["peak_pct"][1] - found["signoff"]["peak_pct"][0])
    lines.append(f"* peak residue under the sign-off options {'agrees' if shift <= PEAK_TOLERANCE else 'does NOT agree'} "
                 f"with the gear reference within {PEAK_TOLERANCE} % of full scale")
    return lines


if __name__ == "__main__":
    bench.main("method_check", check)
