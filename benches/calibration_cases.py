# ============================================================================
# calibration_cases.py   self-checking cocotb cases of the calibration logic
# ============================================================================
"""Every case runs and is listed; its problems go to the file named by
CALIBRATION_RESULTS, an empty list when it passed."""

import json
import math
import os
import pathlib
import sys

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer
from cocotb.utils import get_sim_time

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import stimulus  # noqa: E402
from model import oscillation as model  # noqa: E402
from model import pulling  # noqa: E402

# ---------------------------------------------------------------------------
# Quiet-input limit
# ---------------------------------------------------------------------------
# Largest input tone allowed while cal is high, mV peak differential at the
# pins. It reaches the comparator times the stage gain at its frequency and
# pulls the oscillation within the model's lock range.
QUIET_INPUT_PEAK_MV = pulling.QUIET_INPUT_LIMIT_MV

# ---------------------------------------------------------------------------
# Logic under test
# ---------------------------------------------------------------------------
CLOCK_NS = stimulus.CLOCK_PERIOD_NS
TARGET = model.target_count()
CODE_RESET = 0b10000
FIRST_TIMEOUT = 80
BIT_WATCHDOG = 768
WAKE_EDGES = 30
CAL_FALL_EDGES = 3
TIME_LIMIT_US = 50.0

# state encoding of rtl/calibration.sv, for placing events only
FIRST, SETTLE, COUNT = 3, 4, 5

OFFSET_MV = 3.0
PHASE = 0.1234


def counts(frequency_of):
    return {code: stimulus.PERIODS * 1e9 / (CLOCK_NS * frequency_of(code)) for code in range(32)}


def expected_code(frequency_of):
    """Landing code of the search, and the smallest distance of a trial count from its decision band.

    A real count between target and target + 1 may be counted either way,
    depending on the phase, so the band's middle decides here.
    """
    cycles = counts(frequency_of)
    code, margin = 0, math.inf
    for bit in reversed(range(5)):
        trial = code | 1 << bit
        margin = min(margin, abs(cycles[trial] - (TARGET + 0.5)))
        if cycles[trial] <= TARGET + 0.5:
            code = trial
    return code, margin


def bank(rc_scale):
    """The model's oscillation at every code, taken once, since the stimulus asks for it on every clock edge."""
    frequencies = [model.frequency_hz(code, rc_scale) for code in range(32)]
    return lambda code: frequencies[code]


def rc_for_count(code, cycles):
    """RC scale at which the model's oscillation at code spans cycles clocks over 64 periods.

    The model's frequency is not exactly inverse to the RC scale, because
    the transistors' own capacitances do not scale, so the scale is found by
    bisection from its first-order value.
    """
    def count_at(rc_scale):
        return stimulus.PERIODS * 1e9 / (CLOCK_NS * model.frequency_hz(code, rc_scale))

    guess = cycles / count_at(1.0)
    low, high = guess * 0.95, guess * 1.05
    for _ in range(60):
        middle = 0.5 * (low + high)
        low, high = (middle, high) if count_at(middle) < cycles else (low, middle)
    return 0.5 * (low + high)


def physical(frequency_of, **options):
    options.setdefault("offset_mv", OFFSET_MV)
    options.setdefault("phase", PHASE)
    return stimulus.Oscillation(frequency_of, **options)


def settled(frequency_of):
    """Oscillation at its set point from the kick, no offset: counts are exact."""
    return stimulus.Oscillation(frequency_of, offset_mv=0.0, growth_ns=None, phase=PHASE)


def now():
    return get_sim_time(unit="ns")


def value(signal):
    reading = signal.value
    if not reading.is_resolvable:
        raise ValueError(f"{signal._name} is {reading}")
    return int(reading)


# ---------------------------------------------------------------------------
# Stage seen by the logic
# ---------------------------------------------------------------------------
STAGES = []


