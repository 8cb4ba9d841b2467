# ============================================================================
# test_testbench.py   whole-stage bench lines
# ============================================================================
import numpy
import pytest

from measure import testbench


def test_transient_line_has_step_stop_and_largest_step():
    words = testbench.transient(1.9e-6).split()
    assert words[0] == "tran"
    assert float(words[1]) == testbench.STEP
    assert float(words[2]) == pytest.approx(1.9e-6)
    assert float(words[4]) == testbench.LONGEST


def test_code_bits_are_least_significant_first():
    assert testbench.bits(0b10010) == [0, 1, 0, 0, 1]
    with pytest.raises(ValueError):
        testbench.bits(32)


def _transient(lines):
    return [line for line in lines if line.startswith("tran ")]


def test_stage_control_saves_checkpoints_and_writes_wave_and_energy():
    lines = testbench.stage_control("stage").splitlines()
    stop = testbench.SETTLE + testbench.WINDOW
    assert _transient(lines) == [testbench.transient(stop)]
    saved = [line.split()[1] for line in lines if line.strip().startswith("wrnodev")]
    assert saved == [f"stage_checkpoint{index}.txt" for index in range(1, 19)]
    assert lines[lines.index(testbench.transient(stop)) - 1] == "stop when time > 1.04e-07"
    assert "let energy = integ(power)" in lines
    assert any(line.startswith("wrdata stage_wave.txt vout vin") for line in lines)
    assert "wrdata stage_energy.txt energy" in lines


def test_stage_control_from_a_checkpoint_runs_to_the_same_end():
    lines = testbench.stage_control("stage_part1", start=504e-9).splitlines()
    words = _transient(lines)[0].split()
    assert float(words[2]) == pytest.approx(1.9e-6 - 504e-9)
    assert lines[lines.index(_transient(lines)[0]) - 1] == "stop when time > 1e-07"
    assert "  wrnodev stage_part1_checkpoint1.txt" in lines


def test_stage_control_takes_another_largest_step():
    words = _transient(testbench.stage_control("gear", longest=2.5e-9).splitlines())[0].split()
    assert float(words[4]) == 2.5e-9 and float(words[1]) == testbench.STEP


def _sine_value(text, time):
    words = text[len("sin("):-1].split()
    offset, peak, frequency, delay = (float(word) for word in words[:4])
    phase = float(words[5]) if len(words) > 5 else 0.0
    if time < delay:
        return offset + peak * numpy.sin(numpy.radians(phase))
    return offset + peak * numpy.sin(2 * numpy.pi * frequency * (time - delay) + numpy.radians(phase))


def test_shifted_sine_goes_on_where_the_original_was():
    original = testbench.sine(0.2, 10.25e6, 3e-9)
    for start in (2e-9, 104e-9, 1.304e-6):
        shifted = testbench.sine(0.2, 10.25e6, 3e-9, start)
        for later in (0.0, 7e-9, 61e-9):
            assert _sine_value(shifted, later) == pytest.approx(_sine_value(original, start + later), abs=1e-9)


def test_shifted_pwl_starts_at_the_value_it_had_there():
    points = [(0, 0), (100e-9, 0), (101e-9, 1), (300e-9, 1), (301e-9, 0)]
    assert testbench.pwl(points) == "pwl(0 0 1e-07 0 1.01e-07 1 3e-07 1 3.01e-07 0)"
    assert testbench.pwl(points, 100.5e-9) == "pwl(0 0.5 5e-10 1 1.995e-07 1 2.005e-07 0)"
    assert testbench.pwl(points, 150e-9, "vdd").startswith("pwl(0 {vdd*1} 1.5e-07 {vdd*1}")
    with pytest.raises(ValueError):
        testbench.pwl([(1e-9, 0), (1e-9, 1)])


def test_shifted_clock_keeps_its_grid_and_must_be_low():
    assert testbench._first_rise(0.0) == pytest.approx(12.5e-9)
    assert testbench._first_rise(104e-9) == pytest.approx(8.5e-9)
    with pytest.raises(ValueError, match="not low"):
        testbench._first_rise(115e-9)
    stretches = [(12.5e-9, 4), (612.5e-9, 10)]
    assert testbench.shift_stretches(stretches, 104e-9) == [(pytest.approx(508.5e-9), 10)]
    assert testbench.shift_stretches(stretches, 54e-9) == [(pytest.approx(8.5e-9), 2), (pytest.approx(558.5e-9), 10)]
    assert testbench.shift_stretches(stretches, 904e-9) == []
    with pytest.raises(ValueError, match="not low"):
        testbench.shift_stretches(stretches, 40e-9)
    assert "vclk    clk_in   0  dc 0" in testbench.stage(16, clock=stretches, start=904e-9)


def test_clock_stretches_are_pulse_sources_in_series():
    lines = testbench.clock_stretches([(12.5e-9, 2), (112.5e-9, 4)])
    assert [line.split()[1:3] for line in lines] == [["clk_in", "clk_part1"], ["clk_part1", "0"]]
    first, second = (line.split("pulse(")[1].rstrip(")").split() for line in lines)
    assert float(first[2]) == pytest.approx(12.5e-9) and first[-1] == "2"
    assert float(second[2]) == pytest.approx(112.5e-9) and second[-1] == "4"


def test_clock_stretches_off_the_grid_or_overlapping_fail():
    with pytest.raises(ValueError, match="grid"):
        testbench.clock_stretches([(12.5e-9, 2), (110e-9, 4)])
    with pytest.raises(ValueError, match="before"):
        testbench.clock_stretches([(12.5e-9, 4), (87.5e-9, 2)])
    with pytest.raises(ValueError):
        testbench.clock_stretches([])


def test_stage_clock_forms_keep_their_source_lines():
    assert "vclk    clk_in   0  dc 0" in testbench.stage(16, clock=False)
    assert testbench.clock_pulses(testbench.PERIOD / 2) + "\n" in testbench.stage(16, clock=True) + "\n"
    assert testbench.clock_pulses(testbench.PERIOD / 2, 3).endswith(" 3)")
    assert "vclk1" in testbench.stage(16, clock=[(12.5e-9, 2), (112.5e-9, 4)])

