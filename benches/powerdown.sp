Hatvane power-down current, clock running, code held
* ============================================================================
* powerdown.sp   supply, reference and bias current in power-down
* ============================================================================
.include kit_typical.inc
.include bench_models.sp
.include ../circuits/hatvane.sp

* supplies
vdd     vdd     0  {vdd}
vref    vref    0  {vref}
vbench  vbench  0  {vdd}
vrefb   vrefb   0  {vref}

* quiet input, bias pin current measured
vinp    emfp    0  0.6
vinn    emfn    0  0.6
vibias  ibias_source ibias 0

* clock running at the pin, pd high, code 14 held
vclk    clk_in  0  pulse(0 {vdd} 12.5n 100p 100p 12.4n 25n)
vpd     pd_in   0  {vdd}
vcal    cal_in  0  0
vcode0  code0_in 0  0
vcode1  code1_in 0  {vdd}
vcode2  code2_in 0  {vdd}
vcode3  code3_in 0  {vdd}
vcode4  code4_in 0  0

xbench emfp emfn clk_in pd_in cal_in code0_in code1_in code2_in code3_in code4_in
+ inp inn outp outn osc d0 d1 d2 d3 d4 d5 d6 d7 ibias_source ibias vdd vref vbench vrefb 0 stage_bench

.tran 0.25n 400n 0 1n

* averages over eight clock cycles after settling
.meas tran ivdd   avg i(vdd)    from=200n to=400n
.meas tran ivref  avg i(vref)   from=200n to=400n
.meas tran iibias avg i(vibias) from=200n to=400n
.meas tran current_ua param='(abs(ivdd) + abs(ivref) + abs(iibias)) * 1e6'
.end
