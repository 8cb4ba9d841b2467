* ============================================================================
* dac_element.sp   latched resistive DAC element, one leg a side
* ============================================================================
.include logic.sp

.subckt dac_element q clkd pd mid xp xn vref d vdd vss

* latch on the rising clkd edge, loaded with mid in power-down
* mid is tied to the element's mid-scale level. clkd stays low through
* power-down, which the slave's asynchronous load needs.
xpdb    pd     pdb    vdd  vss  inverter
xset    pd     mid    setb   vdd  vss  nand2
xsetn   setb   set    vdd  vss  inverter
xclear  pdb    mid    clear  vdd  vss  nor2
xlatch  q  clkd  set  clear  hold  holdb  vdd  vss  dff_load
xdout   holdb  d      vdd  vss  inverter

* switch decode, every switch off in power-down
* Each switch's decode also waits for the other switch of its side to be off,
* so the side breaks before it makes: the NOR3 trips below the NMOS switch's
* threshold and the NAND3 above the point where the PMOS switch turns off.
* That gate arrives last, so it drives the transistor next to the output.
xdpp    hold   pd     gatepn  selpp  vdd  vss  nor3
xdnp    holdb  pd     gatenn  selnp  vdd  vss  nor3
xdpn    gatepp  hold   pdb    selpn  vdd  vss  nand3
xdnn    gatenp  holdb  pdb    selnn  vdd  vss  nand3

* switch drivers
xmdpp_p  gatepp  selpp  vdd  vdd  sg13_lv_pmos  w=8u  l=0.13u  ng=4
xmdpp_n  gatepp  selpp  vss  vss  sg13_lv_nmos  w=4u  l=0.13u  ng=2
xmdnp_p  gatenp  selnp  vdd  vdd  sg13_lv_pmos  w=8u  l=0.13u  ng=4
xmdnp_n  gatenp  selnp  vss  vss  sg13_lv_nmos  w=4u  l=0.13u  ng=2
xmdpn_p  gatepn  selpn  vdd  vdd  sg13_lv_pmos  w=4u  l=0.13u  ng=2
xmdpn_n  gatepn  selpn  vss  vss  sg13_lv_nmos  w=2u  l=0.13u  ng=1
xmdnn_p  gatenn  selnn  vdd  vdd  sg13_lv_pmos  w=4u  l=0.13u  ng=2
xmdnn_n  gatenn  selnn  vss  vss  sg13_lv_nmos  w=2u  l=0.13u  ng=1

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