class Stage:
    """Oscillation, osc comparator and pd pin around the logic.

    The logic's outputs are read at each falling clock edge, where they are
    settled, and act on the oscillation from there. The comparator decides on
    each rising edge while cal is high and pd low, and its output follows
    1 ns later; pd resets it low at once.
    """

    def __init__(self, dut, oscillation, stuck=None):
        self.dut = dut
        self.oscillation = oscillation
        self.stuck = stuck
        self.frozen = None
        self.cal = 0
        self.code = CODE_RESET
        self.pd = 0
        self.history = []
        self.tasks = []
        self.failure = None
        STAGES.append(self)

    def advance(self):
        self.oscillation.advance(now(), self.code, bool(self.cal and not self.pd))

    def start(self):
        self.dut.osc.value = self.stuck if self.stuck is not None else 0
        self.tasks = [cocotb.start_soon(self.comparator()), cocotb.start_soon(self.watch())]

    def stop(self):
        for task in self.tasks:
            task.cancel()

    def freeze(self, level):
        """The oscillation stops, and osc stays at level."""
        self.frozen = level

    async def comparator(self):
        try:
            while True:
                await RisingEdge(self.dut.clk)
                self.advance()
                if self.stuck is not None or not self.cal or self.pd:
                    continue
                decision = self.frozen if self.frozen is not None else self.oscillation.decide()
                await Timer(1, unit="ns")
                if not self.pd:
                    self.dut.osc.value = decision
        except (ValueError, stimulus.StimulusError) as failure:
            self.failure = f"comparator: {failure}"

    async def watch(self):
        try:
            while True:
                await FallingEdge(self.dut.clk)
                self.advance()
                sample = {
                    "time": now(),
                    "cal": value(self.dut.cal),
                    "code": value(self.dut.code),
                    "done": value(self.dut.done),
                    "error": value(self.dut.error),
                }
                if sample["cal"] and not self.cal:
                    self.oscillation.kick()
                self.cal, self.code = sample["cal"], sample["code"]
                self.history.append(sample)
        except (ValueError, stimulus.StimulusError) as failure:
            self.failure = f"outputs: {failure}"

    async def pulse_pd(self, width_ns):
        self.advance()
        self.pd = 1
        self.dut.pd.value = 1
        if self.stuck is None:
            self.dut.osc.value = 0
        await Timer(width_ns, unit="ns")
        self.advance()
        self.pd = 0
        self.dut.pd.value = 0


# ---------------------------------------------------------------------------
# Sequences
# ---------------------------------------------------------------------------
async def reset(dut):
    dut.rst_n.value = 0
    dut.start.value = 0
    dut.pd.value = 0
    dut.osc.value = 0
    for _ in range(3):
        await FallingEdge(dut.clk)
    dut.rst_n.value = 1
    await FallingEdge(dut.clk)


async def start_pulse(dut):
    await FallingEdge(dut.clk)
    dut.start.value = 1
    await FallingEdge(dut.clk)
    dut.start.value = 0


async def finish(dut, stage, limit_us=120.0):
    """Wait for done; the time from start to done in us, or None."""
    began = now()
    while now() - began < limit_us * 1000:
        await FallingEdge(dut.clk)
        if stage.history and stage.history[-1]["done"]:
            return (now() - began) / 1000
    return None


async def calibrate(dut, stage, limit_us=120.0):
    await reset(dut)
    stage.start()
    await start_pulse(dut)
    taken = await finish(dut, stage, limit_us)
    return taken


async def reach(dut, state, trial, cycles=0, limit=20000):
    """Wait for a state of the search at one trial bit, then some clocks more."""
    for _ in range(limit):
        await FallingEdge(dut.clk)
        if value(dut.state) == state and value(dut.trial) == trial:
            break
    else:
        raise ValueError(f"state {state} at trial {trial:05b} not reached in {limit} clocks")
    for _ in range(cycles):
        await FallingEdge(dut.clk)


