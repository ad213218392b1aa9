ilfd free run, lock to the ring and lock range (from the repository root: ngspice -b benches/ilfd_lock.sp)
* ==============================================================================
*  ilfd_lock.sp - divide-by-2 tracking, lock and quadrature
* ==============================================================================

.param vdd=0.7 wire_scale=1 res_scale=1 cap_scale=1
.temp 25
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include analog/vco.sp
.include analog/ilfd.sp
.include analog/outbuf.sp

.options method=trap

* ------------------------------------------------------------------------------
*  Operating point under sweep
* ------------------------------------------------------------------------------

.param band=15 vc=0.35 tinj=200p
.param en_ring=0 en_free=0 en_step=0

* ------------------------------------------------------------------------------
*  Supplies
* ------------------------------------------------------------------------------

* one supply per instance, so each current is the block current
vsup_ring  vdd_ring  0  {vdd}
vsup_lock  vdd_lock  0  {vdd}
vsup_free  vdd_free  0  {vdd}
vsup_step  vdd_step  0  {vdd}
vdriver    vdrv      0  {vdd}

* ------------------------------------------------------------------------------
*  Band code and control voltage
* ------------------------------------------------------------------------------

vband4     band4     0  {vdd*(floor(band/16)-2*floor(band/32))}
vband3     band3     0  {vdd*(floor(band/8)-2*floor(band/16))}
vband2     band2     0  {vdd*(floor(band/4)-2*floor(band/8))}
vband1     band1     0  {vdd*(floor(band/2)-2*floor(band/4))}
vband0     band0     0  {vdd*(floor(band)-2*floor(band/2))}

* seen through the loop filter output (R3, C3)
vvctrl     vfilt     0  {vc}
Rfilt      vfilt     vctrl  6k
Cfilt      vctrl     0      0.25p

* ------------------------------------------------------------------------------
*  Drivers
* ------------------------------------------------------------------------------

* two kit inverters behind a 1 k source
.subckt drive in out vdd vss
Nmid_p     mid   in    vdd   vdd   pmos_lvt  l=20n  nfin=2
Nmid_n     mid   in    vss   vss   nmos_lvt  l=20n  nfin=2
Nout_p     out   mid   vdd   vdd   pmos_lvt  l=20n  nfin=4
Nout_n     out   mid   vss   vss   nmos_lvt  l=20n  nfin=4
Cw_mid     mid   vss   0.15f
.ends drive

* en for each instance, 15 ps edge at 100 ps when selected
ven_ring   ens_ring  0  pwl(0 0 100p 0 115p {vdd*en_ring})
ven_free   ens_free  0  pwl(0 0 100p 0 115p {vdd*en_free})
ven_step   ens_step  0  pwl(0 0 100p 0 115p {vdd*en_step})
Ren_ring   ens_ring  enr_ring  1k
Ren_free   ens_free  enr_free  1k
Ren_step   ens_step  enr_step  1k
Xen_ring   enr_ring  en_ring   vdrv 0  drive
Xen_free   enr_free  en_free   vdrv 0  drive
Xen_step   enr_step  en_step   vdrv 0  drive

* Free-running instance: both injection inputs held low, which leaves only
* the bias-mirror tails on (the injection gates are off).
vinj_off   injs_off  0  0
Rinj_off   injs_off  injr_off  1k
Xinj_offp  injr_off  inj_offp  vdrv 0  drive
Xinj_offn  injr_off  inj_offn  vdrv 0  drive

* Stepped injection: antiphase pulses at 1/tinj with 15 ps edges
vinj_p     injs_p    0  pulse(0 {vdd} 0 15p 15p {tinj/2-15p} {tinj})
vinj_n     injs_n    0  pulse({vdd} 0 0 15p 15p {tinj/2-15p} {tinj})
Rinj_p     injs_p    injr_p  1k
Rinj_n     injs_n    injr_n  1k
Xinj_p     injr_p    inj_stp  vdrv 0  drive
Xinj_n     injr_n    inj_stn  vdrv 0  drive

* ------------------------------------------------------------------------------
*  Ring injecting the divider under test
* ------------------------------------------------------------------------------

