# ============================================================================
# netlist.py   instance lines of the stage's subcircuits
# ============================================================================
"""Devices of a subcircuit as the netlist gives them, for the model's reading."""

import dataclasses
import re

from . import probe
from .ngspice import SimulationError

# words that start a parameter list
PARAMETER = re.compile(r"^[A-Za-z_]\w*=")

# number of nodes of each device model the model reads
NODES = {"rppd": 3, "rsil": 3, "cap_cmim": 2, "cparasitic": 2, "sg13_lv_nmos": 4, "sg13_lv_pmos": 4,
         "cap_bank": 14}

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


@dataclasses.dataclass
class Device:
    name: str
    nodes: tuple
    model: str
    parameters: dict


def number(text):
    """A SPICE number with its scale suffix; braces and expressions fail."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", text.strip().lower())
    if not match:
        raise SimulationError(f"not a plain number: {text!r}")
    return float(match[1]) * SUFFIX.get(match[2] or "", 1.0)


def body(text, name):
    """Lines of subcircuit NAME without its .subckt and .ends lines, continuations joined."""
    return probe.subcircuit(text, name)[1:-1]


def devices(text, name):
    """Every subcircuit instance of subcircuit NAME whose model the model reads."""
    found = []
    for line in body(text, name):
        words = line.split("$")[0].split()
        if not words or not words[0].lower().startswith("x"):
            continue
        plain = [word for word in words[1:] if not PARAMETER.match(word)]
        model = plain[-1].lower()
        if model not in NODES:
            continue
        nodes = tuple(word.lower() for word in plain[:-1])
        if len(nodes) != NODES[model]:
            raise SimulationError(f"{name}: {words[0]} has {len(nodes)} nodes, {model} takes {NODES[model]}")
        parameters = {}
        for word in words[1:]:
            if PARAMETER.match(word):
                key, _, value = word.partition("=")
                parameters[key.lower()] = value
        found.append(Device(words[0].lower(), nodes, model, parameters))
    return found


def between(found, model, first, second):
    """The devices of a model whose first two nodes are the given nets, either way round."""
    return [device for device in found if device.model == model and {device.nodes[0], device.nodes[1]} == {first, second}]


def one(found, model, first, second, where):
    matches = between(found, model, first, second)
    if len(matches) != 1:
        raise SimulationError(f"{where}: expected one {model} between {first} and {second}, found {len(matches)}")
    return matches[0]


def wire(found, node):
    """Estimated wire capacitance on a net, in F."""
    return sum(number(device.parameters["c"]) for device in found
               if device.model == "cparasitic" and node in device.nodes[:1])


# ---------------------------------------------------------------------------
# Banks of an extracted core
# ---------------------------------------------------------------------------

BANK_PORTS = ("plus", "minus") + tuple(f"gate{bit}" for bit in range(5)) + tuple(f"gateb{bit}" for bit in range(5)) + ("vdd", "vss")


def extracted_bank(text, name, plus, minus):
    """A subcircuit with cap_bank's ports holding one bank of an extracted, flat subcircuit NAME.

    The bank is every cap_cmim unit from plus to minus or to a bit's bottom
    plate, every switch on a bottom plate and every extracted capacitance on
    a bottom plate or from plus to minus. A bottom plate is a net that a
    unit joins to plus and a switch joins to minus. Nets that are none of
    these nor a port are taken to vss.
    Returns (subcircuit name, text).
    """
    lines = [line.split("$")[0].split() for line in body(text, name)]
    lines = [words for words in lines if words]
    units, switches, wires = [], [], []
    for words in lines:
        kind = words[0][0].lower()
        if kind == "x" and len(words) > 5 and words[5].lower() in ("sg13_lv_nmos", "sg13_lv_pmos"):
            switches.append(words)
        elif kind == "x" and len(words) > 3 and words[3].lower() == "cap_cmim":
            units.append(words)
        elif kind == "c" and len(words) >= 4:
            wires.append(words)

    plates = {words[2].lower() if words[1].lower() == plus else words[1].lower()
              for words in units if plus in (words[1].lower(), words[2].lower())} - {plus, minus}
    bottoms = {net for net in plates
               if any(net in (words[1].lower(), words[3].lower()) and minus in (words[1].lower(), words[3].lower())
                      for words in switches)}
    if not bottoms:
        raise SimulationError(f"{name}: no bank bottom plate between {plus} and {minus}")

    ports = {plus: "plus", minus: "minus"} | {port: port for port in BANK_PORTS[2:]}

    def net(word):
        word = word.lower()
        return ports.get(word, word if word in bottoms else "vss")

    kept = []
    for words in units:
        ends = {words[1].lower(), words[2].lower()}
        if plus in ends and ends & (bottoms | {minus}) and len(ends) == 2:
            kept.append(" ".join([words[0], net(words[1]), net(words[2])] + words[3:]))
    for words in switches:
        if {words[1].lower(), words[3].lower()} & bottoms:
            kept.append(" ".join([words[0]] + [net(word) for word in words[1:5]] + words[5:]))
    for words in wires:
        ends = {words[1].lower(), words[2].lower()}
        if ends & bottoms or ends == {plus, minus}:
            kept.append(" ".join([words[0], net(words[1]), net(words[2])] + words[3:]))
    gates = {word.lower() for words in switches if {words[1].lower(), words[3].lower()} & bottoms for word in words[2:3]}
    if not gates <= set(BANK_PORTS[2:12]):
        raise SimulationError(f"{name}: the bank from {plus} to {minus} has switch gates {sorted(gates)}, "
                              "expected gate0 to gate4 and gateb0 to gateb4")
    subcircuit = f"extracted_bank_{plus}_{minus}"
    return subcircuit, "\n".join([f".subckt {subcircuit} " + " ".join(BANK_PORTS), *kept, f".ends {subcircuit}"])
