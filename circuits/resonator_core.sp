* ============================================================================
* resonator_core.sp   OTA, CMFB and the four C1 and C2 banks
* ============================================================================
.include ota.sp
.include cmfb.sp
.include cap_bank.sp
.include bank_driver.sp

.subckt resonator_core vgp vgn ap an outp outn code0 code1 code2 code3 code4 vcm ibn pd vdd vss

* amplifier
xota   vgp  vgn  outp  outn  cmc  nbias  ibn  pd  vdd  vss  ota
xcmfb  outp outn vcm   cmc   nbias vdd   vss  cmfb

* banks
* 46 fixed units, two fewer than the schematic alone needed: the drawn
* core's wiring adds about two LSB to each bank, which moved the typical
* code from 14 to 12.
* Every switch sits on the quiet side of its bank. The off bits then load
* node A (C2) or the OTA output (C1), both driven from low impedance, and
* never the virtual ground.
xdrv   code0 code1 code2 code3 code4 gate0 gate1 gate2 gate3 gate4 gateb0 gateb1 gateb2 gateb3 gateb4 vdd vss  bank_driver  units=4
xc2p   ap    vgp  gate0 gate1 gate2 gate3 gate4 gateb0 gateb1 gateb2 gateb3 gateb4 vdd vss  cap_bank  nfixed=50.6  nlsb=1.1
xc2n   an    vgn  gate0 gate1 gate2 gate3 gate4 gateb0 gateb1 gateb2 gateb3 gateb4 vdd vss  cap_bank  nfixed=50.6  nlsb=1.1
xc1p   outn  ap   gate0 gate1 gate2 gate3 gate4 gateb0 gateb1 gateb2 gateb3 gateb4 vdd vss  cap_bank  nfixed=50.6  nlsb=1.1
xc1n   outp  an   gate0 gate1 gate2 gate3 gate4 gateb0 gateb1 gateb2 gateb3 gateb4 vdd vss  cap_bank  nfixed=50.6  nlsb=1.1

.ends resonator_core
