# ============================================================================
# test_residue.py   peak residue and flash decision readings
# ============================================================================
import numpy
import pytest

from measure import residue
from measure.spectrum import ReadingError

PERIOD = 25e-9


def flash_wave(tone_peak, error_cycle=None, bubble_cycle=None, stop=2.6e-6, step=0.1e-9):
    """Ideal stage waveform: sampled input, thermometer code latched half a period later."""
    time = numpy.arange(0, stop, step)
    vin = tone_peak * numpy.sin(2 * numpy.pi * 10.1e6 * time)
    clock = numpy.where((time % PERIOD) >= PERIOD / 2, 1.2, 0.0)
    wave = {"time": time, "vin": vin, "clk": clock, "vout": 0.5 * vin}
    bits = numpy.zeros((8, len(time)))
    edges = numpy.arange(PERIOD / 2, stop, PERIOD)
    for cycle, edge in enumerate(edges):
        level = numpy.interp(edge, time, vin)
        count = int(numpy.sum(level > residue.THRESHOLDS))
        code = [index < count for index in range(8)]
        if cycle == error_cycle:
            code = [index < min(count + 2, 8) for index in range(8)] if count < 6 else [index < count - 2 for index in range(8)]
        if cycle == bubble_cycle:
            code = [True, False, True, False, False, False, False, False]
        window = (time >= edge + PERIOD / 2) & (time < edge + 1.5 * PERIOD)
        for index in range(8):
            bits[index, window] = 1.2 * code[index]
    for index in range(8):
        wave[f"d{index}"] = bits[index]
    return wave


def test_peak_output_and_input_in_percent():
    wave = flash_wave(0.4)
    found = residue.summary(wave, 100e-9, 0.4, PERIOD)
    assert found["input_peak_pct"] == pytest.approx(100, abs=0.5)
    assert found["peak_output_pct"] == pytest.approx(50, abs=0.5)


def test_clean_flash_has_all_levels_and_no_errors():
    found = residue.summary(flash_wave(0.4), 100e-9, 0.4, PERIOD)
    assert found["levels_seen"] == 9
    assert found["code_errors"] == 0


def clear_cycle():
    """The first cycle after 100 ns whose input is clear of every threshold over the aperture."""
    for cycle, (level, _, _, drift) in enumerate(residue.decisions(flash_wave(0.4), 0.0, PERIOD)):
        if cycle > 4 and numpy.all(numpy.abs(residue.THRESHOLDS - level) > residue.GUARD + drift):
            return cycle
    raise AssertionError("no clear cycle")


def test_wrong_count_and_bubble_are_counted():
    cycle = clear_cycle()
    assert residue.summary(flash_wave(0.4, error_cycle=cycle), 100e-9, 0.4, PERIOD)["code_errors"] == 1
    assert residue.summary(flash_wave(0.4, bubble_cycle=cycle + 1), 100e-9, 0.4, PERIOD)["code_errors"] == 1


def test_wrong_count_near_a_threshold_on_a_steep_input_is_not_counted():
    found = residue.decisions(flash_wave(0.4), 0.0, PERIOD)
    steep = next(cycle for cycle, (level, _, _, drift) in enumerate(found)
                 if cycle > 4 and abs(level) < 0.04 and drift > 0.015)
    assert residue.summary(flash_wave(0.4, error_cycle=steep), 100e-9, 0.4, PERIOD)["code_errors"] == 0


def test_rising_edges_found_in_time():
    time = numpy.arange(0, 100e-9, 0.1e-9)
    clock = numpy.where((time % PERIOD) >= PERIOD / 2, 1.2, 0.0)
    edges = residue.rising_edges(time, clock)
    assert edges[0] == pytest.approx(12.5e-9, abs=0.1e-9)
    assert numpy.diff(edges) == pytest.approx(PERIOD, abs=1e-12)


def test_still_clock_and_garbled_file_fail(tmp_path):
    time = numpy.arange(0, 100e-9, 0.1e-9)
    with pytest.raises(ReadingError, match="toggle"):
        residue.rising_edges(time, numpy.zeros_like(time))
    (tmp_path / "wave.txt").write_text("0 1 0 2\n")
    with pytest.raises(ReadingError, match="columns"):
        residue.read(tmp_path / "wave.txt")


def test_clean_full_scale_run_stands():
    found = residue.summary(flash_wave(0.4), 100e-9, 0.4, PERIOD)
    assert residue.judge(found) == []


def test_input_short_of_full_scale_fails():
    found = residue.summary(flash_wave(0.39), 100e-9, 0.4, PERIOD)
    reasons = residue.judge(found)
    assert len(reasons) == 1 and "97.5" in reasons[0]
    half = residue.summary(flash_wave(0.2), 100e-9, 0.4, PERIOD)
    assert any("input peaks" in reason for reason in residue.judge(half))
    assert any("levels" in reason for reason in residue.judge(half))


def test_missing_level_and_wrong_decision_fail():
    cycle = clear_cycle()
    wrong = residue.summary(flash_wave(0.4, error_cycle=cycle), 100e-9, 0.4, PERIOD)
    assert residue.judge(wrong) == ["1 flash decisions clear of a threshold were wrong"]
    few = {"input_peak_pct": 100.0, "levels_seen": 8, "code_errors": 0}
    assert residue.judge(few) == ["8 of the nine flash levels were seen, fewer than 9"]
    assert residue.judge(few, levels=3) == []
    assert residue.judge(few | {"levels_seen": 2}, levels=3) == ["2 of the nine flash levels were seen, fewer than 3"]


def test_garbled_summary_fails():
    assert residue.judge({"input_peak_pct": float("nan"), "levels_seen": 9, "code_errors": 0})
    with pytest.raises(KeyError):
        residue.judge({"input_peak_pct": 100.0, "levels_seen": 9})


def test_peak_output_takes_the_larger_side():
    wave = flash_wave(0.4)
    wave["vout"] = 0.3 * numpy.sin(2 * numpy.pi * 10.1e6 * wave["time"]) - 0.1
    found = residue.summary(wave, 100e-9, 0.4, PERIOD)
    assert found["peak_output_pct"] == pytest.approx(100, abs=0.5)


def test_decision_reads_the_input_at_the_rising_edge():
    wave = flash_wave(0.4)
    wave["vin"] = wave["time"] * 1e5
    levels = [level for level, _, _, _ in residue.decisions(wave, 0.0, PERIOD)]
    edges = numpy.arange(PERIOD / 2, wave["time"][-1] - PERIOD, PERIOD)[:len(levels)]
    assert levels == pytest.approx(edges * 1e5, abs=0.2e-9 * 1e5)
