* ============================================================================
* logic.sp   static CMOS gates and flip-flops
* ============================================================================

* ----------------------------------------------------------------------------
* Inverter
* ----------------------------------------------------------------------------
.subckt inverter a y vdd vss
xmp  y  a  vdd  vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1
xmn  y  a  vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
.ends inverter

* ----------------------------------------------------------------------------
* Two-input NAND
* ----------------------------------------------------------------------------
.subckt nand2 a b y vdd vss
xmpa  y    a  vdd   vdd  sg13_lv_pmos  w=1u  l=0.13u  ng=1
xmpb  y    b  vdd   vdd  sg13_lv_pmos  w=1u  l=0.13u  ng=1
xmna  y    a  mid   vss  sg13_lv_nmos  w=1u  l=0.13u  ng=1   $ doubled for the series stack
xmnb  mid  b  vss   vss  sg13_lv_nmos  w=1u  l=0.13u  ng=1
.ends nand2

* ----------------------------------------------------------------------------
* Three-input NAND
* ----------------------------------------------------------------------------
.subckt nand3 a b c y vdd vss
xmpa  y     a  vdd   vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1
xmpb  y     b  vdd   vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1
xmpc  y     c  vdd   vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1
xmna  y     a  mid1  vss  sg13_lv_nmos  w=1.5u  l=0.13u  ng=1   $ wide for the series stack
xmnb  mid1  b  mid2  vss  sg13_lv_nmos  w=1.5u  l=0.13u  ng=1
xmnc  mid2  c  vss   vss  sg13_lv_nmos  w=1.5u  l=0.13u  ng=1
.ends nand3

* ----------------------------------------------------------------------------
* Two-input NOR
* ----------------------------------------------------------------------------
.subckt nor2 a b y vdd vss
xmpa  mid  a  vdd  vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1   $ doubled for the series stack
xmpb  y    b  mid  vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1
xmna  y    a  vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
xmnb  y    b  vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
.ends nor2
