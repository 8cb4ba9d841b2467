#!/usr/bin/env python3
# ============================================================================
# calibration.py   model calibration over the RC spread at the corner
# ============================================================================
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from measure import bench, blocks, ngspice, search  # noqa: E402
from model import calibration, oscillation, parameters as known  # noqa: E402


def spread():
    parameters = blocks.measure(ngspice.folder(), corner=ngspice.corner())
    target = search.target()

    # The spread is taken about the nominal RC product, which this corner's
    # own product already moves; its MOS, supply and temperature stay.
    corner_rc = parameters.rc_product(known.typical())
    scales = calibration.about_nominal(corner_rc)
    worst = calibration.sweep(lambda code, rc: oscillation.peak_hz(code, rc, parameters), oscillation.RATIO, target,
                              scales)
    low, high = worst["window"]
    ratio_error, model_error = worst["error_case"]
    return [
        f"* model: RC product {calibration.SPREAD[0]} to {calibration.SPREAD[1]} of nominal in steps of "
        f"{calibration.SPREAD[2]}, ratio R {oscillation.RATIO} +-{calibration.RATIO_ERROR * 100:.1f}%, "
        f"model +-{calibration.MODEL_ERROR * 100:.1f}%, target {target}, {worst['points']} RC points",
        f"corner_rc_product = {corner_rc:.5f}",
        f"landing_low_pct = {low * 100:.4f}",
        f"landing_high_pct = {high * 100:.4f}",
        f"worst_error_rc = {worst['error_rc'] * corner_rc:.6f}",
        f"worst_error_code = {worst['error_code']}",
        f"* worst error with the ratio off by {ratio_error * 100:+.1f}% and the model by {model_error * 100:+.1f}%",
        f"worst_time_rc = {worst['time_rc'] * corner_rc:.6f}",
        f"time_us = {worst['time_s'] * 1e6:.3f}",
        f"error_pct = {worst['error'] * 100:.4f}",
    ]


if __name__ == "__main__":
    bench.main("calibration", spread)
