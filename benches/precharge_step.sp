precharge_step - 100 mV precharge step into the filter, release and kicks; run from the repository root: ngspice -b benches/precharge_step.sp (OSDI .spiceinit), exits 1 on a failure
* ==============================================================================
*  precharge_step.sp - precharge settling, release kick, comparator kick
* ==============================================================================

* ------------------------------------------------------------------------------
*  Corner
* ------------------------------------------------------------------------------
* corner 0 is tt 0.70 V 25 C, 1 is ss 0.665 V 125 C, 2 is ff 0.735 V -40 C.
* Edit the value below to run another corner.
.param corner=0
.if (corner == 1)
.include /opt/pdk/asap7/models/ngspice/7nm_SS.pm
.elseif (corner == 2)
.include /opt/pdk/asap7/models/ngspice/7nm_FF.pm
.else
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.endif
.param vdd={corner == 1 ? 0.665 : corner == 2 ? 0.735 : 0.7}
.param temp_c={corner == 1 ? 125 : corner == 2 ? -40 : 25}
.param res_scale={corner == 1 ? 1.2 : corner == 2 ? 0.8 : 1}
.param cap_scale={res_scale}
.param wire_scale=1
.temp {temp_c}

* Every node is shunted by 1 Gohm, as in the loop decks. The shunts on the
* ladder taps are what pulled the precharge level 7 mV low there. reltol and
* the 2 ps step limit follow the loop decks, because at ff looser settings
* stopped the run at the release with a time step too small.
.options method=trap rshunt=1e9 reltol=1e-4

.include analog/loopfilter.sp
.include analog/bias.sp
.include analog/tapsel.sp
.include analog/chargepump.sp

* ------------------------------------------------------------------------------
*  Timing
* ------------------------------------------------------------------------------
* The tap code steps from 0 to 16 at tstep (pre_lvl up 103 mV), pre_en falls
* at trel, the comparators run at 250 MHz throughout, and from tpfd the
* drivers deliver locked-loop pulses (up and dn together for 60 ps a cycle).
.param tstep=5n trel=105n tpfd=145n tstop=185n tr=15p
.csparam tstep_c={tstep}
.csparam trel_c={trel}
.csparam tpfd_c={tpfd}
.csparam tstop_c={tstop}

* ideal level of tap 16, 5/14 + 16 * 4/434 of VDD
.csparam level_c={vdd*(5/14 + 16*4/434)}
.csparam vdd_c={vdd}

* ------------------------------------------------------------------------------
*  Supplies
* ------------------------------------------------------------------------------
Vdd_cp   vdd_cp   0  {vdd}
Vdd_bs   vdd_bs   0  {vdd}
Vdd_dig  vdd_dig  0  {vdd}
Ven      en       0  {vdd}

* ------------------------------------------------------------------------------
*  Drivers
* ------------------------------------------------------------------------------
* Two kit inverters each. Complements come from their own sources so that up
* and upb switch together.
.subckt driver in out vdd vss
Np1 mid in  vdd vdd pmos_lvt l=20n nfin=2
Nn1 mid in  vss vss nmos_lvt l=20n nfin=2
Np2 out mid vdd vdd pmos_lvt l=20n nfin=4
Nn2 out mid vss vss nmos_lvt l=20n nfin=4
Cw  mid vss {0.15f*wire_scale}
.ends driver

Vup_in   up_in    0  pulse(0 {vdd} {tpfd} {tr} {tr} 60p 4n)
Vupb_in  upb_in   0  pulse({vdd} 0 {tpfd} {tr} {tr} 60p 4n)
Vdn_in   dn_in    0  pulse(0 {vdd} {tpfd} {tr} {tr} 60p 4n)
Vdnb_in  dnb_in   0  pulse({vdd} 0 {tpfd} {tr} {tr} 60p 4n)
Vclk_in  clk_in   0  pulse(0 {vdd} 1n {tr} {tr} 2n 4n)
Vpre_in  pre_in   0  pwl(0 {vdd} {trel} {vdd} {trel+tr} 0)
Vlvl4_in lvl4_in  0  pwl(0 0 {tstep} 0 {tstep+tr} {vdd})
Xdrv_up  up_in    up      vdd_dig 0 driver
Xdrv_upb upb_in   upb     vdd_dig 0 driver
Xdrv_dn  dn_in    dn      vdd_dig 0 driver
Xdrv_dnb dnb_in   dnb     vdd_dig 0 driver
Xdrv_clk clk_in   cmp_clk vdd_dig 0 driver
Xdrv_pre pre_in   pre_en  vdd_dig 0 driver
Xdrv_lv4 lvl4_in  lvl4    vdd_dig 0 driver

