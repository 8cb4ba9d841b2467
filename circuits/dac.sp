* ============================================================================
* dac.sp   eight-element thermometer DAC
* ============================================================================
.include dac_element.sp

.subckt dac q0 q1 q2 q3 q4 q5 q6 q7 clkd pd xp xn vref d0 d1 d2 d3 d4 d5 d6 d7 vdd vss

* shared phases
xclkdb  clkd  clkdb  vdd  vss  dac_clock_inverter
xpdb    pd    pdb    vdd  vss  inverter

* elements, mid-scale code in power-down
* clkd is held low in power-down, so every latch holds while set or clear
* forces it. Elements 0 to 3 come out on, as the comparators below zero do.
xelement0  q0  clkd  clkdb  pd  pdb  pd   vss  xp  xn  vref  d0  vdd  vss  dac_element
xelement1  q1  clkd  clkdb  pd  pdb  pd   vss  xp  xn  vref  d1  vdd  vss  dac_element
xelement2  q2  clkd  clkdb  pd  pdb  pd   vss  xp  xn  vref  d2  vdd  vss  dac_element
xelement3  q3  clkd  clkdb  pd  pdb  pd   vss  xp  xn  vref  d3  vdd  vss  dac_element
xelement4  q4  clkd  clkdb  pd  pdb  vss  pd   xp  xn  vref  d4  vdd  vss  dac_element
xelement5  q5  clkd  clkdb  pd  pdb  vss  pd   xp  xn  vref  d5  vdd  vss  dac_element
xelement6  q6  clkd  clkdb  pd  pdb  vss  pd   xp  xn  vref  d6  vdd  vss  dac_element
xelement7  q7  clkd  clkdb  pd  pdb  vss  pd   xp  xn  vref  d7  vdd  vss  dac_element

* wire loads
xwclkdb  clkdb  vss  cparasitic  c=30f   $ eight latches, estimate
xwpdb    pdb    vss  cparasitic  c=30f
.ends dac

* clkdb must follow clkd closely, because a latch passes a rising q only
* once its PMOS gate is low
.subckt dac_clock_inverter a y vdd vss
xmp  y  a  vdd  vdd  sg13_lv_pmos  w=8u  l=0.13u  ng=4   $ eight 2 um TG gates and the wire
xmn  y  a  vss  vss  sg13_lv_nmos  w=4u  l=0.13u  ng=2
.ends dac_clock_inverter