async def at_offset(dut, offset_ns):
    """Wait to offset_ns after a rising clock edge (negative: before the next one)."""
    await RisingEdge(dut.clk)
    await Timer(offset_ns if offset_ns >= 0 else CLOCK_NS + offset_ns, unit="ns")


def outcome(stage, expected, taken, problems, rc_scale=None):
    last = stage.history[-1] if stage.history else None
    if taken is None or last is None:
        problems.append("no done")
        return
    if last["error"]:
        problems.append("error raised")
    if last["cal"]:
        problems.append("cal high after done")
    if last["code"] != expected:
        problems.append(f"code {last['code']} instead of {expected}")
    if rc_scale is not None and 0.8 <= rc_scale <= 1.2 and taken > TIME_LIMIT_US:
        problems.append(f"took {taken:.1f} us")


def failed_outcome(stage, taken, problems):
    last = stage.history[-1] if stage.history else None
    if taken is None or last is None:
        problems.append("no done")
        return
    if not last["error"]:
        problems.append("no error")
    if last["cal"]:
        problems.append("cal high after the error")
    if last["code"] != CODE_RESET:
        problems.append(f"code {last['code']} instead of {CODE_RESET} after the error")


def edges_between(first, second):
    return round((second - first) / CLOCK_NS)


def cal_rises(history):
    return [b["time"] for a, b in zip(history, history[1:]) if b["cal"] and not a["cal"]]


def code_changes(history):
    return [b["time"] for a, b in zip(history, history[1:]) if b["code"] != a["code"]]


def error_time(history):
    return next((sample["time"] for sample in history if sample["error"]), None)


# ---------------------------------------------------------------------------
# Cases
# ---------------------------------------------------------------------------
CASES = {}


def case(name):
    def register(function):
        CASES[name] = function
        return function
    return register


def stimulus_count_case(name, cycles):
    @case(name)
    async def run(dut):
        """The osc pin, as driven, spans the known count over 64 periods."""
        frequency = stimulus.frequency_for_count(cycles)
        stage = Stage(dut, settled(lambda code: frequency))
        await reset(dut)
        stage.start()
        await start_pulse(dut)
        decisions = []
        for _ in range(400):
            await FallingEdge(dut.clk)
            decisions.append(value(dut.osc))
        stage.stop()
        found = stimulus.count(decisions, skip=2)
        return [] if found == cycles else [f"osc spans {found} cycles, {cycles} expected"]


stimulus_count_case("stimulus_count_256", 256)
stimulus_count_case(f"stimulus_count_{TARGET}", TARGET)


@case("target_parameter")
async def target_parameter(dut):
    built = value(dut.TARGET)
    return [] if built == TARGET else [f"RTL target {built}, model target {TARGET}"]


def exact_case(name, code, cycles):
    @case(name)
    async def run(dut):
        """Settled oscillation counting exactly cycles at the decisive code."""
        frequency_of = bank(rc_for_count(code, cycles))
        stage = Stage(dut, settled(frequency_of))
        taken = await calibrate(dut, stage)
        stage.stop()
        expected = code if cycles <= TARGET else code - 1
        problems = []
        outcome(stage, expected, taken, problems)
        return problems


# decisive bit first (code 16), last after kept bits (15), last after cleared bits (17)
for decisive in (16, 15, 17):
    exact_case(f"count_at_target_code{decisive}", decisive, TARGET)
    exact_case(f"count_above_target_code{decisive}", decisive, TARGET + 1)


def landing_case(name, code, cycles):
    @case(name)
    async def run(dut):
        """Model's bank scaled so that code counts cycles, away from the decision band."""
        rc_scale = rc_for_count(code, cycles)
        frequency_of = bank(rc_scale)
        expected, margin = expected_code(frequency_of)
        if margin < 0.4:
            return [f"stimulus: a trial count lies {margin:.2f} from the decision band"]
        stage = Stage(dut, physical(frequency_of))
        taken = await calibrate(dut, stage)
        stage.stop()
        problems = []
        outcome(stage, expected, taken, problems, rc_scale)
        return problems


