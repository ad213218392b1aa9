ilfd start from the enabled operating point under injection (from the repository root: ngspice -b benches/ilfd_start.sp, OSDI .spiceinit; other corners edit the three corner lines)
* ==============================================================================
*  ilfd_start.sp - divide-by-2 start from the enabled operating point
* ==============================================================================

* ------------------------------------------------------------------------------
*  Corner
* ------------------------------------------------------------------------------

* ss: vdd=0.665 res_scale=1.2 cap_scale=1.2, .temp 125, 7nm_SS.pm
* ff: vdd=0.735 res_scale=0.8 cap_scale=0.8, .temp -40, 7nm_FF.pm
.param vdd=0.7 wire_scale=1 res_scale=1 cap_scale=1
.temp 25
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm

.include analog/bias.sp
.include analog/vco.sp
.include analog/ilfd.sp
.include analog/outbuf.sp

.options method=trap

* ------------------------------------------------------------------------------
*  Operating point under sweep
* ------------------------------------------------------------------------------

* The ring takes its own band code, so that it can start off the divider's
* own band.
.param band=15 band_ring=15 range=3 vc=0.35 inject=1

* ------------------------------------------------------------------------------
*  Supplies
* ------------------------------------------------------------------------------

* one supply per block, so each current is the block current
vsup_ring  vdd_ring  0  {vdd}
vsup_ilfd  vdd_ilfd  0  {vdd}
vdriver    vdrv      0  {vdd}

* ------------------------------------------------------------------------------
*  Codes and control voltage
* ------------------------------------------------------------------------------

vband4     band4     0  {vdd*(floor(band/16)-2*floor(band/32))}
vband3     band3     0  {vdd*(floor(band/8)-2*floor(band/16))}
vband2     band2     0  {vdd*(floor(band/4)-2*floor(band/8))}
vband1     band1     0  {vdd*(floor(band/2)-2*floor(band/4))}
vband0     band0     0  {vdd*(floor(band)-2*floor(band/2))}
vrband4    rband4    0  {vdd*(floor(band_ring/16)-2*floor(band_ring/32))}
vrband3    rband3    0  {vdd*(floor(band_ring/8)-2*floor(band_ring/16))}
vrband2    rband2    0  {vdd*(floor(band_ring/4)-2*floor(band_ring/8))}
vrband1    rband1    0  {vdd*(floor(band_ring/2)-2*floor(band_ring/4))}
vrband0    rband0    0  {vdd*(floor(band_ring)-2*floor(band_ring/2))}
vrange2    range2    0  {vdd*(floor(range/4)-2*floor(range/8))}
vrange1    range1    0  {vdd*(floor(range/2)-2*floor(range/4))}
vrange0    range0    0  {vdd*(floor(range)-2*floor(range/2))}
vinject    sel       0  {vdd*inject}

* seen through the loop filter output (R3, C3)
vvctrl     vfilt     0      {vc}
Rfilt      vfilt     vctrl  {6k*res_scale}
Cfilt      vctrl     0      {0.25p*cap_scale}

* ------------------------------------------------------------------------------
*  Enable
* ------------------------------------------------------------------------------

* en is high in the operating point, as in the model bench's ring runs, so
* the divider starts from its balanced point and not from the hold of i.
ven        en_src    0  {vdd}
Ren        en_src    en_in  1k
Nen1_p     en_mid    en_in  vdrv  vdrv  pmos_lvt  l=20n  nfin=2
Nen1_n     en_mid    en_in  0     0     nmos_lvt  l=20n  nfin=2
Nen2_p     en        en_mid vdrv  vdrv  pmos_lvt  l=20n  nfin=12
Nen2_n     en        en_mid 0     0     nmos_lvt  l=20n  nfin=12

* ------------------------------------------------------------------------------
*  Bias, ring and divider
* ------------------------------------------------------------------------------

