ilfd tracking and lock against the ring (from the repository root: ngspice -b benches/ilfd_lock.sp, OSDI .spiceinit; other corners edit the three corner lines)
* ==============================================================================
*  ilfd_lock.sp - divide-by-2 tracking, lock and lock edges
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

* The ring takes its own band code, so that its frequency can be stepped
* across the divider's lock range. inject=0 holds both divider inputs low.
.param band=15 band_ring=15 range=3 vc=0.35 inject=0

* ------------------------------------------------------------------------------
*  Enable
* ------------------------------------------------------------------------------

* 15 ps source edge at 100 ps into two kit inverters
ven        en_src    0  pwl(0 0 100p 0 115p {vdd})

.include ilfd_circuit.inc

* ------------------------------------------------------------------------------
*  Measurements
* ------------------------------------------------------------------------------

* Figures are taken after 4 ns, once the divider's supply vtop has settled.
* Free-running frequencies count six ring periods at ring1 and three
* divider periods of i - ib, which fit the 2.5 ns window in band 0. Lock is
* a phase slip under 3 degrees between five output periods and ten
* injection periods. Each result is preset to -1 before its measure, so a failed
* measure is caught instead of reusing an older value.

.control
set num_threads=1

* 3 runs tracking and lock edges at all three ranges picked, 1 at the middle
* one only.
* Results that outlive a run are shell variables, because each run's
* vectors are destroyed with it.
set n_range = 3

let vhalf = 0.2
set failed = 0

* ---- ring at range 3, band 15, for the range pick ---------------------------
save v(xvco.ring1) v(i) v(ib) v(q) v(qb) v(dinj_p) i(vsup_ilfd) v(vdd_ilfd)
reset
tran 2p 6.5n 0 2p
let r_1  = -1
let r_11 = -1
meas tran r_1  when v(xvco.ring1)=vhalf rise=1 td=4n
meas tran r_11 when v(xvco.ring1)=vhalf rise=11 td=4n
if r_11 le 0
  echo "FAIL ring not running at range 3, band 15"
  quit 2
end
let f_r3 = 10/(r_11-r_1)
echo "ring_range3_band15_ghz = $&f_r3"

* The stage current is 7 + 2*range units, so the range that puts band 15
* nearest each target (4.8, 5.6 and 6.4 GHz at the ring) follows from the
* range 3 figure.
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
destroy all

* ---- free-running tracking against half the ring ---------------------------
echo "range band vctrl f_ring_hz half_ring_hz f_ilfd_hz track_err_pct p_ilfd_mw"
set worst_lo = 100
set worst_hi = -100
set ranges = ( $pick0 $pick1 $pick2 )
if $n_range eq 1
  set ranges = ( $pick1 )
end
foreach r $ranges
  foreach b 0 15 31
    foreach v 0.25 0.45
      alterparam range = $r
      alterparam band = $b
      alterparam band_ring = $b
      alterparam vc = $v
      alterparam inject = 0
      reset
      tran 2p 6.5n 0 2p
      let d_ilfd = v(i)-v(ib)
      let r_1  = -1
      let r_7  = -1
      let l_1  = -1
      let l_4  = -1
      meas tran r_1  when v(xvco.ring1)=vhalf rise=1 td=4n
      meas tran r_7  when v(xvco.ring1)=vhalf rise=7 td=4n
      meas tran l_1  when d_ilfd=0 rise=1 td=4n
      meas tran l_4  when d_ilfd=0 rise=4 td=4n
      if r_7 le 0
        echo "FAIL ring stopped at range $r band $b vctrl $v"
        let n_fail = $failed + 1
        set failed = "$&n_fail"
      else
        if l_4 le 0
          echo "FAIL divider not running at range $r band $b vctrl $v"
          let n_fail = $failed + 1
          set failed = "$&n_fail"
        else
          meas tran i_ilfd avg i(vsup_ilfd) from=$&l_1 to=$&l_4
          let f_ring = 6/(r_7-r_1)
          let f_half = f_ring/2
          let f_ilfd = 3/(l_4-l_1)
          let err    = (f_ilfd/f_half-1)*100
          let p_mw   = -i_ilfd*v(vdd_ilfd)[0]*1e3
          echo "$r $b $v $&f_ring $&f_half $&f_ilfd $&err $&p_mw"
          if err lt $worst_lo
            set worst_lo = "$&err"
          end
          if err gt $worst_hi
            set worst_hi = "$&err"
          end
        end
      end
      destroy all
    end
  end