* ------------------------------------------------------------------------------
*  Static codes
* ------------------------------------------------------------------------------
Vicp4    icp4     0  {vdd}
Vicp3    icp3     0  0
Vicp2    icp2     0  {vdd}
Vicp1    icp1     0  0
Vicp0    icp0     0  0

* ------------------------------------------------------------------------------
*  Blocks
* ------------------------------------------------------------------------------
Xbias  en iring_vco itail iunit vlo vhi
+      tap30 tap29 tap28 tap27 tap26 tap25 tap24 tap23 tap22 tap21 tap20 tap19 tap18 tap17 tap16 tap15 tap14 tap13 tap12 tap11 tap10 tap9 tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1
+      vdd_bs 0 bias
Xtapsel lvl4 0 0 0 0 vhi
+      tap30 tap29 tap28 tap27 tap26 tap25 tap24 tap23 tap22 tap21 tap20 tap19 tap18 tap17 tap16 tap15 tap14 tap13 tap12 tap11 tap10 tap9 tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1
+      vlo pre_lvl en vdd_bs 0 tapsel
Xcp    up upb dn dnb icp4 icp3 icp2 icp1 icp0 iunit itail vp vc1 vctrl pre_en pre_lvl
+      cmp_clk pre_lvl vlo vhi win_hi win_lo cmp_out en vdd_cp 0 chargepump
Xlf    vp vc1 vctrl 0 loopfilter

* ring and divide-by-2 current inputs, an NMOS diode each
Nring_vco  iring_vco  iring_vco  0 0 nmos_lvt l=60n nfin=8
Nring_ilfd iring_ilfd iring_ilfd 0 0 nmos_lvt l=60n nfin=8

* comparator outputs into logic inputs, a minimum inverter each
Nl_hi_p  win_hi_b  win_hi   vdd_dig vdd_dig pmos_lvt l=20n nfin=1
Nl_hi_n  win_hi_b  win_hi   0       0       nmos_lvt l=20n nfin=1
Nl_lo_p  win_lo_b  win_lo   vdd_dig vdd_dig pmos_lvt l=20n nfin=1
Nl_lo_n  win_lo_b  win_lo   0       0       nmos_lvt l=20n nfin=1
Nl_cm_p  cmp_out_b cmp_out  vdd_dig vdd_dig pmos_lvt l=20n nfin=1
Nl_cm_n  cmp_out_b cmp_out  0       0       nmos_lvt l=20n nfin=1

* ------------------------------------------------------------------------------
*  Wire loads
* ------------------------------------------------------------------------------
Cw_up    up        0  {0.15f*wire_scale}
Cw_upb   upb       0  {0.15f*wire_scale}
Cw_dn    dn        0  {0.15f*wire_scale}
Cw_dnb   dnb       0  {0.15f*wire_scale}
Cw_clk   cmp_clk   0  {0.15f*wire_scale}
Cw_pre   pre_en    0  {0.15f*wire_scale}
Cw_lvl4  lvl4      0  {0.15f*wire_scale}
Cw_iunit iunit     0  {0.15f*wire_scale}
Cw_itail itail     0  {0.15f*wire_scale}
Cw_vlo   vlo       0  {0.15f*wire_scale}
Cw_vhi   vhi       0  {0.15f*wire_scale}
Cw_lvl   pre_lvl   0  {0.15f*wire_scale}
Cw_irv   iring_vco  0 {0.15f*wire_scale}
Cw_iri   iring_ilfd 0 {0.15f*wire_scale}
Cw_hi    win_hi    0  {0.15f*wire_scale}
Cw_lo    win_lo    0  {0.15f*wire_scale}
Cw_cm    cmp_out   0  {0.15f*wire_scale}
Cw_hib   win_hi_b  0  {0.15f*wire_scale}
Cw_lob   win_lo_b  0  {0.15f*wire_scale}
Cw_cmb   cmp_out_b 0  {0.15f*wire_scale}

.ic v(vc1)=0.25 v(vp)=0.25 v(vctrl)=0.25

* ------------------------------------------------------------------------------
*  Errors against the tap
* ------------------------------------------------------------------------------
Berr_c1  err_c1  0  v=abs(v(vc1)-v(pre_lvl))
Berr_vp  err_vp  0  v=abs(v(vp)-v(pre_lvl))
Berr_vc  err_vc  0  v=abs(v(vctrl)-v(pre_lvl))

.control
let fails = 0
tran 1p $&tstop_c 0 2p
let tlast = time[length(time)-1]
if tlast < tstop_c*0.9999
  echo FAIL: run stopped at $&tlast s
  quit 1
end