for threshold_code in range(32):
    landing_case(f"landing_kept_code{threshold_code}", threshold_code, TARGET - 0.5)
    landing_case(f"landing_cleared_code{threshold_code}", threshold_code, TARGET + 1.5)


def stuck_case(name, level):
    @case(name)
    async def run(dut):
        stage = Stage(dut, physical(bank(1.0)), stuck=level)
        taken = await calibrate(dut, stage)
        stage.stop()
        problems = []
        failed_outcome(stage, taken, problems)
        rises, error = cal_rises(stage.history), error_time(stage.history)
        if rises and error is not None and abs(edges_between(rises[0], error) - FIRST_TIMEOUT) > 1:
            problems.append(f"error {edges_between(rises[0], error)} clocks after cal, {FIRST_TIMEOUT} expected")
        return problems


stuck_case("osc_stuck_high", 1)
stuck_case("osc_stuck_low", 0)


@case("osc_steps_once_then_sticks")
async def steps_once_then_sticks(dut):
    """Comparator offset above the kick and no growth: osc rises at the first clock and stays."""
    stage = Stage(dut, physical(bank(1.0), growth_ns=math.inf))
    taken = await calibrate(dut, stage)
    stage.stop()
    problems = []
    failed_outcome(stage, taken, problems)
    rises, error = cal_rises(stage.history), error_time(stage.history)
    if rises and error is not None and abs(edges_between(rises[0], error) - FIRST_TIMEOUT) > 1:
        problems.append(f"error {edges_between(rises[0], error)} clocks after cal, {FIRST_TIMEOUT} expected")
    return problems


@case("osc_steps_once_then_starts")
async def steps_once_then_starts(dut):
    """Offset of 9 mV and slow growth: osc steps at once, oscillates about 1.2 us later."""
    frequency_of = bank(1.0)
    expected, _ = expected_code(frequency_of)
    stage = Stage(dut, physical(frequency_of, offset_mv=9.0, growth_ns=800.0))
    taken = await calibrate(dut, stage)
    stage.stop()
    problems = []
    outcome(stage, expected, taken, problems, 1.0)
    return problems


def stop_case(name, state, level):
    @case(name)
    async def run(dut):
        """The oscillation stops part-way through the second bit."""
        stage = Stage(dut, physical(bank(1.0)))
        await reset(dut)
        stage.start()
        await start_pulse(dut)
        await reach(dut, state, 0b01000, cycles=2 if state == SETTLE else 100)
        stage.freeze(level)
        taken = await finish(dut, stage)
        stage.stop()
        problems = []
        failed_outcome(stage, taken, problems)
        changes, error = code_changes(stage.history), error_time(stage.history)
        if changes and error is not None:
            since = edges_between(changes[-2] if len(changes) > 1 else changes[-1], error)
            if state == SETTLE and abs(since - BIT_WATCHDOG) > 1:
                problems.append(f"error {since} clocks after the code change, watchdog {BIT_WATCHDOG}")
            if state == COUNT and since >= BIT_WATCHDOG - 10:
                problems.append(f"error {since} clocks after the code change, not from the count's overrun")
        return problems


stop_case("osc_stops_high_mid_count", COUNT, 1)
stop_case("osc_stops_low_mid_count", COUNT, 0)
stop_case("osc_stops_high_mid_settle", SETTLE, 1)
stop_case("osc_stops_low_mid_settle", SETTLE, 0)

