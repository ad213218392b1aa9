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

.options method=trap rshunt=1e9
.csparam vdd_c={vdd}

* ------------------------------------------------------------------------------
*  Operating point under sweep
* ------------------------------------------------------------------------------

* The ring takes its own band code. The search holds the divider's inputs
* low, and the start runs inject from the ring.
.param band=15 band_ring=15 range=3 vc=0.35 inject=1 stimulus=0 f_inj=5e9

* ------------------------------------------------------------------------------
*  Enable
* ------------------------------------------------------------------------------

* en is high in the operating point, as in the model bench's ring runs, so
* the divider starts from its balanced point and not from the hold of i.
ven        en_src    0  {vdd}

.include ilfd_circuit.inc

* ------------------------------------------------------------------------------
*  Measurements
* ------------------------------------------------------------------------------

* The ring is released from ring1 held low at time zero. Lock is a phase
* slip under 3 degrees between five output periods and ten injection
* periods from 2.2 ns, the read of the model bench's lock runs. The ring's
* periods still lengthen then as its supply settles, so the ten injection
* periods are counted from the injection edge nearest the divider's first
* edge of the read, over the same span as its five. The points
* are those of the tracking check in ilfd_lock.sp: bands 0, 15 and 31 in
* the ranges picked for 2.38, 2.79 and 3.2 GHz, at both window ends, with
* the ring at the divider's band. Each result is preset to -1 before its
* measure, so a failed measure is caught.
.ic v(xvco.ring1)=0

.control
set num_threads=1

let vhalf = 0.2
set failed = 0

* ---- range search, band 15 at mid-window, inputs held low -------------------
let v_mid = 0.5*vdd_c
set dist_lo = 1e12
set dist_mid = 1e12
set dist_hi = 1e12
set pick_lo = 0
set pick_mid = 0
set pick_hi = 0
foreach r 0 1 2 3 4 5 6 7
  alterparam range = $r
  alterparam band = 15
  alterparam band_ring = 15
  alterparam vc = $&v_mid
  alterparam inject = 0
  save v(xvco.ring1)
  reset
  tran 2p 5.4n 0 2p
  let r_1 = -1
  let r_7 = -1
  meas tran r_1 when v(xvco.ring1)=vhalf rise=1 td=2.2n
  meas tran r_7 when v(xvco.ring1)=vhalf rise=7 td=2.2n
  if r_7 le 0
    echo "FAIL ring not running at range $r, band 15"
    quit 2
  end
  let half = 3/(r_7-r_1)
  let dist = abs(half-2.38e9)
  if dist lt $dist_lo
    set dist_lo = "$&dist"
    set pick_lo = $r
  end
  let dist = abs(half-2.79e9)
  if dist lt $dist_mid
    set dist_mid = "$&dist"
    set pick_mid = $r
  end
  let dist = abs(half-3.2e9)
  if dist lt $dist_hi
    set dist_hi = "$&dist"
    set pick_hi = $r
  end
  destroy all
end
echo "ranges picked for 2.38, 2.79 and 3.2 GHz: $pick_lo $pick_mid $pick_hi"

* ---- start under injection at each tracking point --------------------------
echo "range band vctrl f_ring_hz f_ilfd_hz slip_deg locked"
set ranges = ( $pick_lo $pick_mid $pick_hi )
set bands = ( 0 15 31 )
foreach k 1 2 3
  foreach end 0.357 0.643
    set r = $ranges[$k]
    set b = $bands[$k]
    let v_end = $end*vdd_c
    alterparam range = $r
    alterparam band = $b
    alterparam band_ring = $b
    alterparam vc = $&v_end
    alterparam inject = 1
    save v(i) v(ib) v(dinj_p) v(xvco.ring1)
    reset
    tran 2p 6n 0 2p
    let d_ilfd = v(i)-v(ib)
    let l_1  = -1
    let l_6  = -1
    let r_1  = -1
    let r_11 = -1
    meas tran l_1  when d_ilfd=0 rise=1 td=2.2n
    meas tran l_6  when d_ilfd=0 rise=6 td=2.2n
    meas tran r_1  when v(xvco.ring1)=vhalf rise=1 td=2.2n
    meas tran r_11 when v(xvco.ring1)=vhalf rise=11 td=2.2n
    if r_11 le 0
      echo "FAIL ring not running at range $r, band $b"
      quit 2
    end
    let f_ring = 10/(r_11-r_1)
    if l_6 le 0
      echo "FAIL divider not running at range $r, band $b"
      let n_fail = $failed + 1
      set failed = "$&n_fail"
    else
      let j_1  = -1
      let j_11 = -1
      let t_j  = l_1-0.5/f_ring
      meas tran j_1  when v(dinj_p)=0.35 rise=1 td=$&t_j
      meas tran j_11 when v(dinj_p)=0.35 rise=11 td=$&t_j
      if j_11 le 0
        echo "FAIL no injection from the ring at range $r, band $b"
        quit 2
      end
      let per    = (l_6-l_1)/5
      let f_ilfd = 1/per
      let slip   = ((l_6-l_1)-(j_11-j_1))/per*360
      let locked = abs(slip) lt 3
      echo "$r $b $&v_end $&f_ring $&f_ilfd $&slip $&locked"
      if locked eq 0
        echo "FAIL divider not locked at range $r, band $b"
        let n_fail = $failed + 1
        set failed = "$&n_fail"
      end
    end
    destroy all
  end
end

if $failed gt 0
  echo "FAIL $failed checks failed"
  quit 1
end
quit 0
.endc

.end
