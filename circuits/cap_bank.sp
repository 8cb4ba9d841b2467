* ============================================================================
* cap_bank.sp   five-bit switched MIM capacitor bank
* ============================================================================
* The bank is built from equal square cap_cmim units of one LSB each
* (nlsb x 0.30 pF), so that the layout can place them in common-centroid
* order. The fixed part is the nearest whole number of units. The unit side
* is set so that the bank matches nfixed + code x nlsb units of 0.30 pF at
* its centre code 15.5, the side-wall capacitance of the units included, and
* it is rounded to 10 nm as drawn.
* An off switch leaves about 1.1 fF per um of its n+p width on the bottom plate
* (48 fF per unit, 16% of the unit). In series with the bit this leaves 14% of
* the bit's capacitance from plus to ground, not to minus, so users trim their
* fixed part at the code they centre on. The switch gates come from the
* block's bank_driver.

.subckt cap_bank plus minus gate0 gate1 gate2 gate3 gate4 gateb0 gateb1 gateb2 gateb3 gateb4 vdd vss
+ nfixed=53 nlsb=1

.param side  = 14.14                      $ um, lumped side of 0.30 pF
.param wunit = 44u                        $ per unit and per device, R_on*C of 45 ps at 0.6 V
.param funit = 8                          $ fingers per unit, 5.5 um each

* unit size
.param carea  = 1.5                       $ fF/um2
.param cside  = 0.16                      $ fF/um of side, four sides
.param nunit  = {floor(nfixed/nlsb + 0.5)}
.param cmid   = {carea*side*side*(nfixed + 15.5*nlsb) + cside*side*(sqrt(nfixed)
+              + (sqrt(nlsb) + sqrt(2*nlsb) + sqrt(4*nlsb) + sqrt(8*nlsb) + sqrt(16*nlsb))/2)}
.param cunit  = {cmid/(nunit + 15.5)}
.param uside  = {floor(50*(sqrt(cside*cside + 4*carea*cunit) - cside)/carea + 0.5)/100*1u}

* fixed part
xcf  plus minus  cap_cmim w={uside} l={uside} m={nunit}

* bit 0
xc0  plus bot0    cap_cmim w={uside} l={uside} m=1
xn0  bot0 gate0  minus vss sg13_lv_nmos w={wunit*nlsb*1} l=0.13u ng={max(1, floor(funit*nlsb*1 + 0.5))}
xp0  bot0 gateb0 minus vdd sg13_lv_pmos w={wunit*nlsb*1} l=0.13u ng={max(1, floor(funit*nlsb*1 + 0.5))}

* bit 1
xc1  plus bot1    cap_cmim w={uside} l={uside} m=2
xn1  bot1 gate1  minus vss sg13_lv_nmos w={wunit*nlsb*2} l=0.13u ng={max(1, floor(funit*nlsb*2 + 0.5))}
xp1  bot1 gateb1 minus vdd sg13_lv_pmos w={wunit*nlsb*2} l=0.13u ng={max(1, floor(funit*nlsb*2 + 0.5))}

* bit 2
xc2  plus bot2    cap_cmim w={uside} l={uside} m=4
xn2  bot2 gate2  minus vss sg13_lv_nmos w={wunit*nlsb*4} l=0.13u ng={max(1, floor(funit*nlsb*4 + 0.5))}
xp2  bot2 gateb2 minus vdd sg13_lv_pmos w={wunit*nlsb*4} l=0.13u ng={max(1, floor(funit*nlsb*4 + 0.5))}

* bit 3
xc3  plus bot3    cap_cmim w={uside} l={uside} m=8
xn3  bot3 gate3  minus vss sg13_lv_nmos w={wunit*nlsb*8} l=0.13u ng={max(1, floor(funit*nlsb*8 + 0.5))}
xp3  bot3 gateb3 minus vdd sg13_lv_pmos w={wunit*nlsb*8} l=0.13u ng={max(1, floor(funit*nlsb*8 + 0.5))}

* bit 4
xc4  plus bot4    cap_cmim w={uside} l={uside} m=16
xn4  bot4 gate4  minus vss sg13_lv_nmos w={wunit*nlsb*16} l=0.13u ng={max(1, floor(funit*nlsb*16 + 0.5))}
xp4  bot4 gateb4 minus vdd sg13_lv_pmos w={wunit*nlsb*16} l=0.13u ng={max(1, floor(funit*nlsb*16 + 0.5))}

.ends cap_bank
