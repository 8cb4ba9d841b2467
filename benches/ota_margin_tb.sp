Resonator OTA and CMFB saturation margins at the operating point
* ============================================================================
* ota_margin_tb.sp   OTA and CMFB tail and load saturation margins
* ============================================================================
.include kit_typical.inc
.include bench_models.sp
.include ../circuits/resonator.sp

* ---------------------------------------------------------------------------
* supplies and references
* ---------------------------------------------------------------------------
vdd    vdd    0      {vdd}
vss    vss    0      0
vaux   vaux   0      {vdd}
vcms   vcms   0      0.6
xrcm   vcms   vcm    vss  rppd  w=1u  l=4u
vrefb  vrefb  0      {vref}

* bias sink, as the bias block draws it
ibias  vaux   bdio   20u
xmbd   bdio   bdio   vss  vss  sg13_lv_nmos  w=4u  l=1u  ng=2
xmbo   ibn    bdio   vss  vss  sg13_lv_nmos  w=4u  l=1u  ng=2

* ---------------------------------------------------------------------------
* controls, code 16
* ---------------------------------------------------------------------------
vpd    pds    0      0
vcal   cals   0      0
vlow   lows   0      0
vhigh  highs  0      {vdd}
xrpd   pds    pd     vss  rppd  w=1u  l=4u
xrca   cals   cal    vss  rppd  w=1u  l=4u
xrlo   lows   low    vss  rppd  w=1u  l=4u
xrhi   highs  high   vss  rppd  w=1u  l=4u

* ---------------------------------------------------------------------------
* X node stand-in and next stage
* ---------------------------------------------------------------------------
vsp    sxp    0      0.49
vsn    sxn    0      0.49
xrxp   sxp    xp     vss  rppd  w=4u  l=4.7u                          $ 321 ohm
xrxn   sxn    xn     vss  rppd  w=4u  l=4.7u
xload  outp outn vss low low low low high vrefb vdd vss  next_stage

* ---------------------------------------------------------------------------
* device under test
* ---------------------------------------------------------------------------
xres   xp xn outp outn low low low low high cal cal vcm ibn pd vdd vss  resonator

.options method=gear rshunt=1e12

