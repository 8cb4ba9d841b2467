# ============================================================================
# extracted.py   parallel fingers of an extracted netlist merged
# ============================================================================
"""Merge the fingers that a C-only extraction writes as separate devices.

Magic writes every finger of a multi-finger transistor as its own device.
With capacitance-only parasitics the fingers of one device share all four
nets, so each group of identical fingers (same model, nets and sizes, drain
and source taken either way round) is one device with m equal to their
count. The simulated circuit is the same, with a tenth of the devices.
"""

import re

from .ngspice import SimulationError
from .probe import subcircuit

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([afpnuAFPNU]?)[fF]?$")


def _finger(line):
    """(name, model, drain, gate, source, bulk, parameters) of a transistor line, or None."""
    words = line.split()
    if not words or not words[0].lower().startswith("x"):
        return None
    models = [index for index, word in enumerate(words) if word.lower() in MOS]
    if not models:
        return None
    model = models[0]
    if model != 5:
        raise SimulationError(f"transistor line without four nets: {line.strip()}")
    parameters = {}
    for word in words[model + 1:]:
        key, _, value = word.partition("=")
        if not value:
            raise SimulationError(f"unreadable parameter {word!r} in: {line.strip()}")
        parameters[key.lower()] = value
    return (words[0], words[model], *words[1:5], parameters)


def merge_parallel(text, name="resonator_core"):
    """The text with the fingers of subcircuit NAME merged; every other line is kept as it is."""
    lines = subcircuit(text, name)
    kept, groups = [], {}
    for line in lines:
        finger = _finger(line)
        if finger is None:
            kept.append(line)
            continue
        instance, model, drain, gate, source, bulk, parameters = finger
        if drain.lower() > source.lower():
            drain, source = source, drain
            parameters = {SWAPPED.get(key, key): value for key, value in parameters.items()}
        count = float(parameters.pop("m", "1"))
        key = (model.lower(), drain.lower(), gate.lower(), source.lower(), bulk.lower(),
               tuple(sorted(parameters.items())))
        if key not in groups:
            groups[key] = [instance, model, drain, gate, source, bulk, parameters, 0.0]
            kept.append(key)
        groups[key][-1] += count
    merged = []
    for line in kept:
        if isinstance(line, tuple):
            instance, model, drain, gate, source, bulk, parameters, count = groups[line]
            values = " ".join(f"{key}={value}" for key, value in parameters.items())
            merged.append(f"{instance} {drain} {gate} {source} {bulk} {model} {values} m={count:g}")
        else:
            merged.append(line)
    flat = text.replace("\n+", " ").splitlines()
    start = flat.index(lines[0])
    return "\n".join(flat[:start] + merged + flat[start + len(lines):])


def wiring(text, nets):
    """Extracted capacitance in fF from each named net to every other net, from the C lines."""
    scale = {"": 1e15, "a": 1e-3, "f": 1.0, "p": 1e3, "n": 1e6, "u": 1e9}
    totals = {net.lower(): 0.0 for net in nets}
    for line in text.replace("\n+", " ").splitlines():
        words = line.split()
        if not words or words[0][0].lower() != "c":
            continue
        value = VALUE.match(words[3]) if len(words) > 3 else None
        if not value:
            raise SimulationError(f"unreadable capacitor line: {line.strip()}")
        number = float(value[1]) * scale[value[2].lower()]
        for net in {words[1].lower(), words[2].lower()}:
            if net in totals:
                totals[net] += number
    return totals
