#!/usr/bin/env python3
# ============================================================================
# stage.py   whole-stage transient at 0 dBFS, peak residue and power
# ============================================================================
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from measure import bench, calibrate, ngspice, residue, testbench  # noqa: E402


def stage():
    code, trials, _, state = calibrate.calibrated()
    place = ngspice.folder()
    amplitude = testbench.FULL_SCALE / calibrate.pin_ratio(code, testbench.TONE_HZ, place)
    # The operating point starts from the searched code's settled state, which
    # is also the state at t = 0 (clock low, tone at zero); from the latch
    # nodesets alone it needed gmin stepping and about 100 s.
    wave, power, parts = testbench.stage_run("stage", code, amplitude, calibrate.seeds(state, code), place)
    found = residue.summary(wave, testbench.SETTLE, testbench.FULL_SCALE, testbench.PERIOD)
    lines = calibrate.report(code, trials) + [
        f"source_amplitude_v = {amplitude:.5f}",
        f"input_peak_pct = {found['input_peak_pct']:.3f}",
        f"peak_output_pct = {found['peak_output_pct']:.3f}",
        f"flash_levels_seen = {found['levels_seen']}",
        f"flash_code_errors = {found['code_errors']}",
        f"power_mw = {power * 1e3:.4f}",
        f"transient_parts = {len(parts)}",
    ]
    reasons = residue.judge(found)
    if reasons:
        print("\n".join(lines))
        raise residue.ReadingError("the run does not stand: " + "; ".join(reasons))
    return lines


if __name__ == "__main__":
    bench.main("stage", stage)
