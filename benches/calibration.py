#!/usr/bin/env python3
# ============================================================================
# calibration.py   model calibration over the RC spread at the corner
# ============================================================================
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from measure import bench, blocks, ngspice, search  # noqa: E402
from model import calibration, oscillation, parameters as known, pulling  # noqa: E402


def spread():
    parameters = blocks.measure(ngspice.folder(), corner=ngspice.corner())
    target = search.target()
    limit = pulling.QUIET_INPUT_LIMIT_MV

    def peak_of(code, rc):
        return oscillation.peak_hz(code, rc, parameters)

    def pull_of(code, rc):
        return pulling.worst_tone(limit, code, parameters, rc).relative

    # The spread is taken about the nominal RC product, which this corner's
    # own product already moves; its MOS, supply and temperature stay.
    corner_rc = parameters.rc_product(known.typical())
    scales = calibration.about_nominal(corner_rc)
    worst = calibration.sweep(peak_of, oscillation.RATIO, target, scales, pull_of)
    low, high = worst["window"]
    ratio_error, model_error, tone = worst["error_case"]

    # tone at the limit, nominal RC product
    nominal = 1 / corner_rc
    strongest_code, strongest = pulling.strongest_tone(limit, parameters=parameters, rc_scale=nominal)
    slope = pulling.loop_phase_slope_s(strongest.free_hz, strongest_code, parameters, nominal)
    bound = pulling.quiet_input_limit_mv(pulling.margin(worst["quiet_error"]), parameters=parameters,
                                         rc_scale=nominal)
    pull_sign = {0: "no tone", 1: "the tone pulling up", -1: "the tone pulling down"}[tone]
    return [
        f"* model: RC product {calibration.SPREAD[0]} to {calibration.SPREAD[1]} of nominal in steps of "
        f"{calibration.SPREAD[2]}, ratio R {oscillation.RATIO} +-{calibration.RATIO_ERROR * 100:.1f}%, "
        f"model +-{calibration.MODEL_ERROR * 100:.1f}%, input tone of {limit:g} mV at its worst frequency "
        f"pulling up, down or absent, target {target}, {worst['points']} RC points",
        f"corner_rc_product = {corner_rc:.5f}",
        f"landing_low_pct = {low * 100:.4f}",
        f"landing_high_pct = {high * 100:.4f}",
        f"worst_error_rc = {worst['error_rc'] * corner_rc:.6f}",
        f"worst_error_code = {worst['error_code']}",
        f"* worst error with the ratio off by {ratio_error * 100:+.1f}%, the model by {model_error * 100:+.1f}% "
        f"and {pull_sign}",
        f"worst_time_rc = {worst['time_rc'] * corner_rc:.6f}",
        f"time_us = {worst['time_s'] * 1e6:.3f}",
        f"quiet_error_pct = {worst['quiet_error'] * 100:.4f}",
        f"* tone at the limit, nominal RC product: strongest pull at code {strongest_code}, "
        f"{strongest.tone_hz / 1e6:.4f} MHz against the oscillation's {strongest.free_hz / 1e6:.4f} MHz, "
        f"loop Q {pulling.quality(strongest.free_hz, slope):.3f}, oscillation {pulling.OSCILLATION_MV:g} mV",
        f"quiet_input_limit_mv = {limit:g}",
        f"tone_pull_pct = {strongest.relative * 100:.4f}",
        f"quiet_input_bound_mv = {bound:.3f}",
        f"error_pct = {worst['error'] * 100:.4f}",
    ]


if __name__ == "__main__":
    bench.main("calibration", spread)
