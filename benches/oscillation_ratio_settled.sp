Hatvane calibration oscillation, settled frequency and amplitude
* ============================================================================
* oscillation_ratio_settled.sp   settled calibration oscillation, one code
* ============================================================================
.include kit_typical.inc
.include bench_models.sp
.include ../circuits/hatvane.sp

* supplies
vdd     vdd     0  {vdd}
vref    vref    0  {vref}
vbench  vbench  0  {vdd}
vrefb   vrefb   0  {vref}

* quiet input
vinp    emfp    0  0.6
vinn    emfn    0  0.6
vibias  ibias_source ibias 0

* cal rises 2.5 ns after a clock edge, as the logic drives it
vclk    clk_in  0  pulse(0 {vdd} 12.5n 100p 100p 12.4n 25n)
vpd     pd_in   0  0
vcal    cal_in  0  pwl(0 0 90n 0 90.1n {vdd})
.param code = 16
vcode0  code0_in 0  {(code - 2*floor(code/2))*vdd}
vcode1  code1_in 0  {(floor(code/2) - 2*floor(code/4))*vdd}
vcode2  code2_in 0  {(floor(code/4) - 2*floor(code/8))*vdd}
vcode3  code3_in 0  {(floor(code/8) - 2*floor(code/16))*vdd}
vcode4  code4_in 0  {floor(code/16)*vdd}

xbench emfp emfn clk_in pd_in cal_in code0_in code1_in code2_in code3_in code4_in
+ inp inn outp outn osc d0 d1 d2 d3 d4 d5 d6 d7 ibias_source ibias vdd vref vbench vrefb 0 stage_bench

.options method=gear rshunt=1e12

* The frequency is read over the last eight periods, from zero crossings of the
* differential output, and compared with the eight periods before them.
.control
save outp outn
tran 0.25n 3.6u 0 1n
let vd = v(outp) - v(outn)
meas tran first  when vd=0 rise=1 from=1.6u
meas tran middle when vd=0 rise=9 from=1.6u
meas tran last   when vd=0 rise=17 from=1.6u
meas tran swing  max vd from=2.6u to=3.6u
meas tran trough min vd from=2.6u to=3.6u
let early_mhz = 8 / (middle - first) / 1e6
let settled_mhz = 8 / (last - middle) / 1e6
let amplitude_mv = (swing - trough) / 2 * 1000
echo "early_mhz = $&early_mhz"
echo "settled_mhz = $&settled_mhz"
echo "amplitude_mv = $&amplitude_mv"
.endc
.end
