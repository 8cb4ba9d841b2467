* ============================================================================
* dac_element.sp   latched resistive DAC element, one leg a side
* ============================================================================
.include logic.sp

.subckt dac_element q clkd pd xp xn vref d vdd vss

* latch on the rising clkd edge
xlatch  q  clkd  hold  holdb  vdd  vss  dff
xpdb    pd    pdb  vdd  vss  inverter
xdout   holdb d    vdd  vss  inverter

* switch decode, every switch off in power-down
xdpp    hold   pd    selpp  vdd  vss  nor2
xdnp    holdb  pd    selnp  vdd  vss  nor2
xdpn    hold   pdb   selpn  vdd  vss  nand2
xdnn    holdb  pdb   selnn  vdd  vss  nand2

* switch drivers
xmdpp_p  gatepp  selpp  vdd  vdd  sg13_lv_pmos  w=4u  l=0.13u  ng=2
xmdpp_n  gatepp  selpp  vss  vss  sg13_lv_nmos  w=2u  l=0.13u  ng=1
xmdnp_p  gatenp  selnp  vdd  vdd  sg13_lv_pmos  w=4u  l=0.13u  ng=2
xmdnp_n  gatenp  selnp  vss  vss  sg13_lv_nmos  w=2u  l=0.13u  ng=1
xmdpn_p  gatepn  selpn  vdd  vdd  sg13_lv_pmos  w=2u  l=0.13u  ng=1
xmdpn_n  gatepn  selpn  vss  vss  sg13_lv_nmos  w=1u  l=0.13u  ng=1
xmdnn_p  gatenn  selnn  vdd  vdd  sg13_lv_pmos  w=2u  l=0.13u  ng=1
xmdnn_n  gatenn  selnn  vss  vss  sg13_lv_nmos  w=1u  l=0.13u  ng=1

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
