* ==============================================================================
*  ilfd_bench_lines.sp - test netlist, ring arrays on the gate lines
* ==============================================================================

.subckt bias en iring itail iunit vlo vhi vdd vss
Nrv_r     iring    gp       vdd      vdd  pmos_lvt  l=60n  nfin=74
Ncore     vr       gp       vdd      vdd  pmos_lvt  l=60n  nfin=4
.ends bias

.subckt vco vctrl band4 band3 band2 band1 band0 range2 range1 range0 iring en byp
+ inj_p inj_n pfix ptune vdd vss
Nird      iring    iring    vss      vss  nmos_lvt  l=60n  nfin=8
Nrf_b     drn_b    pfix     vdd      vdd  pmos_lvt  l=60n  nfin=700
Nrt_b     drn_b    ptune    vdd      vdd  pmos_lvt  l=60n  nfin=175
Nds_b     vring    sw_b     drn_b    vdd  pmos_slvt l=20n  nfin=1800
Nring1_n  ring1    ring3    vss      vss  nmos_slvt l=40n  nfin=800
.ends vco

.subckt ilfd inj_p inj_n pfix ptune band4 band3 band2 band1 band0 range2 range1 range0 en
+ i q ib qb vdd vss
Nrf_b     drn_b    pfix     vdd      vdd  pmos_lvt  l=60n  nfin=340
Nj1p_n    ig_p     inj_p    vss      vss  nmos_lvt  l=20n  nfin=16
.ends ilfd

.subckt outbuf in out en vdd vss
N1_p      b        a        vdd      vdd  pmos_lvt  l=20n  nfin=2
.ends outbuf
