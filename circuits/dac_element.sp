* ============================================================================
* dac_element.sp   latched resistive DAC element, one leg a side
* ============================================================================
.include logic.sp

.subckt dac_element q clkd clkdb pd pdb set clear xp xn vref d vdd vss

* latch, transparent while clkd is high
* The comparator's SR latch holds q from one flash edge to the next, so a
* latch open in the clk-low half passes the decision half a cycle later and
* closes before the next decision arrives.
xmin_n   q      clkd   mem    vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1
xmin_p   q      clkdb  mem    vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1

* holdb = not (mem or set), drives the p-side decode
xfwd_pa  fwd_s  mem    vdd    vdd  sg13_lv_pmos  w=4u    l=0.13u  ng=2   $ series pair, sized for the decode load
xfwd_pb  holdb  set    fwd_s  vdd  sg13_lv_pmos  w=4u    l=0.13u  ng=2
xfwd_na  holdb  mem    vss    vss  sg13_lv_nmos  w=3u    l=0.13u  ng=2
xfwd_nb  holdb  set    vss    vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1

* hold = not (holdb or clear), drives the n-side decode
xbck_pa  bck_s  holdb  vdd    vdd  sg13_lv_pmos  w=4u    l=0.13u  ng=2
xbck_pb  hold   clear  bck_s  vdd  sg13_lv_pmos  w=4u    l=0.13u  ng=2
xbck_na  hold   holdb  vss    vss  sg13_lv_nmos  w=2u    l=0.13u  ng=1
xbck_nb  hold   clear  vss    vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1

* keeper, closed while clkd is low
xmfb_n   hold   clkdb  mem    vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
xmfb_p   hold   clkd   mem    vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1
xdout    holdb  d  vdd  vss  inverter

* switch decode, every switch off in power-down
* The gates drive the switches directly. A NAND turns its PMOS switch off
* through parallel PMOS and on through its NMOS stack, and a NOR turns its
* NMOS switch off through parallel NMOS and on through its PMOS stack, so
* each side breaks before it makes.
xdpp_pa  gatepp  holdb  vdd    vdd  sg13_lv_pmos  w=3u  l=0.13u  ng=2   $ fast turn-off of the 24 um switch
xdpp_pb  gatepp  pdb    vdd    vdd  sg13_lv_pmos  w=3u  l=0.13u  ng=2
xdpp_na  gatepp  holdb  pp_s   vss  sg13_lv_nmos  w=1u  l=0.13u  ng=1   $ slower turn-on
xdpp_nb  pp_s    pdb    vss    vss  sg13_lv_nmos  w=1u  l=0.13u  ng=1
xdnp_pa  gatenp  hold   vdd    vdd  sg13_lv_pmos  w=3u  l=0.13u  ng=2
xdnp_pb  gatenp  pdb    vdd    vdd  sg13_lv_pmos  w=3u  l=0.13u  ng=2
xdnp_na  gatenp  hold   np_s   vss  sg13_lv_nmos  w=1u  l=0.13u  ng=1
xdnp_nb  np_s    pdb    vss    vss  sg13_lv_nmos  w=1u  l=0.13u  ng=1
xdpn_pa  pn_s    holdb  vdd    vdd  sg13_lv_pmos  w=1u  l=0.3u   ng=1   $ slow turn-on, after the PMOS is off
xdpn_pb  gatepn  pd     pn_s   vdd  sg13_lv_pmos  w=1u  l=0.3u   ng=1
xdpn_na  gatepn  holdb  vss    vss  sg13_lv_nmos  w=1u  l=0.13u  ng=1   $ fast turn-off of the 3.3 um switch
xdpn_nb  gatepn  pd     vss    vss  sg13_lv_nmos  w=1u  l=0.13u  ng=1
xdnn_pa  nn_s    hold   vdd    vdd  sg13_lv_pmos  w=1u  l=0.3u   ng=1
xdnn_pb  gatenn  pd     nn_s   vdd  sg13_lv_pmos  w=1u  l=0.3u   ng=1
xdnn_na  gatenn  hold   vss    vss  sg13_lv_nmos  w=1u  l=0.13u  ng=1
xdnn_nb  gatenn  pd     vss    vss  sg13_lv_nmos  w=1u  l=0.13u  ng=1

* p side, to vref when d is low
xmspp   swp  gatepp  vref  vdd  sg13_lv_pmos  w=24u   l=0.13u  ng=6   $ 200 ohm at 0.8 V gate drive
xmspn   swp  gatepn  vss   vss  sg13_lv_nmos  w=3.3u  l=0.13u  ng=2   $ 200 ohm, matched to the PMOS
xrp     swp  xp      vss   rppd  w=2u  l=53.85u   $ 7.2 kohm with the switch

* n side, to vref when d is high
xmsnp   swn  gatenp  vref  vdd  sg13_lv_pmos  w=24u   l=0.13u  ng=6
xmsnn   swn  gatenn  vss   vss  sg13_lv_nmos  w=3.3u  l=0.13u  ng=2
xrn     swn  xn      vss   rppd  w=2u  l=53.85u

* wire load estimates
xwclk   clkd  vss  cparasitic  c=10f
xwswp   swp   vss  cparasitic  c=5f
xwswn   swn   vss  cparasitic  c=5f
xwxp    xp    vss  cparasitic  c=10f
xwxn    xn    vss  cparasitic  c=10f
.ends dac_element
