bias start-up from a slow supply ramp (from the repository root: ngspice -b benches/bias_startup.sp)
* ==============================================================================
*  bias_startup.sp - constant-gm core start-up on a supply ramp
* ==============================================================================

* Corner. For ff use 0.735, 0.8, -40 and 7nm_FF.pm, for tt 0.7, 1, 25 and
* 7nm_TT.pm.
.param vdd=0.665 wire_scale=1 res_scale=1.2 cap_scale=1.2
.temp 125
.include /opt/pdk/asap7/models/ngspice/7nm_SS.pm
.include analog/bias.sp

.options method=trap rshunt=1e9

.param tramp=10u
.csparam vsup={vdd}
.csparam res_scale_v={res_scale}

* ------------------------------------------------------------------------------
*  Supply ramp and enable
* ------------------------------------------------------------------------------

* The block and its enable driver share the ramp, so en rises with vdd and
* the core never sees a clean enable edge.
vsupply   vdd      0        pwl(0 0 {tramp} {vdd})
Nen1_p    en_mid   vdd      vdd   vdd  pmos_lvt  l=20n  nfin=2
Nen1_n    en_mid   vdd      0     0    nmos_lvt  l=20n  nfin=2
Nen2_p    en       en_mid   vdd   vdd  pmos_lvt  l=20n  nfin=4
Nen2_n    en       en_mid   0     0    nmos_lvt  l=20n  nfin=4
Cw_en_mid en_mid   0        {0.15f*wire_scale}
Cw_en     en       0        {0.15f*wire_scale}

* ------------------------------------------------------------------------------
*  Device under test and its loads
* ------------------------------------------------------------------------------

* diodes stand for the ring and divide-by-2 inputs, pump tails and pump unit
Xbias     en iring_vco itail iunit vlo vhi
+         tap30 tap29 tap28 tap27 tap26 tap25 tap24 tap23 tap22 tap21 tap20 tap19 tap18 tap17 tap16 tap15 tap14 tap13 tap12 tap11 tap10 tap9 tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1
+         vdd 0  bias
vm_ring   iring_vco ld_ring 0
Nld_ring  ld_ring  ld_ring  0     0    nmos_lvt  l=60n  nfin=8
Nld_ilfd  iring_ilfd iring_ilfd 0 0    nmos_lvt  l=60n  nfin=8
vm_tail   itail    ld_tail  0
Nld_tail  ld_tail  ld_tail  0     0    nmos_lvt  l=60n  nfin=4
vm_unit   iunit    ld_unit  0
Nld_unit  ld_unit  ld_unit  0     0    nmos_lvt  l=60n  nfin=2

* ------------------------------------------------------------------------------
*  Ramp and checks
* ------------------------------------------------------------------------------

* The core counts as started when itail is within 30 % of 10 uA and iring
* within 30 % of 50 uA scaled by the corner's VDD/R, 2 us after the ramp
* ends. Anything else, a stopped run included, exits with code 1.

.control
tran 2n 12u
let i_tail_ua = -1
let i_ring_ua = -1
let i_unit_ua = -1
let t_up_us   = -1
meas tran i_tail avg i(vm_tail) from=11.5u to=12u
meas tran i_ring avg i(vm_ring) from=11.5u to=12u
meas tran i_unit avg i(vm_unit) from=11.5u to=12u
meas tran t_up when i(vm_tail)=5u rise=1
let i_tail_ua = i_tail*1e6
let i_ring_ua = i_ring*1e6
let i_unit_ua = i_unit*1e6
let t_up_us   = t_up*1e6
let ring_nom  = 50*vsup/0.7/res_scale_v
echo "itail_ua $&i_tail_ua"
echo "iring_ua $&i_ring_ua"
echo "iunit_ua $&i_unit_ua"
echo "itail_half_at_us $&t_up_us"
let bad = 0
if i_tail_ua lt 7
  let bad = 1
end
if i_tail_ua gt 13
  let bad = 1
end
if i_ring_ua lt 0.7*ring_nom
  let bad = 1
end
if i_ring_ua gt 1.3*ring_nom
  let bad = 1
end
if t_up_us lt 0
  let bad = 1
end
if bad gt 0
  echo "FAIL: bias core did not start"
  quit 1
end
echo "bias_startup: started"
quit 0
.endc

.end
