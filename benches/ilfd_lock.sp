ilfd tracking, lock edges and margins (from the repository root: ngspice -b benches/ilfd_lock.sp, OSDI .spiceinit; other corners edit the three corner lines)
* ==============================================================================
*  ilfd_lock.sp - divide-by-2 tracking, lock edges and margins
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

* The ring takes its own band code. inject=1 feeds the divider from the
* ring, stimulus=1 from the bench clock at f_inj, and both at 0 hold its
* inputs low.
.param band=15 band_ring=15 range=3 vc=0.35 inject=0 stimulus=0 f_inj=5e9

* ------------------------------------------------------------------------------
*  Enable
* ------------------------------------------------------------------------------

* 15 ps source edge at 100 ps into two kit inverters
ven        en_src    0  pwl(0 0 100p 0 115p {vdd})

.include ilfd_circuit.inc

* ------------------------------------------------------------------------------
*  Measurements
* ------------------------------------------------------------------------------

* Ring and free-running divider are read from 3.5 ns, once vtop has
* settled: six ring periods at ring1 and three divider periods of i - ib.
* Lock is a phase slip under 3 degrees between five output periods from
* 4 ns and ten periods of the bench clock. Each result is preset to -1
* before its measure, so a failed measure is caught instead of reusing an
* older value. Results that outlive a run are shell variables, because each
* run's vectors are destroyed with it.

.control
set num_threads=1

let vhalf = 0.2
set failed = 0

* ---- range search, band 15 at mid-window -----------------------------------
* Each target output takes the range whose half ring at band 15 lies
* nearest, as the search does. The lowest, middle and highest of the band
* bench's nine targets from 2.38 to 3.2 GHz carry bands 0, 15 and 31.
let v_mid = 0.5*vdd_c
set dist_lo = 1e12
set dist_mid = 1e12
set dist_hi = 1e12
set pick_lo = 0
set pick_mid = 0
set pick_hi = 0
echo "range half_ring_hz"
foreach r 0 1 2 3 4 5 6 7
  alterparam range = $r
  alterparam band = 15
  alterparam band_ring = 15
  alterparam vc = $&v_mid
  alterparam inject = 0
  alterparam stimulus = 0
  save v(xvco.ring1)
  reset
  tran 2p 6n 0 2p
  let r_1 = -1
  let r_7 = -1
  meas tran r_1 when v(xvco.ring1)=vhalf rise=1 td=3n
  meas tran r_7 when v(xvco.ring1)=vhalf rise=7 td=3n
  if r_7 le 0
    echo "FAIL ring not running at range $r, band 15"
    quit 2
  end
  let half = 3/(r_7-r_1)
  echo "$r $&half"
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

* ---- free-running tracking against half the ring ---------------------------
echo "range band vctrl f_ring_hz half_ring_hz f_ilfd_hz track_err_pct p_ilfd_mw"
set err_min = 100
set err_max = -100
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
    alterparam inject = 0
    alterparam stimulus = 0
    save v(xvco.ring1) v(i) v(ib) i(vsup_ilfd) v(vdd_ilfd)
    reset
    tran 2p 6.5n 0 2p
    let d_ilfd = v(i)-v(ib)
    let r_1 = -1
    let r_7 = -1
    let l_1 = -1
    let l_4 = -1
    meas tran r_1 when v(xvco.ring1)=vhalf rise=1 td=3.5n
    meas tran r_7 when v(xvco.ring1)=vhalf rise=7 td=3.5n
    meas tran l_1 when d_ilfd=0 rise=1 td=3.5n
    meas tran l_4 when d_ilfd=0 rise=4 td=3.5n
    if r_7 le 0
      echo "FAIL ring stopped at range $r band $b vctrl $&v_end"
      quit 2
    end
    if l_4 le 0
      echo "FAIL divider not running at range $r band $b vctrl $&v_end"
      quit 2
    end
    meas tran i_ilfd avg i(vsup_ilfd) from=$&l_1 to=$&l_4
    let f_ring = 6/(r_7-r_1)
    let f_half = f_ring/2
    let f_ilfd = 3/(l_4-l_1)
    let err    = (f_ilfd/f_half-1)*100
    let p_mw   = -i_ilfd*v(vdd_ilfd)[0]*1e3
    echo "$r $b $&v_end $&f_ring $&f_half $&f_ilfd $&err $&p_mw"
    if err lt $err_min
      set err_min = "$&err"
      set worst_r = $r
      set worst_b = $b
      set worst_v = "$&v_end"
      set worst_f = "$&f_ilfd"
    end
    if err gt $err_max
      set err_max = "$&err"
    end
    destroy all
  end
