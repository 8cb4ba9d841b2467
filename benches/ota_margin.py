#!/usr/bin/env python3
# ============================================================================
# ota_margin.py   saturation margins of the core under test
# ============================================================================
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from measure import bench, devices, ngspice  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
INCLUDE = re.compile(r"^\s*\.include\s+\S+\s*$", re.I | re.M)


# The deck names each device by its schematic path; on the extracted core
# every path inside resonator_core is moved to the flat device with the same
# nets, so one deck serves both forms.
def margins():
    deck = (ROOT / "benches" / "ota_margin_tb.sp").read_text()
    title, body = deck.split("\n", 1)
    circuits = ngspice.circuit("resonator.sp")
    models = ngspice._flatten(ROOT / "benches" / "bench_models.sp", set())
    body = devices.rewrite(INCLUDE.sub("", body), circuits)
    if ".control" not in body:
        raise ngspice.SimulationError("ota_margin_tb.sp has no control section")
    text = "\n".join([title, ngspice.header(), circuits, ngspice.without(models, {"stage_bench"}), body])
    values, _ = ngspice.run("ota_margin", text)
    if "worst_margin_v" not in values:
        raise ngspice.SimulationError("ota_margin: no worst_margin_v printed")
    return [f"{name} = {numbers[-1]:.4f}" for name, numbers in values.items() if name.endswith("_v")]


if __name__ == "__main__":
    bench.main("ota_margin", margins)
