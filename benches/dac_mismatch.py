#!/usr/bin/env python3
# ============================================================================
# dac_mismatch.py   weight spread of many DAC elements
# ============================================================================
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from measure import bench, mismatch, ngspice  # noqa: E402

ELEMENTS = 64
SUMMING  = 0.49   # X at its operating point


def circuit_lines():
    # The weight is the settled current, so the elements are held at DC with
    # their latches open (clkd high) and q stepped between two operating
    # points. No latch is bistable there, so each point is unique.
    lines = [
        "vdd     vdd    0  {vdd}",
        "vref    vref   0  {vref}",
        "vq      q      0  0",
        "vclkd   clkd   0  {vdd}",
        "vclkdb  clkdb  0  0",
        "vpd     pd     0  0",
        "vpdb    pdb    0  {vdd}",
        "vset    set    0  0",
        "vclear  clear  0  0",
    ]
    for index in range(ELEMENTS):
        lines += [
            f"xdut{index}  q clkd clkdb pd pdb set clear xp{index} xn{index} vref d{index} vdd 0  dac_element",
            f"vxp{index}  xp{index}  0  {SUMMING}",
            f"vxn{index}  xn{index}  0  {SUMMING}",
        ]
    return lines


def control_lines(vdd):
    lines = []
    for state, level in (("low", 0), ("high", vdd)):
        lines += [f"alter vq dc = {level}", "op"]
        for index in range(ELEMENTS):
            lines += [f"let p{state}{index} = i(vxp{index})", f"let n{state}{index} = i(vxn{index})",
                      f"print p{state}{index} n{state}{index}"]
    return lines


def weights():
    deck = "\n".join([
        "DAC element weights under mismatch",
        mismatch.with_mismatch(ngspice.header()),
        ngspice.circuit("dac_element.sp"),
        *circuit_lines(),
        ".control",
        *control_lines(ngspice.parameter("vdd", 1.2)),
        ".endc",
        ".end",
    ])
    values, _ = ngspice.run("dac_mismatch", deck, ngspice.folder(), minutes=10)
    currents = {name: mismatch.gather(values, name, ELEMENTS) for name in ("plow", "phigh", "nlow", "nhigh")}

    # into xp while q is low, into xn while it is high
    positive = [low - high for low, high in zip(currents["plow"], currents["phigh"])]
    negative = [high - low for low, high in zip(currents["nlow"], currents["nhigh"])]
    both = [p + n for p, n in zip(positive, negative)]

    lines = []
    for label, steps in (("p", positive), ("n", negative), ("", both)):
        mean, sigma = mismatch.spread(steps, max(abs(step) for step in steps))
        if mean <= 0:
            side = label or "differential"
            raise mismatch.ReadingError(f"the mean {side} weight is {mean * 1e6:.2f} uA, not a step up")
        suffix = f"_{label}" if label else ""
        lines.append(f"weight_sigma{suffix}_pct = {100 * sigma / mean:.4f}")
        if not label:
            worst = mismatch.worst(steps)
            lines += [f"weight_mean_ua = {mean * 1e6:.3f}", f"weight_worst_pct = {100 * worst / mean:.4f}"]
    return lines


if __name__ == "__main__":
    bench.main("dac_mismatch", weights)
