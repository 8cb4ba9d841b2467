.. ==========================================================================
.. design_failures.rst   design failures met, with cause and fix
.. ==========================================================================

Design failures
===============

Each entry gives the failure as it was seen, its cause and the fix. Figures
are from schematic simulations at the typical corner unless stated.

1. Flash and DAC
----------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - 16 mV of hysteresis in the comparator
     - The SR latch sat on the StrongArm latch nodes, and its input
       capacitance followed its held state.
     - Inverters buffer the latch nodes before the SR latch.
   * - Ladder taps 7 mV off before the edge, 34 mV of kickback at the pins,
       +350 mV comparator tripping 8 mV high
     - NMOS StrongArm with a floating tail, which drifted up during reset.
     - PMOS input pairs, tail pulled to vss in reset.
   * - Tap error against trip error, 2.4 mV taps at 50 uA
     - Pins and taps moved by different common-mode amounts during the
       decision, so tap decoupling helped one and hurt the other.
     - 1 pF on every tap and 100 uA in the ladder (1.3 mV tap error).
   * - ngspice crashed on a block testbench
     - A bare ``.include`` is searched in the working folder first, so a
       circuit included a testbench of the same name, which included the
       circuit again.
     - Block testbench decks are named ``*_tb.sp``, and no deck in
       benches/ shares a name with a circuit.
   * - Decision time read as -24 ns
     - The measure counted its target crossings from time zero.
     - The target crossing is taken after a delay.
   * - The DAC element weights read 100% wrong once the flip-flop became
       a latch open while clkd is high
     - The element testbench changed each code on the falling clkd edge,
       where a rising-edge flop does not look but the latch closes.
     - The codes change 1 ns after clkd falls, as flash decisions do
       (0.002% weight error).
   * - The latch passed a rising code 207 ps after clkd, and the DAC delay
       grew from 0.369 to 0.488 ns
     - clkdb came from a small inverter loaded by eight transmission gates,
       and the NMOS half alone passes a rising input slowly.
     - A 8 um/4 um inverter makes clkdb (0.435 ns with break-before-make).
   * - The decode gates gave the p side no break before make: the gates of
       its two switches crossed mid-supply 11 ps apart
     - The NOR that turns the NMOS switch on drove 9 fF from a 1 um stack as
       fast as the NAND lifted the 24 um PMOS switch's gate.
     - The NOR's series PMOS are drawn at 0.3 um length: 76 ps between the
       PMOS turning off and the NMOS turning on.
   * - The comparator's aperture read 0.229 ns at typical, 13 ps early
     - The testbench's clock rose in 98 ps through two small inverters,
       against 157 ps for the flash phase, and the aperture follows the edge
       rate.
     - The testbench's clock runs through the flash phase's buffers into
       160 fF (0.242 ns; seven comparator instances in place of the
       capacitor gave 0.241 ns).
   * - The aperture search stopped on ``&vflip: no such variable``
     - The trip point was read from the first transient's vectors after a
       later transient, whose new plot hides them.
     - The trip point is kept in a control variable.
   * - The ladder's taps sat 2.13 mV low at the sampling edge at fast MOS
       with slow passives at 85 C and 1.26 V, against the 2 mV target
       (make crossed)
     - Each clock edge kicks every tap by about 8 mV through the threshold
       pairs' gates (up at the evaluation edge, down at the reset edge), and
       the ladder's slowest mode, its whole string against the nine 1 pF
       taps, decays with about 17 ns there, longer than the 12.5 ns from the
       reset edge to the next sampling edge. With the clock held low or high
       the taps lie within 0.70 mV (the deck of make crossed with its clock
       source held, ngspice, this revision).
     - Not mended, listed in signoff/pending. Halving the string's
       resistance halves the decay but doubles its current, beyond the
       budget's 0.1 mW line for the ladder; more tap capacitance lowers the
       kick but slows the ladder's settling after power-down, which the
       wake-up budget gives 120 ns with the other operating points.

