#!/usr/bin/env python3
# ============================================================================
# model.py   model against the transistor stage at the corner
# ============================================================================
import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from measure import bench, calibrate, ngspice, search, spectrum  # noqa: E402
from model import noise, oscillation, stage  # noqa: E402

CODES = (0, 16, 31)


def compare():
    place = ngspice.folder()
    code, trials, parameters = calibrate.model_search(place, noise=True)
    state = calibrate.prime(calibrate.PRIMED, place)
    lines = calibrate.report(code, trials)
    lines.append("* model: block parameters at this corner; transistor: AC of the stage from its pins, clocks held")

    worst = 0.0
    for trial in sorted(set(CODES) | {code}):
        responses = calibrate.response(trial, place, state)
        peak, _ = spectrum.peak(*responses["stage"])
        model_peak = oscillation.peak_hz(trial, parameters=parameters)
        agreement = (model_peak / peak - 1) * 100
        if trial in CODES:
            worst = max(worst, agreement, key=abs)
            lines += [
                f"transistor_peak_mhz_code{trial} = {peak / 1e6:.5f}",
                f"model_peak_mhz_code{trial} = {model_peak / 1e6:.5f}",
                f"peak_agreement_pct_code{trial} = {agreement:.4f}",
                f"model_oscillation_mhz_code{trial} = {oscillation.frequency_hz(trial, parameters=parameters) / 1e6:.5f}",
            ]
        if trial == code:
            transistor_gain = spectrum.interpolate(*responses["stage"], search.CENTRE_HZ)
            model_gain = abs(stage.gain([search.CENTRE_HZ], code, parameters)[0])

    lines += [
        f"peak_agreement_pct = {worst:.4f}",
        f"transistor_gain_10mhz = {transistor_gain:.5f}",
        f"model_gain_10mhz = {model_gain:.5f}",
        f"gain_error_db = {abs(20 * math.log10(model_gain / transistor_gain)):.4f}",
    ]

    # model noise at the searched code
    total, shares = noise.input_referred(code, parameters=parameters)
    lines += [
        "* model noise: resistors at the corner's temperature, OTA density from the block run's .noise of the core",
        f"model_ota_density_nv_10mhz = {parameters.ota_density([search.CENTRE_HZ])[0] * 1e9:.4f}",
        f"model_noise_uvrms = {total:.3f}",
        f"model_ota_noise_uvrms = {shares['ota']:.3f}",
    ]
    return lines


if __name__ == "__main__":
    bench.main("model", compare)
