vco range, band, window and temperature sweep from the bias block (from the repository root: ngspice -b benches/vco_band.sp)
* ==============================================================================
*  vco_band.sp - ring frequency over range, band and vctrl
* ==============================================================================

* Corner. For ss use 0.665, 1.2, 125 and 7nm_SS.pm, for ff 0.735, 0.8, -40
* and 7nm_FF.pm. tcorner and .temp must agree.
.param vdd=0.7 wire_scale=1 res_scale=1 cap_scale=1 tcorner=25
.temp 25
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include analog/bias.sp
.include analog/vco.sp

.options method=trap rshunt=1e9

* ------------------------------------------------------------------------------
*  Operating point under sweep
* ------------------------------------------------------------------------------

.param band=15 vc=0.35 range=3
.csparam vhalf={vdd/2}
.csparam vsup={vdd}
.csparam tcorner={tcorner}

* ------------------------------------------------------------------------------
*  Supplies
* ------------------------------------------------------------------------------

* vsupply feeds the vco alone so its current is the block current
vsupply   vdd      0        {vdd}
vdriver   vdrv     0        {vdd}

* ------------------------------------------------------------------------------
*  Band and range codes
* ------------------------------------------------------------------------------

vband4    band4    0        {vdd*(floor(band/16)-2*floor(band/32))}
vband3    band3    0        {vdd*(floor(band/8)-2*floor(band/16))}
vband2    band2    0        {vdd*(floor(band/4)-2*floor(band/8))}
vband1    band1    0        {vdd*(floor(band/2)-2*floor(band/4))}
vband0    band0    0        {vdd*(floor(band)-2*floor(band/2))}

vrange2   range2   0        {vdd*(floor(range/4)-2*floor(range/8))}
vrange1   range1   0        {vdd*(floor(range/2)-2*floor(range/4))}
vrange0   range0   0        {vdd*(floor(range)-2*floor(range/2))}

* ------------------------------------------------------------------------------
*  Bias and its other loads
* ------------------------------------------------------------------------------

* diodes stand for the divide-by-2 input, the pump tails and the pump unit
Xbias     vdrv iring itail iunit vlo vhi
+         tap30 tap29 tap28 tap27 tap26 tap25 tap24 tap23 tap22 tap21 tap20 tap19 tap18 tap17 tap16 tap15 tap14 tap13 tap12 tap11 tap10 tap9 tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1
+         vdrv 0  bias
Nld_ilfd  iring_ilfd iring_ilfd 0 0  nmos_lvt  l=60n  nfin=8
Nld_tail  itail    itail    0     0    nmos_lvt  l=60n  nfin=4
Nld_unit  iunit    iunit    0     0    nmos_lvt  l=60n  nfin=2
Cw_iring  iring    0        {0.15f*wire_scale}

* ------------------------------------------------------------------------------
*  Control voltage
* ------------------------------------------------------------------------------

* seen through the loop filter output (R3, C3)
vvctrl    vfilt    0        {vc}
Rfilt     vfilt    vctrl    {6k*res_scale}
Cfilt     vctrl    0        {0.25p*cap_scale}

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
Cw_en_mid en_mid   0        {0.15f*wire_scale}
Cw_en     en       0        {0.15f*wire_scale}

* ------------------------------------------------------------------------------
*  Device under test
* ------------------------------------------------------------------------------

Xvco      vctrl band4 band3 band2 band1 band0 range2 range1 range0 iring en inj_p inj_n
+         vdd 0  vco

* ------------------------------------------------------------------------------
*  Divide-by-2 tail injection gates
* ------------------------------------------------------------------------------

Ninj_p    0        inj_p    0     0    nmos_lvt  l=20n  nfin=8
Ninj_n    0        inj_n    0     0    nmos_lvt  l=20n  nfin=8
Cwire_p   inj_p    0        {0.15f*wire_scale}
Cwire_n   inj_n    0        {0.15f*wire_scale}

* ------------------------------------------------------------------------------
*  Sweep
* ------------------------------------------------------------------------------

* Each point runs 3.2 ns and times four inj_p periods after 1.4 ns, once vring
* and the bank plates have settled. The search stage counts band 15 at
* mid-window in every range, and the second stage is built from its picks.
* A point without a frequency ends the run with exit code 1. Figures
* outside the ring rows end it with exit code 2 once the table is printed.

.control
let vlo_v  = 0.357*vsup
let vmid_v = 0.5*vsup
let vhi_v  = 0.643*vsup
set vlo  = "$&vlo_v"
set vmid = "$&vmid_v"
set vhi  = "$&vhi_v"
set tc   = "$&tcorner"
let bad  = 0