* Margin is |vds| - |vdss| of the device's own PSP operating point, first
* with cal low and then with the calibration transconductor on.
.control
op
let supply = v(vdd)
let worst_margin_v = 1
let ota_mt1_margin_v = @n.xres.xcore.xota.xmt1.nsg13_lv_nmos[vds] - @n.xres.xcore.xota.xmt1.nsg13_lv_nmos[vdss]
let ota_m1p_margin_v = @n.xres.xcore.xota.xm1p.nsg13_lv_nmos[vds] - @n.xres.xcore.xota.xm1p.nsg13_lv_nmos[vdss]
let ota_m1n_margin_v = @n.xres.xcore.xota.xm1n.nsg13_lv_nmos[vds] - @n.xres.xcore.xota.xm1n.nsg13_lv_nmos[vdss]
let ota_ml1p_margin_v = @n.xres.xcore.xota.xml1p.nsg13_lv_pmos[vds] - @n.xres.xcore.xota.xml1p.nsg13_lv_pmos[vdss]
let ota_ml1n_margin_v = @n.xres.xcore.xota.xml1n.nsg13_lv_pmos[vds] - @n.xres.xcore.xota.xml1n.nsg13_lv_pmos[vdss]
let ota_mt2_margin_v = @n.xres.xcore.xota.xmt2.nsg13_lv_pmos[vds] - @n.xres.xcore.xota.xmt2.nsg13_lv_pmos[vdss]
let ota_m2p_margin_v = @n.xres.xcore.xota.xm2p.nsg13_lv_pmos[vds] - @n.xres.xcore.xota.xm2p.nsg13_lv_pmos[vdss]
let ota_m2n_margin_v = @n.xres.xcore.xota.xm2n.nsg13_lv_pmos[vds] - @n.xres.xcore.xota.xm2n.nsg13_lv_pmos[vdss]
let ota_ml2p_margin_v = @n.xres.xcore.xota.xml2p.nsg13_lv_nmos[vds] - @n.xres.xcore.xota.xml2p.nsg13_lv_nmos[vdss]
let ota_ml2n_margin_v = @n.xres.xcore.xota.xml2n.nsg13_lv_nmos[vds] - @n.xres.xcore.xota.xml2n.nsg13_lv_nmos[vdss]
let ota_mcp_margin_v = @n.xres.xcore.xota.xmcp.nsg13_lv_nmos[vds] - @n.xres.xcore.xota.xmcp.nsg13_lv_nmos[vdss]
let ota_mcn_margin_v = @n.xres.xcore.xota.xmcn.nsg13_lv_nmos[vds] - @n.xres.xcore.xota.xmcn.nsg13_lv_nmos[vdss]
let ota_m3p_margin_v = @n.xres.xcore.xota.xm3p.nsg13_lv_nmos[vds] - @n.xres.xcore.xota.xm3p.nsg13_lv_nmos[vdss]
let ota_m3n_margin_v = @n.xres.xcore.xota.xm3n.nsg13_lv_nmos[vds] - @n.xres.xcore.xota.xm3n.nsg13_lv_nmos[vdss]
let ota_mfp_margin_v = @n.xres.xcore.xota.xmfp.nsg13_lv_pmos[vds] - @n.xres.xcore.xota.xmfp.nsg13_lv_pmos[vdss]
let ota_mfn_margin_v = @n.xres.xcore.xota.xmfn.nsg13_lv_pmos[vds] - @n.xres.xcore.xota.xmfn.nsg13_lv_pmos[vdss]
let cmfb_mt_margin_v = @n.xres.xcore.xcmfb.xmt.nsg13_lv_nmos[vds] - @n.xres.xcore.xcmfb.xmt.nsg13_lv_nmos[vdss]
let cmfb_ms_margin_v = @n.xres.xcore.xcmfb.xms.nsg13_lv_nmos[vds] - @n.xres.xcore.xcmfb.xms.nsg13_lv_nmos[vdss]
let cmfb_mr_margin_v = @n.xres.xcore.xcmfb.xmr.nsg13_lv_nmos[vds] - @n.xres.xcore.xcmfb.xmr.nsg13_lv_nmos[vdss]
let cmfb_mds_margin_v = @n.xres.xcore.xcmfb.xmds.nsg13_lv_pmos[vds] - @n.xres.xcore.xcmfb.xmds.nsg13_lv_pmos[vdss]
let cmfb_mdr_margin_v = @n.xres.xcore.xcmfb.xmdr.nsg13_lv_pmos[vds] - @n.xres.xcore.xcmfb.xmdr.nsg13_lv_pmos[vdss]
let cmfb_mo_margin_v = @n.xres.xcore.xcmfb.xmo.nsg13_lv_pmos[vds] - @n.xres.xcore.xcmfb.xmo.nsg13_lv_pmos[vdss]
let cmfb_mdc_margin_v = @n.xres.xcore.xcmfb.xmdc.nsg13_lv_nmos[vds] - @n.xres.xcore.xcmfb.xmdc.nsg13_lv_nmos[vdss]
echo "ota_mt1_margin_v = $&ota_mt1_margin_v"
echo "ota_m1p_margin_v = $&ota_m1p_margin_v"
echo "ota_m1n_margin_v = $&ota_m1n_margin_v"
echo "ota_ml1p_margin_v = $&ota_ml1p_margin_v"
echo "ota_ml1n_margin_v = $&ota_ml1n_margin_v"
echo "ota_mt2_margin_v = $&ota_mt2_margin_v"
echo "ota_m2p_margin_v = $&ota_m2p_margin_v"
echo "ota_m2n_margin_v = $&ota_m2n_margin_v"
echo "ota_ml2p_margin_v = $&ota_ml2p_margin_v"
echo "ota_ml2n_margin_v = $&ota_ml2n_margin_v"
echo "ota_mcp_margin_v = $&ota_mcp_margin_v"
echo "ota_mcn_margin_v = $&ota_mcn_margin_v"
echo "ota_m3p_margin_v = $&ota_m3p_margin_v"
echo "ota_m3n_margin_v = $&ota_m3n_margin_v"
echo "ota_mfp_margin_v = $&ota_mfp_margin_v"
echo "ota_mfn_margin_v = $&ota_mfn_margin_v"
echo "cmfb_mt_margin_v = $&cmfb_mt_margin_v"
echo "cmfb_ms_margin_v = $&cmfb_ms_margin_v"
echo "cmfb_mr_margin_v = $&cmfb_mr_margin_v"
echo "cmfb_mds_margin_v = $&cmfb_mds_margin_v"
echo "cmfb_mdr_margin_v = $&cmfb_mdr_margin_v"
echo "cmfb_mo_margin_v = $&cmfb_mo_margin_v"
echo "cmfb_mdc_margin_v = $&cmfb_mdc_margin_v"
if ota_mt1_margin_v < worst_margin_v
  let worst_margin_v = ota_mt1_margin_v