* pump inputs are diodes, as in the core
Xbias      vdrv iring_vco iring_ilfd itail iunit vlo vhi
+          tap30 tap29 tap28 tap27 tap26 tap25 tap24 tap23 tap22 tap21 tap20 tap19 tap18 tap17 tap16 tap15 tap14 tap13 tap12 tap11 tap10 tap9 tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1
+          vdrv 0  bias
Nitail     itail     itail     0  0  nmos_lvt  l=60n  nfin=4
Niunit     iunit     iunit     0  0  nmos_lvt  l=60n  nfin=4

Xvco       vctrl rband4 rband3 rband2 rband1 rband0 range2 range1 range0 iring_vco en
+          inj_p inj_n vdd_ring 0  vco

* The ring's injection outputs pass through kit AND gates, so that the
* divider's inputs can be held low while the ring runs.
Nga_p1     ga_p      inj_p  vdrv  vdrv  pmos_lvt  l=20n  nfin=2
Nga_p2     ga_p      sel    vdrv  vdrv  pmos_lvt  l=20n  nfin=2
Nga_n1     ga_p      inj_p  ga_ps 0     nmos_lvt  l=20n  nfin=4
Nga_n2     ga_ps     sel    0     0     nmos_lvt  l=20n  nfin=4
Ngb_p1     ga_n      inj_n  vdrv  vdrv  pmos_lvt  l=20n  nfin=2
Ngb_p2     ga_n      sel    vdrv  vdrv  pmos_lvt  l=20n  nfin=2
Ngb_n1     ga_n      inj_n  ga_ns 0     nmos_lvt  l=20n  nfin=4
Ngb_n2     ga_ns     sel    0     0     nmos_lvt  l=20n  nfin=4
Ndp_p      dinj_p    ga_p   vdrv  vdrv  pmos_lvt  l=20n  nfin=4
Ndp_n      dinj_p    ga_p   0     0     nmos_lvt  l=20n  nfin=3
Ndn_p      dinj_n    ga_n   vdrv  vdrv  pmos_lvt  l=20n  nfin=4
Ndn_n      dinj_n    ga_n   0     0     nmos_lvt  l=20n  nfin=3

Xilfd      dinj_p dinj_n vctrl band4 band3 band2 band1 band0 range2 range1 range0 iring_ilfd en
+          i q ib qb vdd_ilfd 0  ilfd

* ------------------------------------------------------------------------------
*  Output buffers
* ------------------------------------------------------------------------------

* every phase drives its own buffer into 20 fF, and i also the divider's
Xbuf_i     i    bo_i    en  vdrv 0  outbuf
Xbuf_q     q    bo_q    en  vdrv 0  outbuf
Xbuf_ib    ib   bo_ib   en  vdrv 0  outbuf
Xbuf_qb    qb   bo_qb   en  vdrv 0  outbuf
Xbuf_d     i    bo_d    en  vdrv 0  outbuf
Cl_i       bo_i    0  20f
Cl_q       bo_q    0  20f
Cl_ib      bo_ib   0  20f
Cl_qb      bo_qb   0  20f
Cl_d       bo_d    0  20f

* ------------------------------------------------------------------------------
*  Wire loads
* ------------------------------------------------------------------------------

Cw_inj_p      inj_p      0  {0.15f*wire_scale}
Cw_inj_n      inj_n      0  {0.15f*wire_scale}
Cw_ga_p       ga_p       0  {0.15f*wire_scale}
Cw_ga_n       ga_n       0  {0.15f*wire_scale}
Cw_ga_ps      ga_ps      0  {0.15f*wire_scale}
Cw_ga_ns      ga_ns      0  {0.15f*wire_scale}
Cw_dinj_p     dinj_p     0  {0.15f*wire_scale}
Cw_dinj_n     dinj_n     0  {0.15f*wire_scale}
Cw_iring_vco  iring_vco  0  {0.15f*wire_scale}
Cw_iring_ilfd iring_ilfd 0  {0.15f*wire_scale}
Cw_itail      itail      0  {0.15f*wire_scale}
Cw_iunit      iunit      0  {0.15f*wire_scale}
Cw_en_mid     en_mid     0  {0.15f*wire_scale}
Cw_i          i          0  {0.15f*wire_scale}
Cw_q          q          0  {0.15f*wire_scale}
Cw_ib         ib         0  {0.15f*wire_scale}
Cw_qb         qb         0  {0.15f*wire_scale}

