* ============================================================================
* clock.sp   clock buffer, power-down gating and calibration enables
* ============================================================================
.include logic.sp

.subckt clock clk pd cal clkf clkd pdi cal_a cal_b vdd vss

* power-down buffer
xpd1   pd     pdb    vdd  vss  inverter
xpd2   pdb    pdi    vdd  vss  inverter_x4

* resetb rises slowly on purpose. When pd falls with clk high, the gating
* makes a rising clki edge, and the ready master must close on it before it
* leaves reset, or that edge would count as a clock.
xpd3_p resetb pdi     vdd  vdd  sg13_lv_pmos  w=0.3u  l=0.5u   ng=1   $ slow release
xpd3_n resetb pdi     vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1   $ one gate load

* clock input buffer, static in power-down
xcb1   clk    pdb    clkb  vdd  vss  nand2
xcb2   clkb   clki   vdd  vss  inverter_x4

* ----------------------------------------------------------------------------
* Restart after power-down
* ----------------------------------------------------------------------------
* pd stops both phases at once, but their restart waits for whole clock
* periods. runf rises while clk is low, a little over one period after pd
* falls, so the flash's first evaluation is a whole phase, with the ladder and
* the bias settled; rund follows at the next rising edge, so the DAC first
* latches the result of that evaluation. The latches take clki and clkb from
* the buffer above.

* ready, master and slave
xrm_in   ready_m   clki    vdd      vdd  sg13_lv_pmos  w=0.3u  l=0.13u  ng=1   $ passes vdd, p side only, light load
xrm_fwd  ready_m   resetb  ready_mb vdd  vss  nand2
xrm_back ready_mb  ready_mc         vdd  vss  inverter
xrm_fb_n ready_mc  clki    ready_m  vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1   $ light load on the phases
xrm_fb_p ready_mc  clkb    ready_m  vdd  sg13_lv_pmos  w=0.3u  l=0.13u  ng=1   $ light load on the phases
xready   ready_mb  clki    clkb     pdi   ready  readyb  vdd  vss  phase_latch_clear

* runf, low phase
* runf has no master latch, because ready moves only while clk is high and a
* master would follow it exactly. It has no reset either, because it is
* transparent in power-down, with ready cleared.
xrunf    ready     clkb    clki     runf  runfb   vdd  vss  phase_latch

* rund, high phase
xrund    runfb     clki    clkb     pdi   rund   rundb   vdd  vss  phase_latch_clear

* ----------------------------------------------------------------------------
* Phases
* ----------------------------------------------------------------------------

* flash phase, high while evaluating
xfg    clki   runf   f1    vdd  vss  nand2
xf2    f1     f2     vdd   vss  inverter
xf3    f2     f3     vdd   vss  inverter_x4
xf4    f3     clkf   vdd   vss  inverter_x8

* DAC phase, rising on the falling edge of clk
* One stage shorter than the flash phase, so its rising edge trails the falling
* clk edge by about one gate less; the lattice is centred on the measured delay.
xdg    clki   rundb  d1    vdd  vss  nor2
xd2    d1     d2     vdd   vss  inverter_x4
xd3    d2     clkd   vdd   vss  inverter_x8

* ----------------------------------------------------------------------------
* Calibration enables
* ----------------------------------------------------------------------------
* cal_b trails cal_a by two flops on clkf, so the n-side switch closes at
* least one whole clock after the p-side whatever the phase at which cal or a
* wake-up arrives. Both slaves are held clear while cal_a is low, which covers
* power-down, so every wake-up during a calibration repeats the start kick and
* both switches open together when cal falls, whatever the flops held.
xca    cal    pdb    cal_ab  vdd  vss  nand2
xcb    cal_ab cal_a  vdd     vss  inverter

* first flop, cal_m
xcal1_m  cal_a     f3    clkf  cal_a_m  cal_a_mb  vdd  vss  phase_latch
xcal1_s  cal_a_mb  clkf  f3    cal_ab   cal_m     cal_mb  vdd  vss  phase_latch_clear

* second flop, cal_b
xcal2_m  cal_m     f3    clkf  cal_m_m  cal_m_mb  vdd  vss  phase_latch
xcal2_s  cal_m_mb  clkf  f3    cal_ab   cal_b     cal_bb  vdd  vss  phase_latch_clear

* wire loads
xwf    clkf  vss   cparasitic  c=60f   $ nine comparators, estimate
xwd    clkd  vss   cparasitic  c=60f   $ eight DAC latches, estimate
xwp    pdi   vss   cparasitic  c=80f   $ every block, estimate
.ends clock

* ----------------------------------------------------------------------------
* Latch on shared clock phases
* ----------------------------------------------------------------------------
* It is transparent while en is high.
.subckt phase_latch d en enb q qb vdd vss
xin_n   d    en   a    vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1   $ light load on the phases
xin_p   d    enb  a    vdd  sg13_lv_pmos  w=0.3u  l=0.13u  ng=1   $ light load on the phases
xfwd    a    qb   vdd  vss  inverter
xback   qb   q    vdd  vss  inverter
xfb_n   q    enb  a    vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1   $ light load on the phases
xfb_p   q    en   a    vdd  sg13_lv_pmos  w=0.3u  l=0.13u  ng=1   $ light load on the phases
.ends phase_latch

* ----------------------------------------------------------------------------
* Latch with clear on shared clock phases
* ----------------------------------------------------------------------------
* It is transparent while en is high and takes the inverse of its data. clear
* drives q low in both phases.
.subckt phase_latch_clear db en enb clear q qb vdd vss
xin_n   db   en     a    vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1   $ light load on the phases
xin_p   db   enb    a    vdd  sg13_lv_pmos  w=0.3u  l=0.13u  ng=1   $ light load on the phases
xfwd    a    clear  q    vdd  vss  nor2
xback   q    qb     vdd  vss  inverter
xfb_n   qb   enb    a    vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1   $ light load on the phases
xfb_p   qb   en     a    vdd  sg13_lv_pmos  w=0.3u  l=0.13u  ng=1   $ light load on the phases
.ends phase_latch_clear

.subckt inverter_x4 a y vdd vss
xmp  y  a  vdd  vdd  sg13_lv_pmos  w=4u  l=0.13u  ng=2
xmn  y  a  vss  vss  sg13_lv_nmos  w=2u  l=0.13u  ng=2
.ends inverter_x4

.subckt inverter_x8 a y vdd vss
xmp  y  a  vdd  vdd  sg13_lv_pmos  w=8u  l=0.13u  ng=4
xmn  y  a  vss  vss  sg13_lv_nmos  w=4u  l=0.13u  ng=4
.ends inverter_x8
