# ============================================================================
# test_segments.py   checkpoints, going on after a stiff stop, stitching
# ============================================================================
import numpy
import pytest

from measure import ngspice, segments


# ----------------------------------------------------------------------------
# Checkpoints and control lines
# ----------------------------------------------------------------------------
def test_checkpoints_fall_after_a_falling_edge_and_clear_of_the_ends():
    assert segments.checkpoints(0.0, 500e-9, 1e-9) == pytest.approx([104e-9, 204e-9, 304e-9, 404e-9])
    assert segments.checkpoints(304e-9, 500e-9, 1e-9) == pytest.approx([404e-9])
    assert segments.checkpoints(380e-9, 500e-9, 1e-9) == []


def test_checkpoints_skip_an_avoided_interval_within_a_step():
    times = segments.checkpoints(0.0, 500e-9, 2.5e-9, avoid=[(205e-9, 206e-9), (405e-9, 406e-9)])
    assert times == pytest.approx([104e-9, 304e-9])


def test_control_saves_each_state_only_while_the_run_goes_on():
    lines = segments.control("tran 0.25n 400n 0 1n", 100e-9, [204e-9, 304e-9], "run")
    assert lines[:2] == ["stop when time > 1.04e-07", "tran 0.25n 400n 0 1n"]
    assert lines.count("let tnow = time[length(time)-1]") == 2
    assert "if tnow > 1.04e-07" in lines and "if tnow > 2.04e-07" in lines
    assert "  stop when time > 2.04e-07" in lines
    assert [line.strip() for line in lines if "wrnodev" in line] == ["wrnodev run_checkpoint1.txt",
                                                                     "wrnodev run_checkpoint2.txt"]
    assert lines.count("end") == 2 and lines[-2:] == ["  resume", "end"]
    assert segments.control("tran 1n 10n", 0.0, [], "run") == ["tran 1n 10n"]


# ----------------------------------------------------------------------------
# Saved states and stops
# ----------------------------------------------------------------------------
STATE = "* Intermediate Transient Solution\n* Circuit: x\n* Recorded at simulation time: 2.04e-07\n.ic v(a) = 0.5\n.ic v(b) = -0.25\n"


def test_saved_state_gives_time_and_ic_lines(tmp_path):
    (tmp_path / "s.txt").write_text(STATE)
    time, lines = segments.saved(tmp_path / "s.txt")
    assert time == pytest.approx(204e-9) and lines == [".ic v(a) = 0.5", ".ic v(b) = -0.25"]


def test_garbled_or_empty_state_fails(tmp_path):
    (tmp_path / "s.txt").write_text("* Circuit: x\n.ic v(a) = 0.5\n")
    with pytest.raises(ngspice.SimulationError):
        segments.saved(tmp_path / "s.txt")
    (tmp_path / "t.txt").write_text("* Recorded at simulation time: 2e-07\n")
    with pytest.raises(ngspice.SimulationError):
        segments.saved(tmp_path / "t.txt")


def test_stop_time_is_read_from_the_log():
    log = 'doAnalyses: TRAN:  Timestep too small; time = 1.13813e-07, timestep = 1.25e-21: trouble with node "x"'
    assert segments.stopped(log) == pytest.approx(113.813e-9)
    with pytest.raises(ngspice.SimulationError):
        segments.stopped("simulation aborted")


def test_latest_state_is_the_last_before_the_stop(tmp_path):
    for index, time in enumerate(("1.04e-07", "3.04e-07", "2.04e-07"), 1):
        (tmp_path / f"run_checkpoint{index}.txt").write_text(STATE.replace("2.04e-07", time))
    assert segments.latest(tmp_path, "run", 350e-9)[0] == pytest.approx(304e-9)
    assert segments.latest(tmp_path, "run", 250e-9)[0] == pytest.approx(204e-9)
    assert segments.latest(tmp_path, "run", 100e-9) is None


