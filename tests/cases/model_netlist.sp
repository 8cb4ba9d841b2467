* ============================================================================
* model_netlist.sp   small netlist for the model's reader tests
* ============================================================================
.subckt lattice inp inn outp outn code0 code1 code2 code3 code4 vdd vss
xrp  inp outp vss  rppd w=2u l=7.21u   $ arm
xrn  inn outn vss  rppd w=2u l=7.21u
xcp  outn inp gate0 gate1 gate2 gate3 gate4 gateb0 gateb1 gateb2 gateb3 gateb4 vdd vss  cap_bank nfixed=99.5 nlsb=2.16
xcn  outp inn gate0 gate1 gate2 gate3 gate4 gateb0 gateb1 gateb2 gateb3 gateb4 vdd vss  cap_bank nfixed=99.5 nlsb=2.16
xwip inp  vss  cparasitic c=40f
xwop outp vss  cparasitic c=25f
xwop2 outp vss cparasitic c=15f
.ends lattice
