* ============================================================================
* hatvane.sp   first pipeline stage, bandpass continuous-time residue
* ============================================================================
.include clock.sp
.include bias.sp
.include flash.sp
.include dac.sp
.include lattice.sp
.include prefilter.sp
.include resonator.sp
.include comparator.sp

.subckt hatvane inp inn outp outn d7 d6 d5 d4 d3 d2 d1 d0 clk pd code4 code3 code2 code1 code0
+ cal osc vref ibias vdd vss

* clock phases and bias
xclock  clk pd cal clkf clkd pdi cal_a cal_b vdd vss                     clock
xbias   ibias pdi ibn vdd vss                                            bias

* quantiser path
xflash  inp inn clkf vref pdi q0 q1 q2 q3 q4 q5 q6 q7 vcm vdd vss        flash
xdac    q0 q1 q2 q3 q4 q5 q6 q7 clkd pdi xp xn vref d0 d1 d2 d3 d4 d5 d6 d7 vdd vss  dac

* input path
xlat    inp inn lp ln code0 code1 code2 code3 code4 vdd vss              lattice
xpre    lp ln xp xn code0 code1 code2 code3 code4 vdd vss                prefilter

* residue filter
xres    xp xn outp outn code0 code1 code2 code3 code4 cal_a cal_b vcm ibn pdi vdd vss  resonator

* oscillation sign for the calibration
* Clocked only while cal is high, so the residue outputs and vcm see no kick
* in normal operation, and held at osc low whenever cal is, power-down
* included.
xoscg   clkf cal_a clkon vdd vss                                         nand2
xoscc   clkon clko vdd vss                                               inverter
xosc    outp outn vcm vcm clko vdd cal_a osc oscb vdd vss                comparator

* wire loads
xwxp    xp    vss  cparasitic  c=80f   $ summing node, nine branches meet, estimate
xwxn    xn    vss  cparasitic  c=80f
xwq     vcm   vss  cparasitic  c=50f   $ ladder to the CMFB and the osc comparator, estimate
.ends hatvane
