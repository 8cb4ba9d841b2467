#!/usr/bin/env python3
# ============================================================================
# comparator_mismatch.py   offset spread of many comparators at four thresholds
# ============================================================================
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from measure import bench, mismatch, ngspice  # noqa: E402

THRESHOLDS = (-0.35, -0.05, 0.05, 0.35)
EACH = 16
COMMON = 0.6
SEARCH = 0.04
ROUNDS = 9
PER_DRIVER = 8
STOP = 46e-9
READ = 45e-9


def name(threshold):
    return f"{'m' if threshold < 0 else 'p'}{round(abs(threshold) * 1e3)}"


def instances():
    return [(index, threshold) for index, threshold in enumerate(t for t in THRESHOLDS for _ in range(EACH))]


def circuit_lines():
    lines = [
        "vdd     vdd    0  {vdd}",
        "vclk    clk0   0  pulse(0 {vdd} 5n 100p 100p 12.4n 25n)",
    ]
    for group in range(len(instances()) // PER_DRIVER):
        lines.append(f"xclk{group}  clk0  clk{group}  vdd  0  driver")
    for index, threshold in instances():
        lines += [
            f"vinp{index}  sp{index}  0  dc {COMMON + threshold / 2:.6g}",
            f"vinn{index}  sn{index}  0  dc {COMMON - threshold / 2:.6g}",
            f"rsp{index}  sp{index}  inp{index}  50  noisy=0",
            f"rsn{index}  sn{index}  inn{index}  50  noisy=0",
            f"cpp{index}  inp{index}  0  2p",
            f"cpn{index}  inn{index}  0  2p",
            f"vthp{index}  tp{index}  0  {COMMON + threshold / 2:.6g}",
            f"vthn{index}  tn{index}  0  {COMMON - threshold / 2:.6g}",
            f"rthp{index}  tp{index}  thp{index}  4k",
            f"rthn{index}  tn{index}  thn{index}  4k",
            f"cthp{index}  thp{index}  0  1p",
            f"cthn{index}  thn{index}  0  1p",
            f"xdut{index}  inp{index} inn{index} thp{index} thn{index} clk{index // PER_DRIVER} vdd vdd"
            f" out{index} outb{index} vdd 0  comparator",
            f"xload{index}  out{index}  load{index}  vdd  0  inverter",
        ]
    return lines


def control_lines():
    """Bisection of every comparator's trip point at once, one short transient a round.

    Vectors die with their plot when the next transient starts, so the bounds
    and trials live in shell variables.
    """
    lines = ["save vdd " + " ".join(f"out{index}" for index, _ in instances())]
    for index, threshold in instances():
        lines += [f"set low{index} = {threshold - SEARCH:.6g}", f"set high{index} = {threshold + SEARCH:.6g}"]
    for _ in range(ROUNDS):
        for index, _ in instances():
            lines += [
                f"let trial = ($low{index} + $high{index})/2",
                f"set trial{index} = \"$&trial\"",
                f"let level = {COMMON} + trial/2",
                f"alter vinp{index} dc = $&level",
                f"let level = {COMMON} - trial/2",
                f"alter vinn{index} dc = $&level",
            ]
        lines += [f"tran 50p {STOP:.6g}", f"meas tran supply find v(vdd) at={READ:.6g}", "let half = supply/2"]
        for index, _ in instances():
            lines += [
                f"meas tran decided find v(out{index}) at={READ:.6g}",
                "if decided > half",
                f"  set high{index} = $trial{index}",
                "else",
                f"  set low{index} = $trial{index}",
                "end",
            ]
    for index, _ in instances():
        lines += [f"let trip = ($low{index} + $high{index})/2", f"echo \"trip{index} = $&trip\""]
    return lines


def offsets():
    place = ngspice.folder()
    drivers = ngspice._flatten(ngspice.ROOT / "benches" / "bench_models.sp", set())
    deck = "\n".join([
        "Comparator offsets under mismatch",
        ngspice.header(),
        ngspice.circuit("comparator.sp"),
        drivers,
        ".options method=gear reltol=1e-4",
        *circuit_lines(),
        ".control",
        *control_lines(),
        ".endc",
        ".end",
    ])
    values, _ = ngspice.run("comparator_mismatch", deck, place, minutes=30)
    trips = mismatch.gather(values, "trip", len(instances()))
    lines, sigmas = [], []
    for threshold in THRESHOLDS:
        found = [1e3 * (trip - level) for trip, (_, level) in zip(trips, instances()) if level == threshold]
        edge = [offset for offset in found if abs(offset) > 1e3 * SEARCH * (1 - 2 ** -ROUNDS)]
        if edge:
            raise mismatch.ReadingError(f"{len(edge)} comparators at {name(threshold)} mV trip at the end of the"
                                        f" +-{SEARCH * 1e3:.0f} mV search")
        mean, sigma = mismatch.spread(found, 1e3 * abs(threshold))
        sigmas.append(sigma)
        lines += [f"offset_mean_{name(threshold)}_mv = {mean:.3f}", f"offset_sigma_{name(threshold)}_mv = {sigma:.3f}"]
    lines.append(f"offset_sigma_mv = {max(sigmas):.3f}")
    return lines


if __name__ == "__main__":
    bench.main("comparator_mismatch", offsets)
