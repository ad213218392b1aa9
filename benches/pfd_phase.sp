pfd_phase - PFD widths against phase and enable; run from the repository root: ngspice -b benches/pfd_phase.sp (OSDI .spiceinit)
* ==============================================================================
*  pfd_phase.sp - PFD pulse width, polarity and enable bench
* ==============================================================================

.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include analog/pfd.sp

.param vdd=0.7 wire_scale=1 res_scale=1 cap_scale=1
.temp 25
.options method=trap

* phase = fdiv edge minus ref edge, so a positive phase means ref leads
.param phase=0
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
Ven      en       0  pwl(0 {vdd} 20n {vdd} 20.02n 0)

* ------------------------------------------------------------------------------
*  Clock sources and two-inverter drivers
* ------------------------------------------------------------------------------

Vref     ref_src  0  pulse(0 {vdd} 1.3n          {tedge} {tedge} {period/2-tedge} {period})
Vdiv     div_src  0  pulse(0 {vdd} {1.3n+phase}  {tedge} {tedge} {period/2-tedge} {period})

Nrd1_p   ref_m    ref_src  vdd  vdd  pmos_lvt  l=20n  nfin=2
Nrd1_n   ref_m    ref_src  0    0    nmos_lvt  l=20n  nfin=2
Nrd2_p   ref      ref_m    vdd  vdd  pmos_lvt  l=20n  nfin=4
Nrd2_n   ref      ref_m    0    0    nmos_lvt  l=20n  nfin=4
Ndd1_p   div_m    div_src  vdd  vdd  pmos_lvt  l=20n  nfin=2
Ndd1_n   div_m    div_src  0    0    nmos_lvt  l=20n  nfin=2
Ndd2_p   fdiv     div_m    vdd  vdd  pmos_lvt  l=20n  nfin=4
Ndd2_n   fdiv     div_m    0    0    nmos_lvt  l=20n  nfin=4
Cw_ref   ref      0  0.5f
Cw_fdiv  fdiv     0  0.5f

* ------------------------------------------------------------------------------
*  Detector and pump switch loads
* ------------------------------------------------------------------------------

Xpfd     ref fdiv up upb dn dnb en vdd_pfd 0  pfd

* up/upb steer a pmos pair, dn/dnb an nmos pair, each nfin=4 plus 0.5 fF route
Nl_up    vdd  up   vdd  vdd  pmos_lvt  l=20n  nfin=4
Nl_upb   vdd  upb  vdd  vdd  pmos_lvt  l=20n  nfin=4
Nl_dn    0    dn   0    0    nmos_lvt  l=20n  nfin=4
Nl_dnb   0    dnb  0    0    nmos_lvt  l=20n  nfin=4
Cr_up    up   0  0.5f
Cr_upb   upb  0  0.5f
Cr_dn    dn   0  0.5f
Cr_dnb   dnb  0  0.5f

.tran 0.5p 24n

.control
set wr_singlescale
echo "phase_ps  up_width_ps  dn_width_ps  up_max_v  dn_max_v  up_flat_ps  dn_flat_ps  skew_up_ps  skew_dn_ps" > pfd_phase.txt
foreach ph -200 -150 -100 -50 -20 -10 -5 0 5 10 20 50 100 150 200
  let phase_s = $ph*1e-12
  alterparam phase = $&phase_s
  reset
  tran 0.5p 12.5n
  let wu = -1
  let wd = -1
  let mu = -1
  let md = -1
  let fu = -1
  let fd = -1
  let su = -999
  let sd = -999
* third cycle, ref edge at 9.3 ns
  meas tran wu trig v(up) val=$&vhalf td=9n rise=1 targ v(up) val=$&vhalf td=9n fall=1
  meas tran wd trig v(dn) val=$&vhalf td=9n rise=1 targ v(dn) val=$&vhalf td=9n fall=1
  meas tran mu max v(up) from=9n to=10n
  meas tran md max v(dn) from=9n to=10n
  meas tran fu trig v(up) val=$&vhigh td=9n rise=1 targ v(up) val=$&vhigh td=9n fall=1
  meas tran fd trig v(dn) val=$&vhigh td=9n rise=1 targ v(dn) val=$&vhigh td=9n fall=1
  meas tran su trig v(up) val=$&vhalf td=9n rise=1 targ v(upb) val=$&vhalf td=9n fall=1
  meas tran sd trig v(dn) val=$&vhalf td=9n rise=1 targ v(dnb) val=$&vhalf td=9n fall=1
  let wu_ps = wu*1e12
  let wd_ps = wd*1e12
  let fu_ps = fu*1e12
  let fd_ps = fd*1e12
  let su_ps = su*1e12
  let sd_ps = sd*1e12
  echo "$ph  $&wu_ps  $&wd_ps  $&mu  $&md  $&fu_ps  $&fd_ps  $&su_ps  $&sd_ps" >> pfd_phase.txt
end

* enable: en falls at 20 ns during a -100 ps run, then levels and current
alterparam phase = -100p
reset
tran 0.5p 24n
let iact = -1
let istb = -1
meas tran iact avg i(Vdd_pfd) from=9.3n to=13.3n
meas tran istb avg i(Vdd_pfd) from=21.3n to=23.3n
meas tran up_en  find v(up)  at=23.5n
meas tran upb_en find v(upb) at=23.5n
meas tran dn_en  find v(dn)  at=23.5n
meas tran dnb_en find v(dnb) at=23.5n
meas tran upmax_en max v(up) from=21n to=24n
meas tran dnmax_en max v(dn) from=21n to=24n
let trise = -1
let tfall = -1
meas tran trise trig v(up) val=$&vlow td=9n rise=1 targ v(up) val=$&vhigh td=9n rise=1
meas tran tfall trig v(up) val=$&vhigh td=9n fall=1 targ v(up) val=$&vlow td=9n fall=1
let tdly = -1
meas tran tdly trig v(xpfd.both_b) val=$&vhalf td=9n fall=1 targ v(xpfd.rst) val=$&vhalf td=9n rise=1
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
shell cat pfd_phase.txt
quit
.endc

.end
