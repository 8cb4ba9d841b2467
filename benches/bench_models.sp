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
* Next stage input network
* ----------------------------------------------------------------------------
* A copy of this stage's lattice, summing resistors and prefilter, its eight
* DAC elements held at mid-scale (kit rppd to vref and vss), and the gates of
* the eight comparators on each input: one 2u/0.5u PMOS of each signal pair,
* lumped into one device held as in reset between decisions.
.subckt next_stage inp inn code0 code1 code2 code3 code4 vref vdd vss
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
xgp    vss inp vss vdd sg13_lv_pmos w=16u l=0.5u ng=16
xgn    vss inn vss vdd sg13_lv_pmos w=16u l=0.5u ng=16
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
xload    outp outn code0 code1 code2 code3 code4 vrefb vbench vss  next_stage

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