* precharge settling after the tap step
let t4 = tstep_c - 4n
let t8 = trel_c - 8n
let t20 = trel_c + 20n
let t_end20 = tstop_c - 20n
let t_pfd20 = tpfd_c + 20n
let t_pre30 = trel_c - 30n
let lvl_before = -1
let lvl_after = -1
let t_c1 = -1
let t_vp = -1
let t_vc = -1
let c1_rel = -1
let vc_rel = -1
meas tran lvl_before avg v(pre_lvl) from=$&t4 to=$&tstep_c
meas tran lvl_after  avg v(pre_lvl) from=$&t8 to=$&trel_c
meas tran t_c1 when v(err_c1)=1m cross=last from=$&tstep_c to=$&trel_c
meas tran t_vp when v(err_vp)=1m cross=last from=$&tstep_c to=$&trel_c
meas tran t_vc when v(err_vc)=1m cross=last from=$&tstep_c to=$&trel_c
meas tran c1_rel avg v(vc1) from=$&t8 to=$&trel_c
meas tran vc_rel avg v(vctrl) from=$&t8 to=$&trel_c
let step_mv = (lvl_after - lvl_before)*1e3
let settle_c1_ns = (t_c1 - tstep_c)*1e9
let settle_vp_ns = (t_vp - tstep_c)*1e9
let settle_vc_ns = (t_vc - tstep_c)*1e9
let c1_err_mv = (c1_rel - lvl_after)*1e3
let vc_err_mv = (vc_rel - lvl_after)*1e3
let lvl_err_mv = (lvl_after - level_c)*1e3
let vc_level_err_mv = (vc_rel - level_c)*1e3

* release and comparator kicks with the pump idle
let vc_max_rel = -1
let vc_min_rel = -1
let vc_late = -1
let ripple_cmp = -1
meas tran vc_max_rel max v(vctrl) from=$&trel_c to=$&t20
meas tran vc_min_rel min v(vctrl) from=$&trel_c to=$&t20
meas tran vc_late avg v(vctrl) from=$&t20 to=$&tpfd_c
meas tran ripple_cmp pp v(vctrl) from=$&t20 to=$&tpfd_c
let kick_up_mv = (vc_max_rel - vc_rel)*1e3
let kick_dn_mv = (vc_rel - vc_min_rel)*1e3
let shift_mv = (vc_late - vc_rel)*1e3
let ripple_mv = ripple_cmp*1e3

* locked-loop pulses
let vc_end = -1
let ripple_pfd = -1
meas tran vc_end avg v(vctrl) from=$&t_end20 to=$&tstop_c
meas tran ripple_pfd pp v(vctrl) from=$&t_pfd20 to=$&tstop_c
let drift_pfd_mv = (vc_end - vc_late)*1e3
let ripple_pfd_mv = ripple_pfd*1e3

* pump supply, idle and while precharging
let i_cp_idle = 1
let i_cp_pre = 1
meas tran i_cp_idle avg i(vdd_cp) from=$&t20 to=$&tpfd_c
meas tran i_cp_pre  avg i(vdd_cp) from=$&t_pre30 to=$&trel_c
let p_idle_uw = -i_cp_idle*vdd_c*1e6
let p_pre_uw = -i_cp_pre*vdd_c*1e6

print step_mv lvl_err_mv vc_level_err_mv settle_c1_ns settle_vp_ns settle_vc_ns c1_err_mv vc_err_mv
print kick_up_mv kick_dn_mv shift_mv ripple_mv drift_pfd_mv ripple_pfd_mv p_idle_uw p_pre_uw

* checks
if (lvl_before < 0) | (lvl_after < 0) | (c1_rel < 0) | (vc_rel < 0) | (vc_late < 0) | (vc_end < 0)
  echo FAIL: a level measurement is missing
  let fails = fails + 1
end
if (t_c1 < 0) | (t_vp < 0) | (t_vc < 0)
  echo FAIL: a settling time is missing
  let fails = fails + 1
end
if (settle_c1_ns > 100) | (settle_vp_ns > 100) | (settle_vc_ns > 100)
  echo FAIL: precharge not within 1 mV in 100 ns
  let fails = fails + 1
end
if abs(lvl_err_mv) > 1
  echo FAIL: pre_lvl more than 1 mV from its ideal tap level
  let fails = fails + 1
end
if abs(vc_level_err_mv) > 1
  echo FAIL: precharged vctrl more than 1 mV from the ideal tap level
  let fails = fails + 1
end
if abs(shift_mv) > 1
  echo FAIL: vctrl moved more than 1 mV after release
  let fails = fails + 1
end
if fails > 0
  echo precharge_step: $&fails failures
  quit 1
end
echo precharge_step: pass
quit 0
.endc

.end