end
if ota_m1p_margin_v < worst_margin_v
  let worst_margin_v = ota_m1p_margin_v
end
if ota_m1n_margin_v < worst_margin_v
  let worst_margin_v = ota_m1n_margin_v
end
if ota_ml1p_margin_v < worst_margin_v
  let worst_margin_v = ota_ml1p_margin_v
end
if ota_ml1n_margin_v < worst_margin_v
  let worst_margin_v = ota_ml1n_margin_v
end
if ota_mt2_margin_v < worst_margin_v
  let worst_margin_v = ota_mt2_margin_v
end
if ota_m2p_margin_v < worst_margin_v
  let worst_margin_v = ota_m2p_margin_v
end
if ota_m2n_margin_v < worst_margin_v
  let worst_margin_v = ota_m2n_margin_v
end
if ota_ml2p_margin_v < worst_margin_v
  let worst_margin_v = ota_ml2p_margin_v
end
if ota_ml2n_margin_v < worst_margin_v
  let worst_margin_v = ota_ml2n_margin_v
end
if ota_mcp_margin_v < worst_margin_v
  let worst_margin_v = ota_mcp_margin_v
end
if ota_mcn_margin_v < worst_margin_v
  let worst_margin_v = ota_mcn_margin_v
end
if ota_m3p_margin_v < worst_margin_v
  let worst_margin_v = ota_m3p_margin_v
end
if ota_m3n_margin_v < worst_margin_v
  let worst_margin_v = ota_m3n_margin_v
end
if ota_mfp_margin_v < worst_margin_v
  let worst_margin_v = ota_mfp_margin_v
end
if ota_mfn_margin_v < worst_margin_v
  let worst_margin_v = ota_mfn_margin_v
end
if cmfb_mt_margin_v < worst_margin_v
  let worst_margin_v = cmfb_mt_margin_v
end
if cmfb_ms_margin_v < worst_margin_v
  let worst_margin_v = cmfb_ms_margin_v
end
if cmfb_mr_margin_v < worst_margin_v
  let worst_margin_v = cmfb_mr_margin_v
end
if cmfb_mds_margin_v < worst_margin_v
  let worst_margin_v = cmfb_mds_margin_v
end
if cmfb_mdr_margin_v < worst_margin_v
  let worst_margin_v = cmfb_mdr_margin_v
end
if cmfb_mo_margin_v < worst_margin_v
  let worst_margin_v = cmfb_mo_margin_v
end
if cmfb_mdc_margin_v < worst_margin_v
  let worst_margin_v = cmfb_mdc_margin_v
end

