* ============================================================================
* flash.sp   eight-comparator flash with its threshold ladder
* ============================================================================
.include ladder.sp
.include comparator.sp

.subckt flash inp inn clk vref pd q0 q1 q2 q3 q4 q5 q6 q7 vcm vdd vss

* threshold ladder
xladder  vref pd tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 vcm vdd vss  ladder

* comparators, -350 to +350 mV in 100 mV steps, mid-scale in power-down
xpdb   pd   pdb  vdd  vss  inverter
xcmp0  inp  inn  tap1  tap8  clk  pdb  vdd  q0  qb0  vdd  vss  comparator   $ -350 mV
xcmp1  inp  inn  tap2  tap7  clk  pdb  vdd  q1  qb1  vdd  vss  comparator   $ -250 mV
xcmp2  inp  inn  tap3  tap6  clk  pdb  vdd  q2  qb2  vdd  vss  comparator   $ -150 mV
xcmp3  inp  inn  tap4  tap5  clk  pdb  vdd  q3  qb3  vdd  vss  comparator   $ -50 mV
xcmp4  inp  inn  tap5  tap4  clk  vdd  pdb  q4  qb4  vdd  vss  comparator   $ +50 mV
xcmp5  inp  inn  tap6  tap3  clk  vdd  pdb  q5  qb5  vdd  vss  comparator   $ +150 mV
xcmp6  inp  inn  tap7  tap2  clk  vdd  pdb  q6  qb6  vdd  vss  comparator   $ +250 mV
xcmp7  inp  inn  tap8  tap1  clk  vdd  pdb  q7  qb7  vdd  vss  comparator   $ +350 mV
.ends flash
