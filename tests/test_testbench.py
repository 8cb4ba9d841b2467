# ============================================================================
# test_testbench.py   whole-stage bench lines
# ============================================================================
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


def test_stage_control_averages_power_after_settling_and_writes_its_wave():
    lines = testbench.stage_control("stage_wave.txt").splitlines()
    assert lines[1] == testbench.transient(testbench.SETTLE + testbench.WINDOW)
    meas = [line for line in lines if line.startswith("meas tran power_avg")][0]
    assert f"from={testbench.SETTLE:.6g}" in meas and f"to={testbench.SETTLE + testbench.WINDOW:.6g}" in meas
    assert any(line.startswith("wrdata stage_wave.txt vout vin") for line in lines)


def test_stage_control_takes_another_largest_step():
    words = testbench.stage_control("gear_wave.txt", 2.5e-9).splitlines()[1].split()
    assert float(words[4]) == 2.5e-9 and float(words[1]) == testbench.STEP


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
