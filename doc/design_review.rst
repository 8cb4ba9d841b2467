.. ==========================================================================
.. design_review.rst   review findings against the plan, fixes and tests
.. ==========================================================================

Design review
=============

The plan was reviewed by reading and calculation against the specification,
in two rounds, before any circuit was simulated, and the first cut of the
whole stage was reviewed again with short runs of single testbenches. Each
finding below is given with its failing case, its severity, the fix taken
and the test or run that covers it. A test that belongs to a part not built yet names that part, and
its case stands in signoff/pending.

1. First round
--------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The lattice phase follows rppd times cap_cmim, which moves from 0.80
       to 1.22 over the corners: 11 to 12 degrees of phase error and 40% of
       full scale at the output.
     - high
     - The lattice cross arms and the prefilter capacitor are cap_bank
       instances of the resonator's unit, switched by the same code.
     - lattice testbench (typical, codes 0, 14, 31); stage.peak_output_pct
       at every corner. Corner runs of the lattice alone (ngspice -b on its
       deck at each corner, not a row): -8.0 to +8.6 degrees at code 14, zeroed near code 1.5 at the
       slow corners and 29 to 30 at the fast ones.
   * - 2
     - With the search target half a step below 256, every landing lies
       above the threshold, up to +2.7%.
     - high
     - Target count half the largest bank step above the nominal 256: 259,
       since the bank's largest step is now 2.08%.
     - tests/test_search.py (the interim search); the logic bench cases
       belong to the calibration logic, not built yet.
   * - 3
     - A symmetric netlist in a noiseless simulator never starts to
       oscillate; a dead oscillation hangs the count.
     - high
     - cal_b trails cal_a by two flops, so the p-side switch closes more
       than a clock before the n-side and kicks the resonator; the
       time-outs belong to the calibration logic.
     - oscillation.startup_ns at codes 0, 16 and 31; the clock testbench
       prints the stagger. Logic cases: calibration logic, not built yet.
   * - 4
     - A pd pulse during calibration freezes osc while the logic counts.
     - medium
     - The logic holds the search in power-down (calibration logic, not
       built yet). The stage clears both calibration flops in power-down,
       so a wake-up during calibration repeats the kick.
     - clock testbench (stagger after a wake-up); logic bench cases:
       calibration logic, not built yet.
   * - 5
     - At Q 2.2 and a peak 2% low the wake-up budget reaches 495 ns.
     - medium
     - Q held to 2 +- 5%; budget taken at Q 2.1 and 9.8 MHz.
     - wakeup.settle_ns with pd released at four clock phases.
   * - 6
     - At fs/4 the quantisation error of adjacent samples adds in
       quadrature; a tone locked to fs/4 sees one sampling phase.
     - medium
     - Budget line of 2 x 1.41 x (50 mV + 3 sigma); the stage tone is at
       10.1 MHz.
     - stage.peak_output_pct; the eight-phase run at 10 MHz is not built
       yet.
   * - 7
     - Clock skew and latch delay add to the lattice's phase error.
     - medium
     - The lattice is centred on the measured quantiser delay.
     - dac_delay and clock testbenches.
   * - 8
     - Noise lines without impedance levels could not be checked.
     - medium
     - Levels stated; each resistor group's share is printed.
     - noise.input_noise_uvrms with its shares.
   * - 9
     - CI time counted only for the 0 dBFS runs.
     - medium
     - Stage gain by AC with the clocks held; faults aimed at block rows.
     - Bench run times in the README.

