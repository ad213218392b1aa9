pfd_offset - net pump charge per reference cycle against detector input skew, static phase offset; run from the repository root: ngspice -b benches/pfd_offset.sp (OSDI .spiceinit), exits 1 on a failure
* ==============================================================================
*  pfd_offset.sp - static phase offset of detector and pump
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
* The settled vctrl of the loop bench's settling run at each corner
.param vlock={corner == 1 ? 0.2912 : corner == 2 ? 0.3848 : 0.3723}
.options method=trap reltol=1e-4 rshunt=1e9

.include analog/pfd.sp
.include analog/loopfilter.sp
.include analog/bias.sp
.include analog/tapsel.sp
.include analog/chargepump.sp

* skew = fdiv edge minus ref edge, so a positive skew means ref leads
.param skew=0
.param period=4n
.param tedge=15p
.csparam vhalf={vdd/2}
.csparam r1={7.8k*res_scale}
.csparam r3={6k*res_scale}
.csparam cvp={1p*cap_scale+0.30f*wire_scale}
.csparam cvc={0.25p*cap_scale+0.30f*wire_scale}
* code 20 pump current, (12 + 20) units of 5/14 VDD over the unit resistor
.csparam icp={32*1.25u*(vdd/0.7)/res_scale}

* ------------------------------------------------------------------------------
*  Supplies
* ------------------------------------------------------------------------------
Vdd      vdd      0  {vdd}

* ------------------------------------------------------------------------------
*  Clock sources through equal two-inverter drivers
* ------------------------------------------------------------------------------
.subckt driver in out vdd vss
Np1 mid in  vdd vdd pmos_lvt l=20n nfin=2
Nn1 mid in  vss vss nmos_lvt l=20n nfin=2
Np2 out mid vdd vdd pmos_lvt l=20n nfin=4
Nn2 out mid vss vss nmos_lvt l=20n nfin=4
Cw  mid vss {0.15f*wire_scale}
.ends driver

Vref     ref_src  0  pulse(0 {vdd} 1.3n         {tedge} {tedge} {period/2-tedge} {period})
Vdiv     div_src  0  pulse(0 {vdd} {1.3n+skew}  {tedge} {tedge} {period/2-tedge} {period})
Xdrv_ref ref_src  ref   vdd 0 driver
Xdrv_div div_src  fdiv  vdd 0 driver

* The detector is held clear through the operating point, whose flop states
* are otherwise arbitrary, and enabled ahead of the first edge.
Ven_pfd  enp_src  0  pwl(0 0 0.5n 0 0.52n {vdd})
Xdrv_en  enp_src  en_pfd vdd 0 driver

* ------------------------------------------------------------------------------
*  Detector, pump, bias and filter
* ------------------------------------------------------------------------------
Ven      en       0  {vdd}
Vicp4    icp4     0  {vdd}
Vicp3    icp3     0  0
Vicp2    icp2     0  {vdd}
Vicp1    icp1     0  0
Vicp0    icp0     0  0
Vpre_en  pre_en   0  0
Vclk     cmp_clk  0  0
Vlvl4    lvl4     0  {vdd}
Vlvl3    lvl3     0  0
Vlvl2    lvl2     0  0
Vlvl1    lvl1     0  {vdd}
Vlvl0    lvl0     0  {vdd}
Xpfd     ref fdiv up upb dn dnb en_pfd vdd 0  pfd
Xbias    en iring_vco iring_ilfd itail iunit vlo vhi
+        tap30 tap29 tap28 tap27 tap26 tap25 tap24 tap23 tap22 tap21 tap20 tap19 tap18 tap17 tap16 tap15 tap14 tap13 tap12 tap11 tap10 tap9 tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1
+        vdd 0 bias
Xtapsel  lvl4 lvl3 lvl2 lvl1 lvl0 vhi
+        tap30 tap29 tap28 tap27 tap26 tap25 tap24 tap23 tap22 tap21 tap20 tap19 tap18 tap17 tap16 tap15 tap14 tap13 tap12 tap11 tap10 tap9 tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1
+        vlo pre_lvl en vdd 0 tapsel
Xcp      up upb dn dnb icp4 icp3 icp2 icp1 icp0 iunit itail vp vc1 vctrl pre_en pre_lvl
+        cmp_clk pre_lvl vlo vhi win_hi win_lo cmp_out en vdd 0 chargepump
Xlf      vp vc1 vctrl 0 loopfilter
Nring_vco  iring_vco  iring_vco  0 0 nmos_lvt l=60n nfin=8
Nring_ilfd iring_ilfd iring_ilfd 0 0 nmos_lvt l=60n nfin=8

* Holds vc1 at the locked level through the sweep. The charge of each cycle
* is read from the R1 and R3 currents and the change on C2 and C3, which
* stays exact while C1 barely moves.
Chold    vc1      0  10n
.ic v(vp)={vlock} v(vc1)={vlock} v(vctrl)={vlock}

* ------------------------------------------------------------------------------
*  Wire loads
* ------------------------------------------------------------------------------
Cw_ref   ref      0  {0.15f*wire_scale}
Cw_enp   en_pfd   0  {0.15f*wire_scale}
Cw_fdiv  fdiv     0  {0.15f*wire_scale}
Cw_up    up       0  {0.15f*wire_scale}
Cw_upb   upb      0  {0.15f*wire_scale}
Cw_dn    dn       0  {0.15f*wire_scale}
Cw_dnb   dnb      0  {0.15f*wire_scale}
Cw_vp    vp       0  {0.15f*wire_scale}
Cw_vc1   vc1      0  {0.15f*wire_scale}
Cw_vctrl vctrl    0  {0.15f*wire_scale}
Cw_iunit iunit    0  {0.15f*wire_scale}
Cw_itail itail    0  {0.15f*wire_scale}
Cw_vlo   vlo      0  {0.15f*wire_scale}
Cw_vhi   vhi      0  {0.15f*wire_scale}
Cw_lvl   pre_lvl  0  {0.15f*wire_scale}
Cw_irv   iring_vco  0 {0.15f*wire_scale}
Cw_iri   iring_ilfd 0 {0.15f*wire_scale}

