Comparator offset, decision time and kickback
* ============================================================================
* comparator.sp   offset, decision time and kickback of one comparator
* ============================================================================
.include kit_typical.inc
.include ../circuits/comparator.sp

* run 1 walks the input up through the +50 mV threshold, run 2 toggles it
* by 1 mV either side of the trip point found in run 1
.param kstair=1 kalt=0 vcenter=0.05 overdrive=1m

* supplies
vdd     vdd    0  {vdd}

* clock, 40 MHz with 100 ps edges through a buffer
vclk    clk0   0  pulse(0 {vdd} 5n 100p 100p 12.4n 25n)
xck1    clk0   clk1  vdd  0  inverter
xck     clk1   clk   vdd  0  inverter

* transducer, stepped at the falling clock edges
* staircase 45 to 55 mV in 0.25 mV steps, then the toggle about the trip point
.param tstart=17.5n
vstp    sp     stp  pwl(0 {kstair*0.0225} {tstart} {kstair*0.0225} {tstart+1u} {kstair*0.0275})
vstn    stn    sn   pwl(0 {kstair*0.0225} {tstart} {kstair*0.0225} {tstart+1u} {kstair*0.0275})
valtp   stp    cmp  pulse({kalt*(vcenter+overdrive)/2} {kalt*(vcenter-overdrive)/2} {tstart} 100p 100p 24.9n 50n)
valtn   cmn    stn  pulse({kalt*(vcenter+overdrive)/2} {kalt*(vcenter-overdrive)/2} {tstart} 100p 100p 24.9n 50n)
vcmp    cmp    0    0.6
vcmn    cmn    0    0.6
rsp     sp     inp  50 noisy=0
rsn     sn     inn  50 noisy=0
cpp     inp    0    2p
cpn     inn    0    2p

* thresholds through the ladder impedance and tap decoupling
vthp    thp0   0    0.625
vthn    thn0   0    0.575
rthp    thp0   thp  4k
rthn    thn0   thn  4k
cthp    thp    0    1p
cthn    thn    0    1p

* device under test, loaded by a DAC element latch input
xdut    inp inn thp thn clk vdd vdd out outb vdd 0  comparator
xload   out outl vdd 0  inverter

.options method=gear reltol=1e-4

.control
tran 50p 1.05u
let vin = v(inp) - v(inn)
meas tran vflip find vin when v(out)=0.6 rise=1 from=30n
let offset = (vflip - 0.05)*1e3
echo "comparator_offset_mv = $&offset"

* toggle run
alterparam kstair=0
alterparam kalt=1
alterparam vcenter=$&vflip
reset
tran 50p 130n
meas tran tdecidefall trig v(clk) val=0.6 rise=4 targ v(out) val=0.6 fall=1 td=75n
meas tran tdeciderise trig v(clk) val=0.6 rise=5 targ v(out) val=0.6 rise=1 td=100n
let decision = tdeciderise*1e9
if tdecidefall > tdeciderise
  let decision = tdecidefall*1e9
end
echo "decision_ns = $&decision"

* kickback, pin against its source over two settled periods
let kick = v(inp) - v(sp)
meas tran kickmax max kick from=75n to=125n
meas tran kickmin min kick from=75n to=125n
let kickback = kickmax*1e3
if -kickmin > kickmax
  let kickback = -kickmin*1e3
end
echo "kickback_mv = $&kickback"
.endc
.end
