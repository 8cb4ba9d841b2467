#!/usr/bin/env python3
# ============================================================================
# comparator_mismatch.py   offset spread of many comparators at four thresholds
# ============================================================================
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from measure import bench, mismatch, ngspice  # noqa: E402

# The cost follows instances times decisions: 128 comparators over five
# clocks take about 5.5 CPU-minutes a corner.
EACH        = 32
COMMON      = 0.6
PER_BUFFER  = 8
PERIOD      = 25e-9
FIRST       = 5e-9
DECISIONS   = 5

# Each span is about six times the offset sigma expected at its thresholds,
# so five decisions resolve every trip to a fifth of a sigma.
SPANS = {0.05: 0.032, -0.05: 0.032, 0.35: 0.064, -0.35: 0.064}

# The trial moves in the millivolt after the falling clock edge, where the
# comparator is resetting and the time step is already short.
SEARCHES = {span: mismatch.Search(span, DECISIONS, first=FIRST, period=PERIOD, start=PERIOD / 2, width=1e-9,
                                  ramp=100e-12)
            for span in sorted(set(SPANS.values()))}
STOP = max(search.settled() for search in SEARCHES.values()) + 1e-9

BUFFER = """
.subckt clock_buffer in out vdd vss
xmp1  mid  in   vdd  vdd  sg13_lv_pmos  w=2u  l=0.13u  ng=1
xmn1  mid  in   vss  vss  sg13_lv_nmos  w=1u  l=0.13u  ng=1
xmp2  out  mid  vdd  vdd  sg13_lv_pmos  w=8u  l=0.13u  ng=4   $ eight comparator clock inputs
xmn2  out  mid  vss  vss  sg13_lv_nmos  w=4u  l=0.13u  ng=2
.ends clock_buffer
"""


def name(threshold):
    return f"{'m' if threshold < 0 else 'p'}{round(abs(threshold) * 1e3)}"


def rate(span):
    return f"rate{round(span * 1e3)}"


def instances():
    return list(enumerate(threshold for threshold in SPANS for _ in range(EACH)))


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + ")"


def circuit_lines():
    lines = [
        "vdd     vdd    0  {vdd}",
        f"vclk    clk0   0  pulse(0 {{vdd}} {FIRST:.6g} 100p 100p {PERIOD / 2 - 100e-12:.6g} {PERIOD:.6g})",
    ]
    lines += [f"v{rate(span)}  {rate(span)}  0  {pwl(search.rate())}" for span, search in SEARCHES.items()]
    for group in range(len(instances()) // PER_BUFFER):
        lines.append(f"xclk{group}  clk0  clk{group}  vdd  0  clock_buffer")

    for index, threshold in instances():
        lines += [
            # trial offset, stepped against the sign of each decision
            # A nanofarad keeps the trial's charge far above chgtol, so that
            # the time step control follows the steps.
            f"ctr{index}   tr{index}  0  1n",
            f"btr{index}   0  tr{index}  i = 1n * v({rate(SPANS[threshold])}) * (1 - 2 * v(out{index}) / v(vdd))",

            # transducer impedance
            f"bsp{index}   sp{index}  0  v = {COMMON} + ({threshold} + v(tr{index})) / 2",
            f"bsn{index}   sn{index}  0  v = {COMMON} - ({threshold} + v(tr{index})) / 2",
            f"rsp{index}   sp{index}  inp{index}  50  noisy=0",
            f"rsn{index}   sn{index}  inn{index}  50  noisy=0",
            f"cpp{index}   inp{index}  0  2p",
            f"cpn{index}   inn{index}  0  2p",

            # ladder tap impedance and decoupling
            f"vthp{index}  tp{index}  0  {COMMON + threshold / 2:.6g}",
            f"vthn{index}  tn{index}  0  {COMMON - threshold / 2:.6g}",
            f"rthp{index}  tp{index}  thp{index}  4k",
            f"rthn{index}  tn{index}  thn{index}  4k",
            f"cthp{index}  thp{index}  0  1p",
            f"cthn{index}  thn{index}  0  1p",

            # comparator, loaded by a DAC latch input
            f"xdut{index}  inp{index} inn{index} thp{index} thn{index} clk{index // PER_BUFFER} vdd vdd"
            f" out{index} outb{index} vdd 0  comparator",
            f"xload{index}  out{index}  load{index}  vdd  0  inverter",
        ]
    return lines


def control_lines():
    lines = ["save " + " ".join(f"tr{index}" for index, _ in instances()), f"tran 1n {STOP:.6g}"]
    lines += [f"meas tran trip{index} find v(tr{index}) at={STOP:.6g}" for index, _ in instances()]
    return lines


def offsets():
    deck = "\n".join([
        "Comparator offsets under mismatch",
        mismatch.with_mismatch(ngspice.header()),
        ngspice.circuit("comparator.sp"),
        BUFFER,

        # Decisions a fraction of a millivolt from the trip point need reltol
        # 1e-4. Against gear at 1e-5 and a 100 ps step, 32 comparators found
        # their trips within 0.5 mV at typical and slow_cold this way, where
        # reltol 2e-4 was off by up to 3.4 mV. The trapezoidal method took
        # 0.73 of gear's CPU time at 1e-4.
        ".options method=trap reltol=1e-4",
        *circuit_lines(),
        ".control",
        *control_lines(),
        ".endc",
        ".end",
    ])
    values, _ = ngspice.run("comparator_mismatch", deck, ngspice.folder(), minutes=20)
    trips = mismatch.gather(values, "trip", len(instances()))

    lines, sigmas = [], []
    for threshold, span in SPANS.items():
        found = [trip for trip, (_, level) in zip(trips, instances()) if level == threshold]
        SEARCHES[span].check(found)
        mean, sigma = mismatch.spread([1e3 * trip for trip in found], 1e3 * abs(threshold))
        sigmas.append(sigma)
        lines += [f"offset_mean_{name(threshold)}_mv = {mean:.3f}", f"offset_sigma_{name(threshold)}_mv = {sigma:.3f}"]
    lines.append(f"offset_sigma_mv = {max(sigmas):.3f}")
    return lines


if __name__ == "__main__":
    bench.main("comparator_mismatch", offsets)
