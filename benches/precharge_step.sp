precharge_step - 100 mV precharge step into the filter, release and kicks; run from the repository root: ngspice -b benches/precharge_step.sp (OSDI .spiceinit)
* ==============================================================================
*  precharge_step.sp - precharge settling, release kick, comparator kick
* ==============================================================================
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.param vdd=0.7 wire_scale=1 res_scale=1 cap_scale=1
.temp 25
.options method=trap

.include analog/loopfilter.sp
.include analog/bias.sp
.include analog/chargepump.sp

* ------------------------------------------------------------------------------
*  Timing
* ------------------------------------------------------------------------------
* The tap code steps from 0 to 16 at tstep (pre_lvl up 103 mV), pre_en falls
* at trel, the comparators run at 250 MHz throughout, and from tpfd the
* drivers deliver locked-loop pulses (up and dn together for 60 ps a cycle).
.param tstep=5n trel=105n tpfd=145n tstop=185n tr=15p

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
Xbias  en lvl4 0 0 0 0 iunit vlo vhi pre_lvl vdd_bs 0 bias
Xcp    up upb dn dnb icp4 icp3 icp2 icp1 icp0 iunit vp vc1 vctrl pre_en pre_lvl
+      cmp_clk pre_lvl vlo vhi win_hi win_lo cmp_out en vdd_cp 0 chargepump
Xlf    vp vc1 vctrl 0 loopfilter

* comparator outputs into logic inputs
Cl_hi  win_hi  0 1f
Cl_lo  win_lo  0 1f
Cl_cm  cmp_out 0 1f

.ic v(vc1)=0.25 v(vp)=0.25 v(vctrl)=0.25

* ------------------------------------------------------------------------------
*  Measurements
* ------------------------------------------------------------------------------
Berr_c1  err_c1  0  v=abs(v(vc1)-v(pre_lvl))
Berr_vp  err_vp  0  v=abs(v(vp)-v(pre_lvl))
Berr_vc  err_vc  0  v=abs(v(vctrl)-v(pre_lvl))

.tran 1p {tstop}

* precharge settling after the tap step
.meas tran lvl_before   avg v(pre_lvl) from={tstep-4n} to={tstep}
.meas tran lvl_after    avg v(pre_lvl) from={trel-8n} to={trel}
.meas tran step_mv      param='(lvl_after-lvl_before)*1e3'
.meas tran t_c1         when v(err_c1)=1m cross=last from={tstep} to={trel}
.meas tran t_vp         when v(err_vp)=1m cross=last from={tstep} to={trel}
.meas tran t_vc         when v(err_vc)=1m cross=last from={tstep} to={trel}
.meas tran settle_c1_ns param='(t_c1-tstep)*1e9'
.meas tran settle_vp_ns param='(t_vp-tstep)*1e9'
.meas tran settle_vc_ns param='(t_vc-tstep)*1e9'
.meas tran c1_rel       avg v(vc1) from={trel-8n} to={trel}
.meas tran vc_rel       avg v(vctrl) from={trel-8n} to={trel}
.meas tran c1_err_mv    param='(c1_rel-lvl_after)*1e3'
.meas tran vc_err_mv    param='(vc_rel-lvl_after)*1e3'

* release and comparator kicks with the pump idle
.meas tran vc_max_rel   max v(vctrl) from={trel} to={trel+20n}
.meas tran vc_min_rel   min v(vctrl) from={trel} to={trel+20n}
.meas tran kick_up_mv   param='(vc_max_rel-vc_rel)*1e3'
.meas tran kick_dn_mv   param='(vc_rel-vc_min_rel)*1e3'
.meas tran vc_late      avg v(vctrl) from={trel+20n} to={tpfd}
.meas tran shift_mv     param='(vc_late-vc_rel)*1e3'
.meas tran ripple_cmp   pp v(vctrl) from={trel+20n} to={tpfd}
.meas tran ripple_mv    param='ripple_cmp*1e3'

* locked-loop pulses
.meas tran vc_end       avg v(vctrl) from={tstop-20n} to={tstop}
.meas tran drift_pfd_mv param='(vc_end-vc_late)*1e3'
.meas tran ripple_pfd   pp v(vctrl) from={tpfd+20n} to={tstop}

* pump supply, idle and while precharging
.meas tran i_cp_idle    avg i(vdd_cp) from={trel+20n} to={tpfd}
.meas tran i_cp_pre     avg i(vdd_cp) from={trel-30n} to={trel}
.meas tran p_idle_uw    param='-i_cp_idle*vdd*1e6'
.meas tran p_pre_uw     param='-i_cp_pre*vdd*1e6'

.end
