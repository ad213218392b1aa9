bias output noise at iring (from the repository root: ngspice -b runs/feedbias/decks/feed_noise.sp)
* ==============================================================================
*  feed_noise.sp - relative current noise of the bias at iring
* ==============================================================================

* Corner. For ss use 0.665, 1.2, 125 and 7nm_SS.pm, for ff 0.735, 0.8, -40
* and 7nm_FF.pm.
.param vdd=0.7 wire_scale=1 res_scale=1 cap_scale=1
.temp 25
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include analog/bias.sp

* KLU breaks .noise, so the default solver stays
.options rshunt=1e9

* ------------------------------------------------------------------------------
*  Bias and loads
* ------------------------------------------------------------------------------

* iring into a copy of the ring's 8-fin input diode through a zero-volt
* source, whose current reaches the output through 1 V/A
vdd       vdd      0        {vdd}
Xbias     vdd iring itail iunit vlo vhi
+         tap30 tap29 tap28 tap27 tap26 tap25 tap24 tap23 tap22 tap21 tap20 tap19 tap18 tap17 tap16 tap15 tap14 tap13 tap12 tap11 tap10 tap9 tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1
+         vdd 0  bias
Vsense    iring    ld       0
Nld       ld       ld       0     0    nmos_lvt  l=60n  nfin=8
Cw_ld     ld       0        {0.15f*wire_scale}
Nld_tail  itail    itail    0     0    nmos_lvt  l=60n  nfin=4
Nld_unit  iunit    iunit    0     0    nmos_lvt  l=60n  nfin=2
Hsense    sense    0        Vsense 1

* .noise needs an input; this one drives nothing
Vin       nin      0        dc 0 ac 1
Rin       nin      0        1k

* ------------------------------------------------------------------------------
*  Run
* ------------------------------------------------------------------------------

* measure does not take a noise plot, so the densities are read by index
* from a linear sweep in 100 kHz steps (100 kHz, 1 MHz and 3 MHz are points
* 0, 9 and 29). Anything short of three positive densities exits with 1.
.control
op
let idc = abs(i(Vsense))
set idc_a = "$&idc"
let iring_ua = 1e6*idc
echo "iring_ua = $&iring_ua"
noise v(sense) Vin lin 31 100k 3.1Meg
setplot noise1
set ok = 0
if length(onoise_spectrum) eq 31
  let rel_100k = onoise_spectrum[0]/$idc_a
  let rel_1m = onoise_spectrum[9]/$idc_a
  let rel_3m = onoise_spectrum[29]/$idc_a
  echo "relative_noise_100k = $&rel_100k"
  echo "relative_noise_1m = $&rel_1m"
  echo "relative_noise_3m = $&rel_3m"
  if rel_100k gt 0
    if rel_1m gt 0
      if rel_3m gt 0
        set ok = 1
      end
    end
  end
end
if $ok eq 1
  quit 0
end
echo "FAIL: the noise densities were not read"
quit 1
.endc

.end
