# ============================================================================
# devices.py   core devices found in either form of resonator_core
# ============================================================================
"""Instance names of the schematic's OTA and CMFB devices in the core under test.

The schematic core holds the OTA and the CMFB as subcircuit instances, so a
device is xota.xmt1. The extracted core is flat: Magic names a subcircuit's
inner net xota_tail1 and every device X<number>. A device is found there by
its model and its drain, gate and source nets (drain and source either way
round); merged fingers share their nets, so the first match serves.
"""

import re

from . import ngspice, probe
from .ngspice import SimulationError

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")


def _instances(lines):
    """(name, nets, model) of every instance line, parameters apart."""
    found = []
    for line in lines[1:-1]:
        words = [word for word in line.split("$")[0].split() if "=" not in word]
        if words and words[0].lower().startswith("x"):
            found.append((words[0].lower(), [net.lower() for net in words[1:-1]], words[-1].lower()))
    return found


def _ports(lines):
    return [word.lower() for word in lines[0].split()[2:] if "=" not in word]


def locate(text, path, schematic=None):
    """Instance path inside resonator_core, in the text's form, of the schematic device at path (xota.xmt1)."""
    core = probe.subcircuit(text, "resonator_core")
    block, device = path.lower().split(".")
    if any(name == block for name, _, _ in _instances(core)):
        return path.lower()

    schematic = schematic or ngspice._flatten(ngspice.CIRCUITS / "resonator_core.sp", set())
    parents = {name: (nets, model) for name, nets, model in _instances(probe.subcircuit(schematic, "resonator_core"))}
    if block not in parents:
        raise SimulationError(f"no instance {block} in the schematic resonator_core")
    nets, model = parents[block]
    inner = probe.subcircuit(schematic, model)
    ports = dict(zip(_ports(inner), nets))
    wanted = {name: (nets, kind) for name, nets, kind in _instances(inner)}
    if device not in wanted or wanted[device][1] not in MOS:
        raise SimulationError(f"no transistor {device} in subcircuit {model}")
    drain, gate, source, _ = [ports.get(net, f"{block}_{net}") for net in wanted[device][0]]

    for name, nets, kind in _instances(core):
        if kind == wanted[device][1] and len(nets) == 4 and nets[1] == gate and {nets[0], nets[2]} == {drain, source}:
            return name
    raise SimulationError(f"no {wanted[device][1]} with drain {drain}, gate {gate} and source {source} "
                          "in the extracted resonator_core")


def rewrite(deck, text):
    """The deck with every @n.<...>.xcore.<block>.<device>.<model>[ reference moved to the core in text."""
    pattern = re.compile(r"(@n\.[\w.]*?\.xcore\.)(x\w+\.x\w+)(\.n?sg13_lv_[np]mos\[)", re.I)
    return pattern.sub(lambda match: match[1] + locate(text, match[2]) + match[3], deck)
