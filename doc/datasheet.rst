.. ==========================================================================
.. datasheet.rst   Hatvane first pipeline stage, datasheet
.. ==========================================================================

Hatvane first pipeline stage
============================

1. Description
--------------

Hatvane is the first stage of a bandpass continuous-time pipeline ADC for an
ultrasound receive channel on IHP SG13G2. It takes the band from 7.5 to
12.5 MHz around 10 MHz, clocked at 40 MS/s, so the band centre sits at fs/4.
A 9-level flash of StrongArm comparators quantises the input on the rising
clock edge and an 8-element resistive DAC, latched half a cycle later,
subtracts that estimate from a delayed copy of the input. The delay is a
single-section RC lattice, matched to the quantiser path at 10 MHz, not at
DC. The residue passes a passive prefilter near fs/2 and a multiple-feedback
bandpass biquad with a Q of 2, which brings the stage gain to 2 at 10 MHz
and keeps the DAC images inside the next stage's range. The biquad is built
around a three-stage feedforward OTA with continuous-time common-mode
feedback.

The lattice cross arms, the prefilter capacitor and the biquad's capacitors
are banks of one cap_cmim unit under one 5-bit code, so a single
calibration sets every RC product of the signal path. At power-up the
calibration logic closes a current-limited transconductor around the
biquad, which then oscillates near its peak, counts clock cycles over 64
oscillation periods for each bit and searches the bank from its most
significant bit. The code is held through every power-down.

The stage is hand-written SPICE on sg13_lv MOS, rppd resistors and
cap_cmim. The resonator core (OTA, CMFB and the four banks) is drawn by a
klayout.db script and simulated as its extracted netlist in every stage
testbench. The calibration logic is synthesisable SystemVerilog.

2. Pin description
------------------

The stage subcircuit ``hatvane`` (circuits/hatvane.sp) has the pins below.

.. list-table::
   :header-rows: 1
   :widths: 16 10 74

   * - Pin
     - Direction
     - Description
   * - inp, inn
     - in
     - Input, 0.8 Vppd differential full scale, common mode 0.6 V
   * - outp, outn
     - out
     - Residue to the next stage, common mode 0.6 V
   * - d7 ... d0
     - out
     - Thermometer code (d0 at the -350 mV threshold), valid after the
       falling clock edge
   * - clk
     - in
     - 40 MHz clock, CMOS levels, 50% duty cycle
   * - pd
     - in
     - Power-down, active high, asynchronous
   * - code4 ... code0
     - in
     - Bank code of the lattice, prefilter and resonator, static outside
       calibration
   * - cal
     - in
     - Closes the calibration transconductor; one side's return follows a
       clock later and gives the start kick
   * - osc
     - out
     - Sign of the residue, sampled by the ninth comparator on the rising
       clock edge while cal is high
   * - vref
     - in
     - 0.8 V DAC and ladder reference
   * - ibias
     - in
     - 20 uA sourced into the pin
   * - vdd, vss
     - supply
     - 1.14 to 1.26 V

The calibration logic (module ``calibration``, rtl/calibration.sv) has the
ports below.

.. list-table::
   :header-rows: 1
   :widths: 16 10 74

   * - Port
     - Direction
     - Description
   * - clk, rst_n
     - in
     - 40 MHz clock, asynchronous active-low reset
   * - start
     - in
     - Rising edge begins a calibration; ignored while one runs
   * - pd
     - in
     - Power-down, caught asynchronously and synchronised inside
   * - osc
     - in
     - Oscillation sign from the stage
   * - code[4:0]
     - out
     - Bank code, held until the next start
   * - cal
     - out
     - Calibration feedback enable to the stage
   * - done, error
     - out
     - Calibration finished; error marks a run that ended without a valid
       result (cal low, code 10000)

3. Electrical characteristics
-----------------------------

The figures below hold at vdd from 1.14 to 1.26 V and -20 to 85 C, with the
bench models described in the README (transducer source of 50 ohm a side,
vref through 10 ohm with 100 pF, the next stage's input network as the
load). Minimum and maximum are taken over the five corners, typical is the
typical corner (tt, 1.2 V, 27 C). Every stage figure is a simulation of the
stage with its resonator core extracted from the layout (capacitance only)
and the other blocks as schematics, from the whole check of this revision
(`.ci/run`, which calls `make check`), unless the line names another run.

