lattice input-path phase bench
* ============================================================================
* lattice.sp   Norton current of the input branch into X
* ============================================================================

.include kit_typical.inc
.include ../circuits/lattice.sp
.include ../circuits/prefilter.sp

* Quantiser delay beyond one clock period, at typical. The DAC delay
* testbench gives the flash clock edge to the DAC current's 50% point, and
* the comparator testbench the aperture, the time after that edge at which
* the comparator samples its input. The sampled input reaches the DAC
* current the aperture sooner than the edge does, so it is subtracted. The
* code is typical's searched one; the lattice testbench sets each corner's.
.param code     = 14
.param dacdelay = 0.430n
.param aperture = 0.242n
.param td       = {dacdelay - aperture}

* supplies
vdd  vdd 0  dc {vdd}
vss  vss 0  dc 0

* transducer
vsp  srcp 0  dc 0.6 ac 0.5
vsn  srcn 0  dc 0.6 ac 0.5 180
rsp  srcp inp  50 noisy=0
rsn  srcn inn  50 noisy=0
cpp  inp  0  2p
cpn  inn  0  2p

* bank code
vc0  c0s 0  dc {vdd*(floor(code/1)%2)}
vc1  c1s 0  dc {vdd*(floor(code/2)%2)}
vc2  c2s 0  dc {vdd*(floor(code/4)%2)}
vc3  c3s 0  dc {vdd*(floor(code/8)%2)}
vc4  c4s 0  dc {vdd*(floor(code/16)%2)}
rc0  c0s c0  1k
rc1  c1s c1  1k
rc2  c2s c2  1k
rc3  c3s c3  1k
rc4  c4s c4  1k

* device under test
xlat  inp inn lp ln c0 c1 c2 c3 c4 vdd vss  lattice
xpre  lp ln xp xn c0 c1 c2 c3 c4 vdd vss  prefilter

* A .param cannot be read in .control, so the delay goes in as an AC
* magnitude (in ns) and is read back from the node.
vtd  tdn 0  dc 0 ac {td*1e9}

* X held at AC ground
vxp  xp 0  dc 0.49
vxn  xn 0  dc 0.49

.control

ac lin 1 10meg 10meg
let delay     = 25 + real(v(tdn))
let target    = -360 * real(frequency) * delay * 1n
let yin       = (i(vxp) - i(vxn)) / (v(inp) - v(inn))
let gain_err  = (mag(yin) * 500 - 1) * 100
let phase_err = 180 / pi * cph(yin) - target
let phase_err = phase_err - 360 * floor((phase_err + 180) / 360)
echo "lattice_target_delay_ns = $&delay"
echo "lattice_gain_error_pct = $&gain_err"
echo "lattice_phase_error_deg = $&phase_err"
.endc

.end