# ---------------------------------------------------------------------------
# Power-down during calibration
# ---------------------------------------------------------------------------
PD_REFERENCE = {}
PD_PHASES = {"wait": (FIRST, 0b10000, 3), "settle": (SETTLE, 0b01000, 2), "count": (COUNT, 0b00010, 30)}
PD_SHORT_NS = (5.0, 10.0, 15.0, 20.0)
PD_OFFSETS_NS = (-2.0, 0.5, 3.0, 12.5, 21.0)
PD_LONG_NS = (100.0, 1000.0, 5000.0)


@case("pd_reference")
async def pd_reference(dut):
    frequency_of = bank(1.0)
    expected, _ = expected_code(frequency_of)
    stage = Stage(dut, physical(frequency_of))
    taken = await calibrate(dut, stage)
    stage.stop()
    problems = []
    outcome(stage, expected, taken, problems, 1.0)
    PD_REFERENCE["code"] = stage.history[-1]["code"] if stage.history else None
    if taken is not None:
        PD_REFERENCE["taken"] = taken
    return problems


def check_cal_across_pd(history, pd_on, pd_off, problems):
    """cal low from the third rising edge after pd rises while pd stays high, back within WAKE_EDGES.

    Each sample is taken on a falling edge and holds what the rising edge
    half a period before it set.
    """
    after = [sample for sample in history if sample["time"] - CLOCK_NS / 2 > pd_on]
    if len(after) < CAL_FALL_EDGES:
        problems.append("no clock after pd")
        return
    low_from = after[CAL_FALL_EDGES - 1]["time"]
    if any(sample["cal"] for sample in history if low_from <= sample["time"] <= max(low_from, pd_off)):
        problems.append("cal high during pd")
    back = [time for time in cal_rises(history) if time > pd_off]
    if not back:
        problems.append("cal never rose again")
    elif edges_between(pd_off, back[0]) > WAKE_EDGES:
        problems.append(f"cal rose {edges_between(pd_off, back[0])} clocks after pd")


def pd_case(name, phase, width_ns, offset_ns):
    @case(name)
    async def run(dut):
        state, trial, cycles = PD_PHASES[phase]
        stage = Stage(dut, physical(bank(1.0)))
        await reset(dut)
        stage.start()
        await start_pulse(dut)
        await reach(dut, state, trial, cycles)
        await at_offset(dut, offset_ns)
        pd_on = now()
        await stage.pulse_pd(width_ns)
        pd_off = now()
        taken = await finish(dut, stage)
        stage.stop()
        problems = []
        outcome(stage, PD_REFERENCE.get("code"), taken, problems)
        check_cal_across_pd(stage.history, pd_on, pd_off, problems)
        return problems


for pd_phase in PD_PHASES:
    for pd_width in PD_SHORT_NS:
        for pd_offset in PD_OFFSETS_NS:
            pd_case(f"pd_{pd_phase}_{pd_width:g}ns_at_{pd_offset:+g}ns", pd_phase, pd_width, pd_offset)
    for pd_width in PD_LONG_NS:
        pd_case(f"pd_{pd_phase}_{pd_width:g}ns_long", pd_phase, pd_width, 7.0)


@case("pd_in_two_bits")
async def pd_in_two_bits(dut):
    """Short pulses in the settling of one bit and the count of a later one."""
    stage = Stage(dut, physical(bank(1.0)))
    await reset(dut)
    stage.start()
    await start_pulse(dut)
    pulses = []
    for phase, width in (("settle", 15.0), ("count", 5.0)):
        state, trial, cycles = PD_PHASES[phase]
        await reach(dut, state, trial, cycles)
        await at_offset(dut, 3.0)
        pd_on = now()
        await stage.pulse_pd(width)
        pulses.append((pd_on, now()))
    taken = await finish(dut, stage)
    problems = []
    outcome(stage, PD_REFERENCE.get("code"), taken, problems)
    for pd_on, pd_off in pulses:
        check_cal_across_pd(stage.history, pd_on, pd_off, problems)
    return problems


