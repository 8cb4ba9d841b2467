* ============================================================================
* dac.sp   eight-element thermometer DAC
* ============================================================================
.include dac_element.sp

.subckt dac q0 q1 q2 q3 q4 q5 q6 q7 clkd pd xp xn vref d0 d1 d2 d3 d4 d5 d6 d7 vdd vss
xelement0  q0  clkd  pd  xp  xn  vref  d0  vdd  vss  dac_element
xelement1  q1  clkd  pd  xp  xn  vref  d1  vdd  vss  dac_element
xelement2  q2  clkd  pd  xp  xn  vref  d2  vdd  vss  dac_element
xelement3  q3  clkd  pd  xp  xn  vref  d3  vdd  vss  dac_element
xelement4  q4  clkd  pd  xp  xn  vref  d4  vdd  vss  dac_element
xelement5  q5  clkd  pd  xp  xn  vref  d5  vdd  vss  dac_element
xelement6  q6  clkd  pd  xp  xn  vref  d6  vdd  vss  dac_element
xelement7  q7  clkd  pd  xp  xn  vref  d7  vdd  vss  dac_element
.ends dac