* calibration on, both switches closed
echo "worst_margin_v = $&worst_margin_v"
alter vcal dc=$&supply
op
let worst_cal_margin_v = 1
let ota_mt1_margin_v_cal = @n.xres.xcore.xota.xmt1.nsg13_lv_nmos[vds] - @n.xres.xcore.xota.xmt1.nsg13_lv_nmos[vdss]
let ota_m1p_margin_v_cal = @n.xres.xcore.xota.xm1p.nsg13_lv_nmos[vds] - @n.xres.xcore.xota.xm1p.nsg13_lv_nmos[vdss]
let ota_m1n_margin_v_cal = @n.xres.xcore.xota.xm1n.nsg13_lv_nmos[vds] - @n.xres.xcore.xota.xm1n.nsg13_lv_nmos[vdss]
let ota_ml1p_margin_v_cal = @n.xres.xcore.xota.xml1p.nsg13_lv_pmos[vds] - @n.xres.xcore.xota.xml1p.nsg13_lv_pmos[vdss]
let ota_ml1n_margin_v_cal = @n.xres.xcore.xota.xml1n.nsg13_lv_pmos[vds] - @n.xres.xcore.xota.xml1n.nsg13_lv_pmos[vdss]
let ota_mt2_margin_v_cal = @n.xres.xcore.xota.xmt2.nsg13_lv_pmos[vds] - @n.xres.xcore.xota.xmt2.nsg13_lv_pmos[vdss]
let ota_m2p_margin_v_cal = @n.xres.xcore.xota.xm2p.nsg13_lv_pmos[vds] - @n.xres.xcore.xota.xm2p.nsg13_lv_pmos[vdss]
let ota_m2n_margin_v_cal = @n.xres.xcore.xota.xm2n.nsg13_lv_pmos[vds] - @n.xres.xcore.xota.xm2n.nsg13_lv_pmos[vdss]
let ota_ml2p_margin_v_cal = @n.xres.xcore.xota.xml2p.nsg13_lv_nmos[vds] - @n.xres.xcore.xota.xml2p.nsg13_lv_nmos[vdss]
let ota_ml2n_margin_v_cal = @n.xres.xcore.xota.xml2n.nsg13_lv_nmos[vds] - @n.xres.xcore.xota.xml2n.nsg13_lv_nmos[vdss]
let ota_mcp_margin_v_cal = @n.xres.xcore.xota.xmcp.nsg13_lv_nmos[vds] - @n.xres.xcore.xota.xmcp.nsg13_lv_nmos[vdss]
let ota_mcn_margin_v_cal = @n.xres.xcore.xota.xmcn.nsg13_lv_nmos[vds] - @n.xres.xcore.xota.xmcn.nsg13_lv_nmos[vdss]
let ota_m3p_margin_v_cal = @n.xres.xcore.xota.xm3p.nsg13_lv_nmos[vds] - @n.xres.xcore.xota.xm3p.nsg13_lv_nmos[vdss]
let ota_m3n_margin_v_cal = @n.xres.xcore.xota.xm3n.nsg13_lv_nmos[vds] - @n.xres.xcore.xota.xm3n.nsg13_lv_nmos[vdss]
let ota_mfp_margin_v_cal = @n.xres.xcore.xota.xmfp.nsg13_lv_pmos[vds] - @n.xres.xcore.xota.xmfp.nsg13_lv_pmos[vdss]
let ota_mfn_margin_v_cal = @n.xres.xcore.xota.xmfn.nsg13_lv_pmos[vds] - @n.xres.xcore.xota.xmfn.nsg13_lv_pmos[vdss]
let cmfb_mt_margin_v_cal = @n.xres.xcore.xcmfb.xmt.nsg13_lv_nmos[vds] - @n.xres.xcore.xcmfb.xmt.nsg13_lv_nmos[vdss]
let cmfb_ms_margin_v_cal = @n.xres.xcore.xcmfb.xms.nsg13_lv_nmos[vds] - @n.xres.xcore.xcmfb.xms.nsg13_lv_nmos[vdss]
let cmfb_mr_margin_v_cal = @n.xres.xcore.xcmfb.xmr.nsg13_lv_nmos[vds] - @n.xres.xcore.xcmfb.xmr.nsg13_lv_nmos[vdss]
let cmfb_mds_margin_v_cal = @n.xres.xcore.xcmfb.xmds.nsg13_lv_pmos[vds] - @n.xres.xcore.xcmfb.xmds.nsg13_lv_pmos[vdss]
let cmfb_mdr_margin_v_cal = @n.xres.xcore.xcmfb.xmdr.nsg13_lv_pmos[vds] - @n.xres.xcore.xcmfb.xmdr.nsg13_lv_pmos[vdss]
let cmfb_mo_margin_v_cal = @n.xres.xcore.xcmfb.xmo.nsg13_lv_pmos[vds] - @n.xres.xcore.xcmfb.xmo.nsg13_lv_pmos[vdss]
let cmfb_mdc_margin_v_cal = @n.xres.xcore.xcmfb.xmdc.nsg13_lv_nmos[vds] - @n.xres.xcore.xcmfb.xmdc.nsg13_lv_nmos[vdss]
echo "ota_mt1_margin_v_cal = $&ota_mt1_margin_v_cal"
echo "ota_m1p_margin_v_cal = $&ota_m1p_margin_v_cal"
echo "ota_m1n_margin_v_cal = $&ota_m1n_margin_v_cal"
echo "ota_ml1p_margin_v_cal = $&ota_ml1p_margin_v_cal"
echo "ota_ml1n_margin_v_cal = $&ota_ml1n_margin_v_cal"
echo "ota_mt2_margin_v_cal = $&ota_mt2_margin_v_cal"
echo "ota_m2p_margin_v_cal = $&ota_m2p_margin_v_cal"
echo "ota_m2n_margin_v_cal = $&ota_m2n_margin_v_cal"
echo "ota_ml2p_margin_v_cal = $&ota_ml2p_margin_v_cal"
echo "ota_ml2n_margin_v_cal = $&ota_ml2n_margin_v_cal"
echo "ota_mcp_margin_v_cal = $&ota_mcp_margin_v_cal"
echo "ota_mcn_margin_v_cal = $&ota_mcn_margin_v_cal"
echo "ota_m3p_margin_v_cal = $&ota_m3p_margin_v_cal"
echo "ota_m3n_margin_v_cal = $&ota_m3n_margin_v_cal"
echo "ota_mfp_margin_v_cal = $&ota_mfp_margin_v_cal"
echo "ota_mfn_margin_v_cal = $&ota_mfn_margin_v_cal"
echo "cmfb_mt_margin_v_cal = $&cmfb_mt_margin_v_cal"
echo "cmfb_ms_margin_v_cal = $&cmfb_ms_margin_v_cal"
echo "cmfb_mr_margin_v_cal = $&cmfb_mr_margin_v_cal"
echo "cmfb_mds_margin_v_cal = $&cmfb_mds_margin_v_cal"
echo "cmfb_mdr_margin_v_cal = $&cmfb_mdr_margin_v_cal"
echo "cmfb_mo_margin_v_cal = $&cmfb_mo_margin_v_cal"
echo "cmfb_mdc_margin_v_cal = $&cmfb_mdc_margin_v_cal"
if ota_mt1_margin_v_cal < worst_cal_margin_v
  let worst_cal_margin_v = ota_mt1_margin_v_cal
