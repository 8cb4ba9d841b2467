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
of this revision (`make check`: `signoff run signoff/hatvane.toml` on the schematic at
every corner and over ten fixed-seed mismatch samples of the stage, then
`signoff run signoff/resonator.toml` on the drawn core), unless its line
names another run. The stage testbenches simulate the schematic with
estimated wire loads; only the core's loop testbench (core_stability)
simulates the extracted layout, so no row of hatvane.toml is an extracted
figure yet (signoff/pending: extracted_core_in_stage). Rows not met, and
parts not yet built, stand in signoff/pending. That run ended SIGNOFF OPEN
for the stage (every transistor row met; the eight rows of the model and
the calibration logic open) and SIGNOFF PASS for the core.

| figure | limit | typical, schematic | worst over the corners, schematic | testbench |
|---|---|---|---|---|
| resonator peak against 10 MHz at the searched code | +-2% | -1.52% (code 14, 9.848 MHz) | -1.53% at slow_cold | tune |
| stage gain at 10 MHz | 1.9 to 2.1 at typical, 1.8 to 2.2 over corners | 1.976 | 1.947 (slow_cold) to 2.019 (fast_hot) | gain |
| peak stage output, 0 dBFS tone, share of full scale | 80% | 33.1% | 37.4% at fast_hot | stage |
| the same over ten mismatch samples at typical | 80% | | 44.8% (sample 9) | stage |
| power from vdd, vref and ibias (typical row) | 6 mW | 4.29 mW | | stage |
| input-referred noise, 7.5 to 12.5 MHz (.noise estimate) | 100 uVrms (stretch 70) | 63.6 uVrms | 76.6 uVrms at slow_hot | noise |
| wake-up to 1% settled from a full-scale entry, worst of three releases | 500 ns | 331.5 ns | 391.3 ns at slow_hot | wakeup |
| power-down current (the row is at fast_hot) | 10 uA | | 8.50 uA | powerdown |
| differential loop phase margin, worse of codes 0 and 31 | 45 deg | 61.5 deg | 52.5 deg at fast_cold | stability |
| common-mode loop phase margin, worse of codes 0 and 31 | 45 deg | 92.3 deg | 81.9 deg at fast_cold | stability |
| calibration oscillator start-up, worst of codes 0 and 31 | 2000 ns | 188 ns (code 31) | 287 ns at slow_hot | oscillation |
| calibration loop zero-phase crossing over the peak of out over X, codes 0, 16, 31 | 0.995 to 1.005 | 1.0002 to 1.0003 | 0.9990 (fast_hot) to 1.0012 (fast_cold) | oscillation_ratio |
| calibration loop gain at that crossing | at least 1.5 | 2.24 to 2.32 | 2.11 at slow_hot | oscillation_ratio |
| core's differential loop margin, extracted layout | 45 deg | 59.3 deg | 50.4 deg at fast_cold | core_loop (resonator.toml) |

The searched codes were 14, 2, 4, 27 and 29 at typical, slow_hot,
slow_cold, fast_hot and fast_cold. Every stage run, at the corners and in
the samples, saw all nine flash levels and no wrong flash decision away
from a threshold, with the input at 102.5 to 103.0% of full scale (the
source is set from the pin voltage of an AC run); the testbench fails a
run that misses any of these. Before each wake-up release the output was
2.6 to 8.0% of the steady amplitude (void above 10%), against 1.9 to 6.1%
before the next-stage flash joined the load. The noise stretch limit of
70 uVrms is missed at slow_hot (76.6) and fast_hot (71.2). The biquad's
own peak, |v(out)/v(X)|, lies 9.8 to 10.6% above the stage's at the five
corners (tune testbench); the calibration loop sits on that peak, the
interim search on the stage's (signoff/pending: biquad_peak_definition).
The ratio row compares the loop's AC zero-phase crossing with that peak;
a settled transient runs about 1.5% below the crossing
(oscillation_ratio_settled). One stage run, fast_cold, stopped on a time
step too small at 1804.1 ns and went on from its checkpoint at 1704.1 ns.

