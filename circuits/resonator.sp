* ============================================================================
* resonator.sp   MFB bandpass biquad with its calibration feedback
* ============================================================================
.include resonator_core.sp
.include logic.sp

.subckt resonator xp xn outp outn code0 code1 code2 code3 code4 cal_a cal_b vcm ibn pd vdd vss

xcore  vgp vgn ap an outp outn code0 code1 code2 code3 code4 vcm ibn pd vdd vss  resonator_core

* power-down discharge
* With the OTA off, the biquad's capacitors keep a few millivolts of
* differential charge for hundreds of nanoseconds, which a wake-up would
* have to settle out. Each differential pair of core nodes is shorted while
* pd is high.
xpdb   pd     pdb   vdd  vss  inverter
xsho_n outp   pd    outn  vss  sg13_lv_nmos  w=1u  l=0.13u  ng=1   $ 2 kohm pair, ns against the pF banks
xsho_p outp   pdb   outn  vdd  sg13_lv_pmos  w=2u  l=0.13u  ng=1
xsha_n ap     pd    an    vss  sg13_lv_nmos  w=1u  l=0.13u  ng=1
xsha_p ap     pdb   an    vdd  sg13_lv_pmos  w=2u  l=0.13u  ng=1
xshv_n vgp    pd    vgn   vss  sg13_lv_nmos  w=1u  l=0.13u  ng=1
xshv_p vgp    pdb   vgn   vdd  sg13_lv_pmos  w=2u  l=0.13u  ng=1

* ---------------------------------------------------------------------------
* biquad resistors
* ---------------------------------------------------------------------------
xr1p   xp    ap    vss  rppd  w=16u l=13.33u                         $ 221 ohm, the X node adds the input branch and the DAC
xr1n   xn    an    vss  rppd  w=16u l=13.33u
xr3    ap    an    vss  rppd  w=4u  l=5.423u                         $ 370 ohm, sets Q 2 with R2
xr2p   vgp   outn  vss  rppd  w=2u  l=36.73u                         $ 4.81 kohm, peak at 10 MHz near code 15
xr2n   vgn   outp  vss  rppd  w=2u  l=36.73u

* ---------------------------------------------------------------------------
* calibration transconductor
* ---------------------------------------------------------------------------
* The main pair feeds node A from the far output and the small pair takes
* 7/85 of it back out of the virtual ground. That share cancels the lag of the
* X node and the OTA, so the loop phase crosses zero on the peak of out over X
* at every code, because both paths scale with the bank. The two pairs and
* their tails are built from the same fingers and must keep the 85 to 7 ratio:
* each 1% of the ratio moves the oscillation by about 0.15%. Note that this
* holds for the small-signal crossing: the settled oscillation, limited by
* the main pair, ran 1.5% lower at typical because of the pair's harmonics.

* enables
xinva  cal_a  cal_ab  vdd  vss  inverter
xinvb  cal_b  cal_bb  vdd  vss  inverter

* bias line from ibn, tied to vdd when disabled
xtgi   ibn    cal_a   rgi    vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1
xtgip  ibn    cal_ab  rgi    vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1
xhdi   rgi    cal_a   vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1

* tail bias
xmbp   nb     rgi     vdd    vdd  sg13_lv_pmos  w=16u   l=0.5u   ng=8    $ 20 uA, the OTA's PMOS unit
xmbn   nb     nb      vss    vss  sg13_lv_nmos  w=10u   l=0.5u   ng=10
xoffa  nb     cal_ab  vss    vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1
xoffd  nb     pd      vss    vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1

* main pair into node A
xmta   ta     nb      vss    vss  sg13_lv_nmos  w=85u   l=0.5u   ng=85   $ 170 uA
xmap   ap     outn    ta     vss  sg13_lv_nmos  w=42.5u l=0.2u   ng=85
xman   an     outp    ta     vss  sg13_lv_nmos  w=42.5u l=0.2u   ng=85

* small pair out of the virtual ground
xmtg   tg     nb      vss    vss  sg13_lv_nmos  w=7u    l=0.5u   ng=7    $ 14 uA
xmgp   vgp    outp    tg     vss  sg13_lv_nmos  w=3.5u  l=0.2u   ng=7
xmgn   vgn    outn    tg     vss  sg13_lv_nmos  w=3.5u  l=0.2u   ng=7

* DC return
* A replica tail and pair device at the output common mode copy the real
* tail current, drain voltage included, into the PMOS diode that sets every
* return. Each drain then gets back the mean current that its pair takes, so
* neither X nor the virtual ground moves in common mode. A copy of ibn instead
* left up to 22 uA a side over at slow_cold, because the tail sits at a lower
* drain voltage than its diode.
xmtr   tr     nb      vss    vss  sg13_lv_nmos  w=10u   l=0.5u   ng=10   $ 20 uA
xmrr   rga    vcm     tr     vss  sg13_lv_nmos  w=10u   l=0.2u   ng=20
xmrd   rga    rga     vdd    vdd  sg13_lv_pmos  w=4u    l=0.5u   ng=2
xhda   rga    cal_a   vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1

* The n side of node A gets its last 10 uA on cal_b, a clock or two after the
* rest: that step is the start kick.
xtgb   rga    cal_b   rgb    vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1
xtgbp  rga    cal_bb  rgb    vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1
xhdb   rgb    cal_b   vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1

xrap   ap     rga     vdd    vdd  sg13_lv_pmos  w=17u   l=0.5u   ng=8    $ 85 uA
xran   an     rga     vdd    vdd  sg13_lv_pmos  w=15u   l=0.5u   ng=7    $ 75 uA
xrak   an     rgb     vdd    vdd  sg13_lv_pmos  w=2u    l=0.5u   ng=1    $ 10 uA, kick
xrgp   vgp    rga     vdd    vdd  sg13_lv_pmos  w=1.4u  l=0.5u   ng=1    $ 7 uA
xrgn   vgn    rga     vdd    vdd  sg13_lv_pmos  w=1.4u  l=0.5u   ng=1

.ends resonator
