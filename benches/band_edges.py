#!/usr/bin/env python3
# ============================================================================
# band_edges.py   0 dBFS residue at both edges of the band
# ============================================================================
import concurrent.futures
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from measure import bench, calibrate, ngspice, testbench  # noqa: E402

EDGES_HZ = (7.55e6, 12.45e6)


def band_edges():
    code, trials, _, state = calibrate.calibrated()
    place = ngspice.folder()
    seeds = calibrate.seeds(state, code)

    def peak(frequency):
        amplitude = testbench.FULL_SCALE / calibrate.pin_ratio(code, frequency, place)
        return testbench.peak_residue(f"edge{frequency / 1e6:.2f}", code, amplitude, seeds, place, frequency)

    with concurrent.futures.ThreadPoolExecutor(max_workers=len(EDGES_HZ)) as pool:
        peaks = list(pool.map(peak, EDGES_HZ))
    lines = calibrate.report(code, trials)
    for frequency, value in zip(EDGES_HZ, peaks):
        megahertz = f"{frequency / 1e6:.2f}".replace(".", "p")
        lines.append(f"peak_output_{megahertz}mhz_pct = {value:.3f}")
    lines.append(f"peak_output_pct = {max(peaks):.3f}")
    return lines


if __name__ == "__main__":
    bench.main("band_edges", band_edges)