2. Second round
---------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - Calibration counts the oscillation, but no transistor bench compares
       it with the AC peak; a feedback phase of 5 degrees moves it 2.2%.
     - high
     - Not fixed yet. The case holds: at typical the oscillation ran at
       11.98, 10.19 and 8.60 MHz at codes 0, 16 and 31 (oscillation
       testbench) against AC peaks of 12.66, 9.52 and 7.72 MHz (AC runs of the
       stage at the same codes, as the interim search makes them), a ratio
       from 0.946 to 1.114, all on the schematic. The feedback path's phase
       lead and the oscillation's amplitude must come down, and the model's
       search must take the ratio from transistor runs at every corner.
     - Open, in signoff/pending. The oscillation testbench prints the
       oscillation frequency at each code; the model is not built yet.
   * - 11
     - A 1.5 us stage run sweeps only 54 of the 90 degrees of sampling
       phase.
     - medium
     - The stage tone sits at 10 MHz plus a quarter of the inverse of the
       1.5 us window (10.167 MHz), so the sampling phase walks the whole 90
       degrees within the window.
     - stage.peak_output_pct.
   * - 12
     - After a power-down during calibration both feedback switches close
       together, with no kick.
     - high
     - The calibration flops clear in power-down, so cal_b rises at least a
       clock after cal_a on every wake-up.
     - clock testbench, which prints the stagger after cal and after each
       wake-up. The logic's own sequence belongs to the calibration logic.
   * - 13
     - An input tone during calibration can pull the oscillator and spoil
       the held code.
     - medium
     - The input must be quiet while cal is high, within 0.5 mV peak
       differential at the pins. The model's lock range (model/pulling.py),
       from the loop's phase slope, the stage gain and a 143.7 mV
       oscillation, pulls the count by at most 0.172% at that limit, about
       half of the 0.32% that the quiet landing window leaves.
     - calibration testbench at every corner, whose sweep counts a tone at
       the limit pulling in both signs (calibration.error_pct, -1.84%
       worst); the logic testbench's tone cases, with the oscillation
       pulled by Adler's equation; tests/test_pulling.py.
   * - 14
     - The OTA's budget left out the next stage's lattice, about 37 ohm a
       side at the planned impedance.
     - high
     - Lattice rescaled to 985 ohm arms and 38.9 pF, R_in 209 ohm; the OTA is
       designed against the real next-stage load.
     - stability testbench with the next stage's input network;
       stage.power_mw.

3. Review of the first cut
--------------------------

