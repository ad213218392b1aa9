outbuf_drive - output buffer drive and standby; run from the repository root: ngspice -b benches/outbuf_drive.sp (OSDI .spiceinit)
* ==============================================================================
*  outbuf_drive.sp - output buffer drive and standby bench
* ==============================================================================

.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include analog/outbuf.sp

.param vdd=0.7 wire_scale=1 res_scale=1 cap_scale=1
.temp 25
.options method=trap

.param fin=3.2g
.param vpp=0.4
.param tedge=15p
.csparam vhalf={vdd/2}
.csparam vlow={0.1*vdd}
.csparam vhigh={0.9*vdd}
.csparam vsup={vdd}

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
Cw_en    en       0  0.5f

* ------------------------------------------------------------------------------
*  Divide-by-2 phase: sine around mid-rail through 1 kohm
* ------------------------------------------------------------------------------

Vsrc     src      0  sin({vdd/2} {vpp/2} {fin})
Rsrc     src      in  1k
Cw_in    in       0  0.5f

Xbuf     in out en vdd_buf 0  outbuf
Cload    out      0  20f

.tran 0.5p 16n

.control
set wr_singlescale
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
  if $case = 1
    wrdata outbuf_wave.txt v(in) v(xbuf.a) v(xbuf.b) v(xbuf.c) v(out) v(en)
  end
end
shell cat outbuf_drive.txt
quit
.endc

.end