2. Input path and banks
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Bank switch R_on C of 45 ps needed 44 um a unit, with 16% off-state
       capacitance
     - The transmission gate's PMOS is weak at a 0.6 V common mode.
     - Accepted; the off residue is trimmed out of each bank's fixed part.
   * - R_on C grew from 45 to 65 ps with the bit
     - One small code inverter let the wide switch gates follow the signal.
     - Buffers scaled with the switch width, one set for each block in
       bank_driver, whose p-side and n-side couplings cancel.
   * - The search ran off the top of the bank at fast_cold (code 31 still
       counting 252)
     - A bank ratio of 1.59 could not hold the resonator's spread over the
       corners, which needed code 3 at slow_hot and about 33 at fast_cold.
     - Banks of 52.85 fixed units and an LSB of 1.1 units (ratio 1.65,
       largest step 2.08%, so the target count is 259); the lattice and
       prefilter banks follow.
   * - Lattice bank 40.2 pF at code 14 instead of 38.9 pF, prefilter bank
       20.8 pF instead of 20 pF
     - Off-bit residue and wire capacitance.
     - Fixed parts of 101.6 and 50.4 units.
   * - Ideal lattice values gave -0.67 degrees and -0.39% on the kit
     - rppd heads, switches and junctions.
     - Arms of 985 ohm and R_in of 209 ohm.
   * - A gain error of -59% in the lattice testbench
     - A ``.param`` was read inside ``.control``, so the AC run went to the
       wrong frequency.
     - The frequency is taken from the frequency vector.
   * - The OTA would have had to drive 37 ohm a side at 10 MHz
     - With R_in near 500 ohm, matching the DAC needs lattice arms near
       100 ohm and cross arms near 170 pF, the input network that the OTA
       drives in the next stage.
     - Lattice arms of 1 kohm and 38.9 pF with R_in near 210 ohm, which
       keeps R_in plus the lattice's output impedance at 500 ohm in
       magnitude (262 ohm a side at the lattice input).
   * - The lattice read -1.27 degrees at typical and -1.83 at slow_cold once
       the aperture was taken out of its target (0.188 ns beyond one period
       against 0.430 ns)
     - It had been trimmed at code 13 against the clock edge, while the
       search lands on codes that leave the resonator peak 0.9 to 1.4%
       below 10 MHz (code 14 at typical).
     - Arms of 967 ohm and banks 1.8% smaller (99.5 fixed units, LSB 2.16):
       -0.61 to +0.58 degrees at the searched codes, gain error +0.01% at
       typical.
   * - With the extracted core the lattice read +1.10 degrees at fast_hot
       (code 26) and +1.62 degrees at fast_hot at 1.14 V (code 25), against
       0.8 (`signoff sim signoff/hatvane.toml lattice --corner fast_hot`
       and make crossed, this revision)
     - The search sets the code for the resonator's peak, and the lattice's
       RC follows it: a landing anywhere in its step and the peak's own
       shift with the OTA's bandwidth at low supply move the lattice by
       0.57 degrees for each 1% of RC, which the budget's analysis puts at
       about 1.5 degrees for the whole lattice line. The phases also lay
       all above zero (+0.02 to +1.10), so the lattice was centred short.
     - Banks 1.2% larger (100.7 fixed units, LSB 2.186): -0.46 to +0.63
       degrees at the locked corners (`signoff sim signoff/hatvane.toml
       lattice` at each, extracted core); fast_hot at 1.14 V still reads
       +1.15 degrees, listed in signoff/pending.

3. Resonator
------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - OTA gain of 36.5 dB at 10 MHz
     - Low output resistance of the first stage and a weak second stage.
     - 0.3 um input pair, 20 kohm common-mode sense, twice the second-stage
       current (42 dB).
   * - A larger first-stage compensation cap cut the phase margin
     - The crossover moved to where the main path still dominated.
     - 0.2 pF.
   * - The calibration loop never oscillated
     - 600 ohm and 10 pF gave a loop gain of 0.65 with 69 degrees of lead.
     - 40 pF and a lower resistance.
   * - A 106 mV start kick
     - The coupling capacitor charged from vss, so start-up measured the
       kick instead of the loop.
     - The open plate is held at the X level, and 150 fF kick capacitors
       give the kick.
   * - No start-up at code 31 at slow_cold
     - 500 ohm in the calibration path left too little loop gain.
     - 350 ohm.
   * - Stage gain 2.88 with its peak at 11.5 MHz
     - The biquad resistors were chosen against a 321 ohm resistive X
       node, but the lattice's output impedance is strongly capacitive.
     - R1, R3 and R2 tuned in the whole stage (221, 370 and 4810 ohm after
       the compensation change below) for a gain of 2.02, a peak at
       10.00 MHz and a Q of 2.00 at code 14.
   * - Differential phase margin of 34 degrees at code 31
     - The next stage's lattice, far heavier than the earlier stand-in, adds
       45 to 60 degrees of lag from 10 to 200 MHz, and the main path still
       carried 0.8 of the feedforward path at the crossover.
     - The first-stage capacitor removed, 0.55 pF and 80 kohm at the second
       stage (62 and 58 degrees at codes 0 and 31).
   * - A second operating point at slow_cold, outputs at 0.31 V
     - Positive common-mode feedback through R2 to the input pair, the
       feedforward PMOS and the starved second stage; the CMFB could only
       stop adding current.
     - The CMFB sinks current from the second stage through NMOS, so a low
       output turns the output NMOS off.
   * - A series resistor with the second-stage capacitor, or 0.1 pF across
       the first stage, lowered the margin
     - A second high-frequency path through the main stage, or a first-stage
       pole pulled below the crossover.
     - Not used.