end
echo "track_err_min_pct = $err_min"
echo "track_err_max_pct = $err_max"
echo "worst tracking: range $worst_r band $worst_b vctrl $worst_v, free-running $worst_f Hz"
if $err_min lt -0.7
  echo "FAIL tracking error below -0.7 %"
  let n_fail = $failed + 1
  set failed = "$&n_fail"
end
if $err_max gt 9
  echo "FAIL tracking error above 9 %"
  let n_fail = $failed + 1
  set failed = "$&n_fail"
end

* ---- lock edges against the divider's own frequency -----------------------
* The bench clock runs at twice the free-running divider times (1 + offset)
* at the worst tracking case. Each edge is bisected between an offset that
* locks and one that does not, seven times upwards from +14 % and six times
* downwards from -36 %, to about 0.1 and 0.6 %. Side 0 is the run at the
* free-running frequency, 1 the upper edge and 2 the lower.
alterparam range = $worst_r
alterparam band = $worst_b
alterparam band_ring = $worst_b
alterparam vc = $worst_v
alterparam inject = 0
alterparam stimulus = 1
echo "offset_pct f_inj_hz f_ilfd_hz slip_deg locked"
set in_lo = 0
set in_hi = 0
set out_lo = -36
set out_hi = 14
foreach side 0 1 1 1 1 1 1 1 2 2 2 2 2 2
  if $side eq 0
    let offset = 0
  end
  if $side eq 1
    let offset = ($in_hi+$out_hi)/2
  end
  if $side eq 2
    let offset = ($in_lo+$out_lo)/2
  end
  let f_stim = 2*$worst_f*(1+offset/100)
  let t_end = 4.2e-9+12/f_stim
  alterparam f_inj = $&f_stim
  save v(i) v(ib)
  reset
  tran 2p $&t_end 0 2p
  let d_ilfd = v(i)-v(ib)
  let l_1 = -1
  let l_6 = -1
  meas tran l_1 when d_ilfd=0 rise=1 td=4n
  meas tran l_6 when d_ilfd=0 rise=6 td=4n
  if l_6 le 0
    echo "FAIL divider not running with the bench clock at $&offset %"
    quit 2
  end
  let per    = (l_6-l_1)/5
  let f_ilfd = 1/per
  let slip   = ((l_6-l_1)-10/f_stim)/per*360
  let locked = abs(slip) lt 3
  echo "$&offset $&f_stim $&f_ilfd $&slip $&locked"
  if $side eq 0
    if locked eq 0
      echo "FAIL divider not locked at its own free-running frequency"
      quit 1
    end
  else
    if $side eq 1
      if locked
        set in_hi = "$&offset"
      else
        set out_hi = "$&offset"
      end
    else
      if locked
        set in_lo = "$&offset"
      else
        set out_lo = "$&offset"
      end
    end
  end
  destroy all
end
echo "lock_edge_low_pct = $in_lo"
echo "lock_edge_high_pct = $in_hi"

* ---- margins --------------------------------------------------------------
* The edges are taken to hold as fractions of the divider's own frequency
* in every band, so the upper margin follows from the lowest tracking error
* and the lower margin from the highest.
let m_hi = ((1+$err_min/100)*(1+$in_hi/100)-1)*100
let m_lo = (1-(1+$err_max/100)*(1+$in_lo/100))*100
echo "margin_low_pct = $&m_lo"
echo "margin_high_pct = $&m_hi"
if m_lo lt 3
  echo "FAIL lower margin under 3 %"
  let n_fail = $failed + 1
  set failed = "$&n_fail"
end
if m_hi lt 3
  echo "FAIL upper margin under 3 %"
  let n_fail = $failed + 1
  set failed = "$&n_fail"
end

if $failed gt 0
  echo "FAIL $failed checks failed"
  quit 1
end
quit 0
.endc

.end
