mmd_count - divider counts, p timing, fmax and standby; run from the repository root: ngspice -b benches/mmd_count.sp (OSDI .spiceinit), exits 1 on a failure
* ==============================================================================
*  mmd_count.sp - divider count, modulus change, fmax and standby
* ==============================================================================

* ------------------------------------------------------------------------------
*  Corner
* ------------------------------------------------------------------------------
* corner 0 is tt 0.70 V 25 C, 1 is ss 0.665 V 125 C, 2 is ff 0.735 V -40 C.
* Edit the value below to run another corner.
.param corner=0
.if (corner == 1)
.include /opt/pdk/asap7/models/ngspice/7nm_SS.pm
.elseif (corner == 2)
.include /opt/pdk/asap7/models/ngspice/7nm_FF.pm
.else
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.endif
.param vdd={corner == 1 ? 0.665 : corner == 2 ? 0.735 : 0.7}
.param temp_c={corner == 1 ? 125 : corner == 2 ? -40 : 25}
.param res_scale={corner == 1 ? 1.2 : corner == 2 ? 0.8 : 1}
.param cap_scale={res_scale}
.param wire_scale=1
.temp {temp_c}
.options method=trap

.include analog/mmd.sp

* The ff corner at -40 C leaves stack nodes with leakage below gmin, and the
* operating point then returns NaN. A 1 Gohm shunt on every node fixes it.
.options rshunt=1e9

.param fin=3.52g
.param tedge=15p
.param toff=1
.csparam vhalf={vdd/2}
.csparam vlow={0.1*vdd}
.csparam vhigh={0.9*vdd}
.csparam vsup={vdd}

* ------------------------------------------------------------------------------
*  Modulus sequence
* ------------------------------------------------------------------------------
* The word starts at 8. From fdiv rising edge E0 (time tstart) on, p takes
* the next word dswitch after every fdiv rising edge, as the MASH would
* (33 ps at the source is about 50 ps at the pins, through the drivers):
* 15 9 14 10 13 11 12 8. Every step toggles p2 and most toggle all bits.
* Switch j comes dswitch after edge E(j-1), so s(j+1) = s(j) + m(j-1)/fin.
* The cycle from E(j) to E(j+1) must count word j: 8 15 9 14 10 13 11 12 8.

.param tstart=1
.param dswitch=33p
.param s1={tstart+dswitch}
.param s2={s1+8/fin}
.param s3={s2+15/fin}
.param s4={s3+9/fin}
.param s5={s4+14/fin}
.param s6={s5+10/fin}
.param s7={s6+13/fin}
.param s8={s7+11/fin}
.param hi={vdd}

* ------------------------------------------------------------------------------
*  Supplies and enable
* ------------------------------------------------------------------------------

Vdd      vdd      0  {vdd}
Vdd_mmd  vdd_mmd  0  {vdd}
Ven      en_src   0  pwl(0 0 0.2n 0 {0.2n+tedge} {vdd} {toff} {vdd} {toff+tedge} 0)

* ------------------------------------------------------------------------------
*  Clock: pulse source into a buffer inverter, about 15 ps edges
* ------------------------------------------------------------------------------
* nfin=4 into 2.5 fF of route gives 15 ps edges at tt, slower than the output
* buffer itself, to leave margin.

Vclk     clk_src  0  pulse(0 {vdd} 0.1n {tedge} {tedge} {0.5/fin-tedge} {1/fin})
Nck1_p   clk_m    clk_src  vdd  vdd  pmos_lvt  l=20n  nfin=2
Nck1_n   clk_m    clk_src  0    0    nmos_lvt  l=20n  nfin=2
Nck2_p   clk      clk_m    vdd  vdd  pmos_lvt  l=20n  nfin=4
Nck2_n   clk      clk_m    0    0    nmos_lvt  l=20n  nfin=4
Cw_clk   clk      0  {2.5f*wire_scale}

* ------------------------------------------------------------------------------
*  Modulus word and enable through two-inverter drivers
* ------------------------------------------------------------------------------
* The sources are inverted so that each driver pair gives the word itself.

Vp2  p2_src 0 pwl(0 0 {s1} 0  {s1+tedge} {hi} {s2} {hi} {s2+tedge} 0  {s3} 0  {s3+tedge} {hi} {s4} {hi} {s4+tedge} 0  {s5} 0  {s5+tedge} {hi} {s6} {hi} {s6+tedge} 0  {s7} 0  {s7+tedge} {hi} {s8} {hi} {s8+tedge} 0)
Vp1  p1_src 0 pwl(0 0 {s1} 0  {s1+tedge} {hi} {s2} {hi} {s2+tedge} 0  {s3} 0  {s3+tedge} {hi} {s4} {hi} {s4+tedge} {hi} {s5} {hi} {s5+tedge} 0  {s6} 0  {s6+tedge} {hi} {s7} {hi} {s7+tedge} 0  {s8} 0  {s8+tedge} 0)
Vp0  p0_src 0 pwl(0 0 {s1} 0  {s1+tedge} {hi} {s2} {hi} {s2+tedge} {hi} {s3} {hi} {s3+tedge} 0  {s4} 0  {s4+tedge} 0  {s5} 0  {s5+tedge} {hi} {s6} {hi} {s6+tedge} {hi} {s7} {hi} {s7+tedge} 0  {s8} 0  {s8+tedge} 0)

