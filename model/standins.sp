* ==============================================================================
*  standins.sp - behavioural stand-ins for closing the loop
* ==============================================================================
* Each subcircuit has the ports of the transistor block of the same name and is
* included in its place, one block at a time, while a loop is brought up.

* ------------------------------------------------------------------------------
*  Pump, precharge and comparators
* ------------------------------------------------------------------------------
.subckt chargepump up upb dn dnb icp4 icp3 icp2 icp1 icp0 iunit vp vc1 vctrl
+ pre_en pre_lvl cmp_clk cmp_ref vlo vhi win_hi win_lo cmp_out en vdd vss
.param half = {vdd/2}
Bicp  icp  vss v = {1.25u} * (12 + 16*(v(icp4) > half) + 8*(v(icp3) > half) + 4*(v(icp2) > half)
+                                 + 2*(v(icp1) > half) + (v(icp0) > half)) * (v(en) > half)
Bup   vss  vp  i = v(icp) * 0.5 * (1 + tanh(40 * (v(up) - half)))
Bdn   vp   vss i = v(icp) * 0.5 * (1 + tanh(40 * (v(dn) - half)))
Bpre1 vp   vss i = (v(vp) - v(pre_lvl)) / 200 * 0.5 * (1 + tanh(40 * (v(pre_en) - half)))
Bpre2 vc1  vss i = (v(vc1) - v(pre_lvl)) / 200 * 0.5 * (1 + tanh(40 * (v(pre_en) - half)))
Bpre3 vctrl vss i = (v(vctrl) - v(pre_lvl)) / 200 * 0.5 * (1 + tanh(40 * (v(pre_en) - half)))
Rwh   win_hi  vss 1meg
Rwl   win_lo  vss 1meg
Rco   cmp_out vss 1meg
Rel   iunit   vss 1meg
.ends chargepump
