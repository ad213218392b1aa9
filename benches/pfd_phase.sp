pfd_phase - PFD widths against phase and enable, loaded by the pump; run from the repository root: ngspice -b benches/pfd_phase.sp (OSDI .spiceinit), exits 1 on a failure
* ==============================================================================
*  pfd_phase.sp - PFD pulse width, polarity and enable bench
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
* At ff and -40 C the operating point fails without a 1 Gohm shunt on every
* node, as in the divider bench and the loop decks.
.options method=trap rshunt=1e9

.include analog/pfd.sp
.include analog/loopfilter.sp
.include analog/bias.sp
.include analog/tapsel.sp
.include analog/chargepump.sp

* phase = fdiv edge minus ref edge, so a positive phase means ref leads
.param phase=0
* en falls at ten in the enable run only
.param ten=1
.param period=4n
.param tedge=15p
.csparam vhalf={vdd/2}
.csparam vhigh={0.9*vdd}
.csparam vlow={0.1*vdd}

* ------------------------------------------------------------------------------
*  Supplies
* ------------------------------------------------------------------------------
Vdd      vdd      0  {vdd}
Vdd_pfd  vdd_pfd  0  {vdd}
Vdd_cp   vdd_cp   0  {vdd}

* ------------------------------------------------------------------------------
*  Clock and enable sources through two-inverter drivers
* ------------------------------------------------------------------------------
.subckt driver in out vdd vss
Np1 mid in  vdd vdd pmos_lvt l=20n nfin=2
Nn1 mid in  vss vss nmos_lvt l=20n nfin=2
Np2 out mid vdd vdd pmos_lvt l=20n nfin=4
Nn2 out mid vss vss nmos_lvt l=20n nfin=4
Cw  mid vss {0.15f*wire_scale}
.ends driver

Vref     ref_src  0  pulse(0 {vdd} 1.3n          {tedge} {tedge} {period/2-tedge} {period})
Vdiv     div_src  0  pulse(0 {vdd} {1.3n+phase}  {tedge} {tedge} {period/2-tedge} {period})
Ven      en_src   0  pwl(0 {vdd} {ten} {vdd} {ten+20p} 0)
Xdrv_ref ref_src  ref   vdd 0 driver
Xdrv_div div_src  fdiv  vdd 0 driver
Xdrv_en  en_src   en    vdd 0 driver

* ------------------------------------------------------------------------------
*  Detector
* ------------------------------------------------------------------------------
Xpfd     ref fdiv up upb dn dnb en vdd_pfd 0  pfd

* ------------------------------------------------------------------------------
*  Pump, bias and filter as the detector's load
* ------------------------------------------------------------------------------
* The pump runs at code 20 with the precharge off and the comparators idle,
* so its steering switches see their real source and drain voltages.
Vicp4    icp4     0  {vdd}
Vicp3    icp3     0  0
Vicp2    icp2     0  {vdd}
Vicp1    icp1     0  0
Vicp0    icp0     0  0
Vpre_en  pre_en   0  0
Vclk     cmp_clk  0  0
Vcp_en   cp_en    0  {vdd}
Xbias    cp_en iring_vco itail iunit vlo vhi
+        tap30 tap29 tap28 tap27 tap26 tap25 tap24 tap23 tap22 tap21 tap20 tap19 tap18 tap17 tap16 tap15 tap14 tap13 tap12 tap11 tap10 tap9 tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1
+        vdd_cp 0 bias
Xtapsel  0 0 0 0 0 vhi
+        tap30 tap29 tap28 tap27 tap26 tap25 tap24 tap23 tap22 tap21 tap20 tap19 tap18 tap17 tap16 tap15 tap14 tap13 tap12 tap11 tap10 tap9 tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1
+        vlo pre_lvl cp_en vdd_cp 0 tapsel
Xcp      up upb dn dnb icp4 icp3 icp2 icp1 icp0 iunit itail vp vc1 vctrl pre_en pre_lvl
+        cmp_clk pre_lvl vlo vhi win_hi win_lo cmp_out cp_en vdd_cp 0 chargepump
Xlf      vp vc1 vctrl 0 loopfilter
Nring_vco  iring_vco  iring_vco  0 0 nmos_lvt l=60n nfin=8
Nring_ilfd iring_ilfd iring_ilfd 0 0 nmos_lvt l=60n nfin=8
.ic v(vp)=0.35 v(vc1)=0.35 v(vctrl)=0.35

