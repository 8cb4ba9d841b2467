# Hatvane

Hatvane is the first stage of a bandpass continuous-time pipeline ADC for an
ultrasound receive channel on IHP SG13G2. It digitises the band from 7.5 to
12.5 MHz around 10 MHz at 40 MS/s, so the band centre sits at fs/4. A 9-level
flash of StrongArm comparators quantises the input, an 8-element resistive DAC
clocked half a cycle later subtracts that estimate from a delayed copy of the
input, and a multiple-feedback bandpass biquad amplifies the residue by 2 at
10 MHz for the next stage. The delay path is an RC lattice matched to the
quantiser path at 10 MHz, not at DC, and its capacitors, the prefilter's and
the biquad's are one bank of cap_cmim units under one 5-bit code, so that one
calibration holds every RC product of the signal path.

```
                 +-- flash: ladder, 8 StrongArm comparators --> d<7:0> (latched on clk fall)
                 |              | clk rise                  |
 inp/inn --------+-- RC lattice --+-- R_in --+-- X -- prefilter bank --+-- MFB biquad --+--> outp/outn
 (transducer)       (banked C)             |                         (3-stage FF OTA, |    (next stage)
                                           +-- DAC, 8 x 7.2 kohm <----  CMFB, banks)   |
                                               vref or vss, clk fall       ^ code<4:0>  +-- osc comparator --> osc
                                                                          ^ cal (feedback path and kick)
```

## 1. Results

Every figure below comes from one whole check, `.ci/run` on a clean clone
of this revision with an empty HOME (`make check`: `signoff run
signoff/hatvane.toml` at every corner and over ten fixed-seed mismatch
samples of the stage, then `signoff run signoff/resonator.toml`), unless its
line names another run. The check ended SIGNOFF OPEN for hatvane (23 of 24
specification items met, the settled oscillation ratio open in
signoff/pending) and SIGNOFF PASS for resonator; only SIGNOFF PASS is
signed off. Every stage testbench simulates the extracted resonator core
(capacitance only) with the other blocks as schematics, marked "extracted
core" below; "model" marks a figure of the Python model, and "layout" the
drawn core alone. Rows not met, and parts not yet built, stand in
signoff/pending. The datasheet (doc/datasheet.rst) gives the pins, the
calibration sequence and the curves.

| figure | limit | typical | worst over the corners | source | testbench |
|---|---|---|---|---|---|
| resonator peak against 10 MHz at the model's code, calibrated at the same temperature and supply | +-2% | -0.21% (code 13) | -1.02% at fast_cold, +0.66% at slow_cold | extracted core | tune |
| stage gain at 10 MHz | 1.9 to 2.1 at typical, 1.8 to 2.2 over corners | 1.945 | 1.902 (slow_cold) to 1.992 (fast_hot) | extracted core | gain |
| peak stage output, 0 dBFS tone, share of full scale | 80% | 34.0% | 38.5% at slow_cold | extracted core | stage |
| the same over ten mismatch samples at typical | 80% | | 42.3% (sample 9) | extracted core | stage |
| power from vdd, vref and ibias (typical row) | 6 mW | 4.28 mW | | extracted core | stage |
| input-referred noise, 7.5 to 12.5 MHz (.noise estimate) | 100 uVrms (stretch 70) | 65.2 uVrms | 78.3 uVrms at slow_hot | extracted core | noise |
| wake-up to 1% settled from a full-scale entry, worst of three releases | 500 ns | 328.5 ns | 393.8 ns at slow_hot | extracted core | wakeup |
| power-down current at fast_hot, code 26 | 10 uA | | 9.89 uA | extracted core | powerdown |
| differential loop phase margin, worse of codes 0 and 31 | 45 deg | 59.7 deg | 50.8 deg at fast_cold | extracted core | stability |
| common-mode loop phase margin, worse of codes 0 and 31 | 45 deg | 69.5 deg | 52.3 deg at fast_cold | extracted core | stability |
| calibration oscillator start-up, worse of codes 0 and 31 | 2000 ns | 281.8 ns | 434.7 ns at slow_hot | extracted core | oscillation |
| settled oscillation over the stage's peak, codes 0, 16 and 31 | R +- 0.3% (0.93244 to 0.93806) | 0.93401 to 0.93585 | 0.93222 (fast_cold) to 0.93845 (fast_hot), not met | extracted core | oscillation_ratio |
| settled oscillation amplitude, peak differential | 130 to 170 mV | 148.0 to 148.7 mV | 143.8 (slow_cold) to 152.0 mV (fast_hot) | extracted core | oscillation_ratio |
| calibration loop gain at its zero-phase crossing | at least 1.5 | 6.14 to 6.17 | 4.09 at fast_hot | extracted core | oscillation_ratio |
| calibration time over a +-20% RC spread, 0.5 mV input tone included | 50 us | 41.69 us | 41.91 us at slow_hot | model | calibration |
| calibration landing error over a +-20% RC spread, 0.5 mV input tone included | +-2% | -1.84% | -1.84% at fast_cold | model | calibration |
| model against transistors, stage gain at 10 MHz | 0.5 dB | 0.069 dB | 0.079 dB at slow_cold | model, extracted core | model |
| model's stage peak against the transistors', codes 0, 16, 31 | +-0.2% | -0.040% | -0.095% at fast_hot | model, extracted core | model |
| logic testbench, failed checks of 177 cases | 0 | 0 | | RTL in Icarus | logic |
| unknown outputs after reset | 0 | 0 | | RTL in Icarus | logic |
| setup and hold slack, slow and fast corners, 5% derate | at least 0 | 18.32 ns, 0.092 ns | | routed logic | flow |
| router violations | 0 | 0 | | routed logic | flow |
| core's differential loop margin, extracted core alone | 45 deg | | 50.8 deg at fast_cold | layout | core_loop |

