* ============================================================================
* ota.sp   three-stage feedforward OTA for the resonator biquad
* ============================================================================
* The output PMOS devices are driven straight from the first stage and carry
* the loop near its crossover. The CMFB sinks current from the second-stage
* loads rather than adding to it. A low output common mode can then always
* turn the output NMOS off, which removes a second DC state (outputs near
* 0.3 V with both tails in triode) found at slow_cold.

.subckt ota inp inn outp outn cmc nbias ibn pd vdd vss

* ---------------------------------------------------------------------------
* bias and power-down
* ---------------------------------------------------------------------------
xpdn   pdb    pd     vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
xpdp   pdb    pd     vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1

xmpb   ibn    ibn    vdd    vdd  sg13_lv_pmos  w=16u   l=0.5u   ng=8    $ 20 uA diode, unit of every PMOS mirror
xmpm   nbias  ibn    vdd    vdd  sg13_lv_pmos  w=16u   l=0.5u   ng=8
xmnb   nbias  nbias  vss    vss  sg13_lv_nmos  w=8u    l=0.5u   ng=4    $ 20 uA diode, unit of every NMOS tail

xoffp  ibn    pdb    vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1
xoffn  nbias  pd     vss    vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1
xoffc  cmc    pd     vss    vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1
xoff1p o1p    pdb    vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1    $ holds the wide feedforward PMOS off in power-down
xoff1n o1n    pdb    vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1

* ---------------------------------------------------------------------------
* first stage
* ---------------------------------------------------------------------------
xmt1   tail1  nbias  vss    vss  sg13_lv_nmos  w=384u  l=0.5u   ng=96   $ 960 uA
xm1p   o1n    inp    tail1  vss  sg13_lv_nmos  w=320u  l=0.3u   ng=32   $ gm near 11 mS, sets the input noise
xm1n   o1p    inn    tail1  vss  sg13_lv_nmos  w=320u  l=0.3u   ng=32

* Loads run at low gm/Id to keep their noise small. Their gates sit at the
* midpoint of the sense resistors, so the stage is diode-like to common mode.
* No capacitor is placed across o1, because its pole must stay above the
* loop crossover.
xml1p  o1p    mid1   vdd    vdd  sg13_lv_pmos  w=60u   l=0.3u   ng=12
xml1n  o1n    mid1   vdd    vdd  sg13_lv_pmos  w=60u   l=0.3u   ng=12
xrm1p  o1p    mid1   vss    rppd  w=0.5u  l=19u                      $ 10 kohm, sets the first-stage gain
xrm1n  o1n    mid1   vss    rppd  w=0.5u  l=19u

* ---------------------------------------------------------------------------
* second stage
* ---------------------------------------------------------------------------
* o1 sits only one load gate-source voltage below vdd, which leaves little
* room for this tail. The pair therefore has its own n-well on tail2, which
* removes its body effect, and runs wide at 60 uA, so the tail keeps about
* 50 mV above its saturation voltage at slow_cold.
xmt2   tail2  ibn    vdd    vdd    sg13_lv_pmos  w=48u   l=0.5u   ng=24   $ 60 uA
xm2p   o2n    o1p    tail2  tail2  sg13_lv_pmos  w=32u   l=0.2u   ng=8
xm2n   o2p    o1n    tail2  tail2  sg13_lv_pmos  w=32u   l=0.2u   ng=8

xmcp   o2p    cmc    vss    vss  sg13_lv_nmos  w=4u    l=0.5u   ng=2    $ CMFB sink, 20 uA nominal
xmcn   o2n    cmc    vss    vss  sg13_lv_nmos  w=4u    l=0.5u   ng=2

xml2p  o2p    mid2   vss    vss  sg13_lv_nmos  w=3u    l=0.3u   ng=1    $ 20 uA, unit of the output sink
xml2n  o2n    mid2   vss    vss  sg13_lv_nmos  w=3u    l=0.3u   ng=1
xrm2p  o2p    mid2   vss    rppd  w=0.5u  l=154u                     $ 80 kohm, o2 gain for the 10 MHz figure
xrm2n  o2n    mid2   vss    rppd  w=0.5u  l=154u
xcc2   o2p    o2n    cap_cmim  w=19.1u  l=19.1u                      $ 0.55 pF, main path below feedforward at crossover

* ---------------------------------------------------------------------------
* output stage
* ---------------------------------------------------------------------------
xm3p   outp   o2n    vss    vss  sg13_lv_nmos  w=105u  l=0.3u   ng=21   $ 35 x second-stage load, 700 uA
xm3n   outn   o2p    vss    vss  sg13_lv_nmos  w=105u  l=0.3u   ng=21
xmfp   outp   o1n    vdd    vdd  sg13_lv_pmos  w=90u   l=0.3u   ng=18   $ 1.5 x first-stage load, 720 uA
xmfn   outn   o1p    vdd    vdd  sg13_lv_pmos  w=90u   l=0.3u   ng=18

.ends ota