Against the previous whole check, the lattice was re-centred and the
next-stage flash joined the load. The peak output at typical rose from
28.2% to 33.1%, because the stage testbench's tone lies 167 kHz above
10 MHz, where the re-centred lattice's phase error is 0.82 degrees higher
than at 10 MHz. A least-squares fit of the output's fundamental against
the input's, divided by the stage's AC gain at the tone, gives the phase
mismatch between the paths: -0.07 degrees before the lattice change and
+1.20 degrees after it (by hand, typical, schematic, from the stage runs
on the two lattices without the new load). Carried to 10 MHz with the
lattice's own slope, that is -0.89 degrees before and +0.38 degrees
after, so the change brought the paths closer at 10 MHz but left the
quantiser delay in the stage about 0.11 ns longer than the lattice's
target (signoff/pending: lattice_target_delay).

Noise is shared between the biquad's resistors (51.2% of the output noise
power) and the OTA (46.0%); the DAC, prefilter and lattice take 1.2%,
1.1% and 0.6% (noise testbench, typical). Calibration time and error, the
model's agreement and the logic's figures have no value yet, because the
model and the calibration logic are not built.

The block testbenches print the figures below at typical (`make blocks`,
schematic, run on this revision; the comparator, DAC delay and lattice
figures from `signoff sim signoff/hatvane.toml comparator` and the same for
dac_delay and lattice at each corner, schematic, after the lattice change
below). The comparator and DAC figures are those of the nominal sample;
their spread under mismatch is given in the subsection on mismatch below.

| block figure | target | typical, schematic | testbench |
|---|---|---|---|
| comparator offset, nominal sample | sigma at most 6 mV | -0.30 mV | comparator |
| comparator decision time at 1 mV | 5 ns | 1.11 ns | comparator |
| comparator kickback at the input | 2 mV | 1.27 mV | comparator |
| comparator aperture, input crossing at the pins after the flash clock edge | centred in the lattice | 0.242 ns | comparator |
| ladder tap error, 99 uA from vref | 2 mV | 1.32 mV | ladder |
| DAC element weight error, nominal sample | sigma at most 0.3% | 0.002% | dac_element |
| flash clock edge to 50% of the DAC current, less half a period | centred in the lattice | 0.430 ns | dac_delay |
| input-path phase against the quantiser path at 10 MHz, searched code | 0.8 deg | -0.06 deg at code 14 (gain +0.01%) | lattice |
| prefilter corner from a 321 ohm source, code 13 | 20 MHz +- 5% | 24.6 MHz | prefilter |
| clock edge to the flash phase, one clock after the restart | | 0.34 ns | clock |
| skew between the flash and DAC phases | 100 ps | 26 ps | clock |
| stagger of the calibration switches, at cal and after a wake-up | at least one clock | 47.9 ns, 57.8 ns | clock |
| restart after power-down to the first flash phase | | 33.0 ns | clock |

The aperture is the time after the flash clock edge (clk through 0.6 V)
at which an input crossing the +50 mV trip point at the pins still sets
the decision. The comparator testbench finds it by bisection with a ramp as
steep as a full-scale 10 MHz tone at mid-scale, and averages a rising and
a falling ramp (0.254 and 0.230 ns at typical). Its clock runs through the
flash phase's buffers into 160 fF, so that it rises in 157 ps as the flash
phase does in the DAC delay testbench, because the aperture follows the
edge rate. At the +150, +250 and +350 mV thresholds the aperture was
0.227, 0.203 and 0.177 ns (by hand, typical, the same testbench with its
threshold moved), so the fundamental of a full-scale tone sees 0.218 ns.

The quantiser path delays the input by one clock period, plus the flash
clock edge to the DAC current, less the aperture: 25.188 ns at typical.
The lattice is centred on that delay. The lattice testbench runs the
interim search at each corner and reads the input path at the searched
code against 25.188 ns. The table below also gives the phase error
against each corner's own quantiser delay (3.6 degrees per ns at 10 MHz).