4. Stage and testbenches
------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - AC runs with the DAC switches half on
     - With the clock held every latch holds, and the operating point lands
       on their metastable middle.
     - A few clocks of transient from rest settle the latches, and its node
       voltages seed the operating point of each AC run.
   * - Noise and gain read through a closed n-side calibration switch
     - cal_b came from a flop, which an operating point could leave high
       with cal low.
     - cal_b is gated by cal_a, so both switches open as soon as cal falls.
   * - MOS noise shares read high against the resistors
     - Each MOS device's single generators (_idid, _flicker) were counted
       beside its total.
     - Only whole devices are summed.
   * - A wake-up at one clock phase took 515 ns against 330 ns at others
     - When pd fell with clk high, the flash evaluated at once with the
       ladder still settling, and the DAC loaded a wrong code.
     - The clock block restarts both phases only on whole periods, a little
       over one period after pd falls.
   * - Power-down current of 4.2 uA at typical
     - The clock input buffer and the restart flops toggled with the pin
       clock.
     - The clock input buffer is gated by pd.
   * - The stage transient stopped at slow_hot with a time step too small at
       the bias pin
     - The bench mirror's output was a node with no capacitance.
     - 1 pF of pin capacitance in the bench model.
   * - The stage transient at slow_hot stopped again, at a bench driver's
       inner node, and a stage run at a relative tolerance of 1e-4 took over
       20 minutes under load
     - The kit's MOS models need the tighter tolerance at some sharp edges,
       which slows every run.
     - Each transient runs at the default tolerance and is repeated once at
       1e-4 only when it stops on a time step too small.
   * - Input-referred noise of 104 uVrms at slow_hot
     - The OTA's first stage dominated (80% of the output noise).
     - Twice the first-stage current and width (960 uA, 320 um pair);
       65 uVrms at typical.
   * - 29.6 uA in power-down
     - The osc comparator's SR latch sat at its metastable middle, which no
       noise ever resolves in ngspice.
     - The testbench starts every latch in a defined state (``.ic``).
   * - A 200 ns stage transient took 171 s
     - The largest time step defaulted to the 0.1 ns output step.
     - A 1 ns largest step.
   * - 360 MOS in static code buffers
     - Two inverters for every bit of every bank.
     - One bank_driver for each block.
   * - The calibration switches could close a few picoseconds apart after a
       wake-up, with no kick
     - One flop delayed cal_b, so the stagger depended on the phase at
       which pd fell.
     - Two flops, cleared in power-down: the stagger is always more than one
       clock (47.9 ns after cal, 37.8 ns after a wake-up).
   * - The loop-stability testbench kept its own copy of the resonator
     - Both loops close inside resonator_core.
     - benches/stability.py derives the probed copy from the netlist under
       test.