The figures below are schematic simulations. Where a finding is still open,
its case stands in signoff/pending under the key named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - The series RC feedback led by 56 to 68 degrees and clipped the OTA,
       so the oscillation ran at 0.946 to 1.114 times the peak.
     - high
     - A current-limited transconductor feeds node A from the far output
       and takes 7/85 of its current back out of the virtual ground, which
       puts the loop's zero-phase point on the peak of ``|v(out)/v(X)|`` at
       every code. The settled oscillation still runs 1.5% below that point
       (open: oscillation_ratio_settled).
     - Rows oscillation_ratio (0.995 to 1.005) and oscillation_loop_gain
       (at least 1.5) at codes 0, 16 and 31, every corner.
   * - 16
     - The loop gain fell with the code, so code 31 never started at
       slow_cold within 1.31 us.
     - high
     - The transconductor's loop gain is about 2 at every code; the
       start-up window is 2.5 us after cal, stopping 450 ns after 90 mV.
     - oscillation.startup_ns at codes 0 and 31, every corner.
   * - 17
     - The DAC kept its last code through power-down.
     - high
     - The comparators' SR latches and the DAC latches are set or cleared
       to mid-scale in power-down, and the resonator's differential nodes
       are shorted. The DAC latch is a latch open while clkd is high, so it
       needs no reset of its own clock.
     - wakeup.settle_ns, entered from full scale with the DAC at an end
       code, released with the clock high and low (321 to 391 ns over the
       corners, make check of this revision).
   * - 18
     - peak_error cannot fail on the interim search.
     - high
     - Stated in the pending key peak_error_model_search; the ratio rows
       check what the calibration counts.
     - oscillation_ratio; peak_error on the model's code when the model
       exists.
   * - 19
     - The loop-gain formula overstated the differential margin.
     - medium
     - The exact two-injection formula (53.7 degrees at fast_cold, code
       31, before the OTA change below).
     - stability testbench; core_loop on the extracted core.
   * - 20
     - The OTA's second-stage tail was out of saturation at slow_cold.
     - medium
     - Second pair in its own well, 60 uA tail, wider bias units and a
       wider CMFB pair; the worst margin is 49 mV at slow_cold.
     - ota_margin testbench at every corner
       (`signoff sim signoff/hatvane.toml ota_margin --corner` each).
   * - 21
     - The lattice was centred on the clock edge, not on the sampling
       instant.
     - medium
     - The comparator testbench prints the aperture (0.13 to 0.65 ns over
       the corners, 0.242 ns at typical), and the lattice is centred on the
       delay from that instant to the DAC current (25.188 ns at typical):
       -0.46 to +0.63 degrees at the searched code over the corners on the
       extracted core, +1.15 at fast_hot at 1.14 V (open: lattice_phase). The
       aperture moves more than the DAC delay, so slow_cold's own delay is
       257 ps short of typical's, and the stage's own fundamental puts the
       delay at typical about 0.11 ns beyond the target (open:
       quantiser_delay_spread, lattice_target_delay).
     - Lattice testbench at the searched code, every corner (`signoff sim
       signoff/hatvane.toml lattice --corner` each, no row); comparator and dac_delay testbenches.
   * - 22
     - The wake-up measure passed a stage that never powered down.
     - medium
     - The figure is void unless the output over the tone period before the
       release is below 10% of the steady-state amplitude.
     - wakeup testbench; tests/test_settling.py (a tone already running at
       the release is void).
   * - 23
     - The stage testbench did not judge its own stimulus.
     - medium
     - The bench fails unless the input reaches full scale, all nine levels are
       seen and no clear decision is wrong.
     - Stage testbench at every corner and sample; measurement tests of the
       judgement (tests/test_residue.py).
   * - 24
     - The whole check cost 370 CPU-minutes.
     - high
     - Options in one place, a shorter settling run before each search,
       start-up runs that stop once their figure is in, operating points
       seeded from each search's settled state, and a 1 ns largest step,
       which stops on a time step too small less often than 2.5 ns and so
       costs less. Latches in place of the DAC's and the clock's flip-flops
       (1097 to 890 MOS in the stage bench), a one-transient wake-up
       testbench and source stepping in the oscillation deck followed.
       Whole-stage transients now go on from a checkpoint after a stiff
       stop instead of running again, and use KLU; the settling run and
       the start-up deck use the trapezoidal rule at 2.5 ns. The
       trapezoidal rule for the stage moved its peak residue by up to 30
       points of full scale at fast_cold and is not used there. The whole
       check took 291.9 CPU-minutes in its testbenches against 373.5, with
       the clocked next-stage flash adding about 16% to each whole-stage
       transient. On the present machine the whole check's testbenches
       take 173.7 CPU-minutes, within the budget by 6.3.
     - CPU time per testbench in the README (scripts/cpu_table.py over
       the whole check).
   * - 25
     - Comparator offset under mismatch was never run.
     - medium
     - Block testbenches with 128 separate comparators (32 at each of the
       +-50 and +-350 mV thresholds, each searching its own trip point in
       five clocks) and 64 separate DAC elements in one deck each, run at
       every corner outside the check. The offset sigma is 8.2 to 14.6 mV
       at +-350 mV and 4.5 to 9.5 mV at +-50 mV over the corners, the
       weight sigma 0.099%.
     - make mismatch, figures in the README; open: comparator_offset_sigma.
   * - 26
     - The next stage's comparators and the reference's impedance were left
       out of the benches.
     - medium
     - vref through 10 ohm with 100 pF at the pin (bench models). The
       next stage's flash is one StrongArm front end with each device of
       the comparator eight times over, clocked from the bench's clock
       edge, which bounds the kickback of eight comparators (within 1% of
       the real flash's without the lattice). It adds 14 MOS and about 16%
       to a whole-stage transient, from the extra steps after each edge.
     - Every stage testbench; next_stage_load testbench.
   * - 27
     - The stiff retry was silent and doubled a run.
     - low
     - The stop is not at a bench-driver node: it belongs to one
       trajectory, and a 0.1% change of any bench capacitor or of a
       tolerance takes a run past it (design failures, simulation cost).
       Whole-stage transients save their state every 100 ns and a stopped
       run goes on from its last checkpoint; each stop is printed on
       stderr and listed after each signoff run.
     - make check output, and its list of stiff stops;
       tests/test_segments.py, which stops a real ngspice run and checks
       the carried-on waveform against an unbroken one.
   * - 28
     - A degenerated 100 uA transconductor could not start the loop.
     - high
     - 170 uA tail, no degeneration, loop gain 2.0 to 2.3.
     - oscillation_loop_gain.
   * - 29
     - A fixed lead cannot follow the bank code.
     - high
     - No lead: both injection paths scale with the bank.
     - oscillation_ratio at codes 0, 16 and 31.
   * - 30
     - The first DAC edge after wake-up could latch an old flash code.
     - high
     - The flash's output latches are forced to mid-scale in power-down,
       and the DAC latch first opens in the clock low phase after the
       restart's first flash phase, so it passes a fresh decision.
     - wakeup testbench, pd released with the clock high and low after the
       flash held an end code.
   * - 31
     - A growing oscillation runs low.
     - medium
     - The ratio is taken from a settled oscillation (finding 33).
     - oscillation_ratio, settled transients.
   * - 32
     - The stage's peak and the resonator's peak differ.
     - medium
     - Withdrawn: the resonator's peak that the rows judge is the stage's
       peak from the pins, and the biquad's own peak is no figure of the
       design (finding 33).
     - tune testbench.

4. Review of the corners work
-----------------------------

The figures below are from the testbench named, at typical unless a corner
is named, on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 33
     - The calibration oscillation ran 7 to 9% above the stage's peak,
       because a second pair put the loop's crossing on the biquad's own
       peak.
     - high
     - The second pair is removed. The settled ratio R at code 16,
       typical, enters the target count.
     - oscillation_ratio rows on settled oscillations against the stage's
       peak, codes 0, 16 and 31, every corner.
   * - 34
     - The settled pull followed an amplitude that moved 44% over the
       corners.
     - high
     - The pair's tail is referenced to vcm across rppd, so the amplitude
       sits at one set point.
     - oscillation_ratio amplitude row, set point +- 20 mV.
   * - 35
     - The 85 to 7 pair ratio mismatched.
     - medium
     - The small pair is removed.
     - oscillation_ratio rows.
   * - 36
     - The search's target count was one too high.
     - high
     - The target follows from the count rule and R, centred on 10 MHz
       (model/oscillation.py), and the logic takes it as a parameter.
     - tests/test_search.py sweeps the RC spread in 0.1% steps;
       calibration.error_pct.
   * - 37
     - Comparator offset at the outer thresholds exceeds the residue
       budget's 6 mV.
     - high
     - The model's record decides: 47 to 56% of full scale at 99.87% over
       1000 draws at every corner (make records, schematic), below 80%, so
       the comparator is kept.
     - make records; comparator_offset_sigma stays listed.
   * - 38
     - The drawn core's common-mode margin fell unseen.
     - medium
     - Every stage testbench simulates the extracted core, and the stage's
       stability testbench and the core's loop testbench run one deck
       (measure/loop_break.py), combined in measure/margin.py.
     - dm_stability and cm_stability on the extracted core, every corner.
   * - 39
     - The core's wiring put 1.44 pF on each virtual ground and shrank the
       LSB step.
     - medium
     - Each bank group's line runs only through the rows that hold its
       units (vgp 1.44 to 1.19 pF, bit 0's bottom plate 820 to 180 fF).
       Ports still run to the cell's edge and dummies still hang on the
       top-plate net.
     - make extract prints the wiring of each signal net.
   * - 40
     - Power-down current at 85% of its limit.
     - medium
     - The powerdown testbench prints the current of each block. The bank
       drivers, drawn in the core, are unchanged.
     - powerdown row at fast_hot.
   * - 41
     - The first-stage tail ran 13 to 42% over its design current.
     - medium
     - Not changed yet. Equal fingers in the tail mirror and the CMFB tail
       gave margins of 60.0 and 66.2 degrees at typical and a common-mode
       margin of 49.4 degrees at fast_cold, against 51.9 (`signoff sim`
       of the stability testbench at each corner, extracted), which a
       whole check must confirm first.
     - ota_margin testbench, which now also prints the pairs and the
       transconductor with cal high.
   * - 42
     - The osc comparator was clocked in normal operation.
     - medium
     - Its clock is clkf gated by cal_a, and its output is held low
       whenever cal_a is low, power-down included.
     - The stage and wake-up testbenches run with it idle. No testbench
       yet measures the kick it no longer makes.
   * - 43
     - The band edges carry twice the residue.
     - medium
     - None in the circuit. The model sweeps the band at every corner.
     - make records: 62 to 68% at the band edges (model).
   * - 44
     - Measurement tests missed ten one-line mutations.
     - medium
     - Known-answer tests with asymmetric signals and unequal values in
       both orders.
     - tests/test_residue.py, test_power.py, test_margin.py.
   * - 45
     - The calibration start lifted ibn by about 50 mV.
     - low
     - The transconductor takes its current from a reference of its own
       (3.7 to 4.4 mV left).
     - oscillation testbench prints the step on ibn.
   * - 46
     - One 0.5% line counted two errors of the tuning budget.
     - high
     - The ratio within R +- 0.3% and the model within 0.2%, as separate
       rows.
     - oscillation_ratio; model_peak_agreement; calibration sweep with
       both errors in both signs.
   * - 47
     - The lattice's line does not survive the tuning window.
     - medium
     - The budget says so; the lattice testbench prints its phase at the
       searched code.
     - lattice testbench at every corner.
   * - 48
     - A pd pulse shorter than a clock could corrupt a count unseen.
     - medium
     - pd sets a flag asynchronously that the clock clears, and any pd
       throws away the current bit.
     - logic testbench, pd pulses of 5 to 20 ns at five offsets from the
       clock edge in every phase.
   * - 49
     - The first osc edge can come from the comparator's offset.
     - medium
     - The first edge counts only as part of a full period, 3 to 6 clocks,
       and a watchdog covers each bit.
     - logic testbench, osc stepping once then sticking.
   * - 50
     - The method check's tie band was narrower than the aperture is known.
     - medium
     - Not changed: the stage stays on gear, so no method is adopted that
       the tie rule would judge.
     - method_check record.
   * - 51
     - The datasheet's peak window read as holding after the temperature
       moves on a held code.
     - low
     - The peak row names its condition; the calibration section says the
       code is not re-tuned and that start tunes again.
     - datasheet sections 3 and 4.
