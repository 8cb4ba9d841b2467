* ============================================================================
* bench_models.sp   source, bias, driver and load models of the testbenches
* ============================================================================

* ----------------------------------------------------------------------------
* Transducer
* ----------------------------------------------------------------------------
* Thevenin source of the probe: the bench sets emfp and emfn (0.6 V common
* mode). The resistors are noiseless so that noise runs see the stage alone.
.subckt transducer emfp emfn inp inn vss
rsp   emfp  inp  50  noisy=0
rsn   emfn  inn  50  noisy=0
cpp   inp   vss  2p
cpn   inn   vss  2p
.ends transducer

* ----------------------------------------------------------------------------
* Bias source
* ----------------------------------------------------------------------------
* PMOS mirror sourcing 20 uA into the ibias pin. An open pin stops its current.
.subckt bias_source ibias vbench vss
iref  dio   vss  20u
xmd   dio   dio  vbench  vbench  sg13_lv_pmos  w=4u  l=1u  ng=2
xmo   ibias dio  vbench  vbench  sg13_lv_pmos  w=4u  l=1u  ng=2
cpin  ibias vss  1p
.ends bias_source

* ----------------------------------------------------------------------------
* Digital driver
* ----------------------------------------------------------------------------
* Two inverters between an ideal 100 ps edge and the pin, powered from the
* bench supply so that their current is not the stage's.
* The inner node carries a wire's capacitance. Bare, it switched in a few
* picoseconds and once stopped a slow_hot transient on a time step too small.
.subckt driver in out vbench vss
cmid mid  vss  10f
xp1  mid  in   vbench  vbench  sg13_lv_pmos  w=2u  l=0.13u  ng=1
xn1  mid  in   vss     vss     sg13_lv_nmos  w=1u  l=0.13u  ng=1
xp2  out  mid  vbench  vbench  sg13_lv_pmos  w=4u  l=0.13u  ng=2
xn2  out  mid  vss     vss     sg13_lv_nmos  w=2u  l=0.13u  ng=2
.ends driver

* ----------------------------------------------------------------------------
* Next stage flash, lumped
* ----------------------------------------------------------------------------
* The next stage's eight comparators as one StrongArm front end, each device
* the comparator's own with m=8, without the output buffers and SR latches,
* which no input sees. One comparator kicks its pins in three parts: the
* clock's (tail and inner nodes charging at evaluation, discharging at
* reset), the input pair's imbalance, and the regeneration, whose sign
* follows the decision. The first two are alike in all eight comparators and
* add up to exactly eight times one. The third adds up to at most eight
* times one, reached only when all eight decide the same way, and the lumped
* front end always does: its threshold pair sits on one node at the
* ladder's common-mode tap, so it decides on the sign of the input with the
* weight of eight. Each tap of the real ladder holds one threshold gate of
* either side, so when all eight decide alike their kicks cancel there as
* they do on this one node.
* m=8 copies each device with its junction areas. Widths and finger counts
* scaled by eight instead left the common-mode kick 6% short of the flash's
* (ngspice -b on copies of the comparator testbench, typical, schematic).
.subckt next_flash inp inn clk vref vdd vss

* clock inverter
* Driven by the bench's clock edge itself, which switches it faster than a
* real clock buffer would and so can only raise the kick. Through 450 ohm,
* about the next stage's x8 clock buffer, the kick into the comparator
* testbench's source fell by 4% and the stage testbench took only 1% fewer
* Newton iterations (ngspice -b on copies of its deck, typical, schematic). The front end evaluates
* about 0.3 ns ahead of a real next stage's flash phase.
xmckp   clkb   clk    vdd    vdd  sg13_lv_pmos  w=4u    l=0.13u  ng=2  m=8
xmckn   clkb   clk    vss    vss  sg13_lv_nmos  w=2u    l=0.13u  ng=1  m=8

* tail switch and tail reset
xmtail  tail   clkb   vdd    vdd  sg13_lv_pmos  w=8u    l=0.13u  ng=4  m=8
xmtrst  tail   clkb   vss    vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1  m=8

* input pairs, signal and threshold
xmsn    left   inn    tail   vdd  sg13_lv_pmos  w=2u    l=0.5u   ng=2  m=8
xmtp    left   th     tail   vdd  sg13_lv_pmos  w=2u    l=0.5u   ng=2  m=8
xmsp    right  inp    tail   vdd  sg13_lv_pmos  w=2u    l=0.5u   ng=2  m=8
xmtn    right  th     tail   vdd  sg13_lv_pmos  w=2u    l=0.5u   ng=2  m=8

