* ============================================================================
* extracted_core.sp   small flat core in the extractor's form, one bank
* ============================================================================
.subckt resonator_core vgp vgn ap an outp outn code0 code1 code2 code3 code4 vcm ibn pd vdd vss
X1 ap vgp cap_cmim l=14.79u w=14.79u
X2 ap vgp cap_cmim l=14.79u w=14.79u
X3 ap xc2p_bot0 cap_cmim l=14.79u w=14.79u
X4 xc2p_bot0 gate0 vgp vss sg13_lv_nmos ad=1.0222p pd=5.76u as=1.0222p ps=5.76u w=5.38u l=0.13u
X5 vgp gateb0 xc2p_bot0 vdd sg13_lv_pmos ad=1.0222p pd=5.76u as=1.0222p ps=5.76u w=5.38u l=0.13u
X6 ap xc2p_bot1 cap_cmim l=14.79u w=14.79u
X7 ap xc2p_bot1 cap_cmim l=14.79u w=14.79u
X8 xc2p_bot1 gate1 vgp vss sg13_lv_nmos ad=1.0222p pd=5.76u as=1.0222p ps=5.76u w=5.38u l=0.13u
X9 an an cap_cmim l=14.79u w=14.79u
X10 outn ap cap_cmim l=14.79u w=14.79u
X11 vgp vgn outp outn cmc nbias ibn pd vdd vss ota
Cw0 an ap 1.2661e-13
Cw1 ap xc2p_bot0 5.8e-15
Cw2 code0 xc2p_bot1 1.1e-16
Cw3 ap vgp 2.0e-15
.ends resonator_core
