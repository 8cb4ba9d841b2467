# ============================================================================
# pulling.py   injection pulling of the calibration oscillation
# ============================================================================
"""An input tone near the calibration oscillation pulls it (Adler).

While cal is high the transconductor feeds node A from the output, and an
input tone reaches A through the lattice, the prefilter and R1. A tone of
amplitude V_inj at the output against the oscillation's V_osc locks the
oscillator over

    df_L = (V_inj / V_osc) / (2 pi dphi/dw),

where dphi/dw is the phase slope of the loop at the oscillation, 2Q / w0.
Outside the lock range the oscillator runs on average at

    f = f_tone - sign(f_tone - f_osc) sqrt((f_tone - f_osc)^2 - df_L^2),

and its instantaneous frequency stays within df_L of f_osc, so a count over
any window is off by at most df_L. That worst is reached with the tone at an
edge of the lock range, f_osc +- df_L.
"""

import dataclasses
import math

import numpy

from . import oscillation, stage
from . import parameters as known

# lowest settled amplitude over the corners, mV peak differential at outp/outn
OSCILLATION_MV = 143.7

# largest input tone while cal is high, mV peak differential at the pins
QUIET_INPUT_LIMIT_MV = 0.5

# landing error allowed of the calibrated centre frequency
BUDGET = 0.02

# relative step of the phase slope's central difference
SLOPE_STEP = 1e-3


class PullingError(ValueError):
    """A pulling figure asked of a missing or garbled input."""


