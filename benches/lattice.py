#!/usr/bin/env python3
# ============================================================================
# lattice.py   input-path phase at the searched bank code
# ============================================================================
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from measure import bench, calibrate, lattice, ngspice  # noqa: E402

DECK = ngspice.ROOT / "benches" / "lattice_tb.sp"


def phase():
    code, trials, _ = calibrate.model_search()
    text = lattice.deck(DECK.read_text(), code, ngspice.header(), ngspice.circuit())
    values, _ = ngspice.run("lattice", text)
    return calibrate.report(code, trials) + lattice.figures(values)


if __name__ == "__main__":
    bench.main("lattice", phase)
