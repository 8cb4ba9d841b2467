#!/usr/bin/env python3
# ============================================================================
# plots.py   datasheet curves from typical runs and the model
# ============================================================================
# Runs at typical outside signoff, on the extracted core that make extract
# writes, and saves small PNGs in doc/.
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.append(str(ROOT / "benches"))
os.environ.setdefault("SIGNOFF_NETLIST", str(ROOT / "build" / "merged" / "resonator_core.spice"))
os.environ.setdefault("SIGNOFF_DIR", str(ROOT / "build" / "plots"))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot  # noqa: E402
import numpy  # noqa: E402

from measure import calibrate, ngspice, search, spectrum  # noqa: E402

DOC = ROOT / "doc"
CODES = (0, 16, 31)


def figure(title, xlabel, ylabel):
    fig, axes = pyplot.subplots(figsize=(6, 3.6), dpi=100)
    axes.set_title(title, fontsize=10)
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, alpha=0.3)
    return fig, axes


def save(fig, name):
    fig.tight_layout()
    fig.savefig(DOC / name)
    pyplot.close(fig)
    print(f"doc/{name}")


# ---------------------------------------------------------------------------
# Stage response at three codes
# ---------------------------------------------------------------------------
def stage_response(place):
    state = calibrate.prime(calibrate.PRIMED, place)
    fig, axes = figure("Stage gain, typical, extracted core", "frequency (MHz)", "|v(out)/v(in)|")
    for code in CODES:
        frequency, magnitude = calibrate.response(code, place, state)["stage"]
        axes.plot(frequency / 1e6, magnitude, label=f"code {code}")
    axes.axvline(10, color="grey", linewidth=0.8)
    axes.legend()
    save(fig, "stage_response.png")


# ---------------------------------------------------------------------------
# Input-referred noise density
# ---------------------------------------------------------------------------
def noise_density(place):
    import noise as noise_bench

    noise_bench.estimate()
    output = spectrum.read_table(place / "noise_output.txt", 2)
    gain = spectrum.read_table(place / "noise_gain.txt", 3)
    density = output[:, 1] / numpy.hypot(gain[:, 1], gain[:, 2])
    fig, axes = figure("Input-referred noise, typical, .noise estimate", "frequency (MHz)", "nV/rtHz")
    axes.plot(output[:, 0] / 1e6, density * 1e9)
    save(fig, "noise_density.png")


# ---------------------------------------------------------------------------
# Wake-up
# ---------------------------------------------------------------------------
def wakeup_wave(place):
    import wakeup as wakeup_bench

    code, _, _, state = calibrate.calibrated()
    ratio = calibrate.pin_ratio(code, wakeup_bench.TONE_HZ, place)
    cycles = wakeup_bench.schedule()
    wave, _ = wakeup_bench.run(code, state, cycles, wakeup_bench.TONE_PEAK / ratio,
                               wakeup_bench.testbench.FULL_SCALE / ratio, place)
    time, vout, _, pd = wave[:4]
    fig, axes = figure("Wake-up from a full-scale entry, typical", "time (us)", "v(out) differential (mV)")
    axes.plot(time * 1e6, vout * 1e3, linewidth=0.7, label="output")
    axes.plot(time * 1e6, pd / pd.max() * 50, linewidth=0.7, label="pd (scaled)")
    axes.legend()
    save(fig, "wakeup.png")


# ---------------------------------------------------------------------------
# Model: peak residue over the band, and the calibration's search
# ---------------------------------------------------------------------------
def residue_band():
    from model import oscillation, record, residue

    code = search.search(oscillation.frequency_hz)[0]
    clocks = 400
    model = residue.Stage(clocks, code)
    cycles = [bins for bins in range(1, clocks // 2) if 7.5e6 <= bins * residue.CLOCK_HZ / clocks <= 12.5e6]
    peaks = [100 * model.peak(bins, residue.FULL_SCALE_V, record.quarter_phases()) for bins in cycles]
    fig, axes = figure(f"Peak residue at 0 dBFS, typical, code {code} (model)", "input frequency (MHz)",
                       "peak output (% of full scale)")
    axes.plot([bins * residue.CLOCK_HZ / clocks / 1e6 for bins in cycles], peaks)
    axes.axhline(80, color="grey", linewidth=0.8)
    save(fig, "residue_band.png")


def calibration_search():
    from model import calibration, oscillation

    target = oscillation.target_count()
    fig, axes = figure("Calibration search over the RC spread (model, typical)", "trial", "count over 64 periods")
    for rc_scale in (0.85, 1.0, 1.15):
        landing = calibration.search(lambda code: oscillation.frequency_hz(code, rc_scale), target)
        axes.plot(range(1, len(landing.trials) + 1), [cycles for _, _, cycles, _ in landing.trials], marker="o",
                  label=f"RC x {rc_scale:.2f}: code {landing.code}, {landing.time_s * 1e6:.1f} us")
    axes.axhline(target, color="grey", linewidth=0.8)
    axes.set_xticks(range(1, 6))
    axes.legend(fontsize=8)
    save(fig, "calibration_search.png")


if __name__ == "__main__":
    folder = ngspice.folder()
    chosen = set(sys.argv[1:]) or {"response", "noise", "wakeup", "residue", "calibration"}
    if "response" in chosen:
        stage_response(folder)
    if "noise" in chosen:
        noise_density(folder)
    if "wakeup" in chosen:
        wakeup_wave(folder)
    if "residue" in chosen:
        residue_band()
    if "calibration" in chosen:
        calibration_search()
