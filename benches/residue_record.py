#!/usr/bin/env python3
# ============================================================================
# residue_record.py   model residue records at the corner
# ============================================================================
import math
import pathlib
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from measure import bench, calibrate, ngspice  # noqa: E402
from model import record, residue  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
MISMATCH = ROOT / "records" / "mismatch.toml"
LIMIT_PCT = 80
DRAWS = 1000

# band and level grid, tones on a 50 kHz grid (800 clocks)
BAND_CLOCKS = 800
BAND_MHZ = (7.55, 8.0, 8.5, 9.0, 9.5, 10.0, 10.5, 11.0, 11.5, 12.0, 12.45)
LEVELS_DB = (0, -1, -3, -6, -12, -20)
BAND_PHASES = record.quarter_phases(16)

# long spectrum, a prime number of cycles in 2048 clocks near 10 MHz
SPECTRUM_CLOCKS = 2048
SPECTRUM_CYCLES = 509


def block_figure(deck, name):
    """One figure of a plain block testbench run at this corner."""
    template = (ROOT / "benches" / deck).read_text()
    title, _, body = template.partition("\n")
    lines = [line for line in body.splitlines() if not ngspice.INCLUDE.match(line)]
    models = ngspice._flatten(ROOT / "benches" / "bench_models.sp", set())
    text = "\n".join([title, ngspice.header(), ngspice.circuit(), models, *lines])
    values, _ = ngspice.run(deck.removesuffix(".sp"), text)
    found = values.get(name, [])
    if len(found) != 1 or not math.isfinite(found[0]):
        raise ngspice.SimulationError(f"{deck}: {name} was printed {len(found)} times or is not a number")
    return found[0]


def records():
    place = ngspice.folder()
    corner = ngspice.corner()
    code, trials, parameters = calibrate.model_search(place)
    aperture = block_figure("comparator_tb.sp", "aperture_ns") * 1e-9
    delay = block_figure("dac_delay_tb.sp", "dac_delay_ns") * 1e-9
    means, sigmas, weight_sigma = record.mismatch(MISMATCH, corner)
    lines = calibrate.report(code, trials) + [
        "* model: block parameters, aperture and DAC delay from this corner's testbenches (schematic); "
        "offsets and element weights drawn from records/mismatch.toml",
        f"aperture_ns = {aperture * 1e9:.4f}",
        f"dac_delay_ns = {delay * 1e9:.4f}",
    ]

    # 0 dBFS at 10 MHz over the drawn mismatch
    tone = residue.Stage(4, code, parameters, aperture, delay)
    nominal = tone.peak(1, residue.FULL_SCALE_V, record.quarter_phases(), means)
    draws = record.monte_carlo(tone, means, sigmas, weight_sigma, record.quarter_phases(), DRAWS)
    point = record.percentile_point(draws) * 100
    lines += [
        f"mean_offset_peak_pct = {nominal * 100:.2f}",
        f"draws = {DRAWS}",
        f"draws_median_pct = {numpy.median(draws) * 100:.2f}",
        f"draws_worst_pct = {draws.max() * 100:.2f}",
        f"draws_over_limit = {int(numpy.sum(draws * 100 > LIMIT_PCT))}",
        f"peak_residue_99_87_pct = {point:.2f}",
    ]
    if point > LIMIT_PCT:
        lines.append(f"* FAILS: the 99.87% point exceeds {LIMIT_PCT}% of full scale")

    # band and level, mean offsets
    band = residue.Stage(BAND_CLOCKS, code, parameters, aperture, delay)
    lines.append("* peak residue, % of full scale, mean offsets: rows MHz, columns dBFS " + " ".join(f"{level:>6}" for level in LEVELS_DB))
    worst = (0.0, None, None)
    for megahertz in BAND_MHZ:
        cycles = round(megahertz * 1e6 * BAND_CLOCKS / residue.CLOCK_HZ)
        row = []
        for level in LEVELS_DB:
            amplitude = residue.FULL_SCALE_V * 10 ** (level / 20)
            peak = band.peak(cycles, amplitude, BAND_PHASES, means) * 100
            row.append(peak)
            worst = max(worst, (peak, megahertz, level), key=lambda item: item[0])
        lines.append(f"* {megahertz:6.2f} " + " ".join(f"{value:6.1f}" for value in row))
    lines += [f"band_worst_pct = {worst[0]:.2f}", f"band_worst_mhz = {worst[1]:.2f}", f"band_worst_dbfs = {worst[2]}"]
    if worst[0] > LIMIT_PCT:
        lines.append(f"* FAILS: the band's worst peak exceeds {LIMIT_PCT}% of full scale")

    # long spectrum
    long = residue.Stage(SPECTRUM_CLOCKS, code, parameters, aperture, delay)
    frequency, amplitude = record.spectrum(long, SPECTRUM_CYCLES, residue.FULL_SCALE_V, 0.3, means)
    decibels = 20 * numpy.log10(numpy.maximum(amplitude, 1e-12) / residue.FULL_SCALE_V)
    inside = (frequency >= 7.5e6) & (frequency <= 12.5e6)
    rms = math.sqrt(numpy.sum(amplitude[inside] ** 2) / 2)
    lines += [
        f"spectrum_tone_mhz = {SPECTRUM_CYCLES * residue.CLOCK_HZ / SPECTRUM_CLOCKS / 1e6:.5f}",
        f"spectrum_inband_rms_pct = {rms / residue.FULL_SCALE_V * 100:.3f}",
        "* largest residue lines, dB below full scale (0.4 V):",
    ]
    for index in numpy.argsort(amplitude)[::-1][:8]:
        lines.append(f"*   {frequency[index] / 1e6:9.4f} MHz  {decibels[index]:7.2f} dBFS")
    return lines


if __name__ == "__main__":
    bench.main("residue_record", records)
