Comparator offset, decision time, kickback and aperture
* ============================================================================
* comparator.sp   offset, decision time, kickback and aperture of one comparator
* ============================================================================
.include kit_typical.inc
.include ../circuits/comparator.sp
.include ../circuits/clock.sp

* run 1 walks the input up through the +50 mV threshold, run 2 toggles it
* by 1 mV either side of the trip point found in run 1, and run 3 ramps it
* through that trip point at a time that is searched
.param kstair=1 kalt=0 kramp=0 vcenter=0.05 overdrive=1m

* supplies
vdd     vdd    0  {vdd}

* clock, 40 MHz with 100 ps edges through the flash phase's buffers
* The aperture follows the clock's edge rate, so clk carries the wire and the
* other seven comparators' clock inputs as a lumped 160 fF, which gives the
* 157 ps rise of the flash phase in the DAC delay testbench. Seven comparator
* instances in place of it moved the aperture by 1 ps.
vclk    clk0   0     pulse({vdd} 0 5n 100p 100p 12.4n 25n)
xck1    clk0   clk1  vdd  0  inverter
xck2    clk1   clk2  vdd  0  inverter_x4
xck     clk2   clk   vdd  0  inverter_x8
cclk    clk    0     160f

* transducer
* The staircase (45 to 55 mV in 0.25 mV steps) and the toggle about the trip
* point step at the falling clock edges. The ramp crosses the trip point at
* the source shift ns after the clock edge near 30 ns, as steeply as a
* full-scale 10 MHz sine at mid-scale.
.param tstart=17.5n
.param direction=1 shift=0 slope=25.1e6 thalf=4n
.param tcross={30n + shift*1n}
vstp    sp     stp  pwl(0 {kstair*0.0225} {tstart} {kstair*0.0225} {tstart+1u} {kstair*0.0275})
vstn    stn    sn   pwl(0 {kstair*0.0225} {tstart} {kstair*0.0225} {tstart+1u} {kstair*0.0275})
valtp   stp    cmp  pulse({kalt*(vcenter+overdrive)/2} {kalt*(vcenter-overdrive)/2} {tstart} 100p 100p 24.9n 50n)
valtn   cmn    stn  pulse({kalt*(vcenter+overdrive)/2} {kalt*(vcenter-overdrive)/2} {tstart} 100p 100p 24.9n 50n)
vrmpp   cmp    crp  pwl(0 {kramp*(vcenter - direction*slope*thalf)/2} {tcross - thalf} {kramp*(vcenter - direction*slope*thalf)/2} {tcross + thalf} {kramp*(vcenter + direction*slope*thalf)/2})
vrmpn   crn    cmn  pwl(0 {kramp*(vcenter - direction*slope*thalf)/2} {tcross - thalf} {kramp*(vcenter - direction*slope*thalf)/2} {tcross + thalf} {kramp*(vcenter + direction*slope*thalf)/2})
vcmp    crp    0    0.6
vcmn    crn    0    0.6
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
set center = "$&vflip"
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

* ----------------------------------------------------------------------------
* Aperture
* ----------------------------------------------------------------------------
* The ramp is moved by bisection until the decision at the edge near 30 ns
* flips, rising and then falling. Its crossing at the pins is extrapolated
* from two points before the edge, because the kickback bends the pin
* voltage near the edge itself. The aperture is that crossing less the edge
* (v(clk) through 0.6 V, as in the DAC delay testbench), so it is positive
* when an input that crosses after the edge still sets the decision.
alterparam kalt=0
alterparam kramp=1
foreach direction 1 -1
  alterparam direction=$direction
  set early = -1
  set late = 1.5
  unset pin_early
  unset pin_late
  repeat 12
    let middle = ($early + $late)/2
    set shift = "$&middle"
    alterparam shift=$shift
    reset
    tran 20p 40n
    let vin = v(inp) - v(inn)
    meas tran tedge when v(clk)=0.6 rise=2
    meas tran decided find v(out) at=39n
    let ta = tedge - 1.2n
    let tb = tedge - 0.4n
    meas tran va find vin at=$&ta
    meas tran vb find vin at=$&tb
    let pin = (ta + ($center - va)*(tb - ta)/(vb - va) - tedge)*1e9
    let before = ((decided - 0.6)*($direction)) gt 0
    if before
      set early = "$shift"
      set pin_early = "$&pin"
    else
      set late = "$shift"
      set pin_late = "$&pin"
    end
    destroy all
  end

  * both ends must have been seen, or the flip lies outside the window
  if $?pin_early & $?pin_late
    let flip = ($pin_early + $pin_late)/2
    if $direction > 0
      set aperture_rise = "$&flip"
    else
      set aperture_fall = "$&flip"
    end
  else
    echo "Error: the decision did not flip within the searched shifts, direction $direction"
  end
end
let aperture_rise = $aperture_rise
let aperture_fall = $aperture_fall
let aperture = (aperture_rise + aperture_fall)/2
echo "aperture_rise_ns = $&aperture_rise"
echo "aperture_fall_ns = $&aperture_fall"
echo "aperture_ns = $&aperture"
.endc
.end
