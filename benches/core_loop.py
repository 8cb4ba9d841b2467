#!/usr/bin/env python3
# ============================================================================
# core_loop.py   loop margins of the resonator around the drawn core
# ============================================================================
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from measure import bench, loop_break  # noqa: E402


def core_loop():
    figures = loop_break.margins("core_loop")
    lines = [f"{figure} = {value:.4f}" for figure, value in figures.items()]
    lines.append(f"phase_margin_deg = {figures['dm_phase_margin_deg']:.4f}")
    return lines


if __name__ == "__main__":
    bench.main("core_loop", core_loop)
