* ==============================================================================
*  tapsel.sp - precharge level select from the window ladder
* ==============================================================================

* Tap 0 is the ladder's vlo and tap 31 its vhi.

.subckt tapsel lvl4 lvl3 lvl2 lvl1 lvl0
+ tap31 tap30 tap29 tap28 tap27 tap26 tap25 tap24 tap23 tap22 tap21 tap20 tap19 tap18 tap17 tap16 tap15 tap14 tap13 tap12 tap11 tap10 tap9 tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1 tap0
+ pre_lvl en vdd vss

* ------------------------------------------------------------------------------
*  Select inverters
* ------------------------------------------------------------------------------
* minimum inverters, static load only
Nsel0_p  lvlb0   lvl0    vdd     vdd     pmos_lvt  l=20n  nfin=1
Nsel0_n  lvlb0   lvl0    vss     vss     nmos_lvt  l=20n  nfin=1
Nsel1_p  lvlb1   lvl1    vdd     vdd     pmos_lvt  l=20n  nfin=1
Nsel1_n  lvlb1   lvl1    vss     vss     nmos_lvt  l=20n  nfin=1
Nsel2_p  lvlb2   lvl2    vdd     vdd     pmos_lvt  l=20n  nfin=1
Nsel2_n  lvlb2   lvl2    vss     vss     nmos_lvt  l=20n  nfin=1
Nsel3_p  lvlb3   lvl3    vdd     vdd     pmos_lvt  l=20n  nfin=1
Nsel3_n  lvlb3   lvl3    vss     vss     nmos_lvt  l=20n  nfin=1
Nsel4_p  lvlb4   lvl4    vdd     vdd     pmos_lvt  l=20n  nfin=1
Nsel4_n  lvlb4   lvl4    vss     vss     nmos_lvt  l=20n  nfin=1

* ------------------------------------------------------------------------------
*  Tap select tree
* ------------------------------------------------------------------------------
* Binary tree of transmission gates, lvl0 at the leaves. lvt rather than slvt
* keeps the leakage of the 31 open gates off pre_lvl at 125 C.

