#!/usr/bin/env python3
# ============================================================================
# gain.py   stage gain at 10 MHz by AC with the clocks held
# ============================================================================
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from measure import bench, calibrate, search, spectrum  # noqa: E402


def gain():
    code, trials, responses, _ = calibrate.calibrated()
    return calibrate.report(code, trials) + [
        f"gain_10mhz = {spectrum.interpolate(*responses[code]['stage'], search.CENTRE_HZ):.5f}",
    ]


if __name__ == "__main__":
    bench.main("gain", gain)