.control
set num_threads=1
let fails = 0
let skews = vector(3)
let charges = vector(3)
let skews[0] = -10
let skews[1] = 0
let skews[2] = 10
echo "skew_ps  q3_fc  q4_fc  q5_fc  up_delay_ps  dn_delay_ps  up_width_ps  dn_width_ps" > pfd_offset.txt

* ---- skew sweep, cycles 3 to 5 read between reference edges ----
let index = 0
foreach sk -10 0 10
  let skew_s = $sk*1e-12
  alterparam skew = $&skew_s
  reset
  tran 0.5p 23.5n 0 5p
  let tlast = time[length(time)-1]
  if tlast < 23.49e-9
    echo FAIL: skew $sk run stopped at $&tlast s
    quit 1
  end
  let ir = (v(vp)-v(vc1))/r1 + (v(vp)-v(vctrl))/r3

  let qa = -1
  let qb = -1
  let qc = -1
  let p0 = -1
  let p1 = -1
  let p2 = -1
  let p3 = -1
  let c0 = -1
  let c1 = -1
  let c2 = -1
  let c3 = -1
  meas tran qa integ ir from=11.3n to=15.3n
  meas tran qb integ ir from=15.3n to=19.3n
  meas tran qc integ ir from=19.3n to=23.3n
  meas tran p0 find v(vp) at=11.3n
  meas tran p1 find v(vp) at=15.3n
  meas tran p2 find v(vp) at=19.3n
  meas tran p3 find v(vp) at=23.3n
  meas tran c0 find v(vctrl) at=11.3n
  meas tran c1 find v(vctrl) at=15.3n
  meas tran c2 find v(vctrl) at=19.3n
  meas tran c3 find v(vctrl) at=23.3n
  if (p0 < 0) | (p1 < 0) | (p2 < 0) | (p3 < 0) | (c0 < 0) | (c1 < 0) | (c2 < 0) | (c3 < 0)
    echo FAIL: skew $sk, a filter voltage was not read
    let fails = fails + 1
  end
  let q3 = (qa + cvp*(p1-p0) + cvc*(c1-c0))*1e15
  let q4 = (qb + cvp*(p2-p1) + cvc*(c2-c1))*1e15
  let q5 = (qc + cvp*(p3-p2) + cvc*(c3-c2))*1e15

  let du = -1
  let dd = -1
  let wu = -1
  let wd = -1
  meas tran du trig v(ref)  val=$&vhalf td=17n rise=1 targ v(upb) val=$&vhalf td=17n fall=1
  meas tran dd trig v(fdiv) val=$&vhalf td=17n rise=1 targ v(dn)  val=$&vhalf td=17n rise=1
  meas tran wu trig v(upb)  val=$&vhalf td=17n fall=1 targ v(upb) val=$&vhalf td=17n rise=1
  meas tran wd trig v(dn)   val=$&vhalf td=17n rise=1 targ v(dn)  val=$&vhalf td=17n fall=1
  if (du < 0) | (dd < 0) | (wu < 0) | (wd < 0)
    echo FAIL: skew $sk, an up or down pulse is missing
    let fails = fails + 1
  end
  let du_ps = du*1e12
  let dd_ps = dd*1e12
  let wu_ps = wu*1e12
  let wd_ps = wd*1e12
  echo "$sk  $&q3  $&q4  $&q5  $&du_ps  $&dd_ps  $&wu_ps  $&wd_ps" >> pfd_offset.txt

* The cycles must repeat, or the charge read is a settling tail. Off zero
* skew vp settles by I*R1 with R1*C2, so 3 % of the charge is allowed.
  if abs(q5 - q3) > 0.01 + 0.03*abs(q4)
    echo FAIL: skew $sk, cycle charge still moving from $&q3 to $&q5 fC
    let fails = fails + 1
  end
  let charges[index] = (q3 + q4 + q5)/3
  let index = index + 1
end

* ---- offset from the straight line through the sweep ----
* Slope is the pump current, so it must come within 15 % of the code-20 value.
let charge_zero = charges[1]
let slope = (charges[2] - charges[0])/(skews[2] - skews[0])
let slope_ua = slope*1e3
let icp_ua = icp*1e6
let offset_ps = -charge_zero/slope
let bend = charge_zero - (charges[0] + charges[2])/2
echo "charge_zero_skew_fc $&charge_zero" >> pfd_offset.txt
echo "slope_ua $&slope_ua (code 20 pump current $&icp_ua uA)" >> pfd_offset.txt
echo "static_offset_ps $&offset_ps (fdiv edge minus ref edge at zero net charge)" >> pfd_offset.txt
if abs(slope_ua - icp_ua) > 0.15*icp_ua
  echo FAIL: charge slope $&slope_ua uA against a pump current of $&icp_ua uA
  let fails = fails + 1
end
if abs(bend) > 0.04
  echo FAIL: charge not straight in skew, $&bend fC off the line at zero skew
  let fails = fails + 1
end
if abs(offset_ps) > 1
  echo FAIL: static phase offset $&offset_ps ps, more than 1 ps
  let fails = fails + 1
end

shell cat pfd_offset.txt
if fails > 0
  echo pfd_offset: $&fails failures
  quit 1
end
echo pfd_offset: pass
quit 0
.endc

.end
