chargepump_match - pump up/down currents at code 20 over vp 0.25 to 0.45 V; run from the repository root: ngspice -b benches/chargepump_match.sp (OSDI .spiceinit), exits 1 on a failure
* ==============================================================================
*  chargepump_match.sp - pump up and down currents across the window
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
.options method=trap

.include analog/loopfilter.sp
.include analog/bias.sp
.include analog/tapsel.sp
.include analog/chargepump.sp

* ------------------------------------------------------------------------------
*  Supplies
* ------------------------------------------------------------------------------
Vdd_cp   vdd_cp   0  {vdd}
Vdd_bs   vdd_bs   0  {vdd}
Vdd_dig  vdd_dig  0  {vdd}
Ven      en       0  {vdd}

* ------------------------------------------------------------------------------
*  Up and down drivers
* ------------------------------------------------------------------------------
* Held levels through two kit inverters each. The complements come from their
* own sources so that up and upb switch together.
.subckt driver in out vdd vss
Np1 mid in  vdd vdd pmos_lvt l=20n nfin=2
Nn1 mid in  vss vss nmos_lvt l=20n nfin=2
Np2 out mid vdd vdd pmos_lvt l=20n nfin=4
Nn2 out mid vss vss nmos_lvt l=20n nfin=4
Cw  mid vss {0.15f*wire_scale}
.ends driver

Vup_in   up_in    0  0
Vupb_in  upb_in   0  {vdd}
Vdn_in   dn_in    0  0
Vdnb_in  dnb_in   0  {vdd}
Xdrv_up  up_in    up   vdd_dig 0 driver
Xdrv_upb upb_in   upb  vdd_dig 0 driver
Xdrv_dn  dn_in    dn   vdd_dig 0 driver
Xdrv_dnb dnb_in   dnb  vdd_dig 0 driver

* ------------------------------------------------------------------------------
*  Code 20, precharge off, comparators idle
* ------------------------------------------------------------------------------
Vicp4    icp4     0  {vdd}
Vicp3    icp3     0  0
Vicp2    icp2     0  {vdd}
Vicp1    icp1     0  0
Vicp0    icp0     0  0
Vpre_en  pre_en   0  0
Vclk     cmp_clk  0  0

* ------------------------------------------------------------------------------
*  Blocks
* ------------------------------------------------------------------------------
Xbias  en iring_vco itail iunit vlo vhi
+      tap30 tap29 tap28 tap27 tap26 tap25 tap24 tap23 tap22 tap21 tap20 tap19 tap18 tap17 tap16 tap15 tap14 tap13 tap12 tap11 tap10 tap9 tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1
+      vdd_bs 0 bias
Xtapsel 0 0 0 0 0 vhi
+      tap30 tap29 tap28 tap27 tap26 tap25 tap24 tap23 tap22 tap21 tap20 tap19 tap18 tap17 tap16 tap15 tap14 tap13 tap12 tap11 tap10 tap9 tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1
+      vlo pre_lvl en vdd_bs 0 tapsel
Xcp    up upb dn dnb icp4 icp3 icp2 icp1 icp0 iunit itail vp vc1 vctrl pre_en pre_lvl
+      cmp_clk pre_lvl vlo vhi win_hi win_lo cmp_out en vdd_cp 0 chargepump
Xlf    vp vc1 vctrl 0 loopfilter

* ring and divide-by-2 current inputs, an NMOS diode each
Nring_vco  iring_vco  iring_vco  0 0 nmos_lvt l=60n nfin=8
Nring_ilfd iring_ilfd iring_ilfd 0 0 nmos_lvt l=60n nfin=8

* ------------------------------------------------------------------------------
*  Wire loads
* ------------------------------------------------------------------------------
Cw_up    up       0  {0.15f*wire_scale}
Cw_upb   upb      0  {0.15f*wire_scale}
Cw_dn    dn       0  {0.15f*wire_scale}
Cw_dnb   dnb      0  {0.15f*wire_scale}
Cw_iunit iunit    0  {0.15f*wire_scale}
Cw_itail itail    0  {0.15f*wire_scale}
Cw_vlo   vlo      0  {0.15f*wire_scale}
Cw_vhi   vhi      0  {0.15f*wire_scale}
Cw_lvl   pre_lvl  0  {0.15f*wire_scale}
Cw_irv   iring_vco  0 {0.15f*wire_scale}
Cw_iri   iring_ilfd 0 {0.15f*wire_scale}

* strong source holding vp, this bench only; its current is the pump output
Vhold  vp 0 0.35

.csparam vsupply={vdd}

* The comparator latches have no clock here and settle mid-rail in the
* operating point, so the supply current of this bench is not the pump power.
.control
let fails = 0

* up alone, down alone, then both
alter vup_in dc = $&vsupply
alter vupb_in dc = 0
dc vhold 0.25 0.45 0.01
let iup = i(vhold)
alter vup_in dc = 0
alter vupb_in dc = $&vsupply
alter vdn_in dc = $&vsupply
alter vdnb_in dc = 0
dc vhold 0.25 0.45 0.01
let idn = -i(vhold)
alter vup_in dc = $&vsupply
alter vupb_in dc = 0
dc vhold 0.25 0.45 0.01
let inet = i(vhold)

* figures
let vpv = v(vp)
let iup_ua = dc1.iup*1e6
let idn_ua = dc2.idn*1e6
let inet_ua = inet*1e6
let mis_pct = 200*(dc1.iup - dc2.idn)/(dc1.iup + dc2.idn)
let net_pct = 200*inet/(dc1.iup + dc2.idn)
print vpv iup_ua idn_ua inet_ua mis_pct net_pct
let mis_max = vecmax(abs(mis_pct))
let net_max = vecmax(abs(net_pct))
let iup_min = vecmin(iup_ua)
let idn_min = vecmin(idn_ua)
print mis_max net_max iup_min idn_min

* checks
if length(vpv) < 21
  echo FAIL: a sweep stopped early
  let fails = fails + 1
end
if mis_max > 2
  echo FAIL: up/down mismatch above 2 %
  let fails = fails + 1
end
if net_max > 2
  echo FAIL: net current with both on above 2 % of the pump current
  let fails = fails + 1
end
if iup_min < 20
  echo FAIL: up current under 20 uA at code 20
  let fails = fails + 1
end
if idn_min < 20
  echo FAIL: down current under 20 uA at code 20
  let fails = fails + 1
end
if fails > 0
  echo chargepump_match: $&fails failures
  quit 1
end
echo chargepump_match: pass
quit 0
.endc
.end