# ----------------------------------------------------------------------------
# Going on after a stop, with ngspice replaced
# ----------------------------------------------------------------------------
def _fake(stops, tmp_path, calls):
    """ngspice.run that stops the i-th run at stops[i] (local time) after saving its checkpoints."""
    def run(name, body, place, minutes, retry=True):
        assert retry is False
        calls.append((name, body))
        at = stops[len(calls) - 1]
        if at is None:
            return {}, ""
        for index, line in enumerate((line for line in body.splitlines() if line.strip().startswith("stop when")), 1):
            local = float(line.split(">")[1])
            if local + 0.5e-9 < at:
                (tmp_path / f"{name}_checkpoint{index}.txt").write_text(STATE.replace("2.04e-07", f"{local + 0.5e-9:.9g}"))
        (tmp_path / f"{name}.log").write_text(f"Timestep too small; time = {at:.9g}, timestep = 1e-21")
        raise ngspice.SimulationError(f"{name}.sp: ngspice failed (Timestep too small); see {name}.log")
    return run


def _build(start, initial, part):
    times = segments.checkpoints(start, 1e-6, 1e-9)
    control = "\n".join(segments.control("tran 0.25n 1u", start, times, part))
    return "\n".join([f"* from {start}", *initial, ".control", control, ".endc", ""])


def test_a_stopped_run_goes_on_from_its_last_checkpoint(monkeypatch, tmp_path, capsys):
    calls = []
    monkeypatch.setattr(ngspice, "run", _fake([450e-9, None], tmp_path, calls))
    monkeypatch.setattr(segments, "STOPS", [])
    parts = segments.run("stage", _build, 1e-6, tmp_path)
    assert [part.name for part in parts] == ["stage", "stage_part1"]
    assert parts[0].start == 0 and parts[0].end == pytest.approx(404.5e-9)
    assert parts[1].start == pytest.approx(404.5e-9) and parts[1].end == 1e-6
    assert ".ic v(a) = 0.5" in calls[1][1] and ngspice.STIFF not in calls[1][1]
    assert segments.STOPS == ["stage"]
    assert "stiff stop: stage stopped at 450.000 ns and goes on from its checkpoint at 404.500 ns" in capsys.readouterr().err