* ------------------------------------------------------------------------------
*  Measurements
* ------------------------------------------------------------------------------

* The ring is released from ring1 held low at time zero. Lock is a phase
* slip under 3 degrees between five output periods and ten injection
* periods from 2.2 ns, the read of the model bench's lock runs. Each result
* is preset to -1 before its measure, so a failed measure is caught.
.ic v(xvco.ring1)=0

.control
set num_threads=1

let vhalf = 0.2
set failed = 0
set ranges = ( 3 )
set picked = 0
echo "range band_ring f_ring_hz f_ilfd_hz slip_deg locked"
while $picked lt 2
  foreach r $ranges
    foreach br 15 11 19
      alterparam range = $r
      alterparam band_ring = $br
      save v(i) v(ib) v(dinj_p) v(xvco.ring1)
      reset
      tran 2p 5.4n 0 2p
      let d_ilfd = v(i)-v(ib)
      let l_1  = -1
      let l_6  = -1
      let j_1  = -1
      let j_11 = -1
      let r_1  = -1
      let r_11 = -1
      meas tran l_1  when d_ilfd=0 rise=1 td=2.2n
      meas tran l_6  when d_ilfd=0 rise=6 td=2.2n
      meas tran j_1  when v(dinj_p)=0.35 rise=1 td=2.2n
      meas tran j_11 when v(dinj_p)=0.35 rise=11 td=2.2n
      meas tran r_1  when v(xvco.ring1)=vhalf rise=1 td=2.2n
      meas tran r_11 when v(xvco.ring1)=vhalf rise=11 td=2.2n
      if r_11 le 0
        echo "FAIL ring not running at range $r, band $br"
        quit 2
      end
      if j_11 le 0
        echo "FAIL no injection from the ring at range $r, band $br"
        quit 2
      end
      let f_ring = 10/(r_11-r_1)
      if $br eq 15
        if $r eq 3
          set f_r3 = "$&f_ring"
        end
      end
      if l_6 le 0
        echo "FAIL divider not running at range $r with the ring at band $br"
        let n_fail = $failed + 1
        set failed = "$&n_fail"
      else
        let per    = (l_6-l_1)/5
        let f_ilfd = 1/per
        let slip   = ((l_6-l_1)-(j_11-j_1))/per*360
        let locked = abs(slip) lt 3
        echo "$r $br $&f_ring $&f_ilfd $&slip $&locked"
        if locked eq 0
          echo "FAIL divider not locked at range $r with the ring at band $br"
          let n_fail = $failed + 1
          set failed = "$&n_fail"
        end
      end
      destroy all
    end
  end

  * Ranges that put band 15 nearest 4.8, 5.6 and 6.4 GHz at the ring, as in
  * ilfd_lock.sp, picked from the range 3 run; range 3 is not run twice.
  if $picked eq 0
    let f_r3 = $f_r3
    let target = vector(3)
    let target[0] = 4.8e9
    let target[1] = 5.6e9
    let target[2] = 6.4e9
    let pick = floor((target/f_r3*13-7)/2+0.5)
    let pick = pick*(pick gt 0)
    let pick = pick-(pick-7)*(pick gt 7)
    let pick0 = pick[0]
    let pick1 = pick[1]
    let pick2 = pick[2]
    set pick0 = "$&pick0"
    set pick1 = "$&pick1"
    set pick2 = "$&pick2"
    echo "ranges picked for 2.4, 2.8 and 3.2 GHz: $pick0 $pick1 $pick2"
    set ranges = ( )
    foreach p $pick0 $pick1 $pick2
      if $p ne 3
        set ranges = ( $ranges $p )
      end
    end
  end
  let n_pick = $picked + 1
  set picked = "$&n_pick"
end

if $failed gt 0
  echo "FAIL $failed checks failed"
  quit 1
end
quit 0
.endc

.end
