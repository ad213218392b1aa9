chargepump_match - pump up/down currents at code 20 over vp 0.25 to 0.45 V; run from the repository root: ngspice -b benches/chargepump_match.sp (OSDI .spiceinit)
* ==============================================================================
*  chargepump_match.sp - pump up and down currents across the window
* ==============================================================================
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.param vdd=0.7 wire_scale=1 res_scale=1 cap_scale=1
.temp 25
.options method=trap

.include analog/loopfilter.sp
.include analog/bias.sp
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
Xbias  en 0 0 0 0 0 iunit vlo vhi pre_lvl vdd_bs 0 bias
Xcp    up upb dn dnb icp4 icp3 icp2 icp1 icp0 iunit vp vc1 vctrl pre_en pre_lvl
+      cmp_clk pre_lvl vlo vhi win_hi win_lo cmp_out en vdd_cp 0 chargepump
Xlf    vp vc1 vctrl 0 loopfilter

* strong source holding vp, this bench only; its current is the pump output
Vhold  vp 0 0.35

.csparam vsupply={vdd}

* The comparator latches have no clock here and settle mid-rail in the
* operating point, so the supply current of this bench is not the pump power.
.control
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
let vpv = v(vp)
let iup_ua = dc1.iup*1e6
let idn_ua = dc2.idn*1e6
let inet_ua = inet*1e6
let mis_pct = 200*(dc1.iup - dc2.idn)/(dc1.iup + dc2.idn)
let net_pct = 200*inet/(dc1.iup + dc2.idn)
print vpv iup_ua idn_ua inet_ua mis_pct net_pct
let mis_max = vecmax(abs(mis_pct))
let net_max = vecmax(abs(net_pct))
print mis_max net_max
.endc
.end
