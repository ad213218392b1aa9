* ==============================================================================
*  band_ports_lines.sp - test netlist, divide-by-2 on the ring's gate lines
* ==============================================================================

.subckt bias en iring itail iunit vlo vhi vdd vss
R1 iring vss 1k
.ends bias

.subckt vco vctrl band4 band3 band2 band1 band0 range2 range1 range0 iring en byp
+ inj_p inj_n pfix ptune vdd vss
R1 pfix vss 1k
R2 ptune vss 1k
.ends vco

.subckt ilfd inj_p inj_n pfix ptune band4 band3 band2 band1 band0 range2 range1 range0 en
+ i q ib qb vdd vss
Nj1p_p    ig_p     inj_p    vdd      vdd  pmos_lvt  l=20n  nfin=16
Nj1p_n    ig_p     inj_p    vss      vss  nmos_lvt  l=20n  nfin=16
Nj1n_p    ig_n     inj_n    vdd      vdd  pmos_lvt  l=20n  nfin=16
Nj1n_n    ig_n     inj_n    vss      vss  nmos_lvt  l=20n  nfin=16
Ntj1      tail1    ig_p     inj_s    vss  nmos_lvt  l=20n  nfin=240
Ntj2      tail2    ig_n     inj_s    vss  nmos_lvt  l=20n  nfin=240
Nis       inj_s    en       vss      vss  nmos_lvt  l=20n  nfin=160
Ntd1      tail1    en       vss      vss  nmos_lvt  l=20n  nfin=20
Ntd2      tail2    en       vss      vss  nmos_lvt  l=20n  nfin=20
Nf1a_n    i        q        tail1    vss  nmos_slvt l=40n  nfin=240
Nf2a_n    q        ib       tail2    vss  nmos_slvt l=40n  nfin=240
Cw_ig_p   ig_p     vss  {0.15f*wire_scale}
Cw_tail1  tail1    vss  {0.15f*wire_scale}
Cw_i      i        vss  {0.15f*wire_scale}
.ends ilfd

.subckt outbuf in out en vdd vss
R1 out vss 1k
.ends outbuf
