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
