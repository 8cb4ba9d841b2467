# ============================================================================
# supplies.py   supply current of each block instance
# ============================================================================
"""Copies of a circuit whose block instances draw their supply through ammeters.

Each named instance of a subcircuit gets its own copy of a supply net, fed
from the shared one through a 0 V source, so the source's branch current is
that instance's current from the supply. The copy changes nothing else.
"""

import re

from .ngspice import SimulationError
from .probe import subcircuit


def ammeter(instance, supply):
    """Name of the 0 V source that feeds one instance from one supply."""
    return f"v{supply}_{instance}"


def split(text, name, instances, supply="vdd"):
    """The circuit text with each listed instance of subcircuit name fed through its own ammeter.

    Every instance must exist and must have the supply among its nodes.
    """
    text = text.replace("\n+", " ")
    lines = subcircuit(text, name)
    wanted = {instance.lower() for instance in instances}
    found = set()
    body = [lines[0]]
    for line in lines[1:-1]:
        words = line.split()
        if words and words[0].lower() in wanted:
            nodes = [index for index, word in enumerate(words) if "=" not in word][1:-1]
            hits = [index for index in nodes if words[index].lower() == supply]
            if not hits:
                raise SimulationError(f"{words[0]} in {name} has no {supply} node")
            for index in hits:
                words[index] = f"{supply}_{words[0].lower()}"
            found.add(words[0].lower())
            line = " ".join(words)
        body.append(line)
    missing = wanted - found
    if missing:
        raise SimulationError(f"no instance {', '.join(sorted(missing))} in subcircuit {name}")
    body += [f"{ammeter(instance, supply)} {supply} {supply}_{instance} dc 0" for instance in sorted(found)]
    body.append(lines[-1])
    start = re.search(rf"^\s*\.subckt\s+{re.escape(name)}\s.*$", text, re.I | re.M)
    end = text.find("\n", text.lower().index(lines[-1].strip().lower(), start.start()))
    return text[:start.start()] + "\n".join(body) + (text[end:] if end >= 0 else "\n")


def instances(text, name, supply="vdd"):
    """Names of the subcircuit instances of subcircuit name that have the supply among their nodes."""
    names = []
    for line in subcircuit(text, name)[1:-1]:
        words = line.split()
        if words and words[0].lower().startswith("x"):
            nodes = [word.lower() for word in words if "=" not in word][1:-1]
            if supply in nodes:
                names.append(words[0].lower())
    return names