@case("pd_after_done")
async def pd_after_done(dut):
    """The code is held through a power-down after calibration."""
    stage = Stage(dut, physical(bank(1.0)))
    taken = await calibrate(dut, stage)
    await stage.pulse_pd(2000.0)
    for _ in range(40):
        await FallingEdge(dut.clk)
    stage.stop()
    problems = []
    outcome(stage, PD_REFERENCE.get("code"), taken, problems)
    if any(sample["cal"] for sample in stage.history[-100:]):
        problems.append("cal rose after done")
    if not stage.history[-1]["done"]:
        problems.append("done lost in power-down")
    return problems


@case("restart_after_done")
async def restart_after_done(dut):
    """A second start long after reset raises cal at once and lands on the same code."""
    stage = Stage(dut, physical(bank(1.0)))
    await calibrate(dut, stage)
    for _ in range(40):
        await FallingEdge(dut.clk)
    began = len(stage.history)
    await start_pulse(dut)
    taken = await finish(dut, stage)
    problems = []
    outcome(stage, PD_REFERENCE.get("code"), taken, problems)
    rises = [sample["time"] for sample in stage.history[began:] if sample["cal"]]
    if not rises or edges_between(stage.history[began]["time"], rises[0]) > 3:
        problems.append("cal late after the second start")
    return problems


@case("start_during_search")
async def start_during_search(dut):
    """start while a search runs is ignored, so the search takes as long as without it."""
    stage = Stage(dut, physical(bank(1.0)))
    await reset(dut)
    stage.start()
    began = now()
    await start_pulse(dut)
    await reach(dut, COUNT, 0b01000, 50)
    await start_pulse(dut)
    taken = await finish(dut, stage)
    problems = []
    outcome(stage, PD_REFERENCE.get("code"), taken, problems)
    total = (now() - began) / 1000
    if "taken" in PD_REFERENCE and abs(total - PD_REFERENCE["taken"]) > 0.5:
        problems.append(f"took {total:.2f} us against {PD_REFERENCE['taken']:.2f} us without the second start")
    return problems


@case("start_during_pd")
async def start_during_pd(dut):
    """start while pd is high: cal waits for wake-up."""
    stage = Stage(dut, physical(bank(1.0)))
    await reset(dut)
    stage.start()
    dut.pd.value = 1
    stage.pd = 1
    await start_pulse(dut)
    for _ in range(20):
        await FallingEdge(dut.clk)
    high = any(sample["cal"] for sample in stage.history)
    stage.advance()
    stage.pd = 0
    dut.pd.value = 0
    pd_off = now()
    taken = await finish(dut, stage)
    stage.stop()
    problems = ["cal high during pd"] if high else []
    outcome(stage, PD_REFERENCE.get("code"), taken, problems)
    back = cal_rises(stage.history)
    if not back or edges_between(pd_off, back[0]) > WAKE_EDGES:
        problems.append("cal late after pd")
    return problems


# ---------------------------------------------------------------------------
# Reset during a search
# ---------------------------------------------------------------------------
def reset_case(name, phase):
    @case(name)
    async def run(dut):
        state, trial, cycles = PD_PHASES[phase]
        stage = Stage(dut, physical(bank(1.0)))
        await reset(dut)
        stage.start()
        await start_pulse(dut)
        await reach(dut, state, trial, cycles)
        await at_offset(dut, 7.0)
        dut.rst_n.value = 0
        await Timer(1, unit="ns")
        problems = []
        outputs = {"cal": 0, "done": 0, "error": 0, "code": CODE_RESET}
        for pin, expected in outputs.items():
            found = value(getattr(dut, pin))
            if found != expected:
                problems.append(f"{pin} {found} at reset, {expected} expected")
        await Timer(60, unit="ns")
        dut.rst_n.value = 1
        await start_pulse(dut)
        taken = await finish(dut, stage)
        stage.stop()
        outcome(stage, PD_REFERENCE.get("code"), taken, problems)
        return problems