Xvco       vctrl band4 band3 band2 band1 band0 en_ring inj_p inj_n vdd_ring 0  vco
Xlock      inj_p inj_n vctrl band4 band3 band2 band1 band0 en_ring
+          i q ib qb vdd_lock 0  ilfd
Cw_inj_p   inj_p     0  0.15f
Cw_inj_n   inj_n     0  0.15f

* ------------------------------------------------------------------------------
*  Free-running and stepped copies
* ------------------------------------------------------------------------------

Xfree      inj_offp inj_offn vctrl band4 band3 band2 band1 band0 en_free
+          fi fq fib fqb vdd_free 0  ilfd
Xstep      inj_stp inj_stn vctrl band4 band3 band2 band1 band0 en_step
+          si sq sib sqb vdd_step 0  ilfd

* ------------------------------------------------------------------------------
*  Output buffers
* ------------------------------------------------------------------------------

* every phase drives its own buffer into 20 fF, enabled with its divider
Xbuf_i     i    bo_i    en_ring  vdrv 0  outbuf
Xbuf_q     q    bo_q    en_ring  vdrv 0  outbuf
Xbuf_ib    ib   bo_ib   en_ring  vdrv 0  outbuf
Xbuf_qb    qb   bo_qb   en_ring  vdrv 0  outbuf
Xbuf_fi    fi   bo_fi   en_free  vdrv 0  outbuf
Xbuf_fq    fq   bo_fq   en_free  vdrv 0  outbuf
Xbuf_fib   fib  bo_fib  en_free  vdrv 0  outbuf
Xbuf_fqb   fqb  bo_fqb  en_free  vdrv 0  outbuf
Xbuf_si    si   bo_si   en_step  vdrv 0  outbuf
Xbuf_sq    sq   bo_sq   en_step  vdrv 0  outbuf
Xbuf_sib   sib  bo_sib  en_step  vdrv 0  outbuf
Xbuf_sqb   sqb  bo_sqb  en_step  vdrv 0  outbuf
Cl_i       bo_i    0  20f
Cl_q       bo_q    0  20f
Cl_ib      bo_ib   0  20f
Cl_qb      bo_qb   0  20f
Cl_fi      bo_fi   0  20f
Cl_fq      bo_fq   0  20f
Cl_fib     bo_fib  0  20f
Cl_fqb     bo_fqb  0  20f
Cl_si      bo_si   0  20f
Cl_sq      bo_sq   0  20f
Cl_sib     bo_sib  0  20f
Cl_sqb     bo_sqb  0  20f
Cw_i       i    0  0.15f
Cw_q       q    0  0.15f
Cw_ib      ib   0  0.15f
Cw_qb      qb   0  0.15f
Cw_fi      fi   0  0.15f
Cw_fq      fq   0  0.15f
Cw_fib     fib  0  0.15f
Cw_fqb     fqb  0  0.15f
Cw_si      si   0  0.15f
Cw_sq      sq   0  0.15f
Cw_sib     sib  0  0.15f
Cw_sqb     sqb  0  0.15f

* ------------------------------------------------------------------------------
*  Measurements
* ------------------------------------------------------------------------------

* Frequencies come from 8 output periods after 3 ns. Lock is judged by the
* output phase slip against the injection over those 8 periods (16 injection
* edges): under 3 degrees is locked. Phase and duty use each output's own
* mean over the same whole periods. Every result is cleared before a run, so
* a failed measure prints an error instead of an older value.

.control
set tstop  = 8n
set settle = 3n
let vhalf  = 0.35

