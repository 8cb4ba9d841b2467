# ============================================================================
# stimulus.py   calibration oscillation as the osc comparator samples it
# ============================================================================
"""The resonator's calibration oscillation and the ninth comparator.

The oscillation runs at the model's settled frequency of the bank code that
the logic applies. Its amplitude grows from the start kick while cal is high
and the stage is powered, up to the set point, and decays at the resonator's
own rate otherwise. An input tone pulls the running oscillation by Adler's
phase equation within its lock range. The comparator takes the sign of the
oscillation plus its offset and any input tone on each rising clock edge
while cal is high, and its output latch is reset low in power-down.
"""

import math

CLOCK_PERIOD_NS = 25.0
PERIODS = 64

# amplitudes, mV peak differential
SET_POINT_MV = 150.0
KICK_MV = 2.0

# Growth from the 2 mV kick to 90 mV in about 800 ns; decay at Q / (pi f0)
# with Q of 2 at 9.6 MHz.
GROWTH_NS = 200.0
DECAY_NS = 66.0

# longest step of the pulled phase
PULL_STEP_NS = 2.5


class StimulusError(Exception):
    """A stimulus or a sampled record that cannot give a count."""


class Tone:
    """Input tone as it reaches the comparator, in mV peak."""

    def __init__(self, frequency_hz, amplitude_mv, phase=0.0):
        self.frequency_hz = frequency_hz
        self.amplitude_mv = amplitude_mv
        self.phase = phase

    def cycles(self, time_ns):
        return self.frequency_hz * time_ns * 1e-9 + self.phase

    def level(self, time_ns):
        return self.amplitude_mv * math.sin(2 * math.pi * self.cycles(time_ns))


class Oscillation:
    """Oscillation of the resonator at frequency_of(code), in Hz.

    advance() integrates phase and amplitude up to a time with the code and
    the running state held since the last call; the caller calls it before
    anything changes. With a tone and lock_of(code), the tone's lock range in
    Hz, the running phase follows Adler's equation

        dphi/dt = f - f_L sin(2 pi (phi - phi_tone)),

    in cycles, so it locks to a tone within f_L and beats with one outside.
    """

    def __init__(self, frequency_of, offset_mv=0.0, growth_ns=GROWTH_NS, tone=None, phase=0.0, lock_of=None):
        if lock_of is not None and tone is None:
            raise StimulusError("a lock range is given without a tone")
        self.frequency_of = frequency_of
        self.offset_mv = offset_mv
        self.growth_ns = growth_ns
        self.tone = tone
        self.lock_of = lock_of
        self.phase = phase
        self.amplitude_mv = 0.0
        self.time_ns = 0.0

    def advance(self, time_ns, code, running):
        span = time_ns - self.time_ns
        if span < 0:
            raise StimulusError(f"time runs back from {self.time_ns} to {time_ns} ns")
        frequency = self.frequency_of(code)
        if not frequency > 0 or math.isinf(frequency):
            raise StimulusError(f"oscillation frequency {frequency!r} Hz at code {code} is not positive and finite")
        if running and self.lock_of is not None:
            self.phase = self._pulled(frequency, self._lock(code), span)
        else:
            self.phase = (self.phase + frequency * span * 1e-9) % 1.0
        if running:
            if self.growth_ns is not None:
                self.amplitude_mv = min(SET_POINT_MV, self.amplitude_mv * math.exp(span / self.growth_ns))
        else:
            self.amplitude_mv *= math.exp(-span / DECAY_NS)
        self.time_ns = time_ns

    def _lock(self, code):
        lock = self.lock_of(code)
        if not lock >= 0 or math.isinf(lock):
            raise StimulusError(f"lock range {lock!r} Hz at code {code} is not finite and non-negative")
        return lock

    def _pulled(self, frequency, lock, span):
        """Phase after span ns of Adler's equation, midpoint steps.

        The lock range is the settled oscillation's, so the tone pulls harder
        than this while the amplitude grows from the kick, within the first
        microsecond of the first bit.
        """
        steps = max(1, math.ceil(span / PULL_STEP_NS))
        step = span / steps
        phase = self.phase

        def rate(at_phase, time_ns):
            return frequency - lock * math.sin(2 * math.pi * (at_phase - self.tone.cycles(time_ns)))

        for index in range(steps):
            time = self.time_ns + index * step
            middle = phase + 0.5 * step * 1e-9 * rate(phase, time)
            phase += step * 1e-9 * rate(middle, time + 0.5 * step)
        return phase % 1.0

    def kick(self):
        """cal rises: one switch closes a clock early and kicks the resonator."""
        if self.growth_ns is None:
            self.amplitude_mv = SET_POINT_MV
        else:
            self.amplitude_mv = max(self.amplitude_mv, KICK_MV)

    def level(self):
        value = self.amplitude_mv * math.sin(2 * math.pi * self.phase) + self.offset_mv
        if self.tone is not None:
            value += self.tone.level(self.time_ns)
        return value

    def decide(self):
        return 1 if self.level() > 0 else 0


def sample(oscillation, code, cycles, start_ns=0.0):
    """Comparator decisions on cycles rising clock edges with cal held high."""
    oscillation.advance(start_ns, code, running=False)
    oscillation.kick()
    decisions = []
    for edge in range(1, cycles + 1):
        oscillation.advance(start_ns + edge * CLOCK_PERIOD_NS, code, running=True)
        decisions.append(oscillation.decide())
    return decisions


def rising_edges(decisions):
    """Indices of the samples at which osc rises."""
    for value in decisions:
        if value not in (0, 1):
            raise StimulusError(f"osc sample {value!r} is neither 0 nor 1")
    return [index for index in range(1, len(decisions)) if decisions[index] and not decisions[index - 1]]


def count(decisions, skip=0, periods=PERIODS):
    """Clock cycles from rising edge number skip to the one periods later."""
    edges = rising_edges(decisions)
    if len(edges) < skip + periods + 1:
        raise StimulusError(f"{len(edges)} rising edges of osc, {skip + periods + 1} needed for a count")
    return edges[skip + periods] - edges[skip]


def frequency_for_count(cycles, periods=PERIODS):
    """Oscillation frequency whose periods span exactly cycles clock cycles."""
    if not cycles > 0:
        raise StimulusError(f"count {cycles!r} is not positive")
    return periods * 1e9 / (cycles * CLOCK_PERIOD_NS)
