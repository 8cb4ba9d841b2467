# ============================================================================
# residue.py   residue waveform of a periodic input
# ============================================================================
"""The stage's output for a coherent tone, in its periodic steady state.

The tone makes a whole number of cycles in N clocks, so the flash decisions,
the DAC's held waveform and the output repeat every N clocks. The output is
the input path's response to the tone plus, for each DAC element, the
Fourier series of its held state through its leg and the stage's
transimpedance from X, images included up to IMAGE_LIMIT_HZ.
"""

import numpy

from . import dac, quantiser, stage
from . import parameters as known

CLOCK_HZ = dac.CLOCK_HZ
PERIOD = dac.PERIOD
FULL_SCALE_V = 0.4
VREF_V = 0.8
IMAGE_LIMIT_HZ = 320e6
OVERSAMPLE = 32

# The DAC subtracts: an element whose comparator lies above its threshold
# drives its p leg to ground and its n leg to vref.
DAC_SIGN = -1.0


class Stage:
    """The stage's responses at one code and corner on the bins of an N-clock record."""

    def __init__(self, clocks, code, parameters=None, aperture=0.0, delay=0.0):
        self.parameters = parameters or known.typical()
        self.clocks = clocks
        self.code = code
        self.aperture = aperture
        self.delay = delay
        points = clocks * OVERSAMPLE
        bins = numpy.arange(1, points // 2)
        frequency = bins * CLOCK_HZ / clocks
        self.bins = bins[frequency <= IMAGE_LIMIT_HZ]
        self.frequency = self.bins * CLOCK_HZ / clocks
        self.points = points
        self.gain = stage.gain(self.frequency, code, self.parameters)
        legs = [dac.leg_admittance(self.parameters, self.frequency, "p" if element < dac.ELEMENTS // 2 else "n")
                for element in range(dac.ELEMENTS)]
        self.legs = numpy.array(legs)
        self.transimpedance = stage.transimpedance(self.frequency, code, self.parameters)
        self.hold = dac.hold(self.frequency, delay)

    def output(self, cycles, amplitude, phase, offsets=None, weights=None):
        """Output waveform over the record (OVERSAMPLE points a clock), and the flash decisions.

        The tone at the pins is amplitude sin(2 pi f t + phase) with f =
        cycles / N times the clock.
        """
        weights = numpy.ones(dac.ELEMENTS) if weights is None else numpy.asarray(weights, float)
        frequency = cycles * CLOCK_HZ / self.clocks
        instants = quantiser.sampling_instants(self.clocks, PERIOD, self.aperture)
        samples = amplitude * numpy.sin(2 * numpy.pi * frequency * instants + phase)
        decided = quantiser.decisions(samples, offsets)

        # DAC: each element's state as a Fourier series on the record's bins
        states = numpy.fft.fft(decided, axis=0) / self.clocks
        series = states[self.bins % self.clocks, :] * self.hold[:, None]
        current = DAC_SIGN * VREF_V / 2 * numpy.sum(series * (self.legs.T * weights), axis=1)
        spectrum = current * self.transimpedance

        # input path
        tone = numpy.flatnonzero(self.bins == cycles)
        if len(tone) != 1:
            raise ValueError(f"{cycles} cycles in {self.clocks} clocks lies outside the record's bins")
        spectrum[tone[0]] += amplitude / 2 * self.gain[tone[0]] * numpy.exp(1j * (phase - numpy.pi / 2))

        full = numpy.zeros(self.points, complex)
        full[self.bins] = spectrum
        waveform = 2 * numpy.real(numpy.fft.ifft(full) * self.points)
        return waveform, decided

    def peak(self, cycles, amplitude, phases, offsets=None, weights=None):
        """Largest |output| over the record and the phases given, as a share of full scale."""
        return max(float(numpy.max(numpy.abs(self.output(cycles, amplitude, phase, offsets, weights)[0])))
                   for phase in phases) / FULL_SCALE_V