* search cases
set cr = ( 0 1 2 3 4 5 6 7 )
set cb = ( 15 15 15 15 15 15 15 15 )
set cv = ( $vmid $vmid $vmid $vmid $vmid $vmid $vmid $vmid )
set ct = ( $tc $tc $tc $tc $tc $tc $tc $tc )
set fr = ( )
let k = 1

echo "case range band vctrl temp f_ring_ghz p_mw vring_v swing_v"
foreach stage 1 2

  * ----------------------------------------------------------------------------
  *  Second-stage cases from the search
  * ----------------------------------------------------------------------------
  if $stage eq 2
    set picks = ( )
    foreach target 4.8 5.6 6.4
      let best = 0
      let best_err = 1e9
      let i = 1
      while i le 8
        let err = abs($fr[$&i] - $target)
        if err lt best_err
          let best_err = err
          let best = i - 1
        end
        let i = i + 1
      end
      echo "search for $target GHz ring picks range $&best"
      set picks = ( $picks "$&best" )
    end
    set rmid = $picks[2]

    * band and window ends of each distinct pick
    set added = ( )
    foreach r $picks
      let seen = 0
      foreach q $added
        if $q eq $r
          let seen = 1
        end
      end
      if seen eq 0
        set added = ( $added $r )
        foreach b 0 31
          foreach v $vlo $vhi
            set cr = ( $cr $r )
            set cb = ( $cb $b )
            set cv = ( $cv $v )
            set ct = ( $ct $tc )
          end
        end
      end
    end

    * carry and fast-end bands of the middle pick, end ranges at band 15
    foreach b 15 16 30
      foreach v $vlo $vhi
        set cr = ( $cr $rmid )
        set cb = ( $cb $b )
        set cv = ( $cv $v )
        set ct = ( $ct $tc )
      end
    end
    foreach r 0 7
      foreach v $vlo $vhi
        set cr = ( $cr $r )
        set cb = ( $cb 15 )
        set cv = ( $cv $v )
        set ct = ( $ct $tc )
      end
    end

    * drift at fixed codes and vctrl, and coverage at both temperature ends
    foreach t -40 -15 25 100 125
      set cr = ( $cr $rmid )
      set cb = ( $cb 15 )
      set cv = ( $cv $vmid )
      set ct = ( $ct $t )
    end
    foreach t -40 125
      set cr = ( $cr $rmid $rmid )
      set cb = ( $cb 0 31 )
      set cv = ( $cv $vlo $vhi )
      set ct = ( $ct $t $t )
    end
  end

  * ----------------------------------------------------------------------------
  *  Run pending cases
  * ----------------------------------------------------------------------------
  let n = $#cr
  while k le n
    alterparam range = $cr[$&k]
    alterparam band = $cb[$&k]
    alterparam vc = $cv[$&k]
    reset
    option temp=$ct[$&k]
    tran 2.5p 3.2n
    let f_ghz = -1
    let p_mw = -1
    meas tran per4 trig v(inj_p) val=vhalf td=1.4n rise=1 targ v(inj_p) val=vhalf td=1.4n rise=5
    let f_ghz = 4/per4/1e9

    * A point may stop on its first step after many resets. It is run once
    * more at a 1 ps step before it counts as a failure.
    if f_ghz le 0
      destroy all
      reset
      option temp=$ct[$&k]
      tran 1p 3.2n
      let f_ghz = -1
      let p_mw = -1
      meas tran per4 trig v(inj_p) val=vhalf td=1.4n rise=1 targ v(inj_p) val=vhalf td=1.4n rise=5
    end
    meas tran i_avg avg i(vsupply) from=1.4n to=3.2n
    meas tran vr avg v(xvco.vring) from=1.4n to=3.2n
    meas tran v_hi max v(xvco.ring1) from=1.4n to=3.2n
    meas tran v_lo min v(xvco.ring1) from=1.4n to=3.2n
    let f_ghz = 4/per4/1e9
    let p_mw = -i_avg*vsup*1e3
    let swing = v_hi-v_lo
    echo "$&k $cr[$&k] $cb[$&k] $cv[$&k] $ct[$&k] $&f_ghz $&p_mw $&vr $&swing"
    if f_ghz le 0
      echo "FAIL: no ring frequency in case $&k (stalled ring or simulator stop)"
      quit 1
    end
    set fr = ( $fr "$&f_ghz" )
    destroy all
    let k = k + 1
  end
end

* ------------------------------------------------------------------------------
*  Figures
* ------------------------------------------------------------------------------

* lookups scan the case lists; a missing case is a failure
let n = $#cr
echo
echo "figure range band value"

