#!/usr/bin/env python3
# ============================================================================
# tune.py   resonator peak at the searched bank code
# ============================================================================
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from measure import bench, calibrate, search, spectrum  # noqa: E402


def tune():
    code, trials, responses, _ = calibrate.calibrated()
    frequency, height = spectrum.peak(*responses[code]["stage"])
    biquad, biquad_height = spectrum.peak(*responses[code]["resonator"])
    return calibrate.report(code, trials) + [
        f"peak_mhz = {frequency / 1e6:.5f}",
        f"peak_gain = {height:.4f}",
        f"peak_error_pct = {(frequency / search.CENTRE_HZ - 1) * 100:.4f}",
        f"biquad_peak_mhz = {biquad / 1e6:.5f}",
        f"biquad_peak_gain = {biquad_height:.4f}",
        f"biquad_to_stage_peak = {biquad / frequency:.4f}",
    ]


if __name__ == "__main__":
    bench.main("tune", tune)
