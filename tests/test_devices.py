# ============================================================================
# test_devices.py   core devices in the schematic and the flat core
# ============================================================================
import pytest

from measure import devices
from measure.ngspice import SimulationError

SCHEMATIC = """\
.subckt amp inp inn out tail vdd vss
xmt  tail  bias  vss  vss  sg13_lv_nmos  w=4u  l=0.5u  ng=2
xmp  out   inp   tail vss  sg13_lv_nmos  w=8u  l=0.3u  ng=2
xmn  out2  inn   tail vss  sg13_lv_nmos  w=8u  l=0.3u  ng=2
.ends amp
.subckt resonator_core vgp vgn outp vdd vss
xota  vgp vgn outp tailnet vdd vss  amp
.ends resonator_core
"""

FLAT = """\
.subckt resonator_core vgp vgn outp vdd vss
X7 outp vgp tailnet vss sg13_lv_nmos w=4u l=0.3u m=2
X3 vss xota_bias tailnet vss sg13_lv_nmos w=2u l=0.5u m=2
X9 xota_out2 vgn tailnet vss sg13_lv_nmos w=4u l=0.3u m=2
.ends resonator_core
"""


def test_schematic_paths_stay():
    assert devices.locate(SCHEMATIC, "xota.xmt", SCHEMATIC) == "xota.xmt"


def test_flat_devices_found_by_their_nets_either_way_round():
    assert devices.locate(FLAT, "xota.xmt", SCHEMATIC) == "x3"
    assert devices.locate(FLAT, "xota.xmp", SCHEMATIC) == "x7"
    assert devices.locate(FLAT, "xota.xmn", SCHEMATIC) == "x9"


def test_missing_device_or_block_fails():
    with pytest.raises(SimulationError):
        devices.locate(FLAT, "xota.xmq", SCHEMATIC)
    with pytest.raises(SimulationError):
        devices.locate(FLAT, "xcmfb.xmt", SCHEMATIC)
    with pytest.raises(SimulationError):
        devices.locate(FLAT.replace("X9 xota_out2", "X9 xota_out3"), "xota.xmn", SCHEMATIC)


def test_rewrite_moves_core_references_only(monkeypatch):
    monkeypatch.setattr(devices, "locate", lambda text, path: {"xota.xmt": "x3"}[path])
    deck = "let a = @n.xres.xcore.xota.xmt.nsg13_lv_nmos[vds] - @n.xres.xmta.nsg13_lv_pmos[vds]"
    assert devices.rewrite(deck, FLAT) == "let a = @n.xres.xcore.x3.nsg13_lv_nmos[vds] - @n.xres.xmta.nsg13_lv_pmos[vds]"