def _positive(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise PullingError(f"{name} {value!r} is not a number") from None
    if not number > 0 or math.isinf(number):
        raise PullingError(f"{name} {value!r} is not a positive finite number")
    return number


# ---------------------------------------------------------------------------
# Adler's equation
# ---------------------------------------------------------------------------

def lock_range_hz(injected_mv, oscillation_mv, phase_slope_s):
    """Half-width of the lock range in Hz, from the phase slope in rad per rad/s."""
    injected = _positive("injected amplitude", injected_mv)
    running = _positive("oscillation amplitude", oscillation_mv)
    slope = _positive("phase slope", phase_slope_s)
    return injected / running / (2 * math.pi * slope)


def counted_hz(tone_hz, free_hz, lock_hz):
    """Average frequency of the oscillator under a tone, the tone's own inside the lock range."""
    tone = _positive("tone frequency", tone_hz)
    free = _positive("free-running frequency", free_hz)
    lock = _positive("lock range", lock_hz)
    offset = tone - free
    if abs(offset) <= lock:
        return tone
    return tone - math.copysign(math.sqrt(offset * offset - lock * lock), offset)


def quality(frequency_hz, phase_slope_s):
    """The loop's effective Q, w0 / 2 times its phase slope."""
    return math.pi * _positive("frequency", frequency_hz) * _positive("phase slope", phase_slope_s)


# ---------------------------------------------------------------------------
# Loop and input path of the model's stage
# ---------------------------------------------------------------------------

def feedback_transimpedance(frequency, code, parameters=None, rc_scale=1.0):
    """Differential output per unit of half-circuit current into A, the pins held: the transconductor's load."""
    half = stage.circuit(frequency, code, parameters, rc_scale)
    half.drive("pin", 0.0)
    half.inject("a", 1.0)
    return -2 * half.solve()["out"]


def phase_slope_s(response, frequency_hz, step=SLOPE_STEP):
    """Magnitude of the phase slope dphi/dw of response(frequencies) at a frequency, in rad per rad/s."""
    frequency = _positive("frequency", frequency_hz)
    sides = numpy.array([frequency * (1 - step), frequency * (1 + step)])
    phase = numpy.unwrap(numpy.angle(response(sides)))
    slope = abs(phase[1] - phase[0]) / (2 * math.pi * (sides[1] - sides[0]))
    if not slope > 0 or math.isinf(slope):
        raise PullingError(f"the phase slope at {frequency:.6g} Hz is {slope!r}")
    return float(slope)


def loop_phase_slope_s(frequency_hz, code, parameters=None, rc_scale=1.0):
    """The loop's phase slope at a frequency.

    The transconductor runs limited, so its current carries no phase of its
    own and the loop's slope is that of the feedback transimpedance.
    """
    return phase_slope_s(lambda frequency: feedback_transimpedance(frequency, code, parameters, rc_scale),
                         frequency_hz)


def input_gain(frequency_hz, code, parameters=None, rc_scale=1.0):
    """Stage gain from the pins to the outputs at a tone's frequency, flash and DAC at mid-scale."""
    return float(abs(stage.gain(_positive("tone frequency", frequency_hz), code, parameters, rc_scale)[0]))


# ---------------------------------------------------------------------------
# Worst tone
# ---------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Pull:
    tone_hz: float
    free_hz: float
    lock_hz: float

    @property
    def relative(self):
        """Largest error of the counted frequency, as a fraction of the free-running one."""
        return self.lock_hz / self.free_hz


def edge(amplitude_mv, code, side, parameters=None, rc_scale=1.0, ratio=oscillation.RATIO,
         oscillation_mv=OSCILLATION_MV, iterations=20):
    """The tone at the lock range's edge above (side +1) or below (side -1) the oscillation of a code.

    The lock range follows the input gain at the tone's own frequency, so
    the edge is found by fixed-point iteration from the gain at the
    oscillation.
    """
    amplitude = _positive("input amplitude", amplitude_mv)
    if side not in (1, -1):
        raise PullingError(f"side {side!r} is neither +1 nor -1")
    parameters = parameters or known.typical()
    free = oscillation.frequency_hz(code, rc_scale, parameters, ratio)
    slope = loop_phase_slope_s(free, code, parameters, rc_scale)
    tone = free
    for _ in range(iterations):
        lock = lock_range_hz(amplitude * input_gain(tone, code, parameters, rc_scale), oscillation_mv, slope)
        moved = free + side * lock
        if abs(moved - tone) <= 1e-9 * free:
            return Pull(moved, free, lock)
        tone = moved
    raise PullingError(f"code {code}: the lock range's edge did not settle in {iterations} steps")


def worst(pulls):
    """The pull with the largest relative error."""
    pulls = list(pulls)
    if not pulls:
        raise PullingError("no pull to take the worst of")
    return max(pulls, key=lambda pull: pull.relative)


def worst_tone(amplitude_mv, code, parameters=None, rc_scale=1.0, ratio=oscillation.RATIO,
               oscillation_mv=OSCILLATION_MV):
    """The tone of a given input amplitude at the frequency that pulls a code's oscillation most."""
    return worst(edge(amplitude_mv, code, side, parameters, rc_scale, ratio, oscillation_mv) for side in (1, -1))


def strongest_tone(amplitude_mv, codes=range(oscillation.TOP_CODE + 1), parameters=None, rc_scale=1.0,
                   oscillation_mv=OSCILLATION_MV):
    """(code, pull) of the code whose oscillation a tone of the given amplitude pulls most, at its worst frequency."""
    codes = list(codes)
    if not codes:
        raise PullingError("no bank code to take the strongest pull at")
    pulls = [worst_tone(amplitude_mv, code, parameters, rc_scale, oscillation_mv=oscillation_mv) for code in codes]
    strongest = worst(pulls)
    return codes[pulls.index(strongest)], strongest


def margin(quiet_error, budget=BUDGET):
    """What the budget leaves of the landing error for a tone's pull."""
    if not isinstance(quiet_error, (int, float)) or not math.isfinite(quiet_error):
        raise PullingError(f"landing error {quiet_error!r} is not a finite number")
    left = _positive("budget", budget) - abs(quiet_error)
    if not left > 0:
        raise PullingError(f"the landing error {quiet_error * 100:+.3f}% leaves none of the {budget * 100:g}% budget")
    return left


def limit_mv(allowed, pull_of, start_mv=1.0, iterations=20):
    """Largest input amplitude in mV whose worst relative pull, pull_of(amplitude), equals allowed.

    The pull is nearly proportional to the amplitude, so the amplitude is
    rescaled by the ratio of allowed to found until it settles.
    """
    allowed = _positive("allowed pull", allowed)
    amplitude = _positive("starting amplitude", start_mv)
    for _ in range(iterations):
        pull = _positive("pull", pull_of(amplitude))
        scaled = amplitude * allowed / pull
        if abs(scaled - amplitude) <= 1e-6 * amplitude:
            return scaled
        amplitude = scaled
    raise PullingError(f"the limit did not settle in {iterations} steps")


def quiet_input_limit_mv(allowed, codes=range(oscillation.TOP_CODE + 1), parameters=None, rc_scale=1.0,
                         oscillation_mv=OSCILLATION_MV):
    """Largest input tone at its worst frequency whose pull of any of the codes stays within allowed."""
    codes = list(codes)
    if not codes:
        raise PullingError("no bank code to take the limit at")
    parameters = parameters or known.typical()

    def pull_of(amplitude):
        return strongest_tone(amplitude, codes, parameters, rc_scale, oscillation_mv)[1].relative

    return limit_mv(allowed, pull_of)