| corner | code | aperture | edge to DAC current | sampling to DAC current, beyond 25 ns | phase error, against 25.188 ns | against the corner's own delay | gain error |
|---|---|---|---|---|---|---|---|
| typical | 14 | 0.242 ns | 0.430 ns | 0.188 ns | -0.06 deg | -0.06 deg | +0.01% |
| slow_hot | 2 | 0.442 ns | 0.600 ns | 0.158 ns | +0.44 deg | +0.33 deg | -11.57% |
| slow_cold | 4 | 0.648 ns | 0.579 ns | -0.069 ns | -0.61 deg | -1.53 deg | -8.77% |
| fast_hot | 27 | 0.133 ns | 0.318 ns | 0.185 ns | +0.58 deg | +0.57 deg | +10.10% |
| fast_cold | 29 | 0.139 ns | 0.303 ns | 0.164 ns | +0.02 deg | -0.07 deg | +12.47% |

Before the change the lattice, trimmed at code 13 against the edge to DAC
current delay alone, read -1.27, -0.79, -1.83, -0.63 and -1.18 degrees at
the same codes and corners (same testbenches, schematic, previous arms and
banks). The arms went from 985 to 967 ohm and the banks' fixed parts and
LSB down by 1.8%, which centres the phase over the corners and zeroes the
gain error at typical. The gain error follows the resistor corner, as the
DAC element weights do, so only its typical figure says how well the two
paths match. The remaining spread comes from the search, which lands
anywhere in a window one bank step wide. The aperture moves more over the
corners than the DAC delay, so slow_cold's quantiser delay lies 257 ps
below typical, against the 100 ps allowed for that spread (signoff/pending:
quantiser_delay_spread).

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

The run `make mismatch` (schematic, this revision) gave the figures below,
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
fast corners (signoff/pending: comparator_offset_sigma). The search was
checked on one comparator a threshold without mismatch at typical, by hand
with eight decisions: it found the +50 mV trip at -0.72 mV, where the
comparator testbench, run by hand the same way, finds -0.30 mV with its
rising input and -0.66 mV with the input falling. The comparator keeps
about 0.36 mV of hysteresis and the search lands within it. The cost
follows the number of comparators times the decisions, and the whole
`make mismatch` took 29.9 CPU-minutes.

## 2. Use

The project needs `signoff`, the sign-off command installed on the machine,
ngspice 45, KLayout with the IHP SG13G2 kit under `$PDK_ROOT`, and Python 3
with NumPy and pytest. Only a run that ends in `SIGNOFF PASS` is signed off;
`SIGNOFF OPEN` means that everything that failed stands in signoff/pending.

```
make               # the stage's row testbenches at typical, then the results table
make check         # tests of the measurement code, the core's layout, then signoff run on every configuration
make layout        # build/gds/resonator_core.gds from layout/resonator_core.py
make layout-plot   # doc/resonator_core_layout.png from the GDS
make blocks        # block testbenches at typical, figures without rows
make mismatch      # comparator offset and DAC element weight under mismatch, every corner
make method-check  # stage transient under the sign-off options against the gear reference, every corner
make crossed       # shortest testbench of each block at the crossed corners
```

`.ci/run` installs the Python packages and calls `make check`. The
simulator options of every testbench are those of the `[spice]` table of
each configuration, and the hand runs of measure/ngspice.py read the same
table.

## 3. Interface

The stage has the pins below (subcircuit `hatvane` in circuits/hatvane.sp).

| pin | direction | description |
|---|---|---|
| inp, inn | in | input, 0.8 Vppd differential full scale, common mode 0.6 V |
| outp, outn | out | residue, common mode 0.6 V |
| d7 ... d0 | out | thermometer code (d0 for the -350 mV threshold), valid after the falling clock edge |
| clk | in | 40 MHz clock, CMOS levels |
| pd | in | power-down, active high, asynchronous |
| code4 ... code0 | in | bank code of the lattice, prefilter and resonator |
| cal | in | turns on the calibration transconductor; the last part of the n side's return follows one to two clocks later, which kicks the resonator, and all of it turns off when cal falls |
| osc | out | sign of the residue, sampled on the rising clock edge |
| vref | in | 0.8 V DAC and ladder reference |
| ibias | in | 20 uA sourced into the pin |
| vdd, vss | supply | 1.14 to 1.26 V |

