Next-stage load kickback against the comparator's and the flash's
* ============================================================================
* next_stage_load_tb.sp   kickback of the lumped next-stage flash
* ============================================================================
.include kit_typical.inc
.include bench_models.sp
.include ../circuits/flash.sp
.include ../circuits/lattice.sp
.include ../circuits/prefilter.sp

* supplies
vdd     vdd    0  {vdd}
vref    vref   0  {vref}
vpd     pd     0  0

* clock, 40 MHz with 100 ps edges
* The lumped front ends take the edge itself, as in the stage testbench. The
* comparator is buffered as in its own testbench, the flash by a pin driver.
vclk    clk0   0  pulse(0 {vdd} 5n 100p 100p 12.4n 25n)
xck1    clk0   clk1  vdd  0  inverter
xck     clk1   clk   vdd  0  inverter
xdrv    clk0   clkf  vdd  0  driver

* ----------------------------------------------------------------------------
* Comparator testbench conditions
* ----------------------------------------------------------------------------
* One comparator at its +50 mV threshold and the lumped front end at its
* own, each fed from the transducer and toggled 1 mV either side at the
* falling clock edges, as in the comparator testbench's kickback run.
.param tstart=17.5n overdrive=1m

* one comparator
valtp   stp    cmp  pulse({(0.05+overdrive)/2} {(0.05-overdrive)/2} {tstart} 100p 100p 24.9n 50n)
valtn   cmn    stn  pulse({(0.05+overdrive)/2} {(0.05-overdrive)/2} {tstart} 100p 100p 24.9n 50n)
vcmp    cmp    0    0.6
vcmn    cmn    0    0.6
rsp     stp    inp  50  noisy=0
rsn     stn    inn  50  noisy=0
cpp     inp    0    2p
cpn     inn    0    2p
vthp    thp0   0    0.625
vthn    thn0   0    0.575
rthp    thp0   thp  4k
rthn    thn0   thn  4k
cthp    thp    0    1p
cthn    thn    0    1p
xone    inp inn thp thn clk vdd vdd out outb vdd 0  comparator
xoneld  out outl vdd 0  inverter

* lumped front end
valtlp  ltp    lcmp pulse({overdrive/2} {-overdrive/2} {tstart} 100p 100p 24.9n 50n)
valtln  lcmn   ltn  pulse({overdrive/2} {-overdrive/2} {tstart} 100p 100p 24.9n 50n)
vlcmp   lcmp   0    0.6
vlcmn   lcmn   0    0.6
rlsp    ltp    linp 50  noisy=0
rlsn    ltn    linn 50  noisy=0
clpp    linp   0    2p
clpn    linn   0    2p
xlumped linp linn clk0 vref vdd 0  next_flash

* ----------------------------------------------------------------------------
* Behind the OTA's output impedance
* ----------------------------------------------------------------------------
* Output impedance of the resonator at code 14, fitted within 15% from
* 15 MHz to 16 GHz (ngspice -b on an AC copy of this deck, typical, schematic): per side 12.5 ohm,
* then 14 nH damped by 85 ohm, and 6.25 pF at the pin in differential mode.
* The shared 62 ohm raises the common-mode impedance to the CMFB loop's
* 136 ohm. The residue is held at full scale, where all eight comparators
* of a real flash decide alike.
.param residue=0.4
.subckt ota_source outp outn
vocm    ocm    0     0.6
rocm    ocm    omid  62
vodp    odp    omid  {residue/2}
vodn    omid   odn   {residue/2}
rop     odp    olp   12.5
ron     odn    oln   12.5
lop     olp    outp  14n
lon     oln    outn  14n
rlop    olp    outp  85
rlon    oln    outn  85
cop     outp   0     6.25p
con     outn   0     6.25p
.ends ota_source

