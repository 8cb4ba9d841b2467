#!/usr/bin/env python3
# ============================================================================
# stability.py   differential and common-mode loop margins of the resonator
# ============================================================================
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from measure import bench, loop_break  # noqa: E402


def stability():
    return [f"{figure} = {value:.4f}" for figure, value in loop_break.margins("stability").items()]


if __name__ == "__main__":
    bench.main("stability", stability)