* ------------------------------------------------------------------------------
*  Wire loads
* ------------------------------------------------------------------------------
Cw_ref   ref      0  {0.5f*wire_scale}
Cw_fdiv  fdiv     0  {0.5f*wire_scale}
Cw_en    en       0  {0.15f*wire_scale}
Cw_up    up       0  {0.5f*wire_scale}
Cw_upb   upb      0  {0.5f*wire_scale}
Cw_dn    dn       0  {0.5f*wire_scale}
Cw_dnb   dnb      0  {0.5f*wire_scale}
Cw_iunit iunit    0  {0.15f*wire_scale}
Cw_itail itail    0  {0.15f*wire_scale}
Cw_vlo   vlo      0  {0.15f*wire_scale}
Cw_vhi   vhi      0  {0.15f*wire_scale}
Cw_lvl   pre_lvl  0  {0.15f*wire_scale}
Cw_irv   iring_vco  0 {0.15f*wire_scale}
Cw_iri   iring_ilfd 0 {0.15f*wire_scale}

.control
set wr_singlescale
let fails = 0
echo "phase_ps  up_width_ps  dn_width_ps  up_max_v  dn_max_v  up_flat_ps  dn_flat_ps  skew_up_ps  skew_dn_ps" > pfd_phase.txt

* ---- phase sweep, second cycle, ref edge at 5.3 ns ----
foreach ph -200 -50 -10 -5 0 5 10 50 200
  let phase_s = $ph*1e-12
  alterparam phase = $&phase_s
  reset
  tran 0.5p 6.5n 0 1p
  let tlast = time[length(time)-1]
  if tlast < 6.49e-9
    echo FAIL: phase $ph run stopped at $&tlast s
    quit 1
  end
  let wu = -1
  let wd = -1
  let mu = -1
  let md = -1
  let fu = -1
  let fd = -1
  let su = -999
  let sd = -999
  meas tran wu trig v(up) val=$&vhalf td=5n rise=1 targ v(up) val=$&vhalf td=5n fall=1
  meas tran wd trig v(dn) val=$&vhalf td=5n rise=1 targ v(dn) val=$&vhalf td=5n fall=1
  meas tran mu max v(up) from=5n to=6n
  meas tran md max v(dn) from=5n to=6n
  meas tran fu trig v(up) val=$&vhigh td=5n rise=1 targ v(up) val=$&vhigh td=5n fall=1
  meas tran fd trig v(dn) val=$&vhigh td=5n rise=1 targ v(dn) val=$&vhigh td=5n fall=1
  meas tran su trig v(up) val=$&vhalf td=5n rise=1 targ v(upb) val=$&vhalf td=5n fall=1
  meas tran sd trig v(dn) val=$&vhalf td=5n rise=1 targ v(dnb) val=$&vhalf td=5n fall=1
  let wu_ps = wu*1e12
  let wd_ps = wd*1e12
  let fu_ps = fu*1e12
  let fd_ps = fd*1e12
  let su_ps = su*1e12
  let sd_ps = sd*1e12
  echo "$ph  $&wu_ps  $&wd_ps  $&mu  $&md  $&fu_ps  $&fd_ps  $&su_ps  $&sd_ps" >> pfd_phase.txt