.. list-table::
   :header-rows: 1
   :widths: 34 10 10 10 10 8 18

   * - Parameter
     - Limit
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - Stage gain at 10 MHz
     - 1.8 to 2.2
     - 1.902
     - 1.945
     - 1.992
     - V/V
     - gain, extracted core
   * - Resonator peak against 10 MHz, code calibrated at the same
       temperature and supply
     - +-2
     - -1.02
     - -0.21
     - +0.66
     - %
     - tune, extracted core
   * - Peak output, 0 dBFS at 10.167 MHz
     - 80
     - 31.4
     - 34.0
     - 38.5
     - % FS
     - stage, extracted core
   * - Peak output, ten mismatch samples, typical
     - 80
     - 32.1
     -
     - 42.3
     - % FS
     - stage, extracted core
   * - Peak output, 0 dBFS at 7.55 and 12.45 MHz, typical
     -
     -
     - 60.4, 63.7
     -
     - % FS
     - make band-edges
   * - Input-referred noise, 7.5 to 12.5 MHz (.noise estimate)
     - 100
     - 54.5
     - 65.2
     - 78.3
     - uVrms
     - noise, extracted core
   * - Power, 0 dBFS
     - 6 (typ)
     - 3.50
     - 4.28
     - 5.14
     - mW
     - stage, extracted core
   * - Power-down current, fast_hot, code 26
     - 10
     -
     -
     - 9.89
     - uA
     - powerdown, extracted core
   * - Wake-up to 1% settled, worst of three releases
     - 500
     - 316.3
     - 328.5
     - 393.8
     - ns
     - wakeup, extracted core
   * - Differential loop phase margin
     - 45 (min)
     - 50.8
     - 59.7
     - 71.6
     - deg
     - stability, extracted core
   * - Common-mode loop phase margin
     - 45 (min)
     - 52.3
     - 69.5
     - 85.6
     - deg
     - stability, extracted core
   * - Calibration oscillator start-up
     - 2000
     - 211.9
     - 281.8
     - 434.7
     - ns
     - oscillation, extracted core
   * - Settled oscillation over the stage's peak
     - 0.93244 to 0.93806
     - 0.93222
     - 0.93527
     - 0.93845
     -
     - oscillation_ratio, extracted core
   * - Settled oscillation amplitude, peak differential
     - 130 to 170
     - 143.8
     - 148.0
     - 152.0
     - mV
     - oscillation_ratio, extracted core
   * - Calibration time, +-20% RC spread
     - 50
     -
     - 41.69
     - 41.91
     - us
     - calibration, model
   * - Calibration landing error, +-20% RC spread, 0.5 mV input tone
     - +-2
     - -1.84
     - -1.84
     - -1.84
     - %
     - calibration, model
   * - Model against transistors, stage gain at 10 MHz
     - 0.5
     - 0.030
     - 0.069
     - 0.079
     - dB
     - model

The settled oscillation ratio misses its window at fast_cold (code 0) and
fast_hot (code 31), and the noise misses its 70 uVrms stretch limit at
slow_hot and fast_hot.

The model's noise takes the OTA's differential input noise density from
the same block run as its other parameters (measure/blocks.py), a .noise
analysis of the resonator core alone at code 16. Each G node sees the C2
bank to A, which is held at its DC level, and a noiseless copy of R2, and
the core's outputs carry no load beyond the C1 bank. The table below
compares the model at typical on the extracted core's block parameters,
code 13 (model testbench), with the transistor stage's .noise estimate on
the extracted core at the same code (noise testbench), both from the whole
check. Both are printed figures without a limit. Over the corners the model
gives 57.8 to 80.3 uVrms against the transistors' 54.5 to 78.3 uVrms.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure, 7.5 to 12.5 MHz, typical
     - Model
     - Transistors
     - Unit
   * - OTA input noise density at 10 MHz
     - 2.40
     -
     - nV/rtHz
   * - Input-referred noise
     - 68.59
     - 65.15
     - uVrms
   * - OTA's part of the input-referred noise
     - 51.24
     - 44.81
     - uVrms

