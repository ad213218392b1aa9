outbuf standby - output level and supply current with en low
* ==============================================================================
*  outbuf_standby.sp - buffer held low in standby
* ==============================================================================
* A sign-off deck: signoff supplies the models, corner and cells. en falls at
* 1 ns while the divide-by-2 phase is still running, as at standby entry, and
* the phase then dies away to mid-rail, where a self-biased stage would draw
* the most current. The models, temperature and corner parameters come from
* the sign-off header.

.param vdd=0.7 wire_scale=1 res_scale=1 cap_scale=1
.options method=trap rshunt=1e9

* ------------------------------------------------------------------------------
*  Supplies, enable and input
* ------------------------------------------------------------------------------
Vdd      vdd      0  {vdd}
Vdd_buf  vdd_buf  0  {vdd}
Ven      en_src   0  pwl(0 {vdd} 1n {vdd} 1.015n 0)
Nena_p   en_m     en_src   vdd  vdd  pmos_lvt  l=20n  nfin=1
Nena_n   en_m     en_src   0    0    nmos_lvt  l=20n  nfin=1
Nenb_p   en       en_m     vdd  vdd  pmos_lvt  l=20n  nfin=2
Nenb_n   en       en_m     0    0    nmos_lvt  l=20n  nfin=2
Cw_en    en       0  {0.5f*wire_scale}

Vsrc     src      0  sin({vdd/2} 0.2 3.2g 0 2.5g)
Rsrc     src      in  {1k*res_scale}
Cw_in    in       0  {0.5f*wire_scale}

xbuf     in out en vdd_buf 0  outbuf
* specified load, not scaled with the corner
Cload    out      0  20f

.tran 0.5p 6n 0 1p

* ------------------------------------------------------------------------------
*  Figures in standby
* ------------------------------------------------------------------------------
.meas tran standby_out_v     max v(out) from=1.5n to=6n
.meas tran standby_supply_ua avg par('-i(vdd_buf)*1e6') from=5n to=6n
.end