* every pulse reaches the rail, with the right sign and about the right width
  let phv = $ph
  let gap = wu_ps - wd_ps
  if (wu < 0) | (wd < 0) | (mu < vhigh) | (md < vhigh) | (fu < 0) | (fd < 0)
    echo FAIL: phase $ph ps, an up or down pulse is missing or short of the rail
    let fails = fails + 1
  end
  if (abs(phv) >= 5) & (phv*gap <= 0)
    echo FAIL: phase $ph ps, width difference $&gap ps has the wrong sign
    let fails = fails + 1
  end
  if abs(gap - phv) > 0.2*abs(phv) + 3
    echo FAIL: phase $ph ps, width difference $&gap ps
    let fails = fails + 1
  end
end

* ---- enable: en falls at 8 ns during a -100 ps run ----
alterparam phase = -100p
alterparam ten = 8n
reset
tran 0.5p 12n 0 1p
let tlast = time[length(time)-1]
if tlast < 11.99e-9
  echo FAIL: enable run stopped at $&tlast s
  quit 1
end
let iact = -1
let istb = -1
let up_en = -1
let upb_en = -1
let dn_en = -1
let dnb_en = -1
let upmax_en = -1
let dnmax_en = -1
meas tran iact avg i(Vdd_pfd) from=1.3n to=5.3n
meas tran istb avg i(Vdd_pfd) from=9.3n to=11.3n
meas tran up_en  find v(up)  at=11.5n
meas tran upb_en find v(upb) at=11.5n
meas tran dn_en  find v(dn)  at=11.5n
meas tran dnb_en find v(dnb) at=11.5n
meas tran upmax_en max v(up) from=9n to=12n
meas tran dnmax_en max v(dn) from=9n to=12n
let trise = -1
let tfall = -1
meas tran trise trig v(up) val=$&vlow td=5n rise=1 targ v(up) val=$&vhigh td=5n rise=1
meas tran tfall trig v(up) val=$&vhigh td=5n fall=1 targ v(up) val=$&vlow td=5n fall=1
let tdly = -1
meas tran tdly trig v(xpfd.both_b) val=$&vhalf td=5n fall=1 targ v(xpfd.rst) val=$&vhalf td=5n rise=1
let tdly_ps = tdly*1e12
echo "reset_delay_ps $&tdly_ps (both_b falling to rst rising)" >> pfd_phase.txt
let trise_ps = trise*1e12
let tfall_ps = tfall*1e12
echo "up_edges_10_90_ps rise $&trise_ps fall $&tfall_ps" >> pfd_phase.txt
let iact_ua = -iact*1e6
let istb_ua = -istb*1e6
echo "supply_active_ua $&iact_ua" >> pfd_phase.txt
echo "supply_en_low_ua $&istb_ua (clocks still running)" >> pfd_phase.txt
echo "en_low_levels up $&up_en upb $&upb_en dn $&dn_en dnb $&dnb_en" >> pfd_phase.txt
echo "en_low_max up $&upmax_en dn $&dnmax_en" >> pfd_phase.txt
wrdata pfd_wave.txt v(ref) v(fdiv) v(up) v(upb) v(dn) v(dnb) v(xpfd.rst)
if (up_en < 0) | (up_en > vlow) | (dn_en < 0) | (dn_en > vlow) | (upb_en < vhigh) | (dnb_en < vhigh)
  echo FAIL: outputs not held off with en low
  let fails = fails + 1
end
if (upmax_en < 0) | (upmax_en > vlow) | (dnmax_en < 0) | (dnmax_en > vlow)
  echo FAIL: a pulse with en low
  let fails = fails + 1
end
if (tdly < 0) | (trise < 0) | (tfall < 0)
  echo FAIL: reset delay or edge not measured
  let fails = fails + 1
end

shell cat pfd_phase.txt
if fails > 0
  echo pfd_phase: $&fails failures
  quit 1
end
echo pfd_phase: pass
quit 0
.endc

.end