* ---- 1 and 2: free run and lock to the ring --------------------------------
echo "band vctrl f_ring_ghz f_free_ghz half_ring_ghz track_err_pct f_lock_ghz out_edges inj_edges slip_deg locked idd_lock_ua idd_free_ua"
foreach b 0 15 31
  foreach v 0.25 0.45
    alterparam band = $b
    alterparam vc = $v
    alterparam en_ring = 1
    alterparam en_free = 1
    alterparam en_step = 0
    reset
    tran 1p $tstop 0 1p

    meas tran tr_1  when v(inj_p)=vhalf rise=1 td=$settle
    meas tran tr_17 when v(inj_p)=vhalf rise=17 td=$settle
    meas tran tf_1  when v(fi)=vhalf rise=1 td=$settle
    meas tran tf_9  when v(fi)=vhalf rise=9 td=$settle
    meas tran tl_1  when v(i)=vhalf rise=1 td=$settle
    meas tran tl_9  when v(i)=vhalf rise=9 td=$settle
    meas tran tj_1  when v(inj_p)=vhalf rise=1 td=$&tl_1
    meas tran tj_17 when v(inj_p)=vhalf rise=17 td=$&tl_1
    meas tran il    avg i(vsup_lock) from=$&tl_1 to=$&tl_9
    meas tran ifr   avg i(vsup_free) from=$&tf_1 to=$&tf_9
    let f_ring = 16/(tr_17-tr_1)/1e9
    let f_free = 8/(tf_9-tf_1)/1e9
    let f_half = f_ring/2
    let err    = (f_free/f_half-1)*100
    let f_lock = 8/(tl_9-tl_1)/1e9
    let n_inj  = floor((tl_9-tl_1)/((tj_17-tj_1)/16)+0.5)
    let slip   = ((tl_9-tl_1)-(tj_17-tj_1))/((tl_9-tl_1)/8)*360
    let locked = abs(slip) lt 3
    let ilu    = -il*1e6
    let ifu    = -ifr*1e6
    echo "$b $v $&f_ring $&f_free $&f_half $&err $&f_lock 8 $&n_inj $&slip $&locked $&ilu $&ifu"
    destroy all
  end
end

* ---- 3: lock range at band 15, vctrl 0.35 ------------------------------------
alterparam band = 15
alterparam vc = 0.35
alterparam en_ring = 1
alterparam en_free = 1
alterparam en_step = 0
reset
tran 1p $tstop 0 1p
meas tran tf_1 when v(fi)=vhalf rise=1 td=3n
meas tran tf_9 when v(fi)=vhalf rise=9 td=3n
meas tran tr_1  when v(inj_p)=vhalf rise=1 td=3n
meas tran tr_17 when v(inj_p)=vhalf rise=17 td=3n
let f_free0 = 8/(tf_9-tf_1)
let f_ring0 = 16/(tr_17-tr_1)
let fc = 2*f_free0
set fcval = "$&fc"
echo "centre: f_free $&f_free0 Hz, f_ring $&f_ring0 Hz, injection centre 2*f_free"

* Phase and duty of the outputs locked to the ring at this point
meas tran tl_1  when v(i)=vhalf rise=1 td=3n
meas tran tl_9  when v(i)=vhalf rise=9 td=3n
meas tran m_i   avg v(i)  from=$&tl_1 to=$&tl_9
meas tran m_q   avg v(q)  from=$&tl_1 to=$&tl_9
meas tran m_ib  avg v(ib) from=$&tl_1 to=$&tl_9
meas tran m_qb  avg v(qb) from=$&tl_1 to=$&tl_9
meas tran ri    when v(i)=$&m_i   rise=1 td=$&tl_1
meas tran fall_i   when v(i)=$&m_i   fall=1 td=$&ri
meas tran ri2   when v(i)=$&m_i   rise=2 td=$&tl_1
meas tran rq    when v(q)=$&m_q   rise=1 td=$&ri
meas tran fall_q   when v(q)=$&m_q   fall=1 td=$&rq
meas tran rq2   when v(q)=$&m_q   rise=2 td=$&ri
meas tran rib   when v(ib)=$&m_ib rise=1 td=$&ri
meas tran fall_ib  when v(ib)=$&m_ib fall=1 td=$&rib
meas tran rib2  when v(ib)=$&m_ib rise=2 td=$&ri
meas tran rqb   when v(qb)=$&m_qb rise=1 td=$&ri
meas tran fall_qb  when v(qb)=$&m_qb fall=1 td=$&rqb
meas tran rqb2  when v(qb)=$&m_qb rise=2 td=$&ri
meas tran v_lo  min v(i) from=$&tl_1 to=$&tl_9
meas tran v_hi  max v(i) from=$&tl_1 to=$&tl_9
let per     = ri2-ri
let ph_q    = (rq-ri)/per*360
let ph_ib   = (rib-ri)/per*360
let ph_qb   = (rqb-ri)/per*360
let duty_i  = (fall_i-ri)/per*100
let duty_q  = (fall_q-rq)/(rq2-rq)*100
let duty_ib = (fall_ib-rib)/(rib2-rib)*100
let duty_qb = (fall_qb-rqb)/(rqb2-rqb)*100
echo "locked to ring, band 15, vctrl 0.35: phase q $&ph_q ib $&ph_ib qb $&ph_qb deg"
echo "duty i $&duty_i q $&duty_q ib $&duty_ib qb $&duty_qb %, swing $&v_lo to $&v_hi V"

