#!/usr/bin/env python3
# ============================================================================
# cpu_table.py   CPU-minutes of each testbench over a whole signoff run
# ============================================================================
"""Prints the CPU time of every testbench of one or more signoff runs.

A command testbench prints simulation_cpu_s, the CPU seconds of every
simulation that it waited for, as the last line of its command.log; the flow
testbench prints flow_cpu_s, the CPU seconds of its make run. A deck
testbench's figure is its elapsed time: the ngspice log's own total where it
prints one, or else the time from signoff's command file (run.log.cmd,
written as the run starts) to its log (run.log, written as it ends). For a
single-threaded ngspice run with a core of its own, elapsed time equals CPU
time. Every run folder must give one of these, or the table fails.

    python3 scripts/cpu_table.py build/signoff/hatvane build/signoff/resonator
"""

import pathlib
import re
import sys

COMMAND = re.compile(r"^(?:simulation|flow)_cpu_s = ([0-9.]+)\s*$", re.M)
DECK = re.compile(r"^Total elapsed time \(seconds\) = ([0-9.]+)\s*$", re.M)


class TableError(Exception):
    """A run folder without a CPU figure, or no run at all."""


def run_seconds(folder):
    """CPU seconds of one run folder."""
    command = folder / "command.log"
    if command.exists():
        found = COMMAND.findall(command.read_text(errors="replace"))
        if not found:
            raise TableError(f"{command}: no simulation_cpu_s or flow_cpu_s line")
        return float(found[-1])
    seconds = [float(value) for log in sorted(folder.glob("*.log")) for value in DECK.findall(log.read_text(errors="replace"))]
    if seconds:
        return sum(seconds)
    start, end = folder / "run.log.cmd", folder / "run.log"
    if start.exists() and end.exists() and end.stat().st_mtime >= start.stat().st_mtime:
        return end.stat().st_mtime - start.stat().st_mtime
    raise TableError(f"{folder}: neither a command.log, an ngspice log with its elapsed time, nor a deck run's start and end")


def benches(run):
    """{bench: (runs, CPU seconds)} of one signoff run folder (build/signoff/NAME)."""
    spec = pathlib.Path(run) / "spec"
    if not spec.is_dir():
        raise TableError(f"{spec}: no such folder")
    found = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        folders = sorted(path for path in bench.iterdir() if path.is_dir())
        if folders:
            found[bench.name] = (len(folders), sum(run_seconds(folder) for folder in folders))
    if not found:
        raise TableError(f"{spec}: no testbench ran")
    return found


def table(runs):
    lines = ["| configuration | testbench | runs | CPU-minutes |", "|---|---|---|---|"]
    total = 0.0
    for run in runs:
        for bench, (count, seconds) in benches(run).items():
            lines.append(f"| {pathlib.Path(run).name} | {bench} | {count} | {seconds / 60:.1f} |")
            total += seconds
    lines.append(f"| all | | | {total / 60:.1f} |")
    return "\n".join(lines)


def main(runs):
    if not runs:
        sys.exit("cpu_table: give one or more signoff run folders")
    try:
        print(table(runs))
    except TableError as error:
        sys.exit(f"cpu_table: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
