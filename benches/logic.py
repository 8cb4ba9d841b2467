#!/usr/bin/env python3
# ============================================================================
# logic.py   calibration logic: reset test and self-checking cases
# ============================================================================
import os
import pathlib
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from measure import logic_report  # noqa: E402

RTL = ROOT / "rtl" / "calibration.sv"
RESET_TB = ROOT / "benches" / "calibration_reset_tb.sv"
CASES_MODULE = "calibration_cases"


class SimulationError(Exception):
    """A simulation that did not run to its end."""


def run(command, place, log):
    result = subprocess.run(command, cwd=place, capture_output=True, text=True)
    (place / log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SimulationError(f"{command[0]} exited with {result.returncode}, see {place / log}")
    return result.stdout


def reset_test(place):
    image = place / "reset.vvp"
    run(["iverilog", "-g2012", "-o", str(image), str(RTL), str(RESET_TB)], place, "reset_build.log")
    output = run(["vvp", "-n", str(image)], place, "reset.log")
    return logic_report.reset_unknowns(output), [line for line in output.splitlines() if line.startswith("unknown")]


def cases(place):
    from cocotb_tools.runner import get_runner

    import calibration_cases

    record = place / "cases.json"
    record.unlink(missing_ok=True)
    runner = get_runner("icarus")
    runner.build(sources=[RTL], hdl_toplevel="calibration", build_dir=place / "sim_build",
                 timescale=("1ns", "1ps"), always=True, log_file=place / "cases_build.log")
    environment = {
        "CALIBRATION_RESULTS": str(record),
        "PYTHONPATH": os.pathsep.join([str(ROOT / "benches"), str(ROOT), os.environ.get("PYTHONPATH", "")]),
    }
    runner.test(test_module=CASES_MODULE, hdl_toplevel="calibration", build_dir=place / "sim_build",
                test_dir=place, extra_env=environment, log_file=place / "cases.log", seed=1)
    if not record.exists():
        raise SimulationError(f"the cases wrote no record, see {place / 'cases.log'}")
    return logic_report.case_results(record.read_text(), list(calibration_cases.CASES))


def main():
    place = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    place.mkdir(parents=True, exist_ok=True)
    began = time.process_time(), os.times()
    try:
        unknowns, unknown_lines = reset_test(place)
        results = cases(place)
    except (SimulationError, logic_report.ReportError) as failure:
        sys.exit(f"logic: {failure}")

    lines = unknown_lines + [f"case {name}: {'pass' if not problems else 'MISS ' + '; '.join(problems)}"
                             for name, problems in results]
    failures = sum(1 for _, problems in results if problems)
    spent = os.times()
    cpu = (spent.children_user + spent.children_system) - (began[1].children_user + began[1].children_system)
    cpu += time.process_time() - began[0]
    lines += [
        f"cases = {len(results)}",
        f"bench_failures = {failures}",
        f"reset_unknowns = {unknowns}",
        f"simulation_cpu_s = {cpu:.1f}",
    ]
    print("\n".join(lines))


if __name__ == "__main__":
    main()
