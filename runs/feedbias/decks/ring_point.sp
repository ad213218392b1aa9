bias and ring at fixed codes and vctrl, one point (from the repository root: ngspice -b runs/feedbias/decks/ring_point.sp)
* ==============================================================================
*  ring_point.sp - ring frequency and feed at one code and temperature
* ==============================================================================

* Corner. For ss use 0.665, 1.2 and 7nm_SS.pm, for ff 0.735, 0.8 and
* 7nm_FF.pm. The drift runs set .temp to -40, 25 and 125 C at each corner,
* with range as the search picks it, band 15 and vctrl at mid-window.
* Seeded runs include netlists written by gieclk.mismatch.apply(text, seed,
* ["bias"]) and (text, seed, ["vco"]) in place of analog/.
.param vdd=0.7 wire_scale=1 res_scale=1 cap_scale=1
.param range=3 band=15
.temp 25
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include analog/bias.sp
.include analog/vco.sp

.options method=trap rshunt=1e9

.csparam vhalf={vdd/2}
.csparam vsup={vdd}

* ------------------------------------------------------------------------------
*  Supplies and codes
* ------------------------------------------------------------------------------

vsupply   vdd      0        {vdd}
vdriver   vdrv     0        {vdd}
vbyp      byp      0        0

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

Xbias     vdrv iring itail iunit vlo vhi
+         tap30 tap29 tap28 tap27 tap26 tap25 tap24 tap23 tap22 tap21 tap20 tap19 tap18 tap17 tap16 tap15 tap14 tap13 tap12 tap11 tap10 tap9 tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1
+         vdrv 0  bias
vm_ring   iring    iring_v  0
vm_tail   itail    ld_tail  0
Nld_tail  ld_tail  ld_tail  0     0    nmos_lvt  l=60n  nfin=4
vm_unit   iunit    ld_unit  0
Nld_unit  ld_unit  ld_unit  0     0    nmos_lvt  l=60n  nfin=2
Cw_iring  iring_v  0        {0.15f*wire_scale}

* ------------------------------------------------------------------------------
*  Control voltage and enable
* ------------------------------------------------------------------------------

vvctrl    vfilt    0        {0.5*vdd}
Rfilt     vfilt    vctrl    {6k*res_scale}
Cfilt     vctrl    0        {0.25p*cap_scale}

ven       en_src   0        pwl(0 0 50p 0 65p {vdd})
Ren       en_src   en_in    1k
Nen1_p    en_mid   en_in    vdrv  vdrv pmos_lvt  l=20n  nfin=2
Nen1_n    en_mid   en_in    0     0    nmos_lvt  l=20n  nfin=2
Nen2_p    en       en_mid   vdrv  vdrv pmos_lvt  l=20n  nfin=12
Nen2_n    en       en_mid   0     0    nmos_lvt  l=20n  nfin=12
Cw_en_mid en_mid   0        {0.15f*wire_scale}
Cw_en     en       0        {0.15f*wire_scale}

* ------------------------------------------------------------------------------
*  Ring and the divide-by-2's injection gates
* ------------------------------------------------------------------------------

Xvco      vctrl band4 band3 band2 band1 band0 range2 range1 range0 iring_v en byp inj_p inj_n
+         pfix ptune vdd 0 vco
Ninj_p    0        inj_p    0     0    nmos_lvt  l=20n  nfin=8
Ninj_n    0        inj_n    0     0    nmos_lvt  l=20n  nfin=8
Cwire_p   inj_p    0        {0.15f*wire_scale}
Cwire_n   inj_n    0        {0.15f*wire_scale}

* ------------------------------------------------------------------------------
*  Run
* ------------------------------------------------------------------------------

* The feed is read at the operating point with the ring still disabled,
* the ring over four inj_p periods after 1.4 ns. A point without a
* frequency exits with code 1.
.control
op
let iring_ua = 1e6*i(vm_ring)
let pbias_uw = -1e6*vsup*i(vdriver)
echo "iring_ua = $&iring_ua"
echo "pbias_uw = $&pbias_uw"

tran 2.5p 3.2n
let f_ghz = -1
meas tran per4 trig v(inj_p) val=vhalf td=1.4n rise=1 targ v(inj_p) val=vhalf td=1.4n rise=5
let f_ghz = 4/per4/1e9
echo "f_ring_ghz = $&f_ghz"
if f_ghz le 0
  echo "FAIL: no ring frequency"
  quit 1
end
quit 0
.endc

.end
