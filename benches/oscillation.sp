Hatvane calibration oscillator start-up from the kick alone
* ============================================================================
* oscillation.sp   calibration start-up at codes 0 and 31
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
.param low = 0 msb = 0
vcode0  code0_in 0  {low*vdd}
vcode1  code1_in 0  {low*vdd}
vcode2  code2_in 0  {low*vdd}
vcode3  code3_in 0  {low*vdd}
vcode4  code4_in 0  {msb*vdd}

xbench emfp emfn clk_in pd_in cal_in code0_in code1_in code2_in code3_in code4_in
+ inp inn outp outn osc d0 d1 d2 d3 d4 d5 d6 d7 ibias_source ibias vdd vref vbench vrefb 0 stage_bench

* Measurement probe only: it drives a node of its own, which the stop
* condition needs because that condition cannot take an expression.
bswing  swing   0  v=abs(v(outp)-v(outn))

* operating point
* Both operating points go straight to source stepping. Plain Newton from
* zero diverges on the logic, and gmin stepping spent up to two minutes
* before it failed or found the same solution.
.options noopiter gminsteps=0

* transient method
* The trapezoidal rule with KLU at a 2.5 ns step took 0.75 of the CPU time
* of gear at 1 ns, with start-up times 0.12 ns longer at typical and at
* slow_hot (ngspice -b on copies of this deck, schematic).
.options method=trap klu=1

.control
save outp outn osc cal_in swing xbench.xdut.xp xbench.xdut.xn xbench.xdut.ibn
let worst = 0
let count = 0

* Codes 0 and 31 bound the loop gain. Each run stops 650 ns after the output
* first reaches 90 mV, which leaves room for three osc periods at code 31 at
* slow_hot (5.9 MHz), or at 2.5 us after cal when it never does.
foreach code 0 31
  if $code = 31
    alterparam low = 1
    alterparam msb = 1
    reset
  end
  delete all
  stop when v(swing) > 0.09
  tran 0.25n 2.59u 0 2.5n
  let reached = time[length(time) - 1]
  let until = reached + 650n
  delete all
  stop when time > $&until
  resume

  meas tran tcal when v(cal_in)=0.6 rise=1
  meas tran t90 when v(swing)=0.09 rise=1
  meas tran edge1 when v(osc)=0.6 rise=1 td=t90
  meas tran edge2 when v(osc)=0.6 rise=2 td=t90
  meas tran edge3 when v(osc)=0.6 rise=3 td=t90
  let xcm = (v(xbench.xdut.xp) + v(xbench.xdut.xn)) / 2
  let settle = until - 200n
  meas tran xcm_idle avg xcm from=40n to=90n
  meas tran xcm_cal avg xcm from=$&settle to=$&until
  let ibn = v(xbench.xdut.ibn)
  meas tran ibn_idle avg ibn from=40n to=90n
  meas tran ibn_high max ibn from=90n to=400n
  meas tran ibn_low min ibn from=90n to=400n
  let startup = (t90 - tcal) * 1e9
  let xcm_shift = (xcm_cal - xcm_idle) * 1e3
  let period1 = (edge2 - edge1) * 1e9
  let period2 = (edge3 - edge2) * 1e9
  echo "startup_code$code = $&startup"
  echo "osc_period_code$code = $&period1 $&period2"
  echo "x_common_mode_shift_mv_code$code = $&xcm_shift"
  let ibn_step = max(abs(ibn_high - ibn_idle), abs(ibn_low - ibn_idle)) * 1e3
  echo "ibn_step_mv_code$code = $&ibn_step"
  * osc steps in whole 25 ns clocks, so a period of two clocks can read a
  * little under 50 ns; 210 ns admits 5.3 MHz with a clock to spare
  if period1 > 40 & period1 < 210 & period2 > 40 & period2 < 210 & abs(period2 - period1) < 30
    if startup > worst
      let worst = startup
    end
    let count = count + 1
  else
    echo "* code $code: osc edges are not regular"
  end
  destroy all
end

if count = 2
  echo "startup_ns = $&worst"
end
.endc
.end
