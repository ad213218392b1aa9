vco band and vctrl sweep (from the repository root: ngspice -b benches/vco_band.sp)
* ==============================================================================
*  vco_band.sp - ring frequency over band and vctrl
* ==============================================================================

.param vdd=0.7 wire_scale=1 res_scale=1 cap_scale=1
.temp 25
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include analog/bias.sp
.include analog/vco.sp

.options method=trap

* ------------------------------------------------------------------------------
*  Operating point under sweep
* ------------------------------------------------------------------------------

.param band=15 vc=0.35 range=3
.csparam vhalf={vdd/2}

* ------------------------------------------------------------------------------
*  Supplies
* ------------------------------------------------------------------------------

* vsupply feeds the vco alone so its current is the block current
vsupply   vdd      0        {vdd}
vdriver   vdrv     0        {vdd}

* ------------------------------------------------------------------------------
*  Band code
* ------------------------------------------------------------------------------

vband4    band4    0        {vdd*(floor(band/16)-2*floor(band/32))}
vband3    band3    0        {vdd*(floor(band/8)-2*floor(band/16))}
vband2    band2    0        {vdd*(floor(band/4)-2*floor(band/8))}
vband1    band1    0        {vdd*(floor(band/2)-2*floor(band/4))}
vband0    band0    0        {vdd*(floor(band)-2*floor(band/2))}

* ------------------------------------------------------------------------------
*  Range code
* ------------------------------------------------------------------------------

vrange2   range2   0        {vdd*(floor(range/4)-2*floor(range/8))}
vrange1   range1   0        {vdd*(floor(range/2)-2*floor(range/4))}
vrange0   range0   0        {vdd*(floor(range)-2*floor(range/2))}

* ------------------------------------------------------------------------------
*  Bias and its other loads
* ------------------------------------------------------------------------------

Xbias     vdrv 0 0 0 0 0 iring iring_ilfd itail iunit vlo vhi pre_lvl vdrv 0  bias
Nld_ilfd  iring_ilfd iring_ilfd 0 0  nmos_lvt  l=40n  nfin=16
Nld_tail  itail    itail    0     0    nmos_lvt  l=60n  nfin=8
Nld_unit  iunit    iunit    0     0    nmos_lvt  l=60n  nfin=2
Cw_iring  iring    0        0.15f

* ------------------------------------------------------------------------------
*  Control voltage
* ------------------------------------------------------------------------------

* seen through the loop filter output (R3, C3)
vvctrl    vfilt    0        {vc}
Rfilt     vfilt    vctrl    6k
Cfilt     vctrl    0        0.25p

* ------------------------------------------------------------------------------
*  Enable driver
* ------------------------------------------------------------------------------

* 15 ps source edge into two kit inverters
ven       en_src   0        pwl(0 0 50p 0 65p {vdd})
Ren       en_src   en_in    1k
Nen1_p    en_mid   en_in    vdrv  vdrv pmos_lvt  l=20n  nfin=2
Nen1_n    en_mid   en_in    0     0    nmos_lvt  l=20n  nfin=2
Nen2_p    en       en_mid   vdrv  vdrv pmos_lvt  l=20n  nfin=12
Nen2_n    en       en_mid   0     0    nmos_lvt  l=20n  nfin=12

* ------------------------------------------------------------------------------
*  Device under test
* ------------------------------------------------------------------------------

Xvco      vctrl band4 band3 band2 band1 band0 range2 range1 range0 iring en inj_p inj_n vdd 0  vco

* ------------------------------------------------------------------------------
*  Divide-by-2 tail injection gates
* ------------------------------------------------------------------------------

Ninj_p    0        inj_p    0     0    nmos_lvt  l=20n  nfin=8
Ninj_n    0        inj_n    0     0    nmos_lvt  l=20n  nfin=8
Cwire_p   inj_p    0        0.15f
Cwire_n   inj_n    0        0.15f

* ------------------------------------------------------------------------------
*  Sweep
* ------------------------------------------------------------------------------

* Rising edges 4 to 10 of inj_p give the ring frequency. The start-up time
* runs from en at half supply to the first inj_p rise. Any failed measure
* prints -1 so a stalled ring cannot reuse an older result.

.control
set band_list  = ( 0 15 31 )
set vctrl_list = ( 0.25 0.35 0.45 )
set tstop      = 3.2n

echo "band vctrl f_ring_ghz idd_ma skew_ps startup_ps swing_v"
foreach b $band_list
  foreach v $vctrl_list
    alterparam band = $b
    alterparam vc = $v
    reset
    tran 0.5p $tstop

    let f_ghz = -1
    let i_ma  = -1
    let skew  = -1
    let start = -1
    let swing = -1
    meas tran t_en  when v(en)=vhalf rise=1
    meas tran t_1   when v(inj_p)=vhalf rise=1
    meas tran t_4   when v(inj_p)=vhalf rise=4
    meas tran t_10  when v(inj_p)=vhalf rise=10
    meas tran tn_4  when v(inj_n)=vhalf fall=4
    meas tran i_avg avg i(vsupply) from=$&t_4 to=$&t_10
    meas tran v_lo  min v(xvco.ring1) from=$&t_4 to=$&t_10
    meas tran v_hi  max v(xvco.ring1) from=$&t_4 to=$&t_10
    let f_ghz = 6/(t_10-t_4)/1e9
    let i_ma  = -i_avg*1e3
    let skew  = (tn_4-t_4)*1e12
    let start = (t_1-t_en)*1e12
    let swing = v_hi-v_lo
    echo "$b $v $&f_ghz $&i_ma $&skew $&start $&swing"
    destroy all
  end
end
.endc

.end