for reset_phase in PD_PHASES:
    reset_case(f"reset_in_{reset_phase}", reset_phase)

# ---------------------------------------------------------------------------
# Input tone at the quiet-input limit
# ---------------------------------------------------------------------------
# RC scales whose trial counts all lie more than a count from the decision band
TONE_RC = (1.0, 0.85, 1.15)


def lock_ranges(rc_scale, tone_hz):
    """The model's lock range of the tone at every code, taken once like the bank."""
    ranges = []
    for code in range(32):
        free = model.frequency_hz(code, rc_scale)
        injected = QUIET_INPUT_PEAK_MV * pulling.input_gain(tone_hz, code, rc_scale=rc_scale)
        ranges.append(pulling.lock_range_hz(injected, pulling.OSCILLATION_MV,
                                            pulling.loop_phase_slope_s(free, code, rc_scale=rc_scale)))
    return lambda code: ranges[code]


def tone_case(name, rc_scale, tone_hz=None, side=None):
    """A tone at a fixed frequency, 50 kHz above the landing code's oscillation (beat), or at an edge of its lock range."""
    @case(name)
    async def run(dut):
        frequency_of = bank(rc_scale)
        expected, margin = expected_code(frequency_of)
        if margin < 1.0:
            return [f"stimulus: a trial count lies {margin:.2f} from the decision band"]
        quiet = Stage(dut, physical(frequency_of))
        quiet_taken = await calibrate(dut, quiet)
        quiet.stop()
        if side is not None:
            frequency = pulling.edge(QUIET_INPUT_PEAK_MV, expected, side, rc_scale=rc_scale).tone_hz
        else:
            frequency = frequency_of(expected) + 50e3 if tone_hz is None else tone_hz
        amplitude = QUIET_INPUT_PEAK_MV * pulling.input_gain(frequency, expected, rc_scale=rc_scale)
        tone = stimulus.Tone(frequency, amplitude, phase=0.3)
        stage = Stage(dut, physical(frequency_of, tone=tone, lock_of=lock_ranges(rc_scale, frequency)))
        taken = await calibrate(dut, stage)
        stage.stop()
        problems = []
        outcome(quiet, expected, quiet_taken, problems, rc_scale)
        if quiet.history and stage.history and stage.history[-1]["code"] != quiet.history[-1]["code"]:
            problems.append(f"code {stage.history[-1]['code']} with the tone, {quiet.history[-1]['code']} quiet "
                            f"(trial count margin {margin:.2f})")
        outcome(stage, expected, taken, problems, rc_scale)
        return problems


for tone_rc in TONE_RC:
    for tone_frequency in (7.5e6, 10e6, 12.5e6, None):
        label = "beat" if tone_frequency is None else f"{tone_frequency / 1e6:g}mhz"
        tone_case(f"tone_rc{tone_rc:g}_{label}", tone_rc, tone_frequency)
    for tone_side, label in ((1, "above"), (-1, "below")):
        tone_case(f"tone_rc{tone_rc:g}_lock_edge_{label}", tone_rc, side=tone_side)


# ---------------------------------------------------------------------------
# Runner
# ---------------------------------------------------------------------------
@cocotb.test()
async def calibration_cases(dut):
    Clock(dut.clk, CLOCK_NS, unit="ns").start(start_high=False)
    results = {}
    for name, function in CASES.items():
        STAGES.clear()
        try:
            problems = await function(dut)
        except Exception as failure:  # a case that crashes is a listed miss
            problems = [f"{type(failure).__name__}: {failure}"]
        for stage in STAGES:
            stage.stop()
            if stage.failure:
                problems.append(stage.failure)
        results[name] = problems
        print(f"case {name}: {'pass' if not problems else 'MISS ' + '; '.join(problems)}", flush=True)
    pathlib.Path(os.environ["CALIBRATION_RESULTS"]).write_text(json.dumps(results, indent=1))
