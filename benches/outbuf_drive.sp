outbuf_drive - output buffer drive and standby; run from the repository root: ngspice -b benches/outbuf_drive.sp (OSDI .spiceinit), exits 1 on a failure
* ==============================================================================
*  outbuf_drive.sp - output buffer drive and standby bench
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

.include analog/outbuf.sp

.param fin=3.2g
.param vpp=0.4
.param tedge=15p
.csparam vhalf={vdd/2}
.csparam vlow={0.1*vdd}
.csparam vhigh={0.9*vdd}
.csparam vsup={vdd}
.csparam vsupply={vdd}

* ------------------------------------------------------------------------------
*  Supplies and enable
* ------------------------------------------------------------------------------
* en falls at 8 ns for the standby check and rises again at 12 ns.

Vdd      vdd      0  {vdd}
Vdd_buf  vdd_buf  0  {vdd}
Ven      en_src   0  pwl(0 {vdd} 8n {vdd} {8n+tedge} 0 12n 0 {12n+tedge} {vdd})
Nena_p   en_m     en_src   vdd  vdd  pmos_lvt  l=20n  nfin=1
Nena_n   en_m     en_src   0    0    nmos_lvt  l=20n  nfin=1
Nenb_p   en       en_m     vdd  vdd  pmos_lvt  l=20n  nfin=2
Nenb_n   en       en_m     0    0    nmos_lvt  l=20n  nfin=2
Cw_en    en       0  {0.5f*wire_scale}

* ------------------------------------------------------------------------------
*  Divide-by-2 phase: sine around mid-rail through 1 kohm
* ------------------------------------------------------------------------------

Vsrc     src      0  sin({vdd/2} {vpp/2} {fin})
Rsrc     src      in  {1k*res_scale}
Cw_in    in       0  {0.5f*wire_scale}

Xbuf     in out en vdd_buf 0  outbuf
* specified load, not scaled with the corner
Cload    out      0  20f

.tran 0.5p 16n

.control
set wr_singlescale
let fails = 0
echo outbuf_drive > outbuf_drive.txt
echo fin_ghz vpp_v  swing_v  rise_ps fall_ps duty_pct supply_ua supply_uw  off_out_v off_max_v off_ua  wake_ns >> outbuf_drive.txt
foreach case 1 2 3 4
  if $case = 1
    alterparam fin = 3.2e9
    alterparam vpp = 0.4
  end
  if $case = 2
    alterparam fin = 3.2e9
    alterparam vpp = 0.35
  end
  if $case = 3
    alterparam fin = 3.2e9
    alterparam vpp = 0.7
  end
  if $case = 4
    alterparam fin = 2.38e9
    alterparam vpp = 0.4
  end
  reset
  tran 0.5p 16n
  let fin_v = @vsrc[sin][2]
  let vpp_v = 2*@vsrc[sin][1]
  let vmax = -1
  let vmin = -1
  let tr = -1
  let tf = -1
  let tr1 = -1
  let tf1 = -1
  let tr2 = -1
  let idd = -1
  let voff = -1
  let voffmax = -1
  let ioff = -1
  let twake = -1
* steady state between 5 and 7.5 ns
  meas tran vmax max v(out) from=5n to=7.5n
  meas tran vmin min v(out) from=5n to=7.5n
  meas tran tr trig v(out) val=$&vlow td=5n rise=1 targ v(out) val=$&vhigh td=5n rise=1
  meas tran tf trig v(out) val=$&vhigh td=5n fall=1 targ v(out) val=$&vlow td=5n fall=1
  meas tran tr1 when v(out)=$&vhalf rise=1 td=5n
  meas tran tf1 when v(out)=$&vhalf fall=1 td=$&tr1
  meas tran tr2 when v(out)=$&vhalf rise=1 td=$&tf1
  let th = tf1 - tr1
  let tp = tr2 - tr1
  meas tran idd avg i(Vdd_buf) from=5n to=7.5n
* standby from 9 to 12 ns
  meas tran voff find v(out) at=11.9n
  meas tran voffmax max v(out) from=9n to=12n
  meas tran ioff avg i(Vdd_buf) from=9n to=12n
* wake: first rising edge after en returns
  meas tran twake when v(out)=$&vhalf rise=1 td=12n
  let swing = vmax - vmin
  let tr_ps = tr*1e12
  let tf_ps = tf*1e12
  let duty = 100*th/tp
  let i_ua = -idd*1e6
  let p_uw = -idd*$&vsup*1e6
  let ioff_ua = -ioff*1e6
  let wake_ns = (twake - 12e-9)*1e9
  let fg = fin_v/1e9
  echo $&fg $&vpp_v  $&swing  $&tr_ps $&tf_ps $&duty $&i_ua $&p_uw  $&voff $&voffmax $&ioff_ua  $&wake_ns >> outbuf_drive.txt
  if (swing < 0.9*vsupply) | (tr < 0) | (tf < 0) | (tr2 < 0) | (duty < 45) | (duty > 55)
    echo case $case: FAIL, output not switching rail to rail near 50 % duty >> outbuf_drive.txt
    let fails = fails + 1
  end
  if (voffmax < -0.5) | (voffmax > 0.035) | (ioff < -0.5) | (ioff_ua > 1)
    echo case $case: FAIL, standby output or supply current above its row >> outbuf_drive.txt
    let fails = fails + 1
  end
  if twake < 12e-9
    echo case $case: FAIL, no edge after wake >> outbuf_drive.txt
    let fails = fails + 1
  end
  if $case = 1
    wrdata outbuf_wave.txt v(in) v(xbuf.a) v(xbuf.b) v(xbuf.c) v(out) v(en)
  end
end
shell cat outbuf_drive.txt
if fails > 0
  echo outbuf_drive: $&fails failures
  quit 1
end
echo outbuf_drive: pass
quit 0
.endc

.end
