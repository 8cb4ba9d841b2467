# ============================================================================
# segments.py   whole-stage transients carried past a stiff stop
# ============================================================================
"""A whole-stage transient now and then stops on a time step too small a few
picoseconds after a clock edge. The instant moves with any change of the run
(a 0.1% change of one bench capacitor, a tolerance, the solver), and a run
resumed there cannot pass it. So the run saves its node voltages at
checkpoints, where the clock is low, and a stopped run goes on from its last
checkpoint in a new run whose sources are shifted by that time. The new run's
operating point holds every named node at its saved voltage (.ic) and solves
the devices' inner nodes from them.
"""

import collections
import math
import pathlib
import re
import sys

import numpy

from . import ngspice

# Checkpoints every four clock periods, 4 ns after a falling clock edge: the
# clock stays low for 8.5 ns more, and a run stops at the first time point
# past a checkpoint, at most its largest step later.
SPACING = 100e-9
PHASE = 4e-9

# Most parts of one run, stopped ones and tight-tolerance reruns included.
# A part that stops before its first checkpoint runs again from its own
# start at the tighter tolerance of ngspice.STIFF.
LIMIT = 6

Part = collections.namedtuple("Part", "name start end")
STOPS = []

RECORDED = re.compile(r"Recorded at simulation time:\s*(\S+)")
STOPPED = re.compile(r"Timestep too small; time = ([-+0-9.eE]+)")


def checkpoints(start, stop, longest, avoid=()):
    """Global checkpoint times after start and clear of the end and of the avoided intervals.

    Each (first, last) in avoid is an interval in which a run must not stop,
    such as a source's ramp; a checkpoint is dropped where its stop could fall
    in one, up to longest after it.
    """
    times = []
    for index in range(math.floor(start / SPACING) + 1, math.ceil(stop / SPACING) + 1):
        time = index * SPACING + PHASE
        if time - start < SPACING / 2 or time + longest >= stop - SPACING / 2:
            continue
        if any(time <= last and time + longest >= first for first, last in avoid):
            continue
        times.append(time)
    return times


def control(transient, start, times, part):
    """Control lines that run the transient with a saved state at each checkpoint.

    After a stop, every later block is skipped, so no state is saved past it
    and the run is not resumed.
    """
    local = [time - start for time in times]
    if not local:
        return [transient]
    lines = [f"stop when time > {local[0]:.9g}", transient]
    for index, time in enumerate(local, 1):
        lines += [
            "let tnow = time[length(time)-1]",
            f"if tnow > {time:.9g}",
            f"  wrnodev {part}_checkpoint{index}.txt",
            "  delete all",
        ]
        if index < len(local):
            lines.append(f"  stop when time > {local[index]:.9g}")
        lines += ["  resume", "end"]
    return lines


def saved(path):
    """(local time, .ic lines) of a state file written by wrnodev."""
    text = pathlib.Path(path).read_text()
    match = RECORDED.search(text)
    lines = [line for line in text.splitlines() if line.lower().startswith(".ic ")]
    if not match or not lines:
        raise ngspice.SimulationError(f"{path}: no saved state in it")
    return float(match[1]), lines


def stopped(log):
    """Local time at which a run stopped on a time step too small."""
    match = STOPPED.search(log)
    if not match:
        raise ngspice.SimulationError("a stopped run's log does not say where it stopped")
    return float(match[1])


def latest(place, part, before):
    """(local time, .ic lines) of the last state that a part saved before it stopped, or None."""
    found = None
    for path in place.glob(f"{part}_checkpoint*.txt"):
        time, lines = saved(path)
        if time < before and (found is None or time > found[0]):
            found = (time, lines)
    return found


def run(name, build, stop, place=None, minutes=30):
    """Run build(start, initial, part) from 0 to stop, going on after each stiff stop.

    build returns the deck of the part that starts at start (its sources
    shifted, its control from control()), with the .ic lines of initial added.
    Returns the parts in order; part i covers start to end in global time,
    and its files carry its name.
    """
    place = pathlib.Path(place or ngspice.folder())
    parts, start, initial, stiff = [], 0.0, [], False
    for count in range(LIMIT):
        part = name if count == 0 else f"{name}_part{count}"
        for old in place.glob(f"{part}_checkpoint*.txt"):
            old.unlink()
        text = build(start, initial, part)
        if stiff:
            text = ngspice.tightened(text)
        try:
            ngspice.run(part, text, place, minutes, retry=False)
        except ngspice.SimulationError as error:
            if "Timestep too small" not in str(error) or stiff:
                raise
            at = stopped((place / f"{part}.log").read_text())
            found = latest(place, part, at)
            STOPS.append(part)
            if found is None:
                stiff = True
                print(f"stiff stop: {part} stopped at {(start + at) * 1e9:.3f} ns before its first checkpoint"
                      f" and runs again at {ngspice.STIFF.split()[-1]}", file=sys.stderr, flush=True)
                continue
            print(f"stiff stop: {part} stopped at {(start + at) * 1e9:.3f} ns and goes on from its checkpoint"
                  f" at {(start + found[0]) * 1e9:.3f} ns", file=sys.stderr, flush=True)
            parts.append(Part(part, start, start + found[0]))
            start, initial = start + found[0], found[1]
            continue
        parts.append(Part(part, start, stop))
        return parts
    raise ngspice.SimulationError(f"{name}: stopped {LIMIT} times on a time step too small")


def stitch(waves, parts, cumulative=()):
    """One waveform from the parts' waveforms, in global time.

    Each wave maps names to arrays with "time" local to its part. A part
    gives the rows from its start up to the next part's start. A cumulative
    column (an integral from the part's own start) is carried on from the
    value that the parts before it reached.
    """
    if len(waves) != len(parts) or not parts:
        raise ValueError("one waveform is needed for each part")
    names = set(waves[0])
    if any(set(wave) != names for wave in waves):
        raise ValueError("the parts' waveforms hold different signals")
    pieces = {name: [] for name in names}
    carried = {name: 0.0 for name in cumulative}
    for index, (wave, part) in enumerate(zip(waves, parts)):
        time = wave["time"] + part.start
        last = index == len(parts) - 1
        keep = (time >= part.start) & ((time <= part.end) if last else (time < part.end))
        if not keep.any():
            raise ValueError(f"part {part.name} holds no point between {part.start:.6g} and {part.end:.6g} s")
        if time[-1] < part.end - 1e-12:
            raise ValueError(f"part {part.name} ends at {time[-1]:.6g} s, before {part.end:.6g} s")
        for name in names:
            values = time if name == "time" else wave[name] + carried.get(name, 0.0)
            pieces[name].append(values[keep])
        for name in cumulative:
            carried[name] += float(numpy.interp(part.end - part.start, wave["time"], wave[name]))
    return {name: numpy.concatenate(piece) for name, piece in pieces.items()}