* coverage of the middle pick
set tcover = ( -40 125 )
if $tc ne -40
  if $tc ne 125
    set tcover = ( $tc -40 125 )
  end
end
foreach t $tcover
  let f0 = -1
  let f31 = -1
  let i = 1
  while i le n
    if $cr[$&i] eq $rmid
      if $ct[$&i] eq $t
        if $cb[$&i] eq 0
          if abs($cv[$&i] - $vlo) lt 1e-6
            let f0 = $fr[$&i]
          end
        end
        if $cb[$&i] eq 31
          if abs($cv[$&i] - $vhi) lt 1e-6
            let f31 = $fr[$&i]
          end
        end
      end
    end
    let i = i + 1
  end
  echo "f_band0_vlo_ghz_at_$t $rmid 0 $&f0"
  echo "f_band31_vhi_ghz_at_$t $rmid 31 $&f31"
  if f0 lt 0
    let bad = bad + 1
  end
  if f31 lt 0
    let bad = bad + 1
  end
  if f0 gt 4.76
    echo "MISS: band 0 at the window bottom is above 4.76 GHz at $t C"
    let bad = bad + 1
  end
  if f31 lt 6.4
    echo "MISS: band 31 at the window top is below 6.4 GHz at $t C"
    let bad = bad + 1
  end
end

* gain over the window and band overlap
let i = 1
while i le n
  if abs($cv[$&i] - $vlo) lt 1e-6
    let j = 1
    while j le n
      if abs($cv[$&j] - $vhi) lt 1e-6
        if $cr[$&j] eq $cr[$&i]
          if $cb[$&j] eq $cb[$&i]
            if $ct[$&j] eq $ct[$&i]
              let flo = $fr[$&i]
              let fhi = $fr[$&j]
              let kvf = 100*(fhi-flo)/((fhi+flo)/2)/(vhi_v-vlo_v)
              let kout = (fhi-flo)/2/(vhi_v-vlo_v)
              echo "kvco_over_f_pct_per_v $cr[$&i] $cb[$&i] $&kvf (at $ct[$&i] C)"
              echo "kvco_out_ghz_per_v $cr[$&i] $cb[$&i] $&kout (at $ct[$&i] C)"
              if kvf lt 21
                echo "MISS: Kvco/f under 21 %/V"
                let bad = bad + 1
              end
              if kvf gt 54
                echo "MISS: Kvco/f over 54 %/V"
                let bad = bad + 1
              end
              * output gain is held only where the output is in use
              let fmid = (fhi+flo)/2
              if fmid ge 4.76
                if fmid le 6.4
                  if kout lt 0.64
                    echo "MISS: output gain under 0.64 GHz/V"
                    let bad = bad + 1
                  end
                  if kout gt 1.4
                    echo "MISS: output gain over 1.4 GHz/V"
                    let bad = bad + 1
                  end
                end
              end
            end
          end
          if $cr[$&j] eq $cr[$&i]
            if $cb[$&j] eq $cb[$&i] - 1
              if $ct[$&j] eq $ct[$&i]
                let ovl = 100*($fr[$&j]/$fr[$&i] - 1)
                echo "overlap_pct $cr[$&i] $cb[$&j]/$cb[$&i] $&ovl"
                if ovl lt 0.5
                  echo "MISS: bands overlap by under 0.5 %"
                  let bad = bad + 1
                end
              end
            end
          end
        end
      end
      let j = j + 1
    end
  end
  let i = i + 1
end

* drift per 25 C between neighbouring temperatures
set tlist = ( -40 -15 25 100 125 )
let fprev = -1
let tprev = 0
let drift_max = 0
foreach t $tlist
  let ft = -1
  let i = 1
  while i le n
    if $cr[$&i] eq $rmid
      if $cb[$&i] eq 15
        if abs($cv[$&i] - $vmid) lt 1e-6
          if $ct[$&i] eq $t
            let ft = $fr[$&i]
          end
        end
      end
    end
    let i = i + 1
  end
  echo "f_band15_vmid_ghz_at_$t $rmid 15 $&ft"
  if ft lt 0
    let bad = bad + 1
  end
  if fprev gt 0
    let slope = 100*abs(ft/fprev - 1)*25/($t - tprev)
    if slope gt drift_max
      let drift_max = slope
    end
  end
  let fprev = ft
  let tprev = $t
end
echo "drift_pct_per_25c $rmid 15 $&drift_max"
if drift_max gt 1.5
  echo "MISS: drift over 1.5 % per 25 C"
  let bad = bad + 1
end

if bad gt 0
  echo "vco_band: $&bad figures missed"
  quit 2
end
echo "vco_band: every figure met"
quit 0
.endc

.end
