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
xsho_n outp   pd    outn  vss  sg13_lv_nmos  w=4u  l=0.13u  ng=2   $ 500 ohm pair: the tone leaking to the outputs stays under 10% of its settled level at slow_cold
xsho_p outp   pdb   outn  vdd  sg13_lv_pmos  w=8u  l=0.13u  ng=4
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
* A preamplifier on the far output switches a PMOS pair into node A, so the
* pair's current is a square wave and the settled amplitude is the pair's
* tail current times the biquad's impedance level. That tail is a copy of vcm
* across an rppd resistor, so the product is free of the resistor corner and
* of temperature; the pair's switching voltage, divided by the preamplifier's
* gain, no longer sets it.

* enables
xinva  cal_a  cal_ab  vdd  vss  inverter
xinvb  cal_b  cal_bb  vdd  vss  inverter

* error amplifier bias
* Its mirror gate stays on ibn and the switch sits in the drain, so closing
* the calibration feedback puts no charge on the OTA's bias line.
xmob   obs    ibn     vdd    vdd  sg13_lv_pmos  w=2u    l=0.5u   ng=1    $ 2.5 uA, an eighth of the OTA's unit
xsob   obs    cal_a   ob     vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1
xmod   ob     ob      vss    vss  sg13_lv_nmos  w=1u    l=0.5u   ng=1
xoffo  ob     cal_ab  vss    vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1

* error amplifier, holds the reference resistor at vcm
xmet   et     ob      vss    vss  sg13_lv_nmos  w=4u    l=0.5u   ng=2    $ 10 uA, slow enough for the 2 pF pole
xmea   ea     ref     et     vss  sg13_lv_nmos  w=4u    l=0.5u   ng=2
xmeb   eo     vcm     et     vss  sg13_lv_nmos  w=4u    l=0.5u   ng=2
xmla   ea     ea      vdd    vdd  sg13_lv_pmos  w=2u    l=0.5u   ng=1
xmlb   eo     ea      vdd    vdd  sg13_lv_pmos  w=2u    l=0.5u   ng=1
xcc    eo     vdd     cap_cmim  w=36.5u  l=36.5u                        $ 2 pF, dominant pole of the loop
xhde   eo     cal_a   vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1

* reference current
xmref  ref    eo      vdd    vdd  sg13_lv_pmos  w=64u   l=1u     ng=16   $ 40 uA
xrref  ref    vss     vss    rppd  w=1u  l=57.7u                         $ 15 kohm, 40 uA from vcm

* tail and sink bias
xmbp   nb     eo      vdd    vdd  sg13_lv_pmos  w=32u   l=1u     ng=8    $ 20 uA
xmbn   nb     nb      vss    vss  sg13_lv_nmos  w=8u    l=2u     ng=8    $ 2.5 uA a finger, strong inversion for matching
xoffa  nb     cal_ab  vss    vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1
xoffd  nb     pd      vss    vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1

* preamplifier
* The tail has a wide, short diode of its own, so it stays out of triode
* at slow_cold, where the pair's gates sit one NMOS threshold above it.
xmbq   nbq    eo      vdd    vdd  sg13_lv_pmos  w=32u   l=1u     ng=8    $ 20 uA
xmbd   nbq    nbq     vss    vss  sg13_lv_nmos  w=16u   l=0.5u   ng=8    $ 2.5 uA a finger
xoffq  nbq    cal_ab  vss    vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1
xmpt   pt     nbq     vss    vss  sg13_lv_nmos  w=128u  l=0.5u   ng=64   $ 160 uA
xmpp   pop    outp    pt     vss  sg13_lv_nmos  w=60u   l=0.13u  ng=30   $ wide for a low gate-source voltage at slow_cold
xmpn   pon    outn    pt     vss  sg13_lv_nmos  w=60u   l=0.13u  ng=30
xrlp   ptop   pop     vss    rppd  w=1u  l=26.9u                         $ 7 kohm
xrln   ptop   pon     vss    rppd  w=1u  l=26.9u

* Sinks on the loads set their common mode low enough for the pair's tail
* to stay in saturation, with a smaller load, and so a faster one, than the
* pair's current alone would need.
xmsp   pop    nb      vss    vss  sg13_lv_nmos  w=14u   l=2u     ng=14   $ 35 uA
xmsn   pon    nb      vss    vss  sg13_lv_nmos  w=14u   l=2u     ng=14

* Off, the loads are open and the pair's gates held high, so the pair leaves
* node A alone.
xsp    ptop   cal_ab  vdd    vdd  sg13_lv_pmos  w=20u   l=0.13u  ng=10
xoffp  pop    cal_a   vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1
xoffn  pon    cal_a   vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1

* switched pair into node A
xmta   ta     eo      vdd    vdd  sg13_lv_pmos  w=112u  l=1u     ng=28   $ 70 uA, sets the amplitude with the reference
xmap   ap     pop     ta     vdd  sg13_lv_pmos  w=40u   l=0.13u  ng=20   $ switched fully by 0.8 V of preamplifier swing
xman   an     pon     ta     vdd  sg13_lv_pmos  w=40u   l=0.13u  ng=20

* DC return
* Each side of node A sinks the mean current that its half of the pair
* sources, so neither A nor X moves in common mode.
xsap   ap     nb      vss    vss  sg13_lv_nmos  w=14u   l=2u     ng=14   $ 35 uA
xsan   an     nb      vss    vss  sg13_lv_nmos  w=10u   l=2u     ng=10   $ 25 uA

* The n side of node A gets its last 10 uA on cal_b, a clock or two after the
* rest: that step is the start kick.
xtgb   nb     cal_b   nbk    vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1
xtgbp  nb     cal_bb  nbk    vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1
xhdb   nbk    cal_bb  vss    vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1
xsak   an     nbk     vss    vss  sg13_lv_nmos  w=4u    l=2u     ng=4    $ 10 uA, kick

.ends resonator
