# ============================================================================
# loop_break.py   OTA loops of a drawn or schematic core opened for probes
# ============================================================================
"""resonator_core_probed from either form of resonator_core.

The schematic core instantiates the OTA, so measure.probe renames the nets
on its instance line. An extracted core is flat, so the same break is made
device by device: every transistor whose gate is on vgp or vgn (the input
pair) takes its gate from gp or gn, and every transistor whose gate is on
cmc while neither its drain nor its source is (the second-stage sinks, not
the CMFB's own diode) takes it from cmco. Wiring capacitance stays on the
nets as extracted.
"""

import pathlib

from . import extracted, margin, ngspice, probe
from .ngspice import SimulationError

ROOT = pathlib.Path(__file__).resolve().parent.parent

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
BREAKS = {"vgp": "gp", "vgn": "gn", "cmc": "cmco"}
CODES = (0, 31)


def _transistor(line):
    """Words and drain, gate, source, bulk of a transistor line, or None."""
    words = line.split()
    if not words or not words[0].lower().startswith("x"):
        return None
    plain = [word for word in words[1:] if "=" not in word]
    if len(plain) != 5 or plain[-1].lower() not in MOS:
        return None
    return words, [node.lower() for node in plain[:4]]


def _has_ota(lines):
    for line in lines:
        words = [word for word in line.split() if "=" not in word]
        if words and words[0].lower().startswith("x") and words[-1].lower() == "ota":
            return True
    return False


def core(text):
    """resonator_core_probed, with the extra ports gp gn cmco cmc that probe.core gives."""
    lines = probe.subcircuit(text, "resonator_core")
    if _has_ota(lines):
        return probe.core(text)

    moved = {net: 0 for net in BREAKS}
    for index, line in enumerate(lines[1:-1], start=1):
        found = _transistor(line)
        if not found:
            continue
        words, (drain, gate, source, _) = found
        if gate not in BREAKS or (gate == "cmc" and "cmc" in (drain, source)):
            continue
        words[2] = BREAKS[gate]
        lines[index] = " ".join(words)
        moved[gate] += 1
    missing = [net for net, count in moved.items() if count == 0]
    if missing:
        raise SimulationError(f"no transistor gate on {', '.join(missing)} in the flat resonator_core")

    head = lines[0].split()
    ports = [word for word in head[2:] if "=" not in word]
    params = [word for word in head[2:] if "=" in word]
    lines[0] = " ".join(head[:1] + ["resonator_core_probed"] + ports + ["gp", "gn", "cmco", "cmc"] + params)
    lines[-1] = ".ends resonator_core_probed"
    return "\n".join(lines)


def margins(name):
    """Figures of the loop-gain deck (benches/stability_loop.inc) around the core under test.

    The stage's stability testbench and the drawn core's loop testbench run
    this one deck, so both judge the same loops on the same frequency grid.
    """
    circuits = extracted.merge_parallel(ngspice.circuit())
    loops = (ROOT / "benches" / "stability_loop.inc").read_text()
    models = ngspice._flatten(ROOT / "benches" / "bench_models.sp", set())
    deck = "\n".join([
        "resonator loop stability",
        ngspice.header(),
        circuits,
        core(circuits),
        probe.resonator(circuits),
        ngspice.without(models, {"stage_bench"}),
        loops,
        ".end",
    ])
    place = ngspice.folder()
    values, _ = ngspice.run(name, deck, place)
    if "finished" not in values:
        raise SimulationError(f"{name}: the loop-gain runs did not finish")
    return margin.figures(place, CODES)