end
if ota_m1p_margin_v_cal < worst_cal_margin_v
  let worst_cal_margin_v = ota_m1p_margin_v_cal
end
if ota_m1n_margin_v_cal < worst_cal_margin_v
  let worst_cal_margin_v = ota_m1n_margin_v_cal
end
if ota_ml1p_margin_v_cal < worst_cal_margin_v
  let worst_cal_margin_v = ota_ml1p_margin_v_cal
end
if ota_ml1n_margin_v_cal < worst_cal_margin_v
  let worst_cal_margin_v = ota_ml1n_margin_v_cal
end
if ota_mt2_margin_v_cal < worst_cal_margin_v
  let worst_cal_margin_v = ota_mt2_margin_v_cal
end
if ota_m2p_margin_v_cal < worst_cal_margin_v
  let worst_cal_margin_v = ota_m2p_margin_v_cal
end
if ota_m2n_margin_v_cal < worst_cal_margin_v
  let worst_cal_margin_v = ota_m2n_margin_v_cal
end
if ota_ml2p_margin_v_cal < worst_cal_margin_v
  let worst_cal_margin_v = ota_ml2p_margin_v_cal
end
if ota_ml2n_margin_v_cal < worst_cal_margin_v
  let worst_cal_margin_v = ota_ml2n_margin_v_cal
