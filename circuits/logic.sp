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

* ----------------------------------------------------------------------------
* Rising-edge master-slave flip-flop
* ----------------------------------------------------------------------------
.subckt dff d clk q qb vdd vss

* local clock phases
xclkb  clk   clkb  vdd  vss  inverter
xclki  clkb  clki  vdd  vss  inverter

* master, transparent while clk is low
xmin_n   d     clkb  ma  vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
xmin_p   d     clki  ma  vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1
xmfwd    ma    mb    vdd  vss  inverter
xmback   mb    mc    vdd  vss  inverter
xmfb_n   mc    clki  ma  vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
xmfb_p   mc    clkb  ma  vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1

* slave, transparent while clk is high
xsin_n   mb    clki  sa  vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
xsin_p   mb    clkb  sa  vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1
xsfwd    sa    sb    vdd  vss  inverter
xsback   sb    sc    vdd  vss  inverter
xsfb_n   sc    clkb  sa  vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
xsfb_p   sc    clki  sa  vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1

* outputs
xq       sa    q     vdd  vss  inverter
xqb      sb    qb    vdd  vss  inverter
.ends dff

* ----------------------------------------------------------------------------
* Rising-edge flip-flop with asynchronous reset
* ----------------------------------------------------------------------------
* Reset drives mb and sa high in both clock phases, so q falls at once.
.subckt dff_reset d clk reset q qb vdd vss

* local clock phases
xclkb    clk    clkb    vdd  vss  inverter
xclki    clkb   clki    vdd  vss  inverter
xresetb  reset  resetb  vdd  vss  inverter

* master, transparent while clk is low
xmin_n   d     clkb  ma  vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
xmin_p   d     clki  ma  vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1
xmfwd    ma    resetb  mb  vdd  vss  nand2
xmback   mb    mc    vdd  vss  inverter
xmfb_n   mc    clki  ma  vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
xmfb_p   mc    clkb  ma  vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1

* slave, transparent while clk is high
xsin_n   mb    clki  sa  vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
xsin_p   mb    clkb  sa  vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1
xsfwd    sa    reset   sb  vdd  vss  nor2
xsback   sb    sc    vdd  vss  inverter
xsfb_n   sc    clkb  sa  vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
xsfb_p   sc    clki  sa  vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1

* outputs
xq       sa    q     vdd  vss  inverter
xqb      sb    qb    vdd  vss  inverter
.ends dff_reset
