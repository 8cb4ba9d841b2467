# ============================================================================
# test_pulling.py   injection pulling of the calibration oscillation
# ============================================================================
import math

import numpy
import pytest

from model import calibration, oscillation, pulling

F0 = 10e6
SLOPE_Q2 = 4 / (2 * math.pi * F0)


def bandpass(centre_hz, q):
    omega = 2 * math.pi * centre_hz

    def response(frequency):
        s = 2j * math.pi * numpy.asarray(frequency, float)
        return s * omega / q / (s * s + s * omega / q + omega * omega)

    return response


# ---------------------------------------------------------------------------
# Adler's equation
# ---------------------------------------------------------------------------

def test_lock_range_of_a_known_tone():
    # 8 mV against 150 mV with Q of 2 at 10 MHz: f0 / (2 Q) x 8 / 150
    assert pulling.lock_range_hz(8.0, 150.0, SLOPE_Q2) == pytest.approx(133333.3, rel=1e-6)
    assert pulling.lock_range_hz(16.0, 150.0, SLOPE_Q2) == pytest.approx(266666.7, rel=1e-6)
    assert pulling.lock_range_hz(8.0, 150.0, 2 * SLOPE_Q2) == pytest.approx(66666.7, rel=1e-6)
    assert pulling.quality(F0, SLOPE_Q2) == pytest.approx(2.0)


def test_counted_frequency_inside_and_outside_the_lock_range():
    assert pulling.counted_hz(10.02e6, F0, 30e3) == 10.02e6
    assert pulling.counted_hz(9.97e6, F0, 30e3) == 9.97e6
    # 50 kHz away with 30 kHz of lock range beats at 40 kHz
    assert pulling.counted_hz(10.05e6, F0, 30e3) == pytest.approx(10.01e6, abs=1e-3)
    assert pulling.counted_hz(9.95e6, F0, 30e3) == pytest.approx(9.99e6, abs=1e-3)
    assert pulling.counted_hz(12e6, F0, 30e3) == pytest.approx(F0 + 30e3 ** 2 / (2 * 2e6), rel=1e-7)


def test_phase_slope_of_a_bandpass_at_its_centre():
    assert pulling.phase_slope_s(bandpass(F0, 2.0), F0) == pytest.approx(SLOPE_Q2, rel=1e-4)
    assert pulling.phase_slope_s(bandpass(F0, 4.0), F0) == pytest.approx(2 * SLOPE_Q2, rel=1e-4)


def test_model_loop_q_is_about_two():
    frequency = oscillation.frequency_hz(16)
    quality = pulling.quality(frequency, pulling.loop_phase_slope_s(frequency, 16))
    assert 1.9 < quality < 2.05


# ---------------------------------------------------------------------------
# Worst tone
# ---------------------------------------------------------------------------

def test_edges_lie_one_lock_range_from_the_oscillation():
    above = pulling.edge(1.0, 16, 1)
    below = pulling.edge(1.0, 16, -1)
    free = oscillation.frequency_hz(16)
    assert above.free_hz == below.free_hz == pytest.approx(free)
    assert above.tone_hz == pytest.approx(free + above.lock_hz, rel=1e-9)
    assert below.tone_hz == pytest.approx(free - below.lock_hz, rel=1e-9)
    slope = pulling.loop_phase_slope_s(free, 16)
    injected = pulling.input_gain(above.tone_hz, 16)
    assert above.lock_hz == pytest.approx(pulling.lock_range_hz(injected, pulling.OSCILLATION_MV, slope), rel=1e-6)
    # gain about 1.87 against 144 mV with Q about 2: about 0.33% a millivolt
    assert 0.0030 < above.relative < 0.0036


def test_pull_is_proportional_to_the_input():
    single = pulling.worst_tone(1.0, 16)
    double = pulling.worst_tone(2.0, 16)
    assert double.relative == pytest.approx(2 * single.relative, rel=0.01)
    louder = pulling.worst_tone(1.0, 16, oscillation_mv=2 * pulling.OSCILLATION_MV)
    assert louder.relative == pytest.approx(single.relative / 2, rel=0.01)


def test_worst_tone_is_the_stronger_edge():
    edges = [pulling.edge(1.0, 16, side) for side in (1, -1)]
    assert edges[0].lock_hz != edges[1].lock_hz
    assert pulling.worst_tone(1.0, 16).lock_hz == max(edge.lock_hz for edge in edges)


def test_worst_in_both_orders():
    weak = pulling.Pull(10.01e6, 10e6, 10e3)
    strong = pulling.Pull(9.98e6, 10e6, 20e3)
    assert pulling.worst([weak, strong]) is strong
    assert pulling.worst([strong, weak]) is strong
    # relative, not absolute: 12 kHz at 5 MHz beats 20 kHz at 10 MHz
    slow = pulling.Pull(5.012e6, 5e6, 12e3)
    assert pulling.worst([strong, slow]) is slow
    assert pulling.worst([slow, strong]) is slow


# ---------------------------------------------------------------------------
# Limit
# ---------------------------------------------------------------------------

def test_margin_left_by_the_budget():
    assert pulling.margin(-0.0168) == pytest.approx(0.0032)
    assert pulling.margin(0.0168) == pytest.approx(0.0032)
    assert pulling.margin(0.01, budget=0.015) == pytest.approx(0.005)