Np2a_p   p2_m     p2_src   vdd  vdd  pmos_lvt  l=20n  nfin=1
Np2a_n   p2_m     p2_src   0    0    nmos_lvt  l=20n  nfin=1
Np2b_p   p2       p2_m     vdd  vdd  pmos_lvt  l=20n  nfin=2
Np2b_n   p2       p2_m     0    0    nmos_lvt  l=20n  nfin=2
Np1a_p   p1_m     p1_src   vdd  vdd  pmos_lvt  l=20n  nfin=1
Np1a_n   p1_m     p1_src   0    0    nmos_lvt  l=20n  nfin=1
Np1b_p   p1       p1_m     vdd  vdd  pmos_lvt  l=20n  nfin=2
Np1b_n   p1       p1_m     0    0    nmos_lvt  l=20n  nfin=2
Np0a_p   p0_m     p0_src   vdd  vdd  pmos_lvt  l=20n  nfin=1
Np0a_n   p0_m     p0_src   0    0    nmos_lvt  l=20n  nfin=1
Np0b_p   p0       p0_m     vdd  vdd  pmos_lvt  l=20n  nfin=2
Np0b_n   p0       p0_m     0    0    nmos_lvt  l=20n  nfin=2
Nena_p   en_m     en_src   vdd  vdd  pmos_lvt  l=20n  nfin=1
Nena_n   en_m     en_src   0    0    nmos_lvt  l=20n  nfin=1
Nenb_p   en       en_m     vdd  vdd  pmos_lvt  l=20n  nfin=2
Nenb_n   en       en_m     0    0    nmos_lvt  l=20n  nfin=2
Cw_p2    p2       0  {0.5f*wire_scale}
Cw_p1    p1       0  {0.5f*wire_scale}
Cw_p0    p0       0  {0.5f*wire_scale}
Cw_en    en       0  {0.5f*wire_scale}

* ------------------------------------------------------------------------------
*  Divider and its load (PFD input and logic: nfin=2 inverter plus 1 fF)
* ------------------------------------------------------------------------------

Xmmd     clk p2 p1 p0 en fdiv vdd_mmd 0  mmd

Nld_p    fdiv_l   fdiv     vdd  vdd  pmos_lvt  l=20n  nfin=2
Nld_n    fdiv_l   fdiv     0    0    nmos_lvt  l=20n  nfin=2
Cld      fdiv     0  {1f*wire_scale}
Cld_l    fdiv_l   0  {0.5f*wire_scale}

.tran 1p 10n

.control
set wr_singlescale
echo mmd_count: clk cycles between fdiv rising edges > mmd_count.txt
* Vectors made before the first run live in the const plot and survive
* every later run, so all of them are declared here.
compose expect values 8 15 9 14 10 13 11 12 8
let counts = vector(9)
let fmax_ok = 0
let lowfail = 0
let first = 1
let fin_v = 0
let tper = 0
let tfind = 0
let tstop = 0
let tbefore = 0
let e0 = 0
let e1 = 0
let lat = 0
let k = 0
let r1 = 0
let r2 = 0
let tp = 0
let bad = 0
let bad2 = 0
let ta = 0
let ta_ps = 0
let tclk = 0
let tcf_ps = 0
let tw = 0
let tw_clk = 0
let trf = 0
let trf_ps = 0
let tck = 0
let tck_ps = 0
let idd = 0
let p_uw = 0
let dsw = 0
let fmax_off = 0
let fend = 0
let ion = 0
let ioff = 0
let ion_ua = 0
let ioff_ua = 0
let fails = 0

* ---- sweep: find E0 with the word held at 8, then run the sequence ----
foreach fghz 3.52 2.4 4.5 5.5 6.5 8.0 10.0 12.0 14.0
  let fin_v = $fghz*1e9
  let tper = 1/fin_v
  alterparam fin = $&fin_v
  alterparam tstart = 1
  alterparam toff = 1
  reset
  let tfind = 28*tper + 0.3e-9
  tran 1p $&tfind
  let e0 = -1
  let e1 = -1
  meas tran e1 when v(fdiv)=$&vhalf rise=1
  meas tran e0 when v(fdiv)=$&vhalf rise=2
  let lat = (e1 - 0.2e-9)*fin_v
  alterparam tstart = $&e0
  reset
  let tstop = e0 + 104*tper
  tran 1p $&tstop
  let k = 0
  let bad = 0
  while k < 9
    let r1 = k + 2
    let r2 = k + 3
    let tp = -1
    meas tran tp trig v(fdiv) val=$&vhalf rise=$&r1 targ v(fdiv) val=$&vhalf rise=$&r2
    let counts[k] = tp*fin_v
    if abs(counts[k] - expect[k]) > 0.25
      let bad = bad + 1
    end
    let k = k + 1
  end
  if bad > 0
    echo $fghz GHz counts $&counts FAIL >> mmd_count.txt
    if fin_v < 3.6e9
      let lowfail = 1
    end
  else
    echo $fghz GHz counts $&counts ok >> mmd_count.txt
    if fin_v > fmax_ok*1e9
      let fmax_ok = $fghz
    end
  end
  if first > 0
