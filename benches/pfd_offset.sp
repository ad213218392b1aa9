pfd_offset - net pump charge per reference cycle against detector input skew, static phase offset; run from the repository root: ngspice -b benches/pfd_offset.sp (OSDI .spiceinit), exits 1 on a failure
* ==============================================================================
*  pfd_offset.sp - static phase offset of detector and pump
* ==============================================================================

* ------------------------------------------------------------------------------
*  Corner
* ------------------------------------------------------------------------------
* corner 0 is tt 0.70 V 25 C, 1 is ss 0.665 V 125 C, 2 is ff 0.735 V -40 C.
* Edit the value below to run another corner, and temp_c to run it at
* another temperature.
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
.param skew=10p
.param period=4n
.param tedge=15p
.param tfirst=1.3n
.csparam vhalf={vdd/2}
.csparam r1={7.8k*res_scale}
.csparam r3={6k*res_scale}
.csparam cvp={1p*cap_scale+0.30f*wire_scale}
.csparam skew_ps={skew*1e12}
.csparam tread={tfirst}
.csparam tcycle={period}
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

Vref     ref_src  0  pulse(0 {vdd} {tfirst} {tedge} {tedge} {period/2-tedge} {period})
* Two cycles at zero skew, then -skew, 0 and +skew twice over
Vdiv     div_src  0  pwl(
+ 0 0
+ {tfirst+0*period} 0 {tfirst+0*period+tedge} {vdd} {tfirst+0*period+period/2} {vdd} {tfirst+0*period+period/2+tedge} 0
+ {tfirst+1*period} 0 {tfirst+1*period+tedge} {vdd} {tfirst+1*period+period/2} {vdd} {tfirst+1*period+period/2+tedge} 0
+ {tfirst+2*period-skew} 0 {tfirst+2*period-skew+tedge} {vdd} {tfirst+2*period-skew+period/2} {vdd} {tfirst+2*period-skew+period/2+tedge} 0
+ {tfirst+3*period} 0 {tfirst+3*period+tedge} {vdd} {tfirst+3*period+period/2} {vdd} {tfirst+3*period+period/2+tedge} 0
+ {tfirst+4*period+skew} 0 {tfirst+4*period+skew+tedge} {vdd} {tfirst+4*period+skew+period/2} {vdd} {tfirst+4*period+skew+period/2+tedge} 0
+ {tfirst+5*period-skew} 0 {tfirst+5*period-skew+tedge} {vdd} {tfirst+5*period-skew+period/2} {vdd} {tfirst+5*period-skew+period/2+tedge} 0
+ {tfirst+6*period} 0 {tfirst+6*period+tedge} {vdd} {tfirst+6*period+period/2} {vdd} {tfirst+6*period+period/2+tedge} 0
+ {tfirst+7*period+skew} 0 {tfirst+7*period+skew+tedge} {vdd} {tfirst+7*period+skew+period/2} {vdd} {tfirst+7*period+skew+period/2+tedge} 0
+ )
Xdrv_ref ref_src  ref   vdd 0 driver
Xdrv_div div_src  fdiv  vdd 0 driver

* The detector is held clear through the operating point, whose flop states
* are otherwise arbitrary, and enabled ahead of the first edge.
Ven_pfd  enp_src  0  pwl(0 0 0.5n 0 0.52n {vdd})
Xdrv_en  enp_src  en_pfd vdd 0 driver