5. Simulation cost
------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - With KLU, the stage transient's operating point failed at slow_cold
       (singular matrix at a ladder resistor's inner node, then trouble at
       the bias pin), where the sparse solver converges
     - KLU in ngspice pivots on a relative tolerance alone, so gmin stepping
       meets singular matrices that the sparse solver does not.
     - The sparse solver is kept for every analysis.
   * - With the trapezoidal method, the stage transient stopped at fast_cold
       on a time step too small at the input pin, 1.54 us into the run
     - The input node (50 ohm, 2 pF and the comparators' kickback) rings
       under the trapezoidal rule.
     - Gear integration is kept.
   * - One ngspice process for the whole search: each new code took 100 to
       207 s to find its operating point
     - The .nodeset values of the bank nodes belonged to another code, and
       the bottom plates of the off bits float.
     - Seeds written as parameter expressions of the code bits follow
       alterparam, but each reset then re-reads the deck (4.3 to 6.2 s
       against 6.4 s to load it), so the search keeps one process per code.
   * - The settling transient before each search took 85 CPU seconds
     - Eight clock periods of the whole stage from rest.
     - Three clocks take the restart through two DAC latchings, and the rest
       settles with the clock stopped: 44 s under the same load, the same
       state within 1 mV and the same searched code at typical.
   * - A search on the biquad's own peak, ``|v(out)/v(X)|``, landed on code 20
       at typical, where the stage gain at 10 MHz is 1.849, and ran off the
       top of the bank at both fast corners
     - That peak lies 10% above the stage's (11.00 against 9.98 MHz at code
       13, typical), because X is fed from about 320 ohm and R1 is 221 ohm,
       so X is no voltage source for the biquad.
     - Not fixed. The search keeps the stage's peak, and the tune testbench
       prints both peaks and their ratio.
   * - The stage transient's operating point took about 115 s at typical,
       through failed dynamic gmin stepping and then true gmin stepping
     - Only the latches had seeds; the rest of the stage started from zero.
     - The stage and noise testbenches seed every node from the settled
       state that their own search already computed (14 Newton iterations,
       the same solution within 7 uV).
   * - A typical stage run cost 2762 CPU seconds (make check had the same
       retry at fast_cold and in one mismatch sample)
     - At a 2.5 ns largest step the run stopped on a time step too small at
       1.19 us, 1 ns after a flash clock edge where four comparators'
       SR latches flip at once, and ran again at a relative tolerance of
       1e-4. The node that ngspice names (ibias_source, inp, xbench.pd or
       xbench.code4 in runs that differed only in their options) is only
       the first unconverged node in its order, not the cause.
     - The largest step is 1 ns, the gear reference's step, which went
       through the same run (898 s for the whole testbench). Still unmended: why a step cut to
       3e-21 s cannot converge there. In the whole check one of fifteen
       stage runs (mismatch sample 1) still stopped, at 489 ns, 1 ns after
       a flash clock edge, and its retry took it to 1916 s.
   * - Candidate cures of that stop, each run once at typical
     - A charge tolerance of 1e-13 C went through in 579 s but moved the
       peak residue from 28.8% to 39.7% of full scale and 17 of 59 flash
       decisions; a transient tolerance of 3 went through in 1053 s; a
       1 Gohm node shunt passed a stop at 63 ns but not the one at 1.19 us.
       On the latched logic, the charge tolerance with KLU and a 2 ns step
       cut the iterations by 31% and moved the peak residue from 28.2% to
       36.4%, with the waveforms apart by up to 143 mV from 304 ns on.
     - None adopted; the charge tolerance is rejected for its error, since
       the comparators' inner charges are a few femtocoulombs.
   * - On the latched DAC and clock, a slow_cold stage run stopped at
       113.8 ns, 1.3 ns after a flash clock edge
     - Rerun from its own deck, it stops at the same instant every time.
       At the last accepted point six comparators are regenerating and two
       SR latches are flipping, and no node lies outside the supplies. The
       stop belongs to that one trajectory, not to a node: a 0.1% change
       of the transducer's or the reference pin's capacitor, a vntol of
       1e-5 or an abstol of 1e-9 to 1e-11 each took the same deck past it
       (ngspice -b on copies of the stage testbench's deck, to 130 ns, schematic). The bench's bias mirror, which
       ngspice names every time, is not the cause either: with an ideal
       20 uA source in its place, a typical run with KLU and a 2 ns step
       stopped at 1.36 us. Of 21 whole runs of such copies under various
       options and bench sources, 6 stopped somewhere.
     - Whole-stage transients save their node voltages every 100 ns, 4 ns
       after a falling clock edge, and a stopped run goes on from its last
       saved state in a run whose sources are shifted by that time, its
       operating point holding every named node at the saved voltage.
       Only a stop before the first checkpoint still runs again at the
       tighter tolerance.
   * - The whole-stage transient cost 124 CPU seconds for 300 ns at
       typical, 15.5 ms a Newton iteration, 4.4 iterations a time point
     - perf showed 67% of the time in the PSP model and its maths library,
       so the cost follows the MOS count. 80% of the time points sit in
       the bursts after the clock edges, one per gate that switches in
       turn.
     - The DAC's flip-flops became latches with shared phases and direct
       switch decode (448 to 276 MOS) and the clock block's flops became
       latches (190 to 109 MOS). The same 300 ns took 106 s with the DAC
       change alone (6533 iterations against 7041, the same 1590 time
       points), and the clock change alone took a whole typical stage run
       from 871 to 726 s (two runs at once under the same load).
   * - The trapezoidal method with KLU stopped on a time step too small
       after the logic change, at 513 ns at typical and at 64 ns at
       slow_cold (method check, schematic)
     - Not analysed. The gear reference went through at all five corners.
     - Rejected; the sign-off stays on gear with the sparse solver.
   * - The wake-up testbench stopped on a time step too small at its first
       checkpoint, and again at the tighter tolerance
     - An ngspice resume after a stop stops at once while pd is high (at
       104, 114 and 204 ns in the hold, ngspice -b on copies of the
       wake-up deck, typical); the same deck
       resumes in the clocked part and without the pd pulse.
     - The wake-up testbench saves no state from pd's rise to its fall.
   * - The trapezoidal rule with KLU at 2.5 ns moved the stage's peak
       residue by +6.50 points of full scale at slow_cold and +30.09 at
       fast_cold against the gear reference (method check, schematic)
     - One flash decision, with the input 2 mV above the +350 mV threshold
       at the edge, went the other way, and the output carried one DAC
       step more for a clock period. Any change of method or step can move
       such a decision.
     - The stage stays on gear at 1 ns, with KLU (identical decisions at
       every corner).
   * - The clock testbench gave a flash delay of 25.3 ns at most corners
       and 0.34 ns at fs (crossed corners)
     - It counted the fourth edge from t = 0, and the restart flops power
       up unset, so the phases started a clock early or late.
     - The delays are read on a clock after the restart (0.24 to 0.47 ns
       at every corner).

6. Calibration transconductor
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Injected into X alone, the loop lagged 53 degrees at the peak (0.80
       of it); behind R1 at node A alone, 32 degrees (0.87)
     - The X pole and the OTA's delay sit inside the loop.
     - Node A is fed and 7/85 of the current is taken back out of the
       virtual ground, both scaling with the bank.
   * - X's common mode moved by up to 11.6 mV in calibration at slow_cold
     - The DC returns copied ibn, while the tail sits at a lower drain
       voltage than its diode.
     - A replica tail and pair device at vcm set every return (at most
       2.1 mV now).
   * - The settled oscillation runs 1.5% below the loop's zero-phase
       crossing at typical
     - The hard-limited pair's harmonics, at a Q of 2.
     - Open.
   * - The start-up testbench rejected a two-clock osc period at fast_hot
     - osc moves in whole clocks, so a 20 MHz period can read 49.9 ns.
     - Period bounds of 40 to 180 ns.
   * - An operating point of the whole stage took about 60 s
     - gmin stepping failed before source stepping found it.
     - gminsteps=0 in the ratio testbench (about 7 s).
   * - The start-up testbench still spent 12 to 110 s on each of its two
       operating points, in gmin stepping that failed at typical, slow_cold
       and fast_cold
     - Plain Newton from zero diverges on the stage's logic. Seeds on the
       stage's own nets, the comparators, the resonator and the bias did
       not stop that. Only seeds inside the DAC elements and the clock's
       flops did.
     - The deck skips the first Newton pass and gmin stepping (noopiter,
       gminsteps=0). Source stepping takes 3 to 7 s and finds the
       solution that gmin stepping found, within 0.15 mV (operating-point
       copies of the deck at the five corners, schematic).
   * - The loop gain fell to 0.82 after the OTA's bias units were widened
     - The transconductor's bias PMOS still had the old 4 um unit, so it
       mirrored a quarter of ibn.
     - The bias PMOS follows the OTA's 16 um unit (loop gain 2.2 to 2.3 at
       typical).

