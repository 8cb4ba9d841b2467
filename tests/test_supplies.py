# ============================================================================
# test_supplies.py   ammeters on the supply of block instances
# ============================================================================
import pytest

from measure import supplies
from measure.ngspice import SimulationError

STAGE = """\
.subckt inner a y vdd vss
xmp  y  a  vdd  vdd  sg13_lv_pmos  w=1u  l=0.13u  ng=1
.ends inner
.subckt stage in out vref vdd vss
xone  in mid vdd vss  inner
xtwo  mid out
+     vdd vss  inner
xdac  mid vref vss  resistor_string  units=4
xwire mid vss  cparasitic  c=10f
.ends stage
.subckt other vdd
r1 vdd 0 1k
.ends other
"""


def test_split_moves_each_instance_onto_its_own_ammeter():
    text = supplies.split(STAGE, "stage", ["xone", "xtwo"])
    assert "xone in mid vdd_xone vss inner" in text
    assert "xtwo mid out vdd_xtwo vss inner" in text
    assert "vvdd_xone vdd vdd_xone dc 0" in text
    assert "vvdd_xtwo vdd vdd_xtwo dc 0" in text
    assert "xmp  y  a  vdd  vdd" in text
    assert "r1 vdd 0 1k" in text
    assert text.count(".ends stage") == 1


def test_split_leaves_parameters_alone():
    text = supplies.split(STAGE, "stage", ["xdac"], "vref")
    assert "xdac mid vref_xdac vss resistor_string units=4" in text
    assert "vvref_xdac vref vref_xdac dc 0" in text


def test_instances_with_a_supply():
    assert supplies.instances(STAGE, "stage") == ["xone", "xtwo"]
    assert supplies.instances(STAGE, "stage", "vref") == ["xdac"]


def test_missing_instance_or_supply_fails():
    with pytest.raises(SimulationError, match="no instance xthree"):
        supplies.split(STAGE, "stage", ["xone", "xthree"])
    with pytest.raises(SimulationError, match="has no vdd node"):
        supplies.split(STAGE, "stage", ["xwire"])
    with pytest.raises(SimulationError, match="no subcircuit"):
        supplies.split(STAGE, "missing", ["xone"])
