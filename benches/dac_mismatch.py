#!/usr/bin/env python3
# ============================================================================
# dac_mismatch.py   weight spread of many DAC elements
# ============================================================================
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from measure import bench, mismatch, ngspice  # noqa: E402

ELEMENTS = 32
PER_DRIVER = 8
SUMMING = 0.49
LOW_AT = 30e-9
HIGH_AT = 55e-9
STOP = 56e-9


def circuit_lines():
    lines = [
        "vdd     vdd    0  {vdd}",
        "vref    vref   0  {vref}",
        "vclk    clk0   0  pulse(0 {vdd} 10n 100p 100p 12.4n 25n)",
        "vq      q0     0  pwl(0 0 22.5n 0 22.6n {vdd})",
    ]
    for group in range(ELEMENTS // PER_DRIVER):
        lines += [f"xclk{group}  clk0  clkd{group}  vdd  0  driver", f"xq{group}  q0  q{group}  vdd  0  driver"]
    for index in range(ELEMENTS):
        group = index // PER_DRIVER
        lines += [
            f"xdut{index}  q{group}  clkd{group}  0  0  xp{index}  xn{index}  vref  d{index}  vdd  0  dac_element",
            f"vxp{index}  xp{index}  0  {SUMMING}",
            f"vxn{index}  xn{index}  0  {SUMMING}",
        ]
    return lines


def control_lines():
    lines = ["save " + " ".join(f"vxp{index}#branch vxn{index}#branch" for index in range(ELEMENTS)),
             f"tran 50p {STOP:.6g}"]
    for index in range(ELEMENTS):
        lines += [
            f"meas tran plow{index} find i(vxp{index}) at={LOW_AT:.6g}",
            f"meas tran phigh{index} find i(vxp{index}) at={HIGH_AT:.6g}",
            f"meas tran nlow{index} find i(vxn{index}) at={LOW_AT:.6g}",
            f"meas tran nhigh{index} find i(vxn{index}) at={HIGH_AT:.6g}",
        ]
    return lines


def weights():
    place = ngspice.folder()
    drivers = ngspice._flatten(ngspice.ROOT / "benches" / "bench_models.sp", set())
    deck = "\n".join([
        "DAC element weights under mismatch",
        ngspice.header(),
        ngspice.circuit("dac_element.sp"),
        drivers,
        ".options method=gear reltol=1e-4",
        *circuit_lines(),
        ".control",
        *control_lines(),
        ".endc",
        ".end",
    ])
    values, _ = ngspice.run("dac_mismatch", deck, place, minutes=20)
    currents = {name: mismatch.gather(values, name, ELEMENTS) for name in ("plow", "phigh", "nlow", "nhigh")}
    positive = [low - high for low, high in zip(currents["plow"], currents["phigh"])]
    negative = [high - low for low, high in zip(currents["nlow"], currents["nhigh"])]
    both = [p + n for p, n in zip(positive, negative)]
    lines = []
    for label, steps in (("p", positive), ("n", negative), ("", both)):
        mean, sigma = mismatch.spread(steps, max(abs(step) for step in steps))
        if mean <= 0:
            raise mismatch.ReadingError(f"the mean {label or 'differential'} weight is {mean * 1e6:.2f} uA, not a step up")
        suffix = f"_{label}" if label else ""
        lines += [f"weight_mean{suffix}_ua = {mean * 1e6:.3f}", f"weight_sigma{suffix}_pct = {100 * sigma / mean:.4f}"]
    return lines


if __name__ == "__main__":
    bench.main("dac_mismatch", weights)