* ------------------------------------------------------------------------------
*  Step control
* ------------------------------------------------------------------------------
* A corner every 2 ps from 20 ps before each reference edge to 300 ps after it
* keeps the time step under 1 ps while the detector and switches move. With
* only the 5 ps step limit the switch edges were misplaced by up to 2 ps at ff
* and the charge was 0.05 fC off its line (failure log 4.8). The grid gives
* the charge of a 0.5 ps step limit within 0.0015 fC at a fifth of its cost.
Vgrid    grid     0  pwl(
+ 0p 0 2p 0 4p 0 6p 0 8p 0 10p 0 12p 0 14p 0 16p 0 18p 0 20p 0 22p 0 24p 0 26p 0
+ 28p 0 30p 0 32p 0 34p 0 36p 0 38p 0 40p 0 42p 0 44p 0 46p 0 48p 0 50p 0 52p 0 54p 0
+ 56p 0 58p 0 60p 0 62p 0 64p 0 66p 0 68p 0 70p 0 72p 0 74p 0 76p 0 78p 0 80p 0 82p 0
+ 84p 0 86p 0 88p 0 90p 0 92p 0 94p 0 96p 0 98p 0 100p 0 102p 0 104p 0 106p 0 108p 0 110p 0
+ 112p 0 114p 0 116p 0 118p 0 120p 0 122p 0 124p 0 126p 0 128p 0 130p 0 132p 0 134p 0 136p 0 138p 0
+ 140p 0 142p 0 144p 0 146p 0 148p 0 150p 0 152p 0 154p 0 156p 0 158p 0 160p 0 162p 0 164p 0 166p 0
+ 168p 0 170p 0 172p 0 174p 0 176p 0 178p 0 180p 0 182p 0 184p 0 186p 0 188p 0 190p 0 192p 0 194p 0
+ 196p 0 198p 0 200p 0 202p 0 204p 0 206p 0 208p 0 210p 0 212p 0 214p 0 216p 0 218p 0 220p 0 222p 0
+ 224p 0 226p 0 228p 0 230p 0 232p 0 234p 0 236p 0 238p 0 240p 0 242p 0 244p 0 246p 0 248p 0 250p 0
+ 252p 0 254p 0 256p 0 258p 0 260p 0 262p 0 264p 0 266p 0 268p 0 270p 0 272p 0 274p 0 276p 0 278p 0
+ 280p 0 282p 0 284p 0 286p 0 288p 0 290p 0 292p 0 294p 0 296p 0 298p 0 300p 0 302p 0 304p 0 306p 0
+ 308p 0 310p 0 312p 0 314p 0 316p 0 318p 0 320p 0 4n 0
+ ) r=0 td={tfirst-20p}
Rgrid    grid     0  1k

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
Xbias    en iring_vco itail iunit vlo vhi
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
let skews[0] = -skew_ps
let skews[1] = 0
let skews[2] = skew_ps
echo "skew_ps  q_first_fc  q_second_fc  up_delay_ps  dn_delay_ps  up_width_ps  dn_width_ps" > pfd_offset.txt

tran 0.5p 31.5n 0 5p
let tlast = time[length(time)-1]
if tlast < 31.49e-9
  echo FAIL: run stopped at $&tlast s
  quit 1
end
let ir = (v(vp)-v(vc1))/r1 + (v(vp)-v(vctrl))/r3

* ---- charge of cycles 2 to 7, read between reference edges ----
* The R3 current already charges C3, so only the change on C2 is added.
let qcycle = vector(8)
let cycle = 2
while cycle < 8
  let ta = tread + (cycle - 0.5)*tcycle
  let tb = ta + tcycle
  let qi = 1
  let pa = -1
  let pb = -1
  meas tran qi integ ir from=$&ta to=$&tb
  meas tran pa find v(vp) at=$&ta
  meas tran pb find v(vp) at=$&tb
  if (qi > 1e-12) | (pa < 0) | (pb < 0)
    echo FAIL: cycle $&cycle, the filter current or vp was not read
    let fails = fails + 1
  end
  let qcycle[cycle] = (qi + cvp*(pb-pa))*1e15
  let cycle = cycle + 1
end

* ---- pulse edges of the second set, cycles 5 to 7 ----
let index = 0
while index < 3
  let cycle = index + 5
  let ta = tread + (cycle - 0.5)*tcycle
  let du = -1
  let dd = -1
  let wu = -1
  let wd = -1
  meas tran du trig v(ref)  val=$&vhalf td=$&ta rise=1 targ v(upb) val=$&vhalf td=$&ta fall=1
  meas tran dd trig v(fdiv) val=$&vhalf td=$&ta rise=1 targ v(dn)  val=$&vhalf td=$&ta rise=1
  meas tran wu trig v(upb)  val=$&vhalf td=$&ta fall=1 targ v(upb) val=$&vhalf td=$&ta rise=1
  meas tran wd trig v(dn)   val=$&vhalf td=$&ta rise=1 targ v(dn)  val=$&vhalf td=$&ta fall=1
  if (du < 0) | (dd < 0) | (wu < 0) | (wd < 0)
    echo FAIL: cycle $&cycle, an up or down pulse is missing
    let fails = fails + 1
  end
  let sk = skews[index]
  let qa = qcycle[cycle-3]
  let qb = qcycle[cycle]
  let du_ps = du*1e12
  let dd_ps = dd*1e12
  let wu_ps = wu*1e12
  let wd_ps = wd*1e12
  echo "$&sk  $&qa  $&qb  $&du_ps  $&dd_ps  $&wu_ps  $&wd_ps" >> pfd_offset.txt

* Both reads of a skew must agree, or the charge depends on the cycle before.
  if abs(qb - qa) > 0.01 + 0.03*abs(qb)
    echo FAIL: skew $&sk ps, cycle charge moved from $&qa to $&qb fC
    let fails = fails + 1
  end
  let charges[index] = (qa + qb)/2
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
echo "bend_fc $&bend (charge at zero skew off the line through -10 and +10 ps)" >> pfd_offset.txt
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
