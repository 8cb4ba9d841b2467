# ============================================================================
# ngspice.py   deck assembly and batch runs for command benches
# ============================================================================
"""Decks for the command benches.

Under signoff, $SIGNOFF_HEADER loads the corner and $SIGNOFF_NETLIST holds the
listed leaf blocks. The parents (hatvane, flash, dac, resonator) come from
circuits/, with every subcircuit that the netlist already defines left out,
because ngspice keeps the first definition it reads. Run by hand, the header
is the typical corner of benches/kit_typical.inc and every block comes from
circuits/.
"""

import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CIRCUITS = ROOT / "circuits"
INCLUDE = re.compile(r"""^\s*\.include\s+['"]?([^'"\s]+)""", re.I | re.M)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.I)
ENDS = re.compile(r"^\s*\.ends\b", re.I)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|doAnalyses: TRAN|"
                   r"no such vector|Unable to open|unknown subckt|is not a valid", re.M)


class SimulationError(Exception):
    """ngspice failed or printed no answer."""


def _flatten(path, seen):
    """Text of a circuit file with its .include files read in, each once."""
    path = path.resolve()
    if path in seen:
        return ""
    seen.add(path)
    lines = []
    for line in path.read_text().splitlines():
        match = INCLUDE.match(line)
        if match:
            lines.append(_flatten(path.parent / match[1], seen))
        else:
            lines.append(line)
    return "\n".join(lines)


def defined(text):
    """Lower-case names of the subcircuits that a text defines."""
    return {match[1].lower() for line in text.splitlines() if (match := SUBCKT.match(line))}


def without(text, names):
    """The text less the subcircuits whose names are given, and less repeated definitions."""
    kept, skipping, seen = [], False, set(names)
    for line in text.splitlines():
        match = SUBCKT.match(line)
        if match:
            name = match[1].lower()
            skipping = name in seen
            seen.add(name)
        if not skipping:
            kept.append(line)
        if ENDS.match(line):
            skipping = False
    return "\n".join(kept)


def circuit(top="hatvane.sp", netlist=None):
    """SPICE text of a top circuit file, taking the leaf blocks from the netlist where one is given."""
    netlist = netlist or os.environ.get("SIGNOFF_NETLIST")
    if netlist:
        leaves = pathlib.Path(netlist).read_text()
        return leaves + "\n" + without(_flatten(CIRCUITS / top, set()), defined(leaves))
    return without(_flatten(CIRCUITS / top, set()), set())


def options():
    """The simulator options of the sign-off configuration, the one place that sets them."""
    configuration = tomllib.loads((ROOT / "signoff" / "hatvane.toml").read_text())
    try:
        return configuration["spice"]["options"]
    except KeyError:
        raise SimulationError("signoff/hatvane.toml sets no [spice] options") from None


def header():
    """Models, temperature, parameters and options of the corner under test."""
    given = os.environ.get("SIGNOFF_HEADER")
    if given:
        return pathlib.Path(given).read_text()
    return _flatten(ROOT / "benches" / "kit_typical.inc", set()) + f"\n.options {options()}\n"


def folder():
    """The run folder: signoff's, or build/bench by hand."""
    place = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "bench")
    place.mkdir(parents=True, exist_ok=True)
    return place


def corner():
    """Name of the corner under test, as signoff gives it."""
    return os.environ.get("SIGNOFF_CORNER", "typical")


def parameter(name, default):
    """A corner parameter that signoff passes as SIGNOFF_<NAME>."""
    return float(os.environ.get(f"SIGNOFF_{name.upper()}", default))


def _spiceinit(place):
    """A start-up file for runs outside signoff, which makes its own."""
    if os.environ.get("SPICE_USERINIT_DIR"):
        return {}
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    if not kit.exists():
        raise SimulationError(f"no ngspice start-up file at {kit}")
    init = place / "spiceinit"
    init.mkdir(exist_ok=True)
    (init / ".spiceinit").write_text(kit.read_text() + "\nset num_threads=1\n")
    return {"SPICE_USERINIT_DIR": str(init), "PDK": "ihp-sg13g2"}


def run(name, body, place=None, minutes=30, retry=True):
    """Run one deck and return {name: [values]} of its 'name = value' lines, and the log text.

    A run that stops on a time step too small is run once more at a relative
    tolerance of 1e-4, which the kit's MOS models often need at a sharp edge.
    The retry is announced on stderr and counted in RETRIES, because it costs
    about twice the CPU time. With retry False the stop is raised instead.
    """
    try:
        return _run(name, body, place, minutes)
    except SimulationError as error:
        if not retry or "Timestep too small" not in str(error) or TIGHT.search(body):
            raise
    RETRIES.append(name)
    first = pathlib.Path(place or folder()) / f"{name}.log"
    if first.exists():
        first.replace(first.with_name(f"{name}_stiff.log"))
    print(f"stiff retry: {name} stopped on a time step too small and runs again at reltol 1e-4 "
          f"(first log kept as {name}_stiff.log)", file=sys.stderr, flush=True)
    return _run(name, tightened(body), place, minutes)


def tightened(body):
    """The deck at the tighter relative tolerance of STIFF."""
    return body.replace("\n.control\n", f"\n{STIFF}\n.control\n", 1)


STIFF = ".options reltol=1e-4"
TIGHT = re.compile(r"^\s*\.options?\b.*\breltol\s*=\s*1e-0*4\b", re.I | re.M)
RETRIES = []


def cpu_seconds():
    """User and system CPU seconds of every simulation that this process has waited for."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def _run(name, body, place, minutes):
    place = pathlib.Path(place or folder())
    if not shutil.which("ngspice"):
        raise SimulationError("ngspice is not on the PATH")
    deck = place / f"{name}.sp"
    deck.write_text(body if body.endswith("\n") else body + "\n")
    environment = os.environ | _spiceinit(place) | {"OMP_NUM_THREADS": "1"}
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=place, env=environment, capture_output=True,
                              text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{deck} had not finished after {minutes} minutes") from None
    log = done.stdout + done.stderr
    (place / f"{name}.log").write_text(log)
    if done.returncode != 0 or ERROR.search(log):
        found = ERROR.search(log)
        why = "Timestep too small" if "Timestep too small" in log else found[0].strip() if found else f"exit {done.returncode}"
        raise SimulationError(f"{deck}: ngspice failed ({why}); see {name}.log")
    values = {}
    for line in log.splitlines():
        match = VALUE.match(line)
        if match:
            values.setdefault(match[1].lower(), []).append(float(match[2]))
    return values, log