The input must be quiet while cal is high. How quiet has not been simulated
yet, and the limit stands in signoff/pending.

## 4. Testbenches

Each row testbench drives the stage through the bench models of
benches/bench_models.sp: the transducer (0.6 V common mode, 50 ohm noiseless
and 2 pF a side), a PMOS mirror into ibias, two-inverter drivers with 100 ps
edges on every digital pin, the reference through 10 ohm with 100 pF at the
pin, and a copy of the next stage's input network as the load. That load
holds the next stage's flash as one StrongArm front end with each device
of the comparator eight times over, on a threshold tap of its own from the
bench reference and clocked from the bench's clock edge, so that the
kickback of eight comparators deciding alike reaches the outputs (at
full-scale residue behind the OTA's output impedance, 2.1 and 3.5 mV at a
pin on the rising and falling edges, and within 1% of the real flash's
kickback without the lattice, next_stage_load testbench, typical,
schematic). Testbenches that need a bank code run the
calibration's search first (measure/search.py, measure/calibrate.py): most significant bit first,
target count 259, half the bank's largest step (2.08%) above 256, with
trial frequencies taken from the peak of the stage's response in AC runs,
until the model's search replaces it. Each search first settles the stage
from rest over three clocks and six more periods with the clock stopped,
and seeds every AC run from that state. The tune testbench also prints the
peak of the biquad's own response, |v(out)/v(X)|, and its ratio to the
stage's.

The oscillation testbench starts the calibration loop at codes 0 and 31
and stops each run 450 ns after the output first reaches 90 mV. The ratio
testbench opens the calibration loop at the transconductor's gates and
compares its zero-phase crossing with the peak of |v(out)/v(X)| at codes 0,
16 and 31.

The wake-up testbench runs three power-down cycles in one transient,
started from the search's settled state. In each, half a period of
full-scale tone takes the flash and the DAC to an end code (top, bottom,
top), pd rises before the next flash decision and holds for 400 ns with
the clock stopped, and pd falls 0.2, 0.6 and 0.9 clock periods after a
rising edge, with the clock high at the first release and low at the
others. The -26 dBFS tone runs throughout. The last period of the run is
the steady state of every release. The figure of a release is void unless
the output over the tone period before it stays below 10% of that
amplitude, and it must stay within 1% for the last 100 ns of its 750 ns
window, or for the last 300 ns of the last window, which holds the
reference; the largest figure the windows can measure is 650 ns. Before the
latches' reset to mid-scale, the DAC kept its end code through power-down
and the row was missed: 535.25, 528.50 and 523.50 ns at typical, with 5.88,
3.43 and 3.52% of the amplitude left before the releases (`signoff sim
signoff/hatvane.toml wakeup --corner typical`, schematic, code 14, on the
revision before the reset). The testbench took 856.2 CPU seconds there,
against 1105.8 s for the three separate runs from a quiet input that it
replaces (335.5 ns). The settling time also depends on where in the
tone's period pd falls (the three releases of a 400 ns hold gave 535.25 to
523.50 ns on that revision), and the three releases sample three tone
phases, not a searched worst one.

Every simulation takes its options from the `[spice]` table of its
configuration: gear integration, the sparse solver and rshunt. The
whole-stage transients of the stage, method-check and wake-up testbenches
add KLU (measure/testbench.py), which the method check below holds against
the sparse solver; .noise keeps the sparse solver, which KLU breaks. The
settling run before each search, which only seeds operating points, and
the start-up deck run on the trapezoidal rule with KLU at a 2.5 ns step:
the same settled state within 1.4 mV at typical, slow_cold and fast_hot,
and start-up times 0.12 ns longer at typical and slow_hot, for 0.72 and
0.75 of the CPU time (by hand, schematic, before the lattice and load
changes of this revision).

