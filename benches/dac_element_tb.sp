DAC element weights
* ============================================================================
* dac_element.sp   DAC element weights into a held summing node
* ============================================================================
.include kit_typical.inc
.include ../circuits/dac.sp

* supplies and reference
vdd     vdd    0  {vdd}
vref    vref   0  {vref}

* summing node held at its operating point
vxp     xp     0  0.49
vxn     xn     0  0.49

* clock, 40 MHz with 100 ps edges through a buffer
vclk    clk0   0  pulse(0 {vdd} 10n 100p 100p 12.4n 25n)
xckb    clk0   clkb  vdd  0  inverter
xck     clkb   clkd  vdd  0  inverter

* power-down held low
vpd     pd0    0  0
xpdb    pd0    pdb   vdd  0  inverter
xpd     pdb    pd    vdd  0  inverter

* thermometer walk, one more element each cycle
* Each code changes 1 ns after clkd falls, as a flash decision does, because
* the element's latch is open while clkd is high.
.param tstep=25n
.param tfirst=23.5n
vq0  s0  0  pwl(0 0 {tfirst+0*tstep} 0 {tfirst+0*tstep+100p} {vdd})
vq1  s1  0  pwl(0 0 {tfirst+1*tstep} 0 {tfirst+1*tstep+100p} {vdd})
vq2  s2  0  pwl(0 0 {tfirst+2*tstep} 0 {tfirst+2*tstep+100p} {vdd})
vq3  s3  0  pwl(0 0 {tfirst+3*tstep} 0 {tfirst+3*tstep+100p} {vdd})
vq4  s4  0  pwl(0 0 {tfirst+4*tstep} 0 {tfirst+4*tstep+100p} {vdd})
vq5  s5  0  pwl(0 0 {tfirst+5*tstep} 0 {tfirst+5*tstep+100p} {vdd})
vq6  s6  0  pwl(0 0 {tfirst+6*tstep} 0 {tfirst+6*tstep+100p} {vdd})
vq7  s7  0  pwl(0 0 {tfirst+7*tstep} 0 {tfirst+7*tstep+100p} {vdd})
xqb0 s0 qb0 vdd 0 inverter
xqb1 s1 qb1 vdd 0 inverter
xqb2 s2 qb2 vdd 0 inverter
xqb3 s3 qb3 vdd 0 inverter
xqb4 s4 qb4 vdd 0 inverter
xqb5 s5 qb5 vdd 0 inverter
xqb6 s6 qb6 vdd 0 inverter
xqb7 s7 qb7 vdd 0 inverter
xq0  qb0 q0 vdd 0 inverter
xq1  qb1 q1 vdd 0 inverter
xq2  qb2 q2 vdd 0 inverter
xq3  qb3 q3 vdd 0 inverter
xq4  qb4 q4 vdd 0 inverter
xq5  qb5 q5 vdd 0 inverter
xq6  qb6 q6 vdd 0 inverter
xq7  qb7 q7 vdd 0 inverter

* device under test
xdac  q0 q1 q2 q3 q4 q5 q6 q7 clkd pd xp xn vref d0 d1 d2 d3 d4 d5 d6 d7 vdd 0  dac

.options method=gear reltol=1e-4
.tran 50p 240n

.control
run

* currents into the summing node late in each code, stepping from 0 to 8
* elements, each weight against 0.8 V across 7.2 kohm
let ideal = 0.8/7.2k
let worst = 0
let tk = 30n
meas tran ipold find i(vxp) at=$&tk
meas tran inold find i(vxn) at=$&tk
let k = 0
while k < 8
  let tk = 55n + 25n*k
  meas tran ipnew find i(vxp) at=$&tk
  meas tran innew find i(vxn) at=$&tk
  let errp = 100*((ipold - ipnew)/ideal - 1)
  let errn = 100*((innew - inold)/ideal - 1)
  echo "element $&k  p side error $&errp %  n side error $&errn %"
  if abs(errp) > worst
    let worst = abs(errp)
  end
  if abs(errn) > worst
    let worst = abs(errn)
  end
  let ipold = ipnew
  let inold = innew
  let k = k + 1
end
echo "dac_weight_error_pct = $&worst"
.endc
.end