end
if ota_mcp_margin_v_cal < worst_cal_margin_v
  let worst_cal_margin_v = ota_mcp_margin_v_cal
end
if ota_mcn_margin_v_cal < worst_cal_margin_v
  let worst_cal_margin_v = ota_mcn_margin_v_cal
end
if ota_m3p_margin_v_cal < worst_cal_margin_v
  let worst_cal_margin_v = ota_m3p_margin_v_cal
end
if ota_m3n_margin_v_cal < worst_cal_margin_v
  let worst_cal_margin_v = ota_m3n_margin_v_cal
end
if ota_mfp_margin_v_cal < worst_cal_margin_v
  let worst_cal_margin_v = ota_mfp_margin_v_cal
end
if ota_mfn_margin_v_cal < worst_cal_margin_v
  let worst_cal_margin_v = ota_mfn_margin_v_cal
end
if cmfb_mt_margin_v_cal < worst_cal_margin_v
  let worst_cal_margin_v = cmfb_mt_margin_v_cal
end
if cmfb_ms_margin_v_cal < worst_cal_margin_v
  let worst_cal_margin_v = cmfb_ms_margin_v_cal
end
if cmfb_mr_margin_v_cal < worst_cal_margin_v
  let worst_cal_margin_v = cmfb_mr_margin_v_cal
end
if cmfb_mds_margin_v_cal < worst_cal_margin_v
  let worst_cal_margin_v = cmfb_mds_margin_v_cal
end
if cmfb_mdr_margin_v_cal < worst_cal_margin_v
  let worst_cal_margin_v = cmfb_mdr_margin_v_cal
end
if cmfb_mo_margin_v_cal < worst_cal_margin_v
  let worst_cal_margin_v = cmfb_mo_margin_v_cal
end
if cmfb_mdc_margin_v_cal < worst_cal_margin_v
  let worst_cal_margin_v = cmfb_mdc_margin_v_cal