A whole-stage transient now and then stops on a time step too small a few
picoseconds after a clock edge, at an instant that belongs to that one run:
a 0.1% change of a bench capacitor or a tolerance takes the same deck past
it (design failures, simulation cost). These transients therefore save
every named node's voltage every 100 ns, 4 ns after a falling clock edge,
and a stopped run goes on from its last checkpoint in a new run whose
sources are shifted by that time, its operating point holding every named
node at the saved voltage (measure/segments.py). The wake-up testbench
saves no state in power-down, where an ngspice resume stops at once. Each
stop is printed on stderr, and `make check` lists them after each
configuration. Only a stop before the first checkpoint runs again from the
start at a relative tolerance of 1e-4. A stopped toy run carried on this
way lies within 0.1 mV of an unbroken one (tests/test_segments.py), and
with checkpoints the typical stage run gave the same peak residue and
power as the whole check before them (28.228% and 4.287 mW, `signoff sim
signoff/hatvane.toml stage --corner typical --samples 0`, schematic, before
the lattice and load changes). In the method check below, the fast_cold
reference stopped once and went on from its checkpoint.

The method check (`make method-check`, schematic, this revision) runs the
0 dBFS stage transient under the sign-off options and under the gear
reference with the sparse solver, both at 1 ns, at the searched code of
each corner:

| corner | code | peak output, reference | shift, points of full scale | rms difference | flash decisions differing | CPU time against the reference |
|---|---|---|---|---|---|---|
| typical | 14 | 33.09% | 0.00 | 0.000 mV | 0 of 59 | 0.89 |
| slow_hot | 2 | 34.20% | 0.00 | 0.009 mV | 0 | 0.91 |
| slow_cold | 4 | 29.57% | -0.01 | 0.025 mV | 0 | 0.89 |
| fast_hot | 27 | 37.39% | 0.00 | 0.000 mV | 0 | 0.90 |
| fast_cold | 29 | 34.91% | 0.00 | 0.000 mV | 0 | 0.90 |

The trapezoidal rule with KLU at a 2.5 ns step, checked the same way on
the revision before the lattice and load changes, took 0.61 to 0.72 of the
reference's CPU time and agreed within 0.32 points of full scale at
typical, slow_hot and fast_hot, but moved the peak residue by +6.50 points
at slow_cold and +30.09 at fast_cold. At fast_cold the input crossed the
+350 mV threshold 2 mV above it at a flash edge, the two runs decided that
comparator differently, and the output carried one DAC step more for a
clock period. Such a decision lies within any comparator's offset, so the
peak residue at full scale depends on it; the 1% agreement asked of a
method cannot be met there, and the stage stays on gear.

The CPU time of each row testbench over that whole check, written by
`python3 scripts/cpu_table.py build/signoff/hatvane build/signoff/resonator`
from signoff's run folders (a command testbench's own count of its
simulations' CPU seconds; for the deck testbenches, oscillation and
powerdown, the time from the run's start to its log, one single-threaded
ngspice on a core of its own):

| configuration | testbench | runs | CPU-minutes |
|---|---|---|---|
| hatvane | gain | 5 | 4.0 |
| hatvane | noise | 5 | 4.2 |
| hatvane | oscillation | 5 | 27.1 |
| hatvane | oscillation_ratio | 5 | 5.6 |
| hatvane | powerdown | 1 | 1.1 |
| hatvane | stability | 5 | 3.6 |
| hatvane | stage | 15 | 163.1 |
| hatvane | tune | 5 | 3.1 |
| hatvane | wakeup | 5 | 73.1 |
| resonator | core_loop | 5 | 7.0 |
| all | | | 291.9 |

