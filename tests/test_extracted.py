# ============================================================================
# test_extracted.py   merged fingers of an extracted core
# ============================================================================
import pytest

from measure import extracted
from measure.ngspice import SimulationError

FLAT = """\
* before
.subckt resonator_core vgp vgn vdd vss
X1 a g b vss sg13_lv_nmos ad=1p pd=5u as=2p ps=9u w=5u l=0.13u pre_layout=0
X2 b g a vss sg13_lv_nmos ad=2p pd=9u as=1p ps=5u w=5u l=0.13u pre_layout=0
X3 a g b vss sg13_lv_nmos ad=1p pd=5u as=2p ps=9u w=5u l=0.13u pre_layout=0
X4 a g b vss sg13_lv_nmos ad=1p pd=5u as=2p ps=9u w=4u l=0.13u pre_layout=0
X5 a h b vss sg13_lv_nmos ad=1p pd=5u as=2p ps=9u w=5u l=0.13u pre_layout=0
X6 a b cap_cmim l=14.79u w=14.79u
C0 a vss 3.1f
.ends
.subckt other a b
X7 a g b vss sg13_lv_nmos w=5u l=0.13u
X8 a g b vss sg13_lv_nmos w=5u l=0.13u
.ends other
"""


def test_identical_fingers_merge_either_way_round():
    lines = extracted.merge_parallel(FLAT).splitlines()
    first = [line for line in lines if line.startswith("X1 ")]
    assert first == ["X1 a g b vss sg13_lv_nmos ad=1p pd=5u as=2p ps=9u w=5u l=0.13u pre_layout=0 m=3"]
    assert not any(line.startswith(("X2 ", "X3 ")) for line in lines)


def test_other_sizes_nets_and_lines_stay():
    text = extracted.merge_parallel(FLAT)
    assert "X4 a g b vss sg13_lv_nmos ad=1p pd=5u as=2p ps=9u w=4u l=0.13u pre_layout=0 m=1" in text
    assert "X5 a h b vss" in text
    assert "X6 a b cap_cmim" in text and "C0 a vss 3.1f" in text
    assert "* before" in text and text.count(".ends") == 2
    assert "X7 a g b vss" in text and "X8 a g b vss" in text


def test_multiplier_adds_up():
    text = extracted.merge_parallel(FLAT.replace("ps=9u w=5u l=0.13u pre_layout=0\nX2", "ps=9u w=5u l=0.13u pre_layout=0 m=2\nX2"))
    assert "pre_layout=0 m=4" in text


def test_garbled_lines_fail():
    with pytest.raises(SimulationError, match="four nets"):
        extracted.merge_parallel(FLAT.replace("X4 a g b vss", "X4 a g vss"))
    with pytest.raises(SimulationError, match="unreadable"):
        extracted.merge_parallel(FLAT.replace("w=4u l=0.13u", "w=4u l"))
    with pytest.raises(SimulationError, match="no subcircuit"):
        extracted.merge_parallel("* empty\n")


def test_wiring_adds_each_capacitor_to_both_of_its_nets():
    text = ".subckt core a b vss\nC0 a vss 3.1f\nC1 a b 0.5f\nC2 b vss 1.2p\nR0 a b 10\n.ends\n"
    found = extracted.wiring(text, ["a", "b"])
    assert found["a"] == pytest.approx(3.6)
    assert found["b"] == pytest.approx(1200.5)


def test_wiring_fails_on_a_garbled_value():
    with pytest.raises(SimulationError):
        extracted.wiring("C0 a vss lots\n", ["a"])