* cross-coupled latch
xmlp    outl   outr   left   vdd  sg13_lv_pmos  w=2u    l=0.2u   ng=2  m=8
xmrp    outr   outl   right  vdd  sg13_lv_pmos  w=2u    l=0.2u   ng=2  m=8
xmln    outl   outr   vss    vss  sg13_lv_nmos  w=1u    l=0.2u   ng=1  m=8
xmrn    outr   outl   vss    vss  sg13_lv_nmos  w=1u    l=0.2u   ng=1  m=8

* reset to vss while clk is low
xmrstl  outl   clkb   vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  m=8
xmrstr  outr   clkb   vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  m=8
xmrstil left   clkb   vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  m=8
xmrstir right  clkb   vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  m=8

* output buffer inputs
xwol    outl   vss    cparasitic  c=25f   $ eight inverter gates, estimate
xwor    outr   vss    cparasitic  c=25f

* threshold tap at three quarters of vref, the ladder's common mode
xrtop   vref   th     vss  rppd      w=4u   l=7.5u
xrbot1  th     bot1   vss  rppd      w=4u   l=7.5u
xrbot2  bot1   bot2   vss  rppd      w=4u   l=7.5u
xrbot3  bot2   vss    vss  rppd      w=4u   l=7.5u
xcth    th     vss    cap_cmim  w=73u  l=73u   $ 8 pF, the eight taps' 1 pF
.ends next_flash

* ----------------------------------------------------------------------------
* Next stage input network
* ----------------------------------------------------------------------------
* A copy of this stage's lattice, summing resistors and prefilter, its eight
* DAC elements held at mid-scale (kit rppd to vref and vss), and its flash as
* the lumped front end above, clocked by the bench's clock edge.
.subckt next_stage inp inn clk code0 code1 code2 code3 code4 vref vdd vss
xlat   inp inn lp ln code0 code1 code2 code3 code4 vdd vss  lattice
xpre   lp ln xp xn code0 code1 code2 code3 code4 vdd vss    prefilter
xrp1   xp vref vss rppd w=0.5u l=13.9u
xrp2   xp vref vss rppd w=0.5u l=13.9u
xrp3   xp vref vss rppd w=0.5u l=13.9u
xrp4   xp vref vss rppd w=0.5u l=13.9u
xrp5   xp vss  vss rppd w=0.5u l=13.9u
xrp6   xp vss  vss rppd w=0.5u l=13.9u
xrp7   xp vss  vss rppd w=0.5u l=13.9u
xrp8   xp vss  vss rppd w=0.5u l=13.9u
xrn1   xn vref vss rppd w=0.5u l=13.9u
xrn2   xn vref vss rppd w=0.5u l=13.9u
xrn3   xn vref vss rppd w=0.5u l=13.9u
xrn4   xn vref vss rppd w=0.5u l=13.9u
xrn5   xn vss  vss rppd w=0.5u l=13.9u
xrn6   xn vss  vss rppd w=0.5u l=13.9u
xrn7   xn vss  vss rppd w=0.5u l=13.9u
xrn8   xn vss  vss rppd w=0.5u l=13.9u
xflash inp inn clk vref vdd vss                             next_flash
.ends next_stage

* ----------------------------------------------------------------------------
* Stage in its bench
* ----------------------------------------------------------------------------
* The stage fed from the transducer, the bias mirror and the pin drivers, its
* reference through 10 ohm with 100 pF at the pin, and loaded by the next
* stage's input network on the bench supplies. The bias mirror's output
* leaves and re-enters as ibias_source and ibias, so that a deck can measure
* the pin current between them.
.subckt stage_bench emfp emfn clk_in pd_in cal_in code0_in code1_in code2_in code3_in code4_in
+ inp inn outp outn osc d0 d1 d2 d3 d4 d5 d6 d7 ibias_source ibias vdd vref vbench vrefb vss
xsource  emfp emfn inp inn vss                     transducer
xbias    ibias_source vbench vss                   bias_source
xclk     clk_in   clk    vbench vss                driver
xpd      pd_in    pd     vbench vss                driver
xcal     cal_in   cal    vbench vss                driver
xcode0   code0_in code0  vbench vss                driver
xcode1   code1_in code1  vbench vss                driver
xcode2   code2_in code2  vbench vss                driver
xcode3   code3_in code3  vbench vss                driver
xcode4   code4_in code4  vbench vss                driver
xdut     inp inn outp outn d7 d6 d5 d4 d3 d2 d1 d0 clk pd code4 code3 code2 code1 code0
+        cal osc vrefpin ibias vdd vss             hatvane

* reference pin, through the package and its decoupling
rref     vref     vrefpin  10
cref     vrefpin  vss      100p
xload    outp outn clk_in code0 code1 code2 code3 code4 vrefb vbench vss  next_stage

