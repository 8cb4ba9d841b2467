* ============================================================================
* cmfb.sp   continuous-time common-mode feedback for the resonator OTA
* ============================================================================

.subckt cmfb outp outn vcm cmc nbias vdd vss

* output sensing
xrsp   outp   sense  vss    rppd  w=0.5u  l=38u                      $ 20 kohm, negligible beside the load
xrsn   outn   sense  vss    rppd  w=0.5u  l=38u

* The capacitors make the divider flat up to the loop's crossover, where
* the sense node's own capacitance against 10 kohm would lag it.
xcsp   outp   sense  cap_cmim  w=16.3u  l=16.3u                      $ 0.4 pF
xcsn   outn   sense  cap_cmim  w=16.3u  l=16.3u

* error pair
xmt    tail   nbias  vss    vss  sg13_lv_nmos  w=16u   l=0.5u   ng=8    $ 40 uA
xms    sns    sense  tail   vss  sg13_lv_nmos  w=40u   l=0.2u   ng=8
xmr    ref    vcm    tail   vss  sg13_lv_nmos  w=40u   l=0.2u   ng=8

* loads
xmds   sns    sns    vdd    vdd  sg13_lv_pmos  w=4u    l=0.5u   ng=2
xmdr   ref    ref    vdd    vdd  sg13_lv_pmos  w=4u    l=0.5u   ng=2

* sink bias
xmo    cmc    ref    vdd    vdd  sg13_lv_pmos  w=4u    l=0.5u   ng=2    $ copies the reference side, so a low output raises the sink
xmdc   cmc    cmc    vss    vss  sg13_lv_nmos  w=4u    l=0.5u   ng=2    $ mirrors 1:1 into each second-stage sink

.ends cmfb
