#!/usr/bin/env python3
# ============================================================================
# eight_phase.py   0 dBFS residue at exactly 10 MHz, eight sampling phases
# ============================================================================
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from measure import bench, calibrate, ngspice, residue, testbench  # noqa: E402

PHASES = 8
TONE_HZ = 10e6


# At exactly fs/4 the four samples of a period repeat, so each run sees one
# sampling phase. Delaying the tone by an eighth of a clock period at a time
# steps that phase through the whole 90 degree symmetry period.
def eight_phase():
    code, trials, _, state = calibrate.calibrated()
    place = ngspice.folder()
    amplitude = testbench.FULL_SCALE / calibrate.pin_ratio(code, TONE_HZ, place)
    lines = calibrate.report(code, trials)
    peaks = []
    for phase in range(PHASES):
        delay = phase * testbench.PERIOD / PHASES
        wave, _, _ = testbench.stage_run(f"phase{phase}", code, amplitude, calibrate.seeds(state, code), place,
                                         frequency=TONE_HZ, delay=delay)
        found = residue.summary(wave, testbench.SETTLE + delay, testbench.FULL_SCALE, testbench.PERIOD)
        reasons = residue.judge(found)
        if reasons:
            print("\n".join(lines))
            raise residue.ReadingError(f"phase {phase}: the run does not stand: " + "; ".join(reasons))
        peaks.append(found["peak_output_pct"])
        lines.append(f"peak_output_phase{phase}_pct = {found['peak_output_pct']:.3f}")
    lines.append(f"peak_output_pct = {max(peaks):.3f}")
    return lines


if __name__ == "__main__":
    bench.main("eight_phase", eight_phase)