def test_limit_scales_inversely_with_gain():
    def pull_per_mv(gain):
        return lambda amplitude: amplitude * gain * 0.0017

    single = pulling.limit_mv(0.0032, pull_per_mv(1.0))
    assert single == pytest.approx(0.0032 / 0.0017, rel=1e-6)
    assert pulling.limit_mv(0.0032, pull_per_mv(2.0)) == pytest.approx(single / 2, rel=1e-6)
    assert pulling.limit_mv(0.0064, pull_per_mv(1.0)) == pytest.approx(single * 2, rel=1e-6)


def test_limit_of_a_slightly_curved_pull():
    found = pulling.limit_mv(0.003, lambda amplitude: 0.003 * amplitude * (1 + 0.05 * amplitude), start_mv=0.5)
    assert 0.003 * found * (1 + 0.05 * found) == pytest.approx(0.003, rel=1e-5)


def test_model_limit_is_the_margin_over_the_strongest_code():
    codes = (0, 16, 31)
    found = pulling.quiet_input_limit_mv(0.0032, codes)
    strongest = max(pulling.worst_tone(found, code).relative for code in codes)
    assert strongest == pytest.approx(0.0032, rel=1e-5)
    assert 0.8 < found < 1.2
    assert pulling.quiet_input_limit_mv(0.0016, codes) == pytest.approx(found / 2, rel=0.01)


def test_published_limit_lies_below_the_models_typical_bound():
    bound = pulling.quiet_input_limit_mv(pulling.margin(-0.016754), (0, 16, 31))
    assert pulling.QUIET_INPUT_LIMIT_MV < bound


def test_sweep_counts_the_tone_in_both_signs():
    def peak(code, rc):
        return 10e6 * 1.3 / ((1 + 0.02 * code) * rc)

    quiet = calibration.sweep(peak, 1.0, 258, spread=(0.9, 1.1, 0.01))
    toned = calibration.sweep(peak, 1.0, 258, spread=(0.9, 1.1, 0.01), pull_of=lambda code, rc: 0.002)
    assert toned["quiet_error"] == quiet["error"] == quiet["quiet_error"]
    assert toned["window"][0] == pytest.approx(quiet["window"][0] - 0.002, abs=3e-4)
    assert toned["window"][1] == pytest.approx(quiet["window"][1] + 0.002, abs=3e-4)
    assert abs(toned["error"]) > abs(quiet["error"])
    assert toned["error_case"][2] == (1 if toned["error"] < 0 else -1)


# ---------------------------------------------------------------------------
# Missing or garbled inputs
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("bad", [0.0, -1.0, float("nan"), float("inf"), None])
def test_garbled_amplitudes_fail(bad):
    with pytest.raises(pulling.PullingError):
        pulling.lock_range_hz(bad, 150.0, SLOPE_Q2)
    with pytest.raises(pulling.PullingError):
        pulling.lock_range_hz(8.0, bad, SLOPE_Q2)
    with pytest.raises(pulling.PullingError):
        pulling.worst_tone(bad, 16)


@pytest.mark.parametrize("bad", [0.0, -10e6, float("nan"), float("inf")])
def test_garbled_frequencies_fail(bad):
    with pytest.raises(pulling.PullingError):
        pulling.counted_hz(bad, F0, 30e3)
    with pytest.raises(pulling.PullingError):
        pulling.counted_hz(10.05e6, bad, 30e3)
    with pytest.raises(pulling.PullingError):
        pulling.phase_slope_s(bandpass(F0, 2.0), bad)
    with pytest.raises(pulling.PullingError):
        pulling.input_gain(bad, 16)


def test_other_garbled_inputs_fail():
    with pytest.raises(pulling.PullingError):
        pulling.counted_hz(10.05e6, F0, 0.0)
    with pytest.raises(pulling.PullingError):
        pulling.phase_slope_s(lambda frequency: numpy.ones(len(frequency)), F0)
    with pytest.raises(pulling.PullingError):
        pulling.edge(1.0, 16, 0)
    with pytest.raises(pulling.PullingError):
        pulling.worst([])
    with pytest.raises(pulling.PullingError, match="budget"):
        pulling.margin(-0.021)
    with pytest.raises(pulling.PullingError):
        pulling.margin(float("nan"))
    with pytest.raises(pulling.PullingError):
        pulling.margin(None)
    with pytest.raises(pulling.PullingError):
        pulling.limit_mv(0.003, lambda amplitude: 0.0)
    with pytest.raises(pulling.PullingError):
        pulling.quiet_input_limit_mv(0.003, codes=())
    with pytest.raises(ValueError):
        pulling.edge(1.0, 32, 1)


def test_strongest_tone_names_the_code_it_pulls_most():
    codes = (0, 16, 31)
    code, pull = pulling.strongest_tone(1.0, codes)
    pulls = {each: pulling.worst_tone(1.0, each).relative for each in codes}
    assert pull.relative == pytest.approx(max(pulls.values()), rel=1e-12)
    assert code == max(pulls, key=pulls.get)
    assert pulling.strongest_tone(1.0, tuple(reversed(codes)))[0] == code
    with pytest.raises(pulling.PullingError):
        pulling.strongest_tone(1.0, ())