def test_a_stop_before_the_first_checkpoint_runs_again_at_the_tight_tolerance(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(ngspice, "run", _fake([60e-9, None], tmp_path, calls))
    parts = segments.run("stage", _build, 1e-6, tmp_path)
    assert [(part.start, part.end) for part in parts] == [(0.0, 1e-6)]
    assert ngspice.STIFF in calls[1][1] and ngspice.STIFF not in calls[0][1]


def test_a_stop_at_the_tight_tolerance_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(ngspice, "run", _fake([60e-9, 70e-9], tmp_path, []))
    with pytest.raises(ngspice.SimulationError, match="Timestep too small"):
        segments.run("stage", _build, 1e-6, tmp_path)


def test_other_failures_are_not_carried_on(monkeypatch, tmp_path):
    def broken(name, body, place, minutes, retry=True):
        raise ngspice.SimulationError("x.sp: ngspice failed (Error on line 3)")
    monkeypatch.setattr(ngspice, "run", broken)
    with pytest.raises(ngspice.SimulationError, match="line 3"):
        segments.run("stage", _build, 1e-6, tmp_path)


def test_endless_stops_fail(monkeypatch, tmp_path):
    monkeypatch.setattr(ngspice, "run", _fake([450e-9 - 1e-9 * index for index in range(10)], tmp_path, []))
    monkeypatch.setattr(segments, "LIMIT", 3)
    with pytest.raises(ngspice.SimulationError, match="3 times"):
        segments.run("stage", _build, 1e-6, tmp_path)


# ----------------------------------------------------------------------------
# Stitching
# ----------------------------------------------------------------------------
def test_stitched_parts_follow_on_in_global_time():
    parts = [segments.Part("a", 0.0, 4.0), segments.Part("b", 4.0, 10.0)]
    first = {"time": numpy.arange(0.0, 5.5, 0.5), "x": numpy.arange(0.0, 5.5, 0.5) * 2, "energy": numpy.arange(0.0, 5.5, 0.5)}
    local = numpy.arange(0.0, 6.5, 0.5)
    second = {"time": local, "x": (local + 4.0) * 2, "energy": 3 * local}
    wave = segments.stitch([first, second], parts, cumulative=("energy",))
    assert numpy.allclose(wave["time"], numpy.arange(0.0, 10.5, 0.5))
    assert numpy.allclose(wave["x"], 2 * wave["time"])
    assert numpy.interp(4.0, wave["time"], wave["energy"]) == pytest.approx(4.0)
    assert wave["energy"][-1] == pytest.approx(4.0 + 18.0)


def test_stitching_refuses_unequal_or_short_parts():
    parts = [segments.Part("a", 0.0, 4.0), segments.Part("b", 4.0, 10.0)]
    first = {"time": numpy.arange(0.0, 5.0, 1.0), "x": numpy.zeros(5)}
    with pytest.raises(ValueError, match="different signals"):
        segments.stitch([first, {"time": numpy.arange(0.0, 7.0), "y": numpy.zeros(7)}], parts)
    with pytest.raises(ValueError, match="before"):
        segments.stitch([first, {"time": numpy.arange(0.0, 5.0), "x": numpy.zeros(5)}], parts)
    with pytest.raises(ValueError, match="one waveform"):
        segments.stitch([first], parts)


# ----------------------------------------------------------------------------
# A real stop in ngspice
# ----------------------------------------------------------------------------
# The first part carries a current that jumps where its node crosses 0.5 V, so
# that ngspice stops there on a time step too small; the parts after it leave
# it out, as a run from a checkpoint misses a stiff instant.
TOY = """toy {start}
vin  in  0  sin(0 1 5meg {delay} 0 {phase})
r1   in  a  1k
c1   a   0  10p
r2   a   b  2k
c2   b   0  5p
{trap}
{initial}
.control
save a b
{control}
linearize a b
wrdata {part}_wave.txt a b
.endc
.end
"""


def _toy(start, initial, part):
    times = segments.checkpoints(start, 600e-9, 1e-9)
    control = "\n".join(segments.control("tran 0.1n 600n 0 1n".replace("600n", f"{600e-9 - start:.9g}"), start, times, part))
    trap = "vr r 0 pwl(0 0 500n 1)\nrr r t 1k\nbt t 0 i = (v(t) > 0.5) ? 1m : 0" if start == 0 else ""
    phase = (360 * 5e6 * start) % 360
    return TOY.format(start=start, delay=0, phase=phase, trap=trap, initial="\n".join(initial), control=control, part=part)


def _read(path):
    table = numpy.loadtxt(path)
    return {"time": table[:, 0], "a": table[:, 1], "b": table[:, 3]}


def test_a_real_stop_goes_on_and_matches_an_unbroken_run(tmp_path):
    parts = segments.run("toy", _toy, 600e-9, tmp_path)
    assert [part.name for part in parts] == ["toy", "toy_part1"]
    assert 204e-9 < parts[0].end < 206e-9
    wave = segments.stitch([_read(tmp_path / f"{part.name}_wave.txt") for part in parts], parts)

    text = _toy(0.0, [], "whole").replace("bt t 0 i = (v(t) > 0.5) ? 1m : 0", "")
    ngspice.run("whole", text, tmp_path, retry=False)
    whole = _read(tmp_path / "whole_wave.txt")
    later = numpy.interp(wave["time"], whole["time"], whole["b"])
    assert numpy.max(numpy.abs(later - wave["b"])) < 5e-4
    assert numpy.max(numpy.abs(wave["b"])) > 0.5
