#!/usr/bin/env python3
# ============================================================================
# eight_phase.py   0 dBFS residue at exactly 10 MHz, eight sampling phases
# ============================================================================
import concurrent.futures
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from measure import bench, calibrate, ngspice, testbench  # noqa: E402

PHASES = 8
TONE_HZ = 10e6
LEVELS = 2
WORKERS = 4


# At exactly fs/4 the four samples of a period repeat, so each run sees one
# sampling phase. Delaying the tone by an eighth of a clock period at a time
# steps that phase through the whole 90 degree symmetry period. Each run
# samples four input levels at most, and two (+-0.71 of full scale) where
# the samples sit 45 degrees off the tone's peaks, so a run needs two flash
# levels, not nine. The phases run four at a time, each ngspice on one
# thread.
def eight_phase():
    code, trials, _, state = calibrate.calibrated()
    place = ngspice.folder()
    amplitude = testbench.FULL_SCALE / calibrate.pin_ratio(code, TONE_HZ, place)
    seeds = calibrate.seeds(state, code)

    def peak(phase):
        delay = phase * testbench.PERIOD / PHASES
        return testbench.peak_residue(f"phase{phase}", code, amplitude, seeds, place, TONE_HZ, delay, LEVELS)

    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        peaks = list(pool.map(peak, range(PHASES)))
    lines = calibrate.report(code, trials)
    lines += [f"peak_output_phase{phase}_pct = {value:.3f}" for phase, value in enumerate(peaks)]
    lines.append(f"peak_output_pct = {max(peaks):.3f}")
    return lines


if __name__ == "__main__":
    bench.main("eight_phase", eight_phase)