The model's search chose codes 13, 2, 3, 26 and 29 at typical, slow_hot,
slow_cold, fast_hot and fast_cold. Every stage run, at the corners and in
the samples, saw all nine flash levels and no wrong flash decision away
from a threshold, with the input at 102.5 to 103.1% of full scale. Two
whole-stage transients stopped on a time step (slow_cold at 939.3 ns and
mismatch sample 2 at 363.3 ns) and went on from their checkpoints. The
noise stretch limit of 70 uVrms is missed at slow_hot (78.3) and fast_hot
(72.0).

The model's noise over 7.5 to 12.5 MHz, at the searched code, takes the
OTA's input density from the block run's .noise of the resonator core (2.40
nV/rtHz at 10 MHz at typical). It gives 68.6 uVrms at typical against the
transistor stage's 65.2, and 57.8 to 80.3 uVrms over the corners against
54.5 to 78.3 (model and noise testbenches in the same check, model on
extracted-core block parameters). At typical the OTA's part is 51.2 uVrms
in the model and 44.8 uVrms in the transistor stage (47.3% of its output
noise power), so the model puts the OTA 14% above the transistors. These
figures are printed with no limit.

The settled ratio misses its window at fast_cold, code 0, and at fast_hot,
code 31, by 0.02 and 0.04% (signoff/pending). R, 0.93525, was measured on
the extracted core at code 16, typical (this check gives 0.93527 there), and
sets the logic's target count, 276.

Records outside the check, each on the extracted core at the model's
code, but run before the calibration transconductor was rebuilt, the
output shorting pair widened and the lattice banks enlarged, unless it says
otherwise:

| record | result | run |
|---|---|---|
| 0 dBFS at 7.55 and 12.45 MHz, typical, code 13, this revision | 60.4% and 63.7% of full scale | `make band-edges` |
| 0 dBFS at exactly 10 MHz, eight sampling phases, typical, code 13, this revision | 35.87% at most (15.5 to 35.9%), against 34.0% from the stage testbench, 1.9 points apart (signoff/pending) | `make eight-phase` |
| crossed corners, every block's shortest testbench (tune, stability and powerdown on the extracted core) | every row met; smallest differential margin 46.4 deg at slow_cold, 1.26 V; power-down 9.25 uA at fast MOS, slow passives, 85 C, 9.11 uA at fast_hot, 1.14 V; ladder tap error 2.13 mV at fast MOS, slow passives, 85 C (target 2 mV) and lattice phase 1.62 deg at fast_hot, 1.14 V (target 0.8 deg; 1.15 deg with the lattice banks 1.2% larger, `signoff sim signoff/hatvane.toml lattice --corner fast_hot --at vdd=1.14`), both in signoff/pending | `make crossed`, before the lattice banks were enlarged |
| peak residue at 99.87% of 1000 mismatch draws, 0 dBFS, 10 MHz | 47.4 to 55.9% over the corners | `make records`, model on schematic block parameters, before the extracted core |
| worst peak residue over band and level | 65.7 to 68.2% over the corners, at the band edges | `make records`, model on schematic block parameters, before the extracted core |

