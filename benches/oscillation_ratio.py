#!/usr/bin/env python3
# ============================================================================
# oscillation_ratio.py   calibration loop zero-phase crossing against the peak
# ============================================================================
import pathlib
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from measure import bench, loop, ngspice, spectrum, testbench  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
CODES = (0, 16, 31)
COARSE = (5.5e6, 19e6, 28)
WINDOW = 0.05
POINTS = 51
DIFFERENCE = {
    "h": "(v(outp)-v(outn))/(v(xbench.xdut.xp)-v(xbench.xdut.xn))",
    "t": "(v(outp)-v(outn))/(v(xbench.xdut.xres.gatep)-v(xbench.xdut.xres.gaten))",
}
LOOP_SOURCES = ("@v.xbench.xdut.xres.vloopp[acmag]", "@v.xbench.xdut.xres.vloopn[acmag]")


def control(vdd):
    start, stop, points = COARSE
    lines = []
    for code in CODES:
        lines += [f"alter vcode{bit} dc={vdd if on else 0}" for bit, on in enumerate(testbench.bits(code))]

        # resonator peak, calibration off
        lines += ["alter vcal dc=0", "alter @vinp[acmag]=0.5", "alter @vinn[acmag]=0.5"]
        lines += [f"alter {source}=0" for source in LOOP_SOURCES]
        lines += [
            f"ac lin {points} {start:.6g} {stop:.6g}",
            f"let coarse = mag({DIFFERENCE['h']})",
            "let centre = vecmax(real(frequency) * (coarse ge vecmax(coarse)))",
            f"let low = centre * {1 - WINDOW}",
            f"let high = centre * {1 + WINDOW}",
            "set low = $&low",
            "set high = $&high",
            f"ac lin {POINTS} $low $high",
            f"let h = {DIFFERENCE['h']}",
            f"wrdata ratio_h{code}.txt h",
        ]

        # loop gain, calibration on, opened at the gates
        lines += [f"alter vcal dc={vdd}", "alter @vinp[acmag]=0", "alter @vinn[acmag]=0"]
        lines += [f"alter {source}=1" for source in LOOP_SOURCES]
        lines += [
            f"ac lin {POINTS} $low $high",
            f"let t = {DIFFERENCE['t']}",
            f"wrdata ratio_t{code}.txt t",
        ]
    lines += ["let settled = 1", "print settled"]
    return "\n".join(lines)


def complex_table(path):
    table = spectrum.read_table(path, 3)
    return table[:, 0], table[:, 1] + 1j * table[:, 2]


def ratio():
    place = ngspice.folder()
    vdd = ngspice.parameter("vdd", 1.2)
    models = ngspice._flatten(ROOT / "benches" / "bench_models.sp", set())
    deck = "\n".join([
        "calibration loop gain against the resonator peak",
        ngspice.header(),
        loop.opened(ngspice.circuit()),
        models,
        ".options gminsteps=0",
        testbench.stage(16, clock=False, cal="dc {vdd}"),
        ".control",
        control(vdd),
        ".endc",
        ".end",
    ])
    values, _ = ngspice.run("ratio", deck, place)
    if "settled" not in values:
        raise ngspice.SimulationError("ratio: the AC runs did not finish")

    lines = ["* loop opened at the transconductor's gates, clock held, schematic"]
    for code in CODES:
        frequency, response = complex_table(place / f"ratio_h{code}.txt")
        peak, height = spectrum.peak(frequency, numpy.abs(response))
        frequency, gain = complex_table(place / f"ratio_t{code}.txt")
        crossing, magnitude = loop.zero_phase(frequency, gain)
        lines += [
            f"peak_mhz_code{code} = {peak / 1e6:.5f}",
            f"oscillation_mhz_code{code} = {crossing / 1e6:.5f}",
            f"loop_gain_code{code} = {magnitude:.4f}",
            f"ratio_code{code} = {crossing / peak:.5f}",
        ]
    lines += [f"frequency_ratio = {line.split('=')[1].strip()}" for line in lines if line.startswith("ratio_code")]
    lines += [f"loop_gain = {line.split('=')[1].strip()}" for line in lines if line.startswith("loop_gain_code")]
    return lines


if __name__ == "__main__":
    bench.main("oscillation_ratio", ratio)