* the same at the buffer outputs, at half supply
meas tran bri   when v(bo_i)=vhalf  rise=1 td=$&tl_1
meas tran bfi   when v(bo_i)=vhalf  fall=1 td=$&bri
meas tran bri2  when v(bo_i)=vhalf  rise=2 td=$&tl_1
meas tran brq   when v(bo_q)=vhalf  rise=1 td=$&bri
meas tran bfq   when v(bo_q)=vhalf  fall=1 td=$&brq
meas tran brib  when v(bo_ib)=vhalf rise=1 td=$&bri
meas tran brqb  when v(bo_qb)=vhalf rise=1 td=$&bri
let bper    = bri2-bri
let bduty_i = (bfi-bri)/bper*100
let bduty_q = (bfq-brq)/bper*100
let bph_q   = (brq-bri)/bper*360
let bph_ib  = (brib-bri)/bper*360
let bph_qb  = (brqb-bri)/bper*360
echo "buffer outputs: phase q $&bph_q ib $&bph_ib qb $&bph_qb deg, duty i $&bduty_i q $&bduty_q %"

* Start and lock after en: first output edge, then the last edge whose phase
* against the settled edge grid is off by more than 5 degrees.
meas tran t_en  when v(en_ring)=vhalf rise=1
meas tran t_out when v(i)=vhalf rise=1
meas tran t_end when v(i)=vhalf rise=1 td=5n
let t_start = (t_out-t_en)*1e12
let t_lock  = t_out
let k = 1
while k lt 40
  meas tran t_k when v(i)=vhalf rise=$&k
  let ph = (t_k-t_end)/per
  let ph = abs(ph-floor(ph+0.5))*360
  if ph gt 5
    let t_lock = t_k
  end
  let k = k+1
  if t_k gt 5n
    let k = 40
  end
end
let t_lock = (t_lock-t_en)*1e12
echo "after en: first output edge $&t_start ps, phase within 5 deg from $&t_lock ps"
destroy all

echo "step_pct f_inj_ghz f_out_ghz out_edges inj_edges slip_deg locked"
foreach s -30 -24 -18 -12 12 18 24 30
  let ti = 1/($fcval*(1+$s/100))
  alterparam tinj = $&ti
  alterparam en_ring = 0
  alterparam en_free = 0
  alterparam en_step = 1
  reset
  tran 1p $tstop 0 1p
  meas tran tl_1  when v(si)=vhalf rise=1 td=$settle
  meas tran tl_9  when v(si)=vhalf rise=9 td=$settle
  meas tran tj_1  when v(inj_stp)=vhalf rise=1 td=$&tl_1
  meas tran tj_17 when v(inj_stp)=vhalf rise=17 td=$&tl_1
  let f_inj  = 16/(tj_17-tj_1)/1e9
  let f_out  = 8/(tl_9-tl_1)/1e9
  let n_inj  = floor((tl_9-tl_1)/((tj_17-tj_1)/16)+0.5)
  let slip   = ((tl_9-tl_1)-(tj_17-tj_1))/((tl_9-tl_1)/8)*360
  let locked = abs(slip) lt 3
  echo "$s $&f_inj $&f_out 8 $&n_inj $&slip $&locked"
  destroy all
end
.endc

.end