At the crossed corners the comparator's aperture runs from 0.13 ns (fast
MOS, slow passives, 85 C) to 0.65 ns (slow MOS, fast passives, -20 C), and
the prefilter at its fixed code 13 from 20.4 to 30.1 MHz (`make crossed`,
schematic blocks). The ladder's taps miss by the residue of the
comparators' kick at each clock edge, which the string does not settle
within half a clock there (doc/design_failures.rst, section 1).

### Block testbenches

The block testbenches printed the figures below at typical (`make blocks`,
schematic blocks, on the revision before the extracted core entered the
stage). The comparator and DAC figures are those of the nominal sample;
their spread under mismatch is given in the subsection below.

| block figure | target | typical, schematic | testbench |
|---|---|---|---|
| comparator offset, nominal sample | sigma at most 6 mV | -0.30 mV | comparator |
| comparator decision time at 1 mV | 5 ns | 1.11 ns | comparator |
| comparator kickback at the input | 2 mV | 1.27 mV | comparator |
| comparator aperture, input crossing at the pins after the flash clock edge | centred in the lattice | 0.242 ns | comparator |
| ladder tap error, 99 uA from vref | 2 mV | 1.32 mV | ladder |
| DAC element weight error, nominal sample | sigma at most 0.3% | 0.002% | dac_element |
| flash clock edge to 50% of the DAC current, less half a period | centred in the lattice | 0.430 ns | dac_delay |
| input-path phase against the quantiser path at 10 MHz, searched code | 0.8 deg | +0.10 deg at code 13 (gain -0.40%); -0.46 (fast_cold) to +0.63 deg (fast_hot) over the corners, +1.15 deg at fast_hot at 1.14 V; extracted core, `signoff sim signoff/hatvane.toml lattice` at each corner | lattice |
| prefilter corner from a 321 ohm source, code 13 | 20 MHz +- 5% | 24.6 MHz | prefilter |
| clock edge to the flash phase, one clock after the restart | | 0.34 ns | clock |
| skew between the flash and DAC phases | 100 ps | 26 ps | clock |
| stagger of the calibration switches, at cal and after a wake-up | at least one clock | 47.9 ns, 57.8 ns | clock |
| restart after power-down to the first flash phase | | 33.0 ns | clock |

### Comparator and DAC mismatch

Two block testbenches hold many separate instances in one deck, so that
each instance draws its own devices. They switch the kit's corner sections
to their mismatch twins at the header's fixed seed, so one run a corner
gives every draw and each corner sees the same dies. The comparator
testbench (comparator_mismatch) holds 32 comparators at each of the +50,
-50, +350 and -350 mV thresholds. Each one searches its own trip point in
five decisions on a 40 MHz clock, over +-32 mV at the +-50 mV thresholds
and +-64 mV at the +-350 mV ones, to within 1 and 2 mV. The offset is the
trip point less the threshold. The DAC testbench (dac_mismatch) holds 64
elements and takes each one's differential step of settled current
between its two codes from two operating points. Its figures are shares
of the mean step.

The run `make mismatch` (schematic, on an earlier revision whose
comparator and DAC element are those of this one) gave the figures below,
in mV for the offsets. With 32 draws a sigma is known to about 13% and a
mean to about a fifth of the sigma.