7. Drawn resonator core
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The second-stage tail in triode at every corner
     - o1 sits one load gate-source voltage below vdd.
     - Second pair in its own well tied to its source, 60 uA tail, PMOS
       bias unit four times wider.
   * - A 60 um second pair cut the fast_cold margin to 41.9 degrees
     - Its gm rose once the tail carried its full current.
     - 32 um with the well tie.
   * - The CMFB tail had 0.1 mV of saturation margin at slow_cold
     - A narrow error pair.
     - A pair four times wider and an NMOS unit twice as wide.
   * - Unit capacitors added 0.5 to 1.3% of side-wall capacitance
     - The lumped bank had one perimeter per bit.
     - The unit side is set from the lumped bank at code 15.5.
   * - The extracted common-mode loop peaked at 10 MHz
     - Unshielded tracks beside one half of each differential pair turned
       differential signal into common mode.
     - vss shields, mirrored track order, tracks cut to their span.
   * - The extracted common-mode margin fell to 0.4 degrees
     - 80 kohm at mid2 and 270 um of track made a 47 MHz pole.
     - Loads and CMFB placed beside their resistors.
   * - The extracted common-mode margin was 27 degrees at fast_cold
     - The sense node's capacitance against 10 kohm.
     - 0.4 pF across each sense resistor.
   * - The extracted loop testbench took over 15 minutes
     - Every finger was a device of its own.
     - Identical parallel fingers are merged into one device with m, which
       is exact for a capacitance-only extraction (2 to 3 minutes).
   * - DRC found off-grid shapes
     - Finger widths such as 48.4/9 um.
     - Fingers rounded to 10 nm, within LVS's 1%.
   * - LVS found 14 units in bit 4
     - Two dummy pairs in one array.
     - One dummy pair and a unit count check in the script.
   * - The layout fault's build failed in the whole check with an empty
       home folder ("PCell nmos not found"), while the other fault's build
       passed
     - The kit's PCell loader writes each preprocessed module to the shared
       temporary folder and deletes it after loading, so two klayout runs
       started together (the two faults' copies) removed each other's files;
       of klayout runs started three at once, one in three failed.
     - Each klayout run of the Makefile gets its own temporary folder under
       build/tmp (three runs at once: three passes).

   * - With the extracted core in the stage, the typical code moved from
       14 to 9 (tune testbench, 48 fixed units), five codes down, where
       the slow corners' codes of 2 and 4 have no room
     - Wiring added 1.2 to 2.3 pF to the core's nets, and each bank's six
       bottom-plate lines ran through all eleven rows beside the virtual
       ground's line, so they added to the off bits too.
     - Each group's line runs only through the rows that hold its units
       (bit 0's bottom plate 820 to 180 fF, vgp 1437 to 1197 fF), and each
       bank has 46 fixed units instead of 48 (codes 13, 2, 4, 27 and 29 at
       the five corners, tune testbench, extracted).
   * - The stage testbenches ran 5.7 times slower on the extracted core
       (resonator_ac testbench, 313 against 55 CPU seconds at typical)
     - The plain decks include Magic's netlist as it is, one device a
       finger.
     - make extract merges the fingers into devices with m, and the
       configuration takes that netlist as the core's extracted netlist,
       which signoff matches against the schematic.

   * - The wake-up testbench declared slow_cold void on the extracted core:
       10.6% of the steady amplitude before the third release
     - With the OTA off, the -26 dBFS tone leaks through the biquad's
       resistors to the outputs (3.2 to 4.0 mV against 37.8 mV), and the
       2 kohm output shorting pair left too much of it.
     - The pair is four times wider (500 ohm): 3.95 to 4.14% and 325.3 ns
       (`signoff sim signoff/hatvane.toml wakeup --corner slow_cold`).
   * - The oscillation_ratio testbench gave no figure at slow_cold on the
       extracted core
     - Its loop deck found no operating point with cal high at code 0: gmin
       stepping, source stepping and the transient operating point failed,
       at reltol 1e-4 too.
     - The 0 V source from each output to its transconductor gate was the
       cause: seeded from a settled cal-high transient the operating point
       still failed, while a B-source or a 1 mohm resistor in its place
       converged in seconds. A 1 mohm resistor now sits in series with each
       source (measure/loop.py). slow_cold then gave ratios of 0.9351 to
       0.93607, 143.7 to 144.7 mV and loop gains of 8.32 to 8.36
       (`signoff sim signoff/hatvane.toml oscillation_ratio --corner
       slow_cold`, extracted core).

8. Flash and DAC reset, taken back out
--------------------------------------

These failures were met while building the reset of the flash and DAC
latches, the wake-up from full scale and the clocked next-stage load. That
work was taken back out of the design, because with it the whole check took
734 CPU-minutes, and it stays in the history. The reset came back later on
latches with fewer transistors (section 1), without the testbench loads.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Decision time grew from 1.07 to 1.24 ns with the reset
     - NOR2 reset gates loaded the latch nodes.
     - The reset moved into a NAND3 SR latch (1.12 ns).
   * - DAC delay grew from 0.369 to 0.578 ns with break-before-make
     - The make waits for the slow break of the 24 um PMOS switch.
     - Stronger switch drivers and reordered gate inputs (0.470 ns).
   * - The wake-up was void at typical, with 15.9% of the steady amplitude
       left at the release after 300 ns of power-down
     - The resonator's capacitors keep 6 to 8 mV of differential charge,
       which decays over a few hundred nanoseconds.
     - pd held 700 ns in the testbench (8.9% left), which tripled the
       testbench's cost. Discharging the resonator in power-down is the
       better fix.
   * - A flash decision 32 mV from its threshold counted as wrong in a
       mismatch sample
     - The judgement's guard of 10 mV was below the comparators' allowed
       offset.
     - The guard is three sigma of the 6 mV offset target.
   * - The stage, wake-up, start-up and ratio testbenches ran past their
       time limits in the whole check
     - The clocked next-stage flash added 43% to every whole-stage
       transient, and the wake-up runs grew from 1.1 to 1.7 us.
     - Taken back out. A cheaper load with the same kickback, and a
       resonator that discharges in power-down, must come first.

9. Calibration logic
--------------------

This failure was met in the logic's own testbench, not in the logic.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The input-tone case at an RC scale of 1.1 landed on code 8, with
       and without the tone, against code 7 expected
     - The trial count of code 8 lay 0.41 counts from the middle of the
       decision band, so the count fell on either side of the target with
       the oscillation's phase at the start of the case.
     - The tone cases run at RC scales of 0.85, 1.0 and 1.15, whose trial
       counts all lie more than a count from the band, and a case whose
       stimulus comes closer than that is listed as a miss.

10. Model of the stage
----------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The model's stage peak ran 0.21 to 0.29% above the transistor
       stage's at codes 0, 14, 16 and 31 (typical)
     - The OTA's input pair and the calibration transconductor load the
       virtual ground and node A with about 2.1 pF and 0.1 to 0.4 pF that
       no modelled element holds.
     - The block run solves the biquad's own currents at A and G from the
       resonator block's node voltages, and the remainder enters the model
       as an admittance at each node (within 0.08% at every corner).
   * - The block run took 83 CPU-seconds at typical
     - The resonator block's operating point fell back to gmin and source
       stepping, which repeated the whole deck's matrix three times.
     - Seeds at typical's levels for the OTA's nodes, with gmin stepping
       off (10 CPU-seconds).
   * - The calibration sweep landed 11 to 20% off at the slow and fast
       corners
     - The RC spread was applied on top of the corner's own RC product,
       which already sits at 0.81 or 1.22 of nominal, so the bank ran out.
     - The spread is taken about the nominal product, with the corner's
       own product read from R2 and the C2 bank.

11. Calibration oscillator, second revision
-------------------------------------------

Figures are from schematic runs of the oscillation_ratio testbench and of
operating points with cal high (ngspice -b on copies of its loop deck)
at code 16.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The transconductor moved the stage's peak from 9.54 to 10.88 MHz
       with cal low
     - The pair's gates followed its preamplifier's loads up to vdd with
       the tail off, so both devices conducted and tied ap to an.
     - The loads are switched open and the gates held at the off level
       while cal is low.
   * - The NMOS tail mirror gave 2.7 to 3.3 times its diode's current over
       the corners, and the amplitude followed it (127 to 153 mV)
     - The tail's drain sat one pair gate-source voltage below the
       preamplifier's output, the diode's one threshold above vss, and the
       two moved apart at the slow and fast corners.
     - A PMOS tail from the reference mirror, whose devices all sit well
       in saturation, and NMOS returns in strong inversion with 2 um
       channels.
   * - The tail left saturation at slow_cold when the pair's gates were
       level, and the settled ratio ran 0.47% above typical there
     - The preamplifier's loads took their common mode from its own
       current, which fell when its tail reached triode.
     - Sinks on the loads set most of their common mode, so the pair's
       gates sit low enough at every corner.
   * - The calibration start lifted ibn, the OTA's bias line, by about
       50 mV
     - The transconductor's bias line, held at vdd while cal was low, was
       switched onto ibn.
     - The transconductor takes its current from a reference of its own.
       The one mirror on ibn keeps its gate there and is switched in its
       drain: 3.7 to 4.4 mV at typical, slow_cold and fast_hot.
   * - The settled ratio runs 0.23 to 0.31% above typical's at fast_hot, and
       0.10 to 0.20% below it at fast_cold
     - The pair's current is a square wave, and its third harmonic at the
       output, 5.7% of the fundamental at typical and 5.0% at fast_hot,
       pulls the oscillation below the small-signal crossing. The
       harmonic is smaller at fast_hot, where the oscillation runs 20%
       higher against the OTA's bandwidth.
     - Open. A softer limiter lowers the pull and its spread, at the cost
       of an amplitude that follows the pair's switching voltage again.

12. Figures of earlier revisions
--------------------------------

These figures were current before the extracted core entered the stage
testbenches and the calibration oscillator was rebuilt. They come from the
whole check of that revision (schematic core with estimated wire loads, the
interim search on AC runs of the stage) unless a line names another run.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Typical
     - Worst over the corners
   * - Resonator peak against 10 MHz at the searched code
     - -1.52% (code 14)
     - -1.53% at slow_cold
   * - Stage gain at 10 MHz
     - 1.976
     - 1.947 to 2.019
   * - Peak stage output, 0 dBFS
     - 33.1%
     - 37.4% at fast_hot, 44.8% in mismatch sample 9
   * - Input-referred noise
     - 63.6 uVrms
     - 76.6 uVrms at slow_hot
   * - Wake-up from a full-scale entry
     - 331.5 ns
     - 391.3 ns at slow_hot
   * - Power-down current at fast_hot
     -
     - 8.50 uA
   * - Differential and common-mode margins
     - 61.5 and 92.3 deg
     - 52.5 and 81.9 deg at fast_cold

The lattice was re-centred in that revision on the comparator's aperture,
and the peak output at typical rose from 28.2% to 33.1%, because the stage
testbench's tone lies 167 kHz above 10 MHz, where the re-centred lattice's
phase error is 0.82 degrees higher. A least-squares fit of the output's
fundamental against the input's gave a path phase mismatch of -0.07
degrees before the change and +1.20 degrees after it at the tone, or -0.89
and +0.38 degrees carried to 10 MHz (typical, schematic, from the stage
testbench's waveforms).

The trapezoidal rule with KLU at a 2.5 ns step took 0.61 to 0.72 of gear's
CPU time and agreed within 0.32 points of full scale at typical, slow_hot
and fast_hot, but moved the peak residue by +6.50 points at slow_cold and
+30.09 at fast_cold, where one comparator decided 2 mV above its threshold
differently (make method-check, schematic). The stage stays on gear with
KLU, which the method check held to 0 differing decisions at every corner.

Before the flash and DAC latches reset to mid-scale in power-down, the DAC
kept its end code and the wake-up took 535.25, 528.50 and 523.50 ns at
typical (`signoff sim signoff/hatvane.toml wakeup --corner typical`,
schematic, code 14).

The crossed corners (make crossed) on the schematic core gave every row
met, with a differential margin of 47.9 degrees at slow_cold at 1.26 V and
a ladder tap error of 2.13 mV at fast MOS with slow passives at 85 C.
On the extracted core with the second calibration oscillator and the wider
output shorting pair, make crossed gave every row met again: differential
margin 46.4 degrees at slow_cold at 1.26 V, power-down 9.25 uA at fast MOS
with slow passives at 85 C and 9.11 uA at fast_hot at 1.14 V.