*   timing at 3.52 GHz
    let ta = -1
    let tclk = -1
    let tw = -1
    let trf = -1
    let idd = -1
    let tck = -1
    let tbefore = e0 - tper
    meas tran ta trig v(fdiv) val=$&vhalf rise=2 targ v(p2) val=$&vhalf rise=1
    meas tran tclk when v(clk)=$&vhalf rise=1 td=$&tbefore
    meas tran tw trig v(fdiv) val=$&vhalf rise=2 targ v(fdiv) val=$&vhalf fall=2
    meas tran trf trig v(fdiv) val=$&vlow rise=2 targ v(fdiv) val=$&vhigh rise=2
    meas tran idd avg i(Vdd_mmd) from=$&e0 to=$&tstop
    meas tran tck trig v(clk) val=$&vlow td=$&e0 rise=1 targ v(clk) val=$&vhigh td=$&e0 rise=1
    let ta_ps = ta*1e12
    let tcf_ps = (e0 - tclk)*1e12
    let tw_clk = tw*fin_v
    let trf_ps = trf*1e12
    let tck_ps = tck*1e12
    let p_uw = -idd*$&vsup*1e6
    echo expected counts $&expect >> mmd_count.txt
    echo p arrival after the fdiv edge $&ta_ps ps >> mmd_count.txt
    echo clk rising to fdiv rising $&tcf_ps ps >> mmd_count.txt
    echo fdiv high for $&tw_clk clk periods, rise 10-90 $&trf_ps ps >> mmd_count.txt
    echo clk rise 10-90 $&tck_ps ps >> mmd_count.txt
    echo clk cycles from en rising to the first fdiv edge $&lat >> mmd_count.txt
    echo supply power $&p_uw uW at $fghz GHz >> mmd_count.txt
    wrdata mmd_wave.txt v(clk) v(fdiv) v(p2) v(p1) v(p0)

*   p arriving 20 ps and 100 ps after the edge
    foreach dps 20 100
      let dsw = $dps*1e-12 - 17e-12
      alterparam dswitch = $&dsw
      reset
      tran 1p $&tstop
      let k = 0
      let bad2 = 0
      while k < 9
        let r1 = k + 2
        let r2 = k + 3
        let tp = -1
        meas tran tp trig v(fdiv) val=$&vhalf rise=$&r1 targ v(fdiv) val=$&vhalf rise=$&r2
        let counts[k] = tp*fin_v
        if abs(counts[k] - expect[k]) > 0.25
          let bad2 = bad2 + 1
        end
        let k = k + 1
      end
      let ta = -1
      meas tran ta trig v(fdiv) val=$&vhalf rise=2 targ v(p2) val=$&vhalf rise=1
      let ta_ps = ta*1e12
      if bad2 > 0
        echo p at $&ta_ps ps: counts $&counts FAIL >> mmd_count.txt
        let fails = fails + 1
      else
        echo p at $&ta_ps ps: counts $&counts ok >> mmd_count.txt
      end
    end
    alterparam dswitch = 33p

*   standby: en falls at 8 ns with clk running, word 8
    alterparam tstart = 1
    alterparam toff = 8n
    reset
    tran 1p 14n
    let fmax_off = -1
    let fend = -1
    let ion = -1
    let ioff = -1
    meas tran ion avg i(Vdd_mmd) from=4n to=7.5n
    meas tran fmax_off max v(fdiv) from=9n to=14n
    meas tran fend find v(fdiv) at=14n
    meas tran ioff avg i(Vdd_mmd) from=10n to=14n
    let ion_ua = -ion*1e6
    let ioff_ua = -ioff*1e6
    echo en low, clk running: fdiv max $&fmax_off V, at end $&fend V >> mmd_count.txt
    echo supply current on $&ion_ua uA, en low $&ioff_ua uA >> mmd_count.txt
    if (fmax_off < 0) | (fmax_off > vlow) | (ion < -0.5) | (ioff < -0.5)
      echo standby FAIL: fdiv not held low with en low, or a figure missing >> mmd_count.txt
      let fails = fails + 1
    end
    alterparam toff = 1
    let first = 0
  end
  if bad > 0
    if fin_v > 3.6e9
      break
    end
  end
end
if lowfail > 0
  let fmax_ok = 0
end
echo fmax_ghz $&fmax_ok >> mmd_count.txt

shell cat mmd_count.txt
if fmax_ok < 3.52
  echo FAIL: the divider misses a count at or below 3.52 GHz
  let fails = fails + 1
end
if fails > 0
  echo mmd_count: $&fails failures
  quit 1
end
echo mmd_count: pass
quit 0
.endc

.end