| corner | offset at +50 mV, mean / sigma | at -50 mV | at +350 mV | at -350 mV | element weight sigma | worst element | CPU-minutes, comparator / DAC |
|---|---|---|---|---|---|---|---|
| typical | 0.09 / 5.67 | -0.16 / 6.37 | -2.92 / 10.27 | 3.94 / 10.83 | 0.099% | -0.25% | 5.2 / 0.4 |
| slow_hot | -0.16 / 4.93 | -0.53 / 5.76 | -3.30 / 9.24 | 4.18 / 9.67 | 0.099% | -0.26% | 5.7 / 0.4 |
| slow_cold | -0.45 / 4.47 | -0.71 / 5.05 | -3.50 / 8.16 | 4.36 / 8.62 | 0.099% | -0.25% | 6.5 / 0.4 |
| fast_hot | 0.40 / 9.25 | -0.16 / 9.52 | -2.18 / 12.69 | 3.06 / 14.57 | 0.099% | -0.26% | 5.2 / 0.4 |
| fast_cold | 0.10 / 7.05 | -0.53 / 7.65 | -2.55 / 11.24 | 2.94 / 12.30 | 0.099% | -0.25% | 5.2 / 0.4 |

The element weight meets its target of 0.3% sigma at every corner. The
offset sigma misses its target of 6 mV at the +-350 mV thresholds at every
corner, and at -50 mV at typical and at both thresholds of +-50 mV at the
fast corners (signoff/pending: comparator_offset_sigma). The cost
follows the number of comparators times the decisions, and the whole
`make mismatch` took 29.9 CPU-minutes.

## 2. Use

