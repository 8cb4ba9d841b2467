#!/usr/bin/env python3
# ============================================================================
# flow.py   calibration logic through the stock OpenROAD flow
# ============================================================================
import os
import pathlib
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import flow_report  # noqa: E402

CONFIG = ROOT / "flow" / "config.mk"
CORES = 2
OUTPUTS = ("logs", "objects", "reports", "results")


def main():
    place = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    place.mkdir(parents=True, exist_ok=True)
    for folder in OUTPUTS:
        shutil.rmtree(place / folder, ignore_errors=True)

    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (pathlib.Path(flow_home) / "Makefile").exists():
        sys.exit("flow: FLOW_HOME does not name OpenROAD-flow-scripts")

    # Yosys's abc can hang with a long TMPDIR when TERM is unset.
    environment = dict(os.environ, TMPDIR="/tmp")
    command = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={place}",
               f"NUM_CORES={CORES}", "finish"]
    before = os.times()
    with open(place / "flow.log", "w") as log:
        result = subprocess.run(command, cwd=place, stdout=log, stderr=subprocess.STDOUT, env=environment)
    after = os.times()
    cpu = after.children_user + after.children_system - before.children_user - before.children_system
    if result.returncode != 0:
        print(f"flow_cpu_s = {cpu:.1f}")
        sys.exit(f"flow: make exited with {result.returncode}, see {place / 'flow.log'}")

    logs = place / "logs" / "ihp-sg13g2" / "calibration" / "base"
    reports = place / "reports" / "ihp-sg13g2" / "calibration" / "base"
    try:
        finish = read(logs / "6_report.json")
        setup, hold = flow_report.slacks(finish)
        electrical = flow_report.electrical(finish)
        violations = flow_report.route_violations(read(logs / "5_2_route.json"), read(reports / "5_route_drc.rpt"))
    except flow_report.FlowReportError as failure:
        sys.exit(f"flow: {failure}")

    print("\n".join([
        f"setup_slack_ns = {setup:.4f}",
        f"hold_slack_ns = {hold:.4f}",
        f"route_violations = {violations}",
        *[f"{name} = {count}" for name, count in electrical.items()],
        f"flow_cpu_s = {cpu:.1f}",
    ]))


def read(path):
    if not path.exists():
        raise flow_report.FlowReportError(f"the flow wrote no {path.name}")
    return path.read_text()


if __name__ == "__main__":
    main()
