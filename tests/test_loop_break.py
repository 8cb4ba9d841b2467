# ============================================================================
# test_loop_break.py   probe break in a flat, extracted core
# ============================================================================
import pytest

from measure import loop_break
from measure.ngspice import SimulationError

FLAT = """\
* resonator_core, extracted by Magic
.subckt resonator_core vgp vgn ap an outp outn code0 code1 code2 code3 code4 vcm ibn pd vdd vss
X0 ap vgp cap_cmim l=14.79u w=14.79u
X1 xota_o1n vgp xota_tail1 vss sg13_lv_nmos w=10u l=0.3u pre_layout=0
X2 xota_tail1 vgn xota_o1p vss sg13_lv_nmos w=10u l=0.3u pre_layout=0
X3 vgp gateb2 xc2p_bot2 vdd sg13_lv_pmos w=5.53u l=0.13u pre_layout=0
X4 xota_o2p cmc vss vss sg13_lv_nmos w=2u l=0.5u pre_layout=0
X5 cmc cmc vss vss sg13_lv_nmos w=2u l=0.5u pre_layout=0
C0 vgp vss 12.5f
.ends
"""

HIERARCHICAL = """\
.subckt resonator_core vgp vgn ap an outp outn code0 code1 code2 code3 code4 vcm ibn pd vdd vss
xota   vgp  vgn  outp  outn  cmc  nbias  ibn  pd  vdd  vss  ota
.ends resonator_core
"""


def test_flat_core_moves_pair_and_sink_gates_only():
    lines = loop_break.core(FLAT).splitlines()
    assert lines[0].split()[1] == "resonator_core_probed"
    assert lines[0].endswith("vdd vss gp gn cmco cmc")
    assert lines[2] == "X1 xota_o1n gp xota_tail1 vss sg13_lv_nmos w=10u l=0.3u pre_layout=0"
    assert lines[3].startswith("X2 xota_tail1 gn xota_o1p")
    assert lines[4].startswith("X3 vgp gateb2 xc2p_bot2")
    assert lines[5].startswith("X4 xota_o2p cmco vss")
    assert lines[6].startswith("X5 cmc cmc vss")
    assert "X0 ap vgp cap_cmim" in lines[1] and "C0 vgp vss 12.5f" in lines[7]
    assert lines[-1] == ".ends resonator_core_probed"


def test_flat_core_swapped_pair_moves_with_its_gate():
    text = loop_break.core(FLAT.replace("xota_o1n vgp", "xota_o1n vgn").replace("xota_tail1 vgn", "xota_tail1 vgp"))
    assert "X1 xota_o1n gn xota_tail1" in text and "X2 xota_tail1 gp xota_o1p" in text


def test_schematic_core_goes_to_the_ota_instance():
    text = loop_break.core(HIERARCHICAL)
    assert "xota gp gn outp outn cmco nbias" in text
    assert text.splitlines()[0].endswith("vss gp gn cmco cmc")


def test_missing_break_fails():
    with pytest.raises(SimulationError, match="no transistor gate on vgn"):
        loop_break.core(FLAT.replace("xota_tail1 vgn", "xota_tail1 vgp"))
    with pytest.raises(SimulationError, match="cmc"):
        loop_break.core(FLAT.replace("X4 xota_o2p cmc", "X4 xota_o2p xota_mid2"))
    with pytest.raises(SimulationError, match="no subcircuit"):
        loop_break.core("* nothing\n")