* whole load, bank code 14 (the search's code at typical)
vcode0  code0  0  0
vcode1  code1  0  {vdd}
vcode2  code2  0  {vdd}
vcode3  code3  0  {vdd}
vcode4  code4  0  0
xsrc    outp outn  ota_source
xload   outp outn clk0 code0 code1 code2 code3 code4 vref vdd 0  next_stage

* real flash on its ladder against the lumped front end
xsrcf   fp fn  ota_source
xflash  fp fn clkf vref pd q0 q1 q2 q3 q4 q5 q6 q7 vcm vdd 0  flash
xsrcl   bp bn  ota_source
xbound  bp bn clk0 vref vdd 0  next_flash

* SR latches at mid-scale, as in the stage testbench
.nodeset v(q0)={vdd} v(xflash.qb0)=0 v(q1)={vdd} v(xflash.qb1)=0
.nodeset v(q2)={vdd} v(xflash.qb2)=0 v(q3)={vdd} v(xflash.qb3)=0
.nodeset v(q4)=0 v(xflash.qb4)={vdd} v(q5)=0 v(xflash.qb5)={vdd}
.nodeset v(q6)=0 v(xflash.qb6)={vdd} v(q7)=0 v(xflash.qb7)={vdd}

.options method=gear reltol=1e-4
.tran 20p 130n

* ----------------------------------------------------------------------------
* Comparator conditions, pin against its source over two settled periods
* ----------------------------------------------------------------------------
.meas tran kick_high  max par('v(inp)-v(stp)')   from=75n to=125n
.meas tran kick_low   min par('v(inp)-v(stp)')   from=75n to=125n
.meas tran lkick_high max par('v(linp)-v(ltp)')  from=75n to=125n
.meas tran lkick_low  min par('v(linp)-v(ltp)')  from=75n to=125n
.meas tran comparator_kickback_mv        param='max(kick_high, -kick_low)*1e3'
.meas tran eight_comparators_kickback_mv param='8*comparator_kickback_mv'
.meas tran lumped_kickback_mv            param='max(lkick_high, -lkick_low)*1e3'
.meas tran lumped_to_eight_ratio         param='lumped_kickback_mv/eight_comparators_kickback_mv'

* ----------------------------------------------------------------------------
* Whole load, each pin against its value just before the edge
* ----------------------------------------------------------------------------

* rising edge
.meas tran rp_before find v(outp) at=105.05n
.meas tran rp_high   max  v(outp) from=105.05n to=117.45n
.meas tran rp_low    min  v(outp) from=105.05n to=117.45n
.meas tran rn_before find v(outn) at=105.05n
.meas tran rn_high   max  v(outn) from=105.05n to=117.45n
.meas tran rn_low    min  v(outn) from=105.05n to=117.45n
.meas tran rd_before find par('v(outp)-v(outn)') at=105.05n
.meas tran rd_high   max  par('v(outp)-v(outn)') from=105.05n to=117.45n
.meas tran rd_low    min  par('v(outp)-v(outn)') from=105.05n to=117.45n
.meas tran load_kickback_rise_mv param='max(max(rp_high-rp_before, rp_before-rp_low), max(rn_high-rn_before, rn_before-rn_low))*1e3'
.meas tran load_kickback_differential_rise_mv param='max(rd_high-rd_before, rd_before-rd_low)*1e3'

* falling edge
.meas tran fp_before find v(outp) at=117.55n
.meas tran fp_high   max  v(outp) from=117.55n to=129.95n
.meas tran fp_low    min  v(outp) from=117.55n to=129.95n
.meas tran fn_before find v(outn) at=117.55n
.meas tran fn_high   max  v(outn) from=117.55n to=129.95n
.meas tran fn_low    min  v(outn) from=117.55n to=129.95n
.meas tran fd_before find par('v(outp)-v(outn)') at=117.55n
.meas tran fd_high   max  par('v(outp)-v(outn)') from=117.55n to=129.95n
.meas tran fd_low    min  par('v(outp)-v(outn)') from=117.55n to=129.95n
.meas tran load_kickback_fall_mv param='max(max(fp_high-fp_before, fp_before-fp_low), max(fn_high-fn_before, fn_before-fn_low))*1e3'
.meas tran load_kickback_differential_fall_mv param='max(fd_high-fd_before, fd_before-fd_low)*1e3'

* ----------------------------------------------------------------------------
* Flash against the lumped front end, over one settled period
* ----------------------------------------------------------------------------
.meas tran f_before  find v(fp) at=105.05n
.meas tran f_high    max  v(fp) from=105.05n to=129.95n
.meas tran f_low     min  v(fp) from=105.05n to=129.95n
.meas tran fx_before find par('v(fp)-v(fn)') at=105.05n
.meas tran fx_high   max  par('v(fp)-v(fn)') from=105.05n to=129.95n
.meas tran fx_low    min  par('v(fp)-v(fn)') from=105.05n to=129.95n
.meas tran b_before  find v(bp) at=105.05n
.meas tran b_high    max  v(bp) from=105.05n to=129.95n
.meas tran b_low     min  v(bp) from=105.05n to=129.95n
.meas tran bx_before find par('v(bp)-v(bn)') at=105.05n
.meas tran bx_high   max  par('v(bp)-v(bn)') from=105.05n to=129.95n
.meas tran bx_low    min  par('v(bp)-v(bn)') from=105.05n to=129.95n
.meas tran flash_kickback_mv              param='max(f_high-f_before, f_before-f_low)*1e3'
.meas tran flash_kickback_differential_mv param='max(fx_high-fx_before, fx_before-fx_low)*1e3'
.meas tran bound_kickback_mv              param='max(b_high-b_before, b_before-b_low)*1e3'
.meas tran bound_kickback_differential_mv param='max(bx_high-bx_before, bx_before-bx_low)*1e3'
.meas tran bound_to_flash_ratio           param='bound_kickback_mv/flash_kickback_mv'
.meas tran bound_to_flash_differential_ratio param='bound_kickback_differential_mv/flash_kickback_differential_mv'
.end
