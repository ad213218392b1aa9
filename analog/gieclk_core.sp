* ==============================================================================
*  gieclk_core.sp - gieclk analog core, every block wired
* ==============================================================================

.subckt gieclk_core ref p2 p1 p0 band4 band3 band2 band1 band0 range2 range1 range0
+ icp4 icp3 icp2 icp1 icp0 lvl4 lvl3 lvl2 lvl1 lvl0
+ en en_osc byp en_pump en_pfd pre_en cmp_clk win_hi win_lo cmp_out
+ fdiv i q ib qb vdd vss

* ------------------------------------------------------------------------------
*  Bias and reference levels
* ------------------------------------------------------------------------------
xbias   en iring itail iunit vlo vhi
+       tap30 tap29 tap28 tap27 tap26 tap25 tap24 tap23 tap22 tap21 tap20 tap19 tap18 tap17 tap16 tap15 tap14 tap13 tap12 tap11 tap10 tap9 tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1
+       vdd vss  bias
xtapsel lvl4 lvl3 lvl2 lvl1 lvl0 vhi
+       tap30 tap29 tap28 tap27 tap26 tap25 tap24 tap23 tap22 tap21 tap20 tap19 tap18 tap17 tap16 tap15 tap14 tap13 tap12 tap11 tap10 tap9 tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1
+       vlo pre_lvl en vdd vss  tapsel

* ------------------------------------------------------------------------------
*  Detector, pump and filter
* ------------------------------------------------------------------------------
* The pump is enabled ahead of the detector, so its current sources and
* replica amplifier have settled before the first correction.
xpfd    ref fdiv up upb dn dnb en_pfd vdd vss  pfd
* The comparator reference is the precharge level, so one tap select serves
* both the standby digitiser and the wake precharge.
xpump   up upb dn dnb icp4 icp3 icp2 icp1 icp0 iunit itail vp vc1 vctrl
+       pre_en pre_lvl cmp_clk pre_lvl vlo vhi win_hi win_lo cmp_out en_pump vdd vss  chargepump
xfilter vp vc1 vctrl vss  loopfilter

* ------------------------------------------------------------------------------
*  Ring and tracking divide-by-2
* ------------------------------------------------------------------------------
* The divide-by-2's arrays hang on the ring's gate lines.
xvco    vctrl band4 band3 band2 band1 band0 range2 range1 range0 iring en_osc byp inj_p inj_n
+       pfix ptune vdd vss  vco
xilfd   inj_p inj_n pfix ptune band4 band3 band2 band1 band0 range2 range1 range0 en_osc
+       ia qa iba qba vdd vss  ilfd

* ------------------------------------------------------------------------------
*  Output buffers and divider
* ------------------------------------------------------------------------------
xbufi   ia  i  en_osc vdd vss  outbuf
xbufq   qa  q  en_osc vdd vss  outbuf
xbufib  iba ib en_osc vdd vss  outbuf
xbufqb  qba qb en_osc vdd vss  outbuf
xbufd   ia  clkdiv en_osc vdd vss  outbuf
xmmd    clkdiv p2 p1 p0 en_osc fdiv vdd vss  mmd

* ------------------------------------------------------------------------------
*  Wire loads
* ------------------------------------------------------------------------------
Cw_iunit   iunit   vss {0.15f*wire_scale}
Cw_iring   iring   vss {0.15f*wire_scale}
Cw_pfix    pfix    vss {0.15f*wire_scale}
Cw_ptune   ptune   vss {0.15f*wire_scale}
Cw_itail   itail   vss {0.15f*wire_scale}
Cw_vlo     vlo     vss {0.15f*wire_scale}
Cw_vhi     vhi     vss {0.15f*wire_scale}
Cw_pre_lvl pre_lvl vss {0.15f*wire_scale}
Cw_up      up      vss {0.15f*wire_scale}
Cw_upb     upb     vss {0.15f*wire_scale}
Cw_dn      dn      vss {0.15f*wire_scale}
Cw_dnb     dnb     vss {0.15f*wire_scale}
Cw_vp      vp      vss {0.15f*wire_scale}
Cw_vc1     vc1     vss {0.15f*wire_scale}
Cw_vctrl   vctrl   vss {0.15f*wire_scale}
Cw_inj_p   inj_p   vss {0.15f*wire_scale}
Cw_inj_n   inj_n   vss {0.15f*wire_scale}
Cw_ia      ia      vss {0.15f*wire_scale}
Cw_qa      qa      vss {0.15f*wire_scale}
Cw_iba     iba     vss {0.15f*wire_scale}
Cw_qba     qba     vss {0.15f*wire_scale}
Cw_clkdiv  clkdiv  vss {0.15f*wire_scale}

.ends gieclk_core
