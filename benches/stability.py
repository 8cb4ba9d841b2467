#!/usr/bin/env python3
# ============================================================================
# stability.py   differential and common-mode loop margins of the resonator
# ============================================================================
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from measure import bench, ngspice, probe  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent


def stability():
    circuits = ngspice.circuit()
    loops = (ROOT / "benches" / "stability_loop.inc").read_text()
    models = ngspice._flatten(ROOT / "benches" / "bench_models.sp", set())
    deck = "\n".join([
        "resonator loop stability",
        ngspice.header(),
        circuits,
        probe.core(circuits),
        probe.resonator(circuits),
        ngspice.without(models, {"stage_bench"}),
        loops,
        ".end",
    ])
    values, _ = ngspice.run("stability", deck)
    missing = [name for name in ("dm_phase_margin_deg", "cm_phase_margin_deg") if name not in values]
    if missing:
        raise ngspice.SimulationError(f"stability: no {', '.join(missing)} printed")
    lines = [f"{name} = {numbers[-1]:.4f}" for name, numbers in values.items()
             if name.startswith(("dm_", "cm_")) and name.endswith(("_deg", "_mhz", "_db")) or "_code" in name]
    return lines


if __name__ == "__main__":
    bench.main("stability", stability)