* bit 0
Nt0_0a  m1_0    lvlb0   tap0     vss     nmos_lvt  l=20n  nfin=1
Nt0_0b  m1_0    lvl0    tap0     vdd     pmos_lvt  l=20n  nfin=1
Nt0_0c  m1_0    lvl0    tap1    vss     nmos_lvt  l=20n  nfin=1
Nt0_0d  m1_0    lvlb0   tap1    vdd     pmos_lvt  l=20n  nfin=1
Nt0_1a  m1_1    lvlb0   tap2    vss     nmos_lvt  l=20n  nfin=1
Nt0_1b  m1_1    lvl0    tap2    vdd     pmos_lvt  l=20n  nfin=1
Nt0_1c  m1_1    lvl0    tap3    vss     nmos_lvt  l=20n  nfin=1
Nt0_1d  m1_1    lvlb0   tap3    vdd     pmos_lvt  l=20n  nfin=1
Nt0_2a  m1_2    lvlb0   tap4    vss     nmos_lvt  l=20n  nfin=1
Nt0_2b  m1_2    lvl0    tap4    vdd     pmos_lvt  l=20n  nfin=1
Nt0_2c  m1_2    lvl0    tap5    vss     nmos_lvt  l=20n  nfin=1
Nt0_2d  m1_2    lvlb0   tap5    vdd     pmos_lvt  l=20n  nfin=1
Nt0_3a  m1_3    lvlb0   tap6    vss     nmos_lvt  l=20n  nfin=1
Nt0_3b  m1_3    lvl0    tap6    vdd     pmos_lvt  l=20n  nfin=1
Nt0_3c  m1_3    lvl0    tap7    vss     nmos_lvt  l=20n  nfin=1
Nt0_3d  m1_3    lvlb0   tap7    vdd     pmos_lvt  l=20n  nfin=1
Nt0_4a  m1_4    lvlb0   tap8    vss     nmos_lvt  l=20n  nfin=1
Nt0_4b  m1_4    lvl0    tap8    vdd     pmos_lvt  l=20n  nfin=1
Nt0_4c  m1_4    lvl0    tap9    vss     nmos_lvt  l=20n  nfin=1
Nt0_4d  m1_4    lvlb0   tap9    vdd     pmos_lvt  l=20n  nfin=1
Nt0_5a  m1_5    lvlb0   tap10   vss     nmos_lvt  l=20n  nfin=1
Nt0_5b  m1_5    lvl0    tap10   vdd     pmos_lvt  l=20n  nfin=1
Nt0_5c  m1_5    lvl0    tap11   vss     nmos_lvt  l=20n  nfin=1
Nt0_5d  m1_5    lvlb0   tap11   vdd     pmos_lvt  l=20n  nfin=1
Nt0_6a  m1_6    lvlb0   tap12   vss     nmos_lvt  l=20n  nfin=1
Nt0_6b  m1_6    lvl0    tap12   vdd     pmos_lvt  l=20n  nfin=1
Nt0_6c  m1_6    lvl0    tap13   vss     nmos_lvt  l=20n  nfin=1
Nt0_6d  m1_6    lvlb0   tap13   vdd     pmos_lvt  l=20n  nfin=1
Nt0_7a  m1_7    lvlb0   tap14   vss     nmos_lvt  l=20n  nfin=1
Nt0_7b  m1_7    lvl0    tap14   vdd     pmos_lvt  l=20n  nfin=1
Nt0_7c  m1_7    lvl0    tap15   vss     nmos_lvt  l=20n  nfin=1
Nt0_7d  m1_7    lvlb0   tap15   vdd     pmos_lvt  l=20n  nfin=1
Nt0_8a  m1_8    lvlb0   tap16   vss     nmos_lvt  l=20n  nfin=1
Nt0_8b  m1_8    lvl0    tap16   vdd     pmos_lvt  l=20n  nfin=1
Nt0_8c  m1_8    lvl0    tap17   vss     nmos_lvt  l=20n  nfin=1
Nt0_8d  m1_8    lvlb0   tap17   vdd     pmos_lvt  l=20n  nfin=1
Nt0_9a  m1_9    lvlb0   tap18   vss     nmos_lvt  l=20n  nfin=1
Nt0_9b  m1_9    lvl0    tap18   vdd     pmos_lvt  l=20n  nfin=1
Nt0_9c  m1_9    lvl0    tap19   vss     nmos_lvt  l=20n  nfin=1
Nt0_9d  m1_9    lvlb0   tap19   vdd     pmos_lvt  l=20n  nfin=1
Nt0_10a m1_10   lvlb0   tap20   vss     nmos_lvt  l=20n  nfin=1
Nt0_10b m1_10   lvl0    tap20   vdd     pmos_lvt  l=20n  nfin=1
Nt0_10c m1_10   lvl0    tap21   vss     nmos_lvt  l=20n  nfin=1
Nt0_10d m1_10   lvlb0   tap21   vdd     pmos_lvt  l=20n  nfin=1
Nt0_11a m1_11   lvlb0   tap22   vss     nmos_lvt  l=20n  nfin=1
Nt0_11b m1_11   lvl0    tap22   vdd     pmos_lvt  l=20n  nfin=1
Nt0_11c m1_11   lvl0    tap23   vss     nmos_lvt  l=20n  nfin=1
Nt0_11d m1_11   lvlb0   tap23   vdd     pmos_lvt  l=20n  nfin=1
Nt0_12a m1_12   lvlb0   tap24   vss     nmos_lvt  l=20n  nfin=1
Nt0_12b m1_12   lvl0    tap24   vdd     pmos_lvt  l=20n  nfin=1
Nt0_12c m1_12   lvl0    tap25   vss     nmos_lvt  l=20n  nfin=1
Nt0_12d m1_12   lvlb0   tap25   vdd     pmos_lvt  l=20n  nfin=1
Nt0_13a m1_13   lvlb0   tap26   vss     nmos_lvt  l=20n  nfin=1
Nt0_13b m1_13   lvl0    tap26   vdd     pmos_lvt  l=20n  nfin=1
Nt0_13c m1_13   lvl0    tap27   vss     nmos_lvt  l=20n  nfin=1
Nt0_13d m1_13   lvlb0   tap27   vdd     pmos_lvt  l=20n  nfin=1
Nt0_14a m1_14   lvlb0   tap28   vss     nmos_lvt  l=20n  nfin=1
Nt0_14b m1_14   lvl0    tap28   vdd     pmos_lvt  l=20n  nfin=1
Nt0_14c m1_14   lvl0    tap29   vss     nmos_lvt  l=20n  nfin=1
Nt0_14d m1_14   lvlb0   tap29   vdd     pmos_lvt  l=20n  nfin=1
Nt0_15a m1_15   lvlb0   tap30   vss     nmos_lvt  l=20n  nfin=1
Nt0_15b m1_15   lvl0    tap30   vdd     pmos_lvt  l=20n  nfin=1
Nt0_15c m1_15   lvl0    tap31     vss     nmos_lvt  l=20n  nfin=1
Nt0_15d m1_15   lvlb0   tap31     vdd     pmos_lvt  l=20n  nfin=1