The project needs `signoff`, the sign-off command installed on the
machine, ngspice 45, KLayout with the IHP SG13G2 kit under `$PDK_ROOT`,
Icarus Verilog, Yosys and OpenROAD-flow-scripts under `$FLOW_HOME`, and
Python 3 with NumPy, pytest and cocotb (matplotlib for `make plots`). Only
a run that ends in `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that
everything that failed stands in signoff/pending.

```
make                # the stage's row testbenches at typical, then the results table
make check          # tests, the core's layout and extraction, then signoff run on every configuration
make layout         # build/gds/resonator_core.gds from layout/resonator_core.py
make extract        # the core's extracted netlist with its fingers merged, and its wiring per net
make layout-plot    # doc/resonator_core_layout.png from the GDS
make plots          # the datasheet's curves at typical (doc/*.png)
make model-typical  # model/typical.toml, the model's typical parameters, from block testbenches
make logic          # the calibration logic's testbench and reset test
make flow           # the calibration logic through OpenROAD-flow-scripts
make blocks         # block testbenches at typical, figures without rows
make mismatch       # comparator offset and DAC element weight under mismatch, every corner
make records        # the model's residue records over mismatch, band and level, every corner
make eight-phase    # 0 dBFS at exactly 10 MHz at eight sampling phases, typical
make band-edges     # 0 dBFS at 7.55 and 12.45 MHz, typical
make oscillation-record  # clocked against stopped settled oscillation, and a mismatch sample
make method-check   # stage transient under the sign-off options against the gear reference
make crossed        # shortest testbench of each block at the crossed corners
```

`.ci/run` installs the Python packages and calls `make check`. Every
simulation takes its options from the `[spice]` table of its
configuration; the whole-stage transients add KLU (measure/testbench.py).

## 3. Simulation cost

The CPU time of each row testbench in the whole check of this revision,
summed from signoff's run folders by `python3 scripts/cpu_table.py
build/signoff/hatvane build/signoff/resonator` (the simulation_cpu_s line of
each command testbench, the flow's flow_cpu_s, and for the oscillation deck
the time from its command file to its log, one single-threaded ngspice on a
core of its own):

| configuration | testbench | runs | CPU-minutes |
|---|---|---|---|
| hatvane | calibration | 5 | 1.0 |
| hatvane | flow | 1 | 1.5 |
| hatvane | gain | 5 | 2.2 |
| hatvane | logic | 1 | 0.7 |
| hatvane | model | 5 | 4.1 |
| hatvane | noise | 5 | 2.7 |
| hatvane | oscillation | 5 | 18.7 |
| hatvane | oscillation_ratio | 5 | 23.1 |
| hatvane | powerdown | 1 | 0.7 |
| hatvane | stability | 5 | 3.1 |
| hatvane | stage | 15 | 77.9 |
| hatvane | tune | 5 | 2.3 |
| hatvane | wakeup | 5 | 32.6 |
| resonator | core_loop | 5 | 3.0 |
| all | | | 173.7 |

That is within the budget of 180 CPU-minutes, by 6.3, and the two
configurations' fault runs come on top. The whole `.ci/run` took 27.5
minutes on 8 cores and 181.0 CPU-minutes of user time (`time`). The whole
check of 3754ca3, with the same figures but the OTA's noise run in every
block run, counted 190.4 CPU-minutes. The check of the session before
counted 461.2 CPU-minutes in the same testbenches at the same corners and
samples, and the testbenches that were left alone since (oscillation,
wakeup, stage) fell by the same factor of about 2.4,
which points to the machine rather than to the testbenches; the margin
holds on a machine of this speed only. The block run measures the OTA's
noise only for the model testbench, which took about 4 CPU-seconds out of
every other command testbench's block run. The stage testbench's 15
whole-stage transients, the wake-up's and the two oscillation testbenches
take 87% of the total.

## 4. Testbenches

Each row testbench drives the stage through the bench models of
benches/bench_models.sp: the transducer (0.6 V common mode, 50 ohm
noiseless and 2 pF a side), a PMOS mirror into ibias, two-inverter drivers
with 100 ps edges on every digital pin, the reference through 10 ohm with
100 pF at the pin, and a copy of the next stage's input network as the
load, whose flash is one clocked StrongArm front end with each device
eight times over, so that the next stage's kickback reaches the outputs.
Every stage testbench simulates the extracted resonator core (capacitance
only, fingers merged by make extract) and the other blocks as schematics
with estimated wire loads.

A testbench that needs a bank code runs the model's search first
(measure/calibrate.py): the model's block testbenches at the corner
(measure/blocks.py), the calibration's rule and target applied to the
model's settled oscillation of each trial code (model/oscillation.py),
then one settling run of the stage with the clock stopped that seeds its
operating points. The tune testbench reports the transistor stage's peak
from the pins at that code, with the clocks held.

The oscillation_ratio testbench takes, at codes 0, 16 and 31, the stage's
peak from an AC run, the calibration loop's gain at its zero-phase
crossing, and a settled oscillation: the clock runs until both calibration
switches are closed, then stops low with the flash and DAC at mid-scale,
and the frequency and amplitude are read once two halves of the settled
window agree. The oscillation testbench starts the loop from its kick
alone at codes 0 and 31 and reads the time to 90 mV with regular osc
edges.

The wake-up testbench runs three power-down cycles in one transient. In
each, half a period of full-scale tone takes the flash and the DAC to an
end code, pd rises before the next flash decision and holds for 400 ns
with the clock stopped, and pd falls 0.2, 0.6 and 0.9 clock periods after
a rising edge, with the clock high at the first release and low at the
others. A release is void unless the output before it stays below 10% of
the steady amplitude. The three releases sample three tone phases, not a
searched worst one.

A whole-stage transient now and then stops on a time step too small a few
picoseconds after a clock edge. These transients save every named node
every 100 ns, and a stopped run goes on from its last checkpoint
(measure/segments.py); each stop is printed and listed by `make check`.

The logic testbench (benches/logic.py) runs 171 cocotb cases on Icarus
around the model's oscillation (measure/stimulus.py) and a reset test that
counts unknown outputs. The flow testbench (benches/flow.py) takes
rtl/calibration.sv through OpenROAD-flow-scripts for ihp-sg13g2 with the
slow and fast corners and a 5% derate, and reads slack and violations from
the flow's own reports.

## 5. Files

| folder | contents |
|---|---|
| circuits/ | one subcircuit a file; the leaf blocks are the sign-off cells |
| layout/ | the klayout.db script of the resonator core and its plot |
| rtl/ | the calibration logic, rtl/calibration.sv |
| flow/ | the logic's configuration and constraints for OpenROAD-flow-scripts |
| model/ | the Python model of errors and noise, and its typical parameters |
| benches/ | testbench decks, command testbenches and the logic's cases |
| measure/ | search and measurement code of the command testbenches |
| tests/ | pytest tests of the measurement code and the model; tests/faults holds the planted faults |
| signoff/ | configurations, locked limits and the pending list |
| records/ | configurations of the records outside the check |
| scripts/ | results table, CPU-minutes per testbench, the model's typical parameters, merged extraction, plots |
| doc/ | datasheet, design review, design failures and the curves |
