* ============================================================================
* stability_loop.inc   DM and CMFB loop gain of the resonator, codes 0 and 31
* ============================================================================

.param b0=0 b1=0 b2=0 b3=0 b4=0

* ---------------------------------------------------------------------------
* supplies and references
* ---------------------------------------------------------------------------
vdd    vdd    0      {vdd}
vss    vss    0      0
vaux   vaux   0      {vdd}
vcms   vcms   0      0.6
xrcm   vcms   vcm    vss  rppd  w=1u  l=4u

* bias sink, as the bias block draws it
ibias  vaux   bdio   20u
xmbd   bdio   bdio   vss  vss  sg13_lv_nmos  w=4u  l=1u  ng=2
xmbo   ibn    bdio   vss  vss  sg13_lv_nmos  w=4u  l=1u  ng=2

* ---------------------------------------------------------------------------
* control inputs
* ---------------------------------------------------------------------------
vpd    pds    0      0
vca    cas    0      0
vcb    cbs    0      0
vb0    c0s    0      {b0*vdd}
vb1    c1s    0      {b1*vdd}
vb2    c2s    0      {b2*vdd}
vb3    c3s    0      {b3*vdd}
vb4    c4s    0      {b4*vdd}
xrpd   pds    pd     vss  rppd  w=1u  l=4u
xrca   cas    cal_a  vss  rppd  w=1u  l=4u
xrcb   cbs    cal_b  vss  rppd  w=1u  l=4u
xrb0   c0s    c0     vss  rppd  w=1u  l=4u
xrb1   c1s    c1     vss  rppd  w=1u  l=4u
xrb2   c2s    c2     vss  rppd  w=1u  l=4u
xrb3   c3s    c3     vss  rppd  w=1u  l=4u
xrb4   c4s    c4     vss  rppd  w=1u  l=4u

* ---------------------------------------------------------------------------
* X node stand-in
* ---------------------------------------------------------------------------
vsp    sxp    0      0.49
vsn    sxn    0      0.49
xrxp   sxp    xp     vss  rppd  w=4u  l=4.7u                          $ 321 ohm
xrxn   sxn    xn     vss  rppd  w=4u  l=4.7u
xcxp   xp     vss    cap_cmim  w=115.5u  l=115.5u                     $ 20 pF
xcxn   xn     vss    cap_cmim  w=115.5u  l=115.5u

* ---------------------------------------------------------------------------
* next stage input network
* ---------------------------------------------------------------------------
vrefb  vrefb  0      {vref}
xload  outp outn vss c0 c1 c2 c3 c4 vrefb vdd vss  next_stage

* ---------------------------------------------------------------------------
* resonator with its loops opened
* ---------------------------------------------------------------------------
* resonator_probed is the resonator whose core brings out the OTA gates
* (gp, gn) apart from the virtual ground, and the OTA's cmc input (cmco)
* apart from the CMFB output (cmc). benches/stability.py writes it from the
* cells under test.
xres  xp xn outp outn c0 c1 c2 c3 c4 cal_a cal_b vcm ibn pd vdd vss gp gn vgp vgn cmco cmc  resonator_probed

* probes
vdp    gp    vgp   dc 0  ac 0
vdn    gn    vgn   dc 0  ac 0
idp    0     vgp   dc 0  ac 0
idn    0     vgn   dc 0  ac 0
vcp    cmco  cmc   dc 0  ac 0
icp    0     cmc   dc 0  ac 0

* Each loop gain comes from a voltage and a current injection at its probe,
* Tv = -v(return)/v(forward) with the voltage source driven and
* Ti = -i(return)/i(forward) with the current source driven, each source's
* forward side on its plus node. Both are written for measure/margin.py,
* which combines them exactly, because the OTA's wide input pair draws
* gate current through its Miller capacitance at the crossover.
.control
set codes = ( 0 31 )
foreach code $codes
  let bit = $code
  let v0 = bit % 2
  let v1 = floor(bit/2) % 2
  let v2 = floor(bit/4) % 2
  let v3 = floor(bit/8) % 2
  let v4 = floor(bit/16) % 2
  alterparam b0 = $&v0
  alterparam b1 = $&v1
  alterparam b2 = $&v2
  alterparam b3 = $&v3
  alterparam b4 = $&v4
  reset
  op

  * differential loop
  alter @vdp[acmag] = 0.5
  alter @vdn[acmag] = 0.5
  alter @vdn[acphase] = 180
  ac dec 50 1e5 1e10
  let tv = -(v(vgp)-v(vgn))/(v(gp)-v(gn))
  set first = $curplot
  alter @vdp[acmag] = 0
  alter @vdn[acmag] = 0
  alter @idp[acmag] = 0.5
  alter @idn[acmag] = 0.5
  alter @idn[acphase] = 180
  ac dec 50 1e5 1e10
  let forward = i(vdn)-i(vdp)
  let ti = -(forward - 1)/forward
  wrdata dm_code{$code}.txt {$first}.tv ti
  alter @idp[acmag] = 0
  alter @idn[acmag] = 0

  * common-mode loop
  alter @vcp[acmag] = 1
  ac dec 50 1e5 1e10
  let tv = -v(cmc)/v(cmco)
  set first = $curplot
  alter @vcp[acmag] = 0
  alter @icp[acmag] = 1
  ac dec 50 1e5 1e10
  let forward = -i(vcp)
  let ti = -(forward - 1)/forward
  wrdata cm_code{$code}.txt {$first}.tv ti
  alter @icp[acmag] = 0
end
let finished = 1
print finished
.endc