* bit 1
Nt1_0a  m2_0    lvlb1   m1_0    vss     nmos_lvt  l=20n  nfin=1
Nt1_0b  m2_0    lvl1    m1_0    vdd     pmos_lvt  l=20n  nfin=1
Nt1_0c  m2_0    lvl1    m1_1    vss     nmos_lvt  l=20n  nfin=1
Nt1_0d  m2_0    lvlb1   m1_1    vdd     pmos_lvt  l=20n  nfin=1
Nt1_1a  m2_1    lvlb1   m1_2    vss     nmos_lvt  l=20n  nfin=1
Nt1_1b  m2_1    lvl1    m1_2    vdd     pmos_lvt  l=20n  nfin=1
Nt1_1c  m2_1    lvl1    m1_3    vss     nmos_lvt  l=20n  nfin=1
Nt1_1d  m2_1    lvlb1   m1_3    vdd     pmos_lvt  l=20n  nfin=1
Nt1_2a  m2_2    lvlb1   m1_4    vss     nmos_lvt  l=20n  nfin=1
Nt1_2b  m2_2    lvl1    m1_4    vdd     pmos_lvt  l=20n  nfin=1
Nt1_2c  m2_2    lvl1    m1_5    vss     nmos_lvt  l=20n  nfin=1
Nt1_2d  m2_2    lvlb1   m1_5    vdd     pmos_lvt  l=20n  nfin=1
Nt1_3a  m2_3    lvlb1   m1_6    vss     nmos_lvt  l=20n  nfin=1
Nt1_3b  m2_3    lvl1    m1_6    vdd     pmos_lvt  l=20n  nfin=1
Nt1_3c  m2_3    lvl1    m1_7    vss     nmos_lvt  l=20n  nfin=1
Nt1_3d  m2_3    lvlb1   m1_7    vdd     pmos_lvt  l=20n  nfin=1
Nt1_4a  m2_4    lvlb1   m1_8    vss     nmos_lvt  l=20n  nfin=1
Nt1_4b  m2_4    lvl1    m1_8    vdd     pmos_lvt  l=20n  nfin=1
Nt1_4c  m2_4    lvl1    m1_9    vss     nmos_lvt  l=20n  nfin=1
Nt1_4d  m2_4    lvlb1   m1_9    vdd     pmos_lvt  l=20n  nfin=1
Nt1_5a  m2_5    lvlb1   m1_10   vss     nmos_lvt  l=20n  nfin=1
Nt1_5b  m2_5    lvl1    m1_10   vdd     pmos_lvt  l=20n  nfin=1
Nt1_5c  m2_5    lvl1    m1_11   vss     nmos_lvt  l=20n  nfin=1
Nt1_5d  m2_5    lvlb1   m1_11   vdd     pmos_lvt  l=20n  nfin=1
Nt1_6a  m2_6    lvlb1   m1_12   vss     nmos_lvt  l=20n  nfin=1
Nt1_6b  m2_6    lvl1    m1_12   vdd     pmos_lvt  l=20n  nfin=1
Nt1_6c  m2_6    lvl1    m1_13   vss     nmos_lvt  l=20n  nfin=1
Nt1_6d  m2_6    lvlb1   m1_13   vdd     pmos_lvt  l=20n  nfin=1
Nt1_7a  m2_7    lvlb1   m1_14   vss     nmos_lvt  l=20n  nfin=1
Nt1_7b  m2_7    lvl1    m1_14   vdd     pmos_lvt  l=20n  nfin=1
Nt1_7c  m2_7    lvl1    m1_15   vss     nmos_lvt  l=20n  nfin=1
Nt1_7d  m2_7    lvlb1   m1_15   vdd     pmos_lvt  l=20n  nfin=1

