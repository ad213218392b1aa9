* ==============================================================================
*  settle_core.sp - loop with behavioural ring and dividers
* ==============================================================================

.subckt gieclk_settle_core ref p2 p1 p0
+ icp4 icp3 icp2 icp1 icp0 lvl4 lvl3 lvl2 lvl1 lvl0
+ en en_pump en_pfd pre_en cmp_clk win_hi win_lo cmp_out fdiv vdd vss

* ------------------------------------------------------------------------------
*  Transistor blocks
* ------------------------------------------------------------------------------
xbias   en lvl4 lvl3 lvl2 lvl1 lvl0 iunit vlo vhi pre_lvl vdd vss  bias
xpfd    ref fdiv up upb dn dnb en_pfd vdd vss  pfd
xpump   up upb dn dnb icp4 icp3 icp2 icp1 icp0 iunit vp vc1 vctrl
+       pre_en pre_lvl cmp_clk pre_lvl vlo vhi win_hi win_lo cmp_out en_pump vdd vss  chargepump
xfilter vp vc1 vctrl vss  loopfilter

* ------------------------------------------------------------------------------
*  Fitted ring, divide-by-2 and divider
* ------------------------------------------------------------------------------
* The deck that includes this file defines the model card gieclk_osc_fit from
* the ring bench at its corner.
Nosc    vctrl p2 p1 p0 fdiv_ideal fout  gieclk_osc_fit

* The retiming flop's output stage is stood in by two kit inverters, so the
* detector sees a real edge and a real source impedance.
Np1     fdiv_mid fdiv_ideal vdd vdd  pmos_lvt l=20n nfin=2
Nn1     fdiv_mid fdiv_ideal vss vss  nmos_lvt l=20n nfin=2
Np2     fdiv     fdiv_mid   vdd vdd  pmos_lvt l=20n nfin=4
Nn2     fdiv     fdiv_mid   vss vss  nmos_lvt l=20n nfin=4

* ------------------------------------------------------------------------------
*  Wire loads
* ------------------------------------------------------------------------------
Cw_iunit    iunit    vss {0.15f*wire_scale}
Cw_vlo      vlo      vss {0.15f*wire_scale}
Cw_vhi      vhi      vss {0.15f*wire_scale}
Cw_pre_lvl  pre_lvl  vss {0.15f*wire_scale}
Cw_up       up       vss {0.15f*wire_scale}
Cw_upb      upb      vss {0.15f*wire_scale}
Cw_dn       dn       vss {0.15f*wire_scale}
Cw_dnb      dnb      vss {0.15f*wire_scale}
Cw_vp       vp       vss {0.15f*wire_scale}
Cw_vc1      vc1      vss {0.15f*wire_scale}
Cw_vctrl    vctrl    vss {0.15f*wire_scale}
Cw_fdiv_mid fdiv_mid vss {0.15f*wire_scale}

.ends gieclk_settle_core