* Power-up state of every latch
* A perfectly symmetric latch found by an operating point sits at its
* metastable middle, where no noise ever moves it in ngspice, and draws
* crowbar current. Each latch is started at mid-scale instead: the
* comparators below zero at 1, the DAC latches of elements 0 to 3 at 1,
* the calibration flops at 0, the clock's restart flops at 1 and the osc
* comparator at 0.
.nodeset v(xdut.q0)={vdd} v(xdut.xflash.qb0)=0 v(xdut.xdac.xelement0.mem)={vdd} v(xdut.xdac.xelement0.holdb)=0
.nodeset v(xdut.q1)={vdd} v(xdut.xflash.qb1)=0 v(xdut.xdac.xelement1.mem)={vdd} v(xdut.xdac.xelement1.holdb)=0
.nodeset v(xdut.q2)={vdd} v(xdut.xflash.qb2)=0 v(xdut.xdac.xelement2.mem)={vdd} v(xdut.xdac.xelement2.holdb)=0
.nodeset v(xdut.q3)={vdd} v(xdut.xflash.qb3)=0 v(xdut.xdac.xelement3.mem)={vdd} v(xdut.xdac.xelement3.holdb)=0
.nodeset v(xdut.q4)=0 v(xdut.xflash.qb4)={vdd} v(xdut.xdac.xelement4.mem)=0 v(xdut.xdac.xelement4.holdb)={vdd}
.nodeset v(xdut.q5)=0 v(xdut.xflash.qb5)={vdd} v(xdut.xdac.xelement5.mem)=0 v(xdut.xdac.xelement5.holdb)={vdd}
.nodeset v(xdut.q6)=0 v(xdut.xflash.qb6)={vdd} v(xdut.xdac.xelement6.mem)=0 v(xdut.xdac.xelement6.holdb)={vdd}
.nodeset v(xdut.q7)=0 v(xdut.xflash.qb7)={vdd} v(xdut.xdac.xelement7.mem)=0 v(xdut.xdac.xelement7.holdb)={vdd}
.nodeset v(osc)=0 v(xdut.oscb)={vdd} v(xdut.xclock.xcal1_m.a)=0 v(xdut.xclock.xcal1_s.a)={vdd}
.nodeset v(xdut.xclock.xcal2_m.a)=0 v(xdut.xclock.xcal2_s.a)={vdd}
.nodeset v(xdut.xclock.ready_m)={vdd} v(xdut.xclock.xready.a)=0 v(xdut.xclock.xrunf.a)={vdd}
.nodeset v(xdut.xclock.xrund.a)=0
.ic v(xdut.q0)={vdd} v(xdut.xflash.qb0)=0 v(xdut.xdac.xelement0.mem)={vdd} v(xdut.xdac.xelement0.holdb)=0
.ic v(xdut.q1)={vdd} v(xdut.xflash.qb1)=0 v(xdut.xdac.xelement1.mem)={vdd} v(xdut.xdac.xelement1.holdb)=0
.ic v(xdut.q2)={vdd} v(xdut.xflash.qb2)=0 v(xdut.xdac.xelement2.mem)={vdd} v(xdut.xdac.xelement2.holdb)=0
.ic v(xdut.q3)={vdd} v(xdut.xflash.qb3)=0 v(xdut.xdac.xelement3.mem)={vdd} v(xdut.xdac.xelement3.holdb)=0
.ic v(xdut.q4)=0 v(xdut.xflash.qb4)={vdd} v(xdut.xdac.xelement4.mem)=0 v(xdut.xdac.xelement4.holdb)={vdd}
.ic v(xdut.q5)=0 v(xdut.xflash.qb5)={vdd} v(xdut.xdac.xelement5.mem)=0 v(xdut.xdac.xelement5.holdb)={vdd}
.ic v(xdut.q6)=0 v(xdut.xflash.qb6)={vdd} v(xdut.xdac.xelement6.mem)=0 v(xdut.xdac.xelement6.holdb)={vdd}
.ic v(xdut.q7)=0 v(xdut.xflash.qb7)={vdd} v(xdut.xdac.xelement7.mem)=0 v(xdut.xdac.xelement7.holdb)={vdd}
.ic v(osc)=0 v(xdut.oscb)={vdd} v(xdut.xclock.xcal1_m.a)=0 v(xdut.xclock.xcal1_s.a)={vdd}
.ic v(xdut.xclock.xcal2_m.a)=0 v(xdut.xclock.xcal2_s.a)={vdd}
.ic v(xdut.xclock.ready_m)={vdd} v(xdut.xclock.xready.a)=0 v(xdut.xclock.xrunf.a)={vdd}
.ic v(xdut.xclock.xrund.a)=0
.ends stage_bench