* bit 2
Nt2_0a  m3_0    lvlb2   m2_0    vss     nmos_lvt  l=20n  nfin=1
Nt2_0b  m3_0    lvl2    m2_0    vdd     pmos_lvt  l=20n  nfin=1
Nt2_0c  m3_0    lvl2    m2_1    vss     nmos_lvt  l=20n  nfin=1
Nt2_0d  m3_0    lvlb2   m2_1    vdd     pmos_lvt  l=20n  nfin=1
Nt2_1a  m3_1    lvlb2   m2_2    vss     nmos_lvt  l=20n  nfin=1
Nt2_1b  m3_1    lvl2    m2_2    vdd     pmos_lvt  l=20n  nfin=1
Nt2_1c  m3_1    lvl2    m2_3    vss     nmos_lvt  l=20n  nfin=1
Nt2_1d  m3_1    lvlb2   m2_3    vdd     pmos_lvt  l=20n  nfin=1
Nt2_2a  m3_2    lvlb2   m2_4    vss     nmos_lvt  l=20n  nfin=1
Nt2_2b  m3_2    lvl2    m2_4    vdd     pmos_lvt  l=20n  nfin=1
Nt2_2c  m3_2    lvl2    m2_5    vss     nmos_lvt  l=20n  nfin=1
Nt2_2d  m3_2    lvlb2   m2_5    vdd     pmos_lvt  l=20n  nfin=1
Nt2_3a  m3_3    lvlb2   m2_6    vss     nmos_lvt  l=20n  nfin=1
Nt2_3b  m3_3    lvl2    m2_6    vdd     pmos_lvt  l=20n  nfin=1
Nt2_3c  m3_3    lvl2    m2_7    vss     nmos_lvt  l=20n  nfin=1
Nt2_3d  m3_3    lvlb2   m2_7    vdd     pmos_lvt  l=20n  nfin=1

* bit 3
Nt3_0a  m4_0    lvlb3   m3_0    vss     nmos_lvt  l=20n  nfin=1
Nt3_0b  m4_0    lvl3    m3_0    vdd     pmos_lvt  l=20n  nfin=1
Nt3_0c  m4_0    lvl3    m3_1    vss     nmos_lvt  l=20n  nfin=1
Nt3_0d  m4_0    lvlb3   m3_1    vdd     pmos_lvt  l=20n  nfin=1
Nt3_1a  m4_1    lvlb3   m3_2    vss     nmos_lvt  l=20n  nfin=1
Nt3_1b  m4_1    lvl3    m3_2    vdd     pmos_lvt  l=20n  nfin=1
Nt3_1c  m4_1    lvl3    m3_3    vss     nmos_lvt  l=20n  nfin=1
Nt3_1d  m4_1    lvlb3   m3_3    vdd     pmos_lvt  l=20n  nfin=1

