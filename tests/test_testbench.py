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