The model puts the OTA's part 14% above the transistor stage's, where it
is 47.31% of the output noise power, and the whole 5% above. The density
falls from 2.44 nV/rtHz at 7.5 MHz to 2.34 nV/rtHz at 12.5 MHz
(`signoff sim signoff/hatvane.toml model --corner typical`, before the
lattice banks were enlarged, which the core's own run does not see).

4. Calibration
--------------

The calibration tunes the bank once at power-up. While cal is high the
transconductor feeds node A of the biquad from the far output, so the
resonator oscillates at a fixed ratio R below the stage's peak, with its
amplitude held at one set point. The ninth comparator samples the sign of
the output on each rising clock edge and returns it as osc.

The logic runs the sequence below after a rising edge of start.

1. It waits 20 clocks (500 ns) for the stage to wake, then raises cal.
2. It waits for a first full oscillation period, two rising edges of osc
   3 to 6 clocks apart, for at most 80 clocks (2 us). A single step of osc,
   which the comparator's own offset can make at the first clock, does not
   start the search.
3. For each bit from the most significant, it sets the bit, lets 4 periods
   pass, and counts clock cycles over the next 64 rising edges of osc. A
   count above the target means the oscillation is too slow, so the bit is
   cleared.
4. It lowers cal and raises done with the code held.

The code is not re-tuned when the temperature or supply moves after the
calibration, and the peak moves with the RC products. A code held while the
temperature crosses much of the range can leave the +-2% window. A new
rising edge of start tunes the bank again, with the input quiet as for the
first calibration.

A bit that does not finish its count within 768 clocks of its code change,
a count that runs past 512 cycles, or a missing first period ends the
calibration with error and done high, cal low and code 10000. Any pd lowers
cal within three clocks and throws away the bit being measured. pd sets a
flag asynchronously that the clock clears, so a pulse shorter than a clock
is never missed. After pd falls the logic waits 500 ns, raises cal again
and measures the same bit afresh from its first full period.

A bit is kept while its count is at or below the target, so the search
ends on the largest code that is fast enough. The target follows from the
count rule and R and centres the landing window on 10 MHz. R and the target
are parameters of the logic, set once from the model at typical.

The logic's parameters and limits are given below.

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Parameter
     - Value
     - Note
   * - R, settled oscillation over the stage's peak, code 16
     - 0.93525
     - typical, extracted core
   * - Target count (TARGET)
     - 276
     - centres the landing window on 10 MHz
   * - Wake wait before cal rises
     - 20 clocks
     - 500 ns
   * - First-period time-out
     - 80 clocks
     - 2 us
   * - Periods settled, then counted, per bit
     - 4, then 64
     -
   * - Bit watchdog
     - 768 clocks
     -
   * - Count limit
     - 512 cycles
     -

Over a +-20% spread of the RC products, with the ratio off by +-0.3%, the
model off by +-0.2% and an input tone at the quiet-input limit below
pulling the count, each in both signs, the model's calibration takes at
most 41.91 us and lands within -1.84% of 10 MHz (calibration testbench,
model, every corner). Without the tone it lands within -1.68%.

The input must be quiet while cal is high, within 0.5 mV peak differential
at the pins at any frequency. A tone near the oscillation pulls it
(injection locking, Adler's equation). A tone of amplitude V_inj at the
output against the oscillation's V_osc locks the oscillator within
f_osc / (2Q) x V_inj / V_osc of its own frequency, where Q is the loop's
effective Q from its phase slope at the oscillation, and outside that range
the instantaneous frequency stays within the same bound. The count is
therefore pulled furthest by a tone at an edge of the lock range. V_inj is
the stage gain at the tone's frequency times the input, V_osc is taken at
143.7 mV, the lowest settled amplitude over the corners (slow_cold, code
16), and the model takes
Q from the feedback path's phase slope (model/pulling.py). Code 31 is
pulled most, since its stage gain is the highest and its loop Q the
lowest. The limit is set by the 0.32% of the +-2% landing window that the
quiet calibration leaves. The largest tone whose pull fits in that margin
lies near 1 mV, and the limit is rounded down to half of it. The figures
are given below (calibration testbench, model, every corner).

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Figure
     - Value
   * - Quiet-input limit, peak differential at the pins
     - 0.5 mV
   * - Loop Q at the oscillation, code 31, nominal RC product
     - 1.887 to 2.051
   * - Largest pull of the count by a tone at the limit
     - 0.167% to 0.172%
   * - Largest tone whose pull stays within the window left
     - 0.942 to 0.970 mV

The logic testbench holds its landings with a tone at the limit at 7.5, 10
and 12.5 MHz, 50 kHz above the landing code's oscillation and at both
edges of its lock range, with the oscillation's phase pulled by Adler's
equation (``python3 benches/logic.py``, RTL in Icarus).


5. Power-down and wake-up
-------------------------

pd acts at once and asynchronously. In power-down the OTA, the CMFB, the
bias, the ladder, the common-mode divider and the comparator clocks are
off, both switches of every DAC element are open, the resonator's
differential nodes are shorted, and the comparators' output latches and the
DAC latches are set to the mid-scale code. The bank code is an input and is
held by the calibration logic, so the stage wakes on its calibrated code.
The first DAC edge after wake-up latches a fresh flash decision, whatever
the clock's level when pd falls.

The wake-up time runs from the falling pd edge until the differential
output stays within 1% of the amplitude of its steady-state waveform, for a
10 MHz tone at -26 dBFS. The testbench enters power-down while a full-scale
tone holds the DAC at an end code and releases pd at three clock phases,
with the clock high at one release and low at the others. A release counts
only if the output before it stays below 10% of the steady-state amplitude.

6. Layout
---------

The resonator core (OTA, CMFB, the four 5-bit banks and their switches and
drivers) is drawn by layout/resonator_core.py, a klayout.db script that
places IHP's PCells. The OTA's input pair is a one-dimensional common
centroid with dummies. Each bank is a 9 x 9 common-centroid core of unit
cap_cmim capacitors (46 fixed units and 31 switched, each group
point-symmetric about bit 0 at the centre) in a ring of dummy units. Every
port is labelled on Metal4 in the top cell. The core passes the kit's
KLayout DRC with zero errors and matches its schematic in LVS, and every
stage testbench simulates its extracted netlist (capacitance only).

.. image:: resonator_core_layout.png
   :width: 600


7. Typical characteristics
--------------------------

The curves below are made by ``make plots`` (scripts/plots.py) at the
typical corner on the extracted core, and from the model where the title
says so.

The stage's gain from the pins to the residue output at codes 0, 16 and
31, with the clocks held, shows the span of the bank.

.. image:: stage_response.png
   :width: 500

The input-referred noise density is the .noise estimate of the stage with
its clocks held, divided by the stage's gain, over the band.

.. image:: noise_density.png
   :width: 500

The model's peak residue for a 0 dBFS tone across the band, taken over the
sampling phases of each tone, rises towards the band edges, where the
lattice is loaded below its image impedance.

.. image:: residue_band.png
   :width: 500

The wake-up waveform holds three power-down cycles, each entered from a
full-scale tone at an end code and released at a different clock phase.

.. image:: wakeup.png
   :width: 500

The model's calibration at three RC products shows the five trial counts
against the target.

.. image:: calibration_search.png
   :width: 500

8. Limits not met and open items
--------------------------------

The items below stand in signoff/pending with their figures and reasons.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - State
   * - Settled oscillation ratio
     - 0.93222 at fast_cold, code 0, and 0.93845 at fast_hot, code 31,
       against 0.93244 to 0.93806 (R +- 0.3%)
   * - Eight-phase record
     - 35.87% of full scale at exactly 10 MHz against 34.0% from the
       stage testbench's walking tone, 1.9 points apart against 1
   * - Comparator offset sigma
     - 8.2 to 14.6 mV at the +-350 mV thresholds against a 6 mV block
       target; the model puts the 99.87% peak residue at 47.4 to 55.9%
   * - Noise stretch limit
     - 78.3 uVrms at slow_hot and 72.0 at fast_hot against 70
   * - Lattice phase at the searched code
     - +1.15 deg at fast_hot at 1.14 V against a 0.8 deg block target
       (-0.46 to +0.63 deg at the five corners)
   * - Ladder tap error, crossed corner
     - 2.13 mV at fast MOS with slow passives at 85 C against a 2 mV block
       target