The whole `.ci/run` took 45.3 minutes on 8 cores and 298.9 CPU-minutes of
user time (`time`); the rest of it is the tests, the layout, DRC, LVS,
extraction and the two faults' runs. That is still more than the budget
of 180 CPU-minutes (signoff/pending: ci_cpu_budget), and a 2-core machine
would take about 150 minutes. The previous whole check took 373.5
CPU-minutes in the same testbenches. The stage testbench's 15 runs take
586 to 799 CPU seconds each, search included, with one stiff stop carried
on from its checkpoint (fast_cold) instead of two runs repeated at the
tighter tolerance. The savings came from the checkpoints, KLU (0.89 to
0.91 of the CPU time, method check above), the trapezoidal settling run
and start-up deck, while the next-stage flash in the load added 14 MOS
(904 in the stage bench) and about 16% to each whole-stage transient,
from the extra steps after each clock edge (300 ns of the typical stage,
by hand, 6392 to 7444 Newton iterations). perf puts two thirds of a
whole-stage transient in the PSP model and its maths library, and the
cost follows the MOS count and the Newton iterations, which the bursts
after the clock edges set.

## 5. Crossed corners

`make crossed` runs the shortest testbench of each block once at corners
that cross the locked ones: slow MOS with fast passives at -20 C and
1.14 V, fast MOS with slow passives at 85 C and 1.26 V, and the sf and fs
MOS corners at 27 C and 1.2 V (records/crossed.toml), and fast_hot at
1.14 V and slow_cold at 1.26 V. Its run on this revision (schematic, about
12 minutes on 8 cores shared with another simulation) gave the figures
below; the locked corners are unchanged.

| crossed corner | peak error | DM / CM margin | power-down | ladder tap error | comparator decision, kickback | DAC delay |
|---|---|---|---|---|---|---|
| slow MOS, fast passives, -20 C | -0.47% (code 28) | 59.2 / 87.8 deg | 0.015 uA | 0.62 mV | 2.55 ns, 0.88 mV | 0.54 ns |
| fast MOS, slow passives, 85 C | +0.40% (code 2) | 64.8 / 96.9 deg | 8.47 uA | 2.13 mV | 0.69 ns, 1.96 mV | 0.33 ns |
| sf | -1.31% (code 14) | 59.2 / 91.6 deg | 0.21 uA | 1.44 mV | 1.00 ns, 1.42 mV | 0.40 ns |
| fs | -1.48% (code 14) | 63.0 / 92.8 deg | 0.37 uA | 1.21 mV | 1.19 ns, 1.32 mV | 0.45 ns |
| fast_hot at 1.14 V | -0.94% (code 26) | 80.4 / 93.2 deg | 7.86 uA | 1.04 mV | 1.02 ns, 1.44 mV | 0.37 ns |
| slow_cold at 1.26 V | -1.10% (code 4) | 47.9 / 85.9 deg | 0.018 uA | 1.54 mV | 1.12 ns, 1.33 mV | 0.46 ns |

Every row that the set runs was met. The ladder's tap error of 2.13 mV at
fast MOS with slow passives misses its 2 mV block target and stands in
signoff/pending. The clock testbench reads its delays on a clock after the
restart: 0.26 to 0.46 ns from clk to the flash phase at these corners, with
the skew between the phases at 19 to 35 ps and the restart after a
power-down at 33 ns everywhere. An earlier run of the set, on the revision
with flip-flops in the DAC and clock, had found the clock testbench
counting edges from power-up, where the restart flops were unset (25.3 to
25.5 ns at five corners); that was mended before this run.

The lattice and prefilter testbenches then read a fixed code 13, so their
figures at crossed passives (up to 8.7 degrees of lattice phase) said
nothing of the searched code. The lattice testbench now runs the search
and has not been run at the crossed corners since, and the comparator
figures above predate the testbench's flash-like clock. The
DAC element's weight moves 8.5 to 10.7% from nominal wherever the passives
leave typical, as the whole bank of resistors does.

## 6. Files

| folder | contents |
|---|---|
| circuits/ | one subcircuit a file; the leaf blocks are the sign-off cells |
| layout/ | the klayout.db script of the resonator core and its plot |
| benches/ | testbench decks and command testbenches |
| measure/ | search and measurement code of the command testbenches |
| tests/ | pytest tests of the measurement code; tests/faults holds the planted faults |
| signoff/ | configurations, locked limits and the pending list |
| records/ | configurations of the records outside the check (crossed corners) |
| scripts/ | the typical run's results table and the CPU-minutes per testbench of a whole check |
| doc/ | design review, design failures and the layout plot |