end
echo "track_err_min_pct = $worst_lo"
echo "track_err_max_pct = $worst_hi"

* ---- lock to the ring and lock edges, band 15, every range picked --------
* The divider stays at band 15 while the ring steps one band at a time to
* each side from four bands out (about 10 %), until the divider no longer
* locks. Edges are given as the ring frequency against its band 15
* frequency, and the narrowest edges over the ranges are judged.
set worst_edge_lo = -100
set worst_edge_hi = 100
foreach r $ranges
  alterparam range = $r
  alterparam band = 15
  alterparam vc = 0.35
  alterparam inject = 1
  set f_centre = 0
  set edge_lo = 0
  set edge_hi = 0
  echo "range $r: band_ring f_ring_hz step_pct f_ilfd_hz slip_deg locked"
  foreach br 15 11 10 9 8 7 6 5 4 3 19 20 21 22 23 24 25 26 27
    set go = 1
    if $br lt 15
      set go = $open_lo
    end
    if $br gt 15
      set go = $open_hi
    end
    if $br eq 15
      set open_lo = 1
      set open_hi = 1
    end
    if $go
      alterparam band_ring = $br
      reset
      tran 2p 7.5n 0 2p
      let d_ilfd  = v(i)-v(ib)
      let d_ilfdq = v(q)-v(qb)
      let l_1  = -1
      let l_6  = -1
      let q_1  = -1
      let j_1  = -1
      let j_11 = -1
      meas tran l_1  when d_ilfd=0 rise=1 td=4n
      meas tran l_6  when d_ilfd=0 rise=6 td=4n
      meas tran q_1  when d_ilfdq=0 rise=1 td=4n
      meas tran j_1  when v(dinj_p)=0.35 rise=1 td=$&l_1
      meas tran j_11 when v(dinj_p)=0.35 rise=11 td=$&l_1
      if l_1 le 0
        echo "FAIL divider not running at range $r with the ring at band $br"
        quit 2
      end
      if j_11 le 0
        echo "FAIL no injection from the ring at range $r, band $br"
        quit 2
      end
      let f_ring = 10/(j_11-j_1)
      let per    = (l_6-l_1)/5
      let f_ilfd = 1/per
      let slip   = ((l_6-l_1)-(j_11-j_1))/per*360
      let locked = (abs(slip) lt 3) & (l_6 gt 0)
      if $br eq 15
        set f_centre = "$&f_ring"
        let ph_q = (q_1-l_1)/per*360
        let ph_q = ph_q-360*floor(ph_q/360)
        meas tran i_ilfd avg i(vsup_ilfd) from=$&l_1 to=$&l_6
        let p_lock = -i_ilfd*v(vdd_ilfd)[0]*1e3
        echo "range $r: lock_slip_deg = $&slip"
        echo "range $r: lock_phase_q_deg = $&ph_q"
        echo "range $r: lock_power_mw = $&p_lock"
        if locked eq 0
          echo "FAIL divider not locked to the ring at range $r, band 15"
          quit 1
        end
      else
        let f_c    = $f_centre
        let offset = (f_ring/f_c-1)*100
        echo "$br $&f_ring $&offset $&f_ilfd $&slip $&locked"
        if locked
          if $br lt 15
            set edge_lo = "$&offset"
          else
            set edge_hi = "$&offset"
          end
        else
          if $br lt 15
            set open_lo = 0
          else
            set open_hi = 0
          end
        end
      end
      destroy all
    end
  end
  echo "range $r: lock_edge_low_pct = $edge_lo"
  echo "range $r: lock_edge_high_pct = $edge_hi"
  if $edge_lo gt $worst_edge_lo
    set worst_edge_lo = "$edge_lo"
  end
  if $edge_hi lt $worst_edge_hi
    set worst_edge_hi = "$edge_hi"
  end
end
echo "lock_edge_low_pct = $worst_edge_lo"
echo "lock_edge_high_pct = $worst_edge_hi"
if $worst_edge_lo gt -12
  echo "FAIL lock range short of -12 %"
  let n_fail = $failed + 1
  set failed = "$&n_fail"
end
if $worst_edge_hi lt 12
  echo "FAIL lock range short of +12 %"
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