end
let gm_mref_margin_v_cal = @n.xres.xmref.nsg13_lv_pmos[vds] - @n.xres.xmref.nsg13_lv_pmos[vdss]
let gm_met_margin_v_cal = @n.xres.xmet.nsg13_lv_nmos[vds] - @n.xres.xmet.nsg13_lv_nmos[vdss]
let gm_mea_margin_v_cal = @n.xres.xmea.nsg13_lv_nmos[vds] - @n.xres.xmea.nsg13_lv_nmos[vdss]
let gm_meb_margin_v_cal = @n.xres.xmeb.nsg13_lv_nmos[vds] - @n.xres.xmeb.nsg13_lv_nmos[vdss]
let gm_mpt_margin_v_cal = @n.xres.xmpt.nsg13_lv_nmos[vds] - @n.xres.xmpt.nsg13_lv_nmos[vdss]
let gm_mpp_margin_v_cal = @n.xres.xmpp.nsg13_lv_nmos[vds] - @n.xres.xmpp.nsg13_lv_nmos[vdss]
let gm_mpn_margin_v_cal = @n.xres.xmpn.nsg13_lv_nmos[vds] - @n.xres.xmpn.nsg13_lv_nmos[vdss]
let gm_msp_margin_v_cal = @n.xres.xmsp.nsg13_lv_nmos[vds] - @n.xres.xmsp.nsg13_lv_nmos[vdss]
let gm_msn_margin_v_cal = @n.xres.xmsn.nsg13_lv_nmos[vds] - @n.xres.xmsn.nsg13_lv_nmos[vdss]
let gm_mta_margin_v_cal = @n.xres.xmta.nsg13_lv_pmos[vds] - @n.xres.xmta.nsg13_lv_pmos[vdss]
let gm_map_margin_v_cal = @n.xres.xmap.nsg13_lv_pmos[vds] - @n.xres.xmap.nsg13_lv_pmos[vdss]
let gm_man_margin_v_cal = @n.xres.xman.nsg13_lv_pmos[vds] - @n.xres.xman.nsg13_lv_pmos[vdss]
let gm_sap_margin_v_cal = @n.xres.xsap.nsg13_lv_nmos[vds] - @n.xres.xsap.nsg13_lv_nmos[vdss]
let gm_san_margin_v_cal = @n.xres.xsan.nsg13_lv_nmos[vds] - @n.xres.xsan.nsg13_lv_nmos[vdss]
let gm_sak_margin_v_cal = @n.xres.xsak.nsg13_lv_nmos[vds] - @n.xres.xsak.nsg13_lv_nmos[vdss]
echo "gm_mref_margin_v_cal = $&gm_mref_margin_v_cal"
echo "gm_met_margin_v_cal = $&gm_met_margin_v_cal"
echo "gm_mea_margin_v_cal = $&gm_mea_margin_v_cal"
echo "gm_meb_margin_v_cal = $&gm_meb_margin_v_cal"
echo "gm_mpt_margin_v_cal = $&gm_mpt_margin_v_cal"
echo "gm_mpp_margin_v_cal = $&gm_mpp_margin_v_cal"
echo "gm_mpn_margin_v_cal = $&gm_mpn_margin_v_cal"
echo "gm_msp_margin_v_cal = $&gm_msp_margin_v_cal"
echo "gm_msn_margin_v_cal = $&gm_msn_margin_v_cal"
echo "gm_mta_margin_v_cal = $&gm_mta_margin_v_cal"
echo "gm_map_margin_v_cal = $&gm_map_margin_v_cal"
echo "gm_man_margin_v_cal = $&gm_man_margin_v_cal"
echo "gm_sap_margin_v_cal = $&gm_sap_margin_v_cal"
echo "gm_san_margin_v_cal = $&gm_san_margin_v_cal"
echo "gm_sak_margin_v_cal = $&gm_sak_margin_v_cal"
if gm_mref_margin_v_cal < worst_cal_margin_v
  let worst_cal_margin_v = gm_mref_margin_v_cal
end
if gm_met_margin_v_cal < worst_cal_margin_v
  let worst_cal_margin_v = gm_met_margin_v_cal
end
if gm_mea_margin_v_cal < worst_cal_margin_v
  let worst_cal_margin_v = gm_mea_margin_v_cal
end
if gm_meb_margin_v_cal < worst_cal_margin_v
  let worst_cal_margin_v = gm_meb_margin_v_cal
end
if gm_mpt_margin_v_cal < worst_cal_margin_v
  let worst_cal_margin_v = gm_mpt_margin_v_cal
end
if gm_mpp_margin_v_cal < worst_cal_margin_v
  let worst_cal_margin_v = gm_mpp_margin_v_cal
end
if gm_mpn_margin_v_cal < worst_cal_margin_v
  let worst_cal_margin_v = gm_mpn_margin_v_cal
end
if gm_msp_margin_v_cal < worst_cal_margin_v
  let worst_cal_margin_v = gm_msp_margin_v_cal
end
if gm_msn_margin_v_cal < worst_cal_margin_v
  let worst_cal_margin_v = gm_msn_margin_v_cal
end
if gm_mta_margin_v_cal < worst_cal_margin_v
  let worst_cal_margin_v = gm_mta_margin_v_cal
end
if gm_map_margin_v_cal < worst_cal_margin_v
  let worst_cal_margin_v = gm_map_margin_v_cal
end
if gm_man_margin_v_cal < worst_cal_margin_v
  let worst_cal_margin_v = gm_man_margin_v_cal
end
if gm_sap_margin_v_cal < worst_cal_margin_v
  let worst_cal_margin_v = gm_sap_margin_v_cal
end
if gm_san_margin_v_cal < worst_cal_margin_v
  let worst_cal_margin_v = gm_san_margin_v_cal
end
if gm_sak_margin_v_cal < worst_cal_margin_v
  let worst_cal_margin_v = gm_sak_margin_v_cal
end
echo "worst_cal_margin_v = $&worst_cal_margin_v"
.endc
.end
