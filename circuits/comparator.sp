* ============================================================================
* comparator.sp   StrongArm comparator with threshold pair and SR latch
* ============================================================================
.include logic.sp

.subckt comparator inp inn thp thn clk preb clrb out outb vdd vss

* clock driver
xmckp   clkb  clk   vdd   vdd  sg13_lv_pmos  w=4u    l=0.13u  ng=2
xmckn   clkb  clk   vss   vss  sg13_lv_nmos  w=2u    l=0.13u  ng=1

* tail switch and tail reset
* The tail is pulled to vss while clk is low. A floating tail drifts up through
* the input pair during reset and pulls on the ladder taps until the next edge.
xmtail   tail  clkb  vdd   vdd  sg13_lv_pmos  w=8u    l=0.13u  ng=4
xmtrst   tail  clkb  vss   vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1

* input pairs, signal and threshold
* PMOS pairs need a third of the NMOS area for the same offset, so the gate
* charge kicked back into the pins and taps is a third as well.
xmsn    left   inn  tail  vdd  sg13_lv_pmos  w=2u  l=0.5u  ng=2   $ 1 um2 a device, 4.4 mV sigma over both pairs
xmtp    left   thp  tail  vdd  sg13_lv_pmos  w=2u  l=0.5u  ng=2
xmsp    right  inp  tail  vdd  sg13_lv_pmos  w=2u  l=0.5u  ng=2
xmtn    right  thn  tail  vdd  sg13_lv_pmos  w=2u  l=0.5u  ng=2

* cross-coupled latch
xmlp    outl  outr  left   vdd  sg13_lv_pmos  w=2u  l=0.2u  ng=2
xmrp    outr  outl  right  vdd  sg13_lv_pmos  w=2u  l=0.2u  ng=2
xmln    outl  outr  vss    vss  sg13_lv_nmos  w=1u  l=0.2u  ng=1
xmrn    outr  outl  vss    vss  sg13_lv_nmos  w=1u  l=0.2u  ng=1

* reset to vss while clk is low
xmrstl   outl   clkb  vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
xmrstr   outr   clkb  vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
xmrstil  left   clkb  vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
xmrstir  right  clkb  vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1

* output buffers
* Inverters isolate the latch nodes from the SR latch, whose input
* capacitance follows its held state and gives hysteresis otherwise.
xbufl   outl  setb    vdd  vss  inverter
xbufr   outr  clearb  vdd  vss  inverter

* SR latch, holds through reset
* preb and clrb set and clear it in power-down, where the clock stays low and
* setb and clearb are both high.
xhold   setb    outb  preb  out   vdd  vss  nand3
xholdb  clearb  out   clrb  outb  vdd  vss  nand3
.ends comparator