* bit 4
Nt4_0a  root    lvlb4   m4_0    vss     nmos_lvt  l=20n  nfin=1
Nt4_0b  root    lvl4    m4_0    vdd     pmos_lvt  l=20n  nfin=1
Nt4_0c  root    lvl4    m4_1    vss     nmos_lvt  l=20n  nfin=1
Nt4_0d  root    lvlb4   m4_1    vdd     pmos_lvt  l=20n  nfin=1

* ------------------------------------------------------------------------------
*  Output gate
* ------------------------------------------------------------------------------
* With en low the root opens and pre_lvl rests at ground, so the follower
* and comparator inputs have a defined level without loading the ladder.
* Two fins keep the gate's share of the path from tap to pre_lvl small
* against the ladder's 3.4 kohm.
Nen_p    enb     en      vdd     vdd     pmos_lvt  l=20n  nfin=1
Nen_n    enb     en      vss     vss     nmos_lvt  l=20n  nfin=1
Nout_n   pre_lvl en      root    vss     nmos_lvt  l=20n  nfin=2
Nout_p   pre_lvl enb     root    vdd     pmos_lvt  l=20n  nfin=2
Nout_off pre_lvl enb     vss     vss     nmos_lvt  l=20n  nfin=1

* ------------------------------------------------------------------------------
*  Wire loads
* ------------------------------------------------------------------------------
Cw_lvlb0   lvlb0   vss     {0.15f*wire_scale}
Cw_lvlb1   lvlb1   vss     {0.15f*wire_scale}
Cw_lvlb2   lvlb2   vss     {0.15f*wire_scale}
Cw_lvlb3   lvlb3   vss     {0.15f*wire_scale}
Cw_lvlb4   lvlb4   vss     {0.15f*wire_scale}
Cw_m1_0    m1_0    vss     {0.15f*wire_scale}
Cw_m1_1    m1_1    vss     {0.15f*wire_scale}
Cw_m1_2    m1_2    vss     {0.15f*wire_scale}
Cw_m1_3    m1_3    vss     {0.15f*wire_scale}
Cw_m1_4    m1_4    vss     {0.15f*wire_scale}
Cw_m1_5    m1_5    vss     {0.15f*wire_scale}
Cw_m1_6    m1_6    vss     {0.15f*wire_scale}
Cw_m1_7    m1_7    vss     {0.15f*wire_scale}
Cw_m1_8    m1_8    vss     {0.15f*wire_scale}
Cw_m1_9    m1_9    vss     {0.15f*wire_scale}
Cw_m1_10   m1_10   vss     {0.15f*wire_scale}
Cw_m1_11   m1_11   vss     {0.15f*wire_scale}
Cw_m1_12   m1_12   vss     {0.15f*wire_scale}
Cw_m1_13   m1_13   vss     {0.15f*wire_scale}
Cw_m1_14   m1_14   vss     {0.15f*wire_scale}
Cw_m1_15   m1_15   vss     {0.15f*wire_scale}
Cw_m2_0    m2_0    vss     {0.15f*wire_scale}
Cw_m2_1    m2_1    vss     {0.15f*wire_scale}
Cw_m2_2    m2_2    vss     {0.15f*wire_scale}
Cw_m2_3    m2_3    vss     {0.15f*wire_scale}
Cw_m2_4    m2_4    vss     {0.15f*wire_scale}
Cw_m2_5    m2_5    vss     {0.15f*wire_scale}
Cw_m2_6    m2_6    vss     {0.15f*wire_scale}
Cw_m2_7    m2_7    vss     {0.15f*wire_scale}
Cw_m3_0    m3_0    vss     {0.15f*wire_scale}
Cw_m3_1    m3_1    vss     {0.15f*wire_scale}
Cw_m3_2    m3_2    vss     {0.15f*wire_scale}
Cw_m3_3    m3_3    vss     {0.15f*wire_scale}
Cw_m4_0    m4_0    vss     {0.15f*wire_scale}
Cw_m4_1    m4_1    vss     {0.15f*wire_scale}
Cw_root    root    vss     {0.15f*wire_scale}
Cw_enb     enb     vss     {0.15f*wire_scale}

.ends tapsel
