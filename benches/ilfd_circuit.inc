* ==============================================================================
*  ilfd_circuit.inc - ring, divide-by-2 and buffers of the ilfd benches
* ==============================================================================
* The including deck sets the corner, the sweep parameters and en_src.

* ------------------------------------------------------------------------------
*  Supplies
* ------------------------------------------------------------------------------

* one supply per block, so each current is the block current
vsup_ring  vdd_ring  0  {vdd}
vsup_ilfd  vdd_ilfd  0  {vdd}
vdriver    vdrv      0  {vdd}

* ------------------------------------------------------------------------------
*  Codes and control voltage
* ------------------------------------------------------------------------------

vband4     band4     0  {vdd*(floor(band/16)-2*floor(band/32))}
vband3     band3     0  {vdd*(floor(band/8)-2*floor(band/16))}
vband2     band2     0  {vdd*(floor(band/4)-2*floor(band/8))}
vband1     band1     0  {vdd*(floor(band/2)-2*floor(band/4))}
vband0     band0     0  {vdd*(floor(band)-2*floor(band/2))}
vrband4    rband4    0  {vdd*(floor(band_ring/16)-2*floor(band_ring/32))}
vrband3    rband3    0  {vdd*(floor(band_ring/8)-2*floor(band_ring/16))}
vrband2    rband2    0  {vdd*(floor(band_ring/4)-2*floor(band_ring/8))}
vrband1    rband1    0  {vdd*(floor(band_ring/2)-2*floor(band_ring/4))}
vrband0    rband0    0  {vdd*(floor(band_ring)-2*floor(band_ring/2))}
vrange2    range2    0  {vdd*(floor(range/4)-2*floor(range/8))}
vrange1    range1    0  {vdd*(floor(range/2)-2*floor(range/4))}
vrange0    range0    0  {vdd*(floor(range)-2*floor(range/2))}
vinject    sel       0  {vdd*inject}

* seen through the loop filter output (R3, C3)
vvctrl     vfilt     0      {vc}
Rfilt      vfilt     vctrl  {6k*res_scale}
Cfilt      vctrl     0      {0.25p*cap_scale}

* ------------------------------------------------------------------------------
*  Enable driver
* ------------------------------------------------------------------------------

Ren        en_src    en_in  1k
Nen1_p     en_mid    en_in  vdrv  vdrv  pmos_lvt  l=20n  nfin=2
Nen1_n     en_mid    en_in  0     0     nmos_lvt  l=20n  nfin=2
Nen2_p     en        en_mid vdrv  vdrv  pmos_lvt  l=20n  nfin=12
Nen2_n     en        en_mid 0     0     nmos_lvt  l=20n  nfin=12

* ------------------------------------------------------------------------------
*  Bias, ring and divider
* ------------------------------------------------------------------------------

* pump inputs are diodes, as in the core
Xbias      vdrv iring itail iunit vlo vhi
+          tap30 tap29 tap28 tap27 tap26 tap25 tap24 tap23 tap22 tap21 tap20 tap19 tap18 tap17 tap16 tap15 tap14 tap13 tap12 tap11 tap10 tap9 tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1
+          vdrv 0  bias
Nitail     itail     itail     0  0  nmos_lvt  l=60n  nfin=4
Niunit     iunit     iunit     0  0  nmos_lvt  l=60n  nfin=4

* bypass low, so the feed filters are in as in a locked loop
Xvco       vctrl rband4 rband3 rband2 rband1 rband0 range2 range1 range0 iring en 0
+          inj_p inj_n pfix ptune vdd_ring 0  vco

* The divider's inputs take the ring's injection outputs (inject=1) or a
* bench clock at f_inj (stimulus=1), each through a kit AND gate, joined by
* a NAND so that both are held low while the ring runs free. The bench
* clock sweeps the injection past the band steps of the ring.
Nga_p1     ga_p      inj_p  vdrv  vdrv  pmos_lvt  l=20n  nfin=2
Nga_p2     ga_p      sel    vdrv  vdrv  pmos_lvt  l=20n  nfin=2
Nga_n1     ga_p      inj_p  ga_ps 0     nmos_lvt  l=20n  nfin=4
Nga_n2     ga_ps     sel    0     0     nmos_lvt  l=20n  nfin=4
Ngb_p1     ga_n      inj_n  vdrv  vdrv  pmos_lvt  l=20n  nfin=2
Ngb_p2     ga_n      sel    vdrv  vdrv  pmos_lvt  l=20n  nfin=2
Ngb_n1     ga_n      inj_n  ga_ns 0     nmos_lvt  l=20n  nfin=4
Ngb_n2     ga_ns     sel    0     0     nmos_lvt  l=20n  nfin=4

Nsa_p1     sa_p      stim_p vdrv  vdrv  pmos_lvt  l=20n  nfin=2
Nsa_p2     sa_p      ssel   vdrv  vdrv  pmos_lvt  l=20n  nfin=2
Nsa_n1     sa_p      stim_p sa_ps 0     nmos_lvt  l=20n  nfin=4
Nsa_n2     sa_ps     ssel   0     0     nmos_lvt  l=20n  nfin=4
Nsb_p1     sa_n      stim_n vdrv  vdrv  pmos_lvt  l=20n  nfin=2
Nsb_p2     sa_n      ssel   vdrv  vdrv  pmos_lvt  l=20n  nfin=2
Nsb_n1     sa_n      stim_n sa_ns 0     nmos_lvt  l=20n  nfin=4
Nsb_n2     sa_ns     ssel   0     0     nmos_lvt  l=20n  nfin=4

* drivers as NAND gates, series NMOS doubled to keep the inverter's pull-down
Ndp_p1     dinj_p    ga_p   vdrv  vdrv  pmos_lvt  l=20n  nfin=4
Ndp_p2     dinj_p    sa_p   vdrv  vdrv  pmos_lvt  l=20n  nfin=4
Ndp_n1     dinj_p    ga_p   dp_s  0     nmos_lvt  l=20n  nfin=6
Ndp_n2     dp_s      sa_p   0     0     nmos_lvt  l=20n  nfin=6
Ndn_p1     dinj_n    ga_n   vdrv  vdrv  pmos_lvt  l=20n  nfin=4
Ndn_p2     dinj_n    sa_n   vdrv  vdrv  pmos_lvt  l=20n  nfin=4
Ndn_n1     dinj_n    ga_n   dn_s  0     nmos_lvt  l=20n  nfin=6
Ndn_n2     dn_s      sa_n   0     0     nmos_lvt  l=20n  nfin=6

* bench clock, 15 ps edges through 1 kohm, in antiphase like the splitter
vstim_p    stim_ps   0  pulse(0 {vdd} {0.5/f_inj} 15p 15p {0.5/f_inj-15p} {1/f_inj})
vstim_n    stim_ns   0  pulse(0 {vdd} 0           15p 15p {0.5/f_inj-15p} {1/f_inj})
Rstim_p    stim_ps   stim_p  1k
Rstim_n    stim_ns   stim_n  1k
vstimsel   ssel      0  {vdd*stimulus}

* the divider's arrays hang on the ring's own gate lines
Xilfd      dinj_p dinj_n pfix ptune band4 band3 band2 band1 band0 range2 range1 range0 en
+          i q ib qb vdd_ilfd 0  ilfd

* ------------------------------------------------------------------------------
*  Output buffers
* ------------------------------------------------------------------------------

* every phase drives its own buffer into 20 fF, and i also the divider's
Xbuf_i     i    bo_i    en  vdrv 0  outbuf
Xbuf_q     q    bo_q    en  vdrv 0  outbuf
Xbuf_ib    ib   bo_ib   en  vdrv 0  outbuf
Xbuf_qb    qb   bo_qb   en  vdrv 0  outbuf
Xbuf_d     i    bo_d    en  vdrv 0  outbuf
Cl_i       bo_i    0  20f
Cl_q       bo_q    0  20f
Cl_ib      bo_ib   0  20f
Cl_qb      bo_qb   0  20f
Cl_d       bo_d    0  20f

* ------------------------------------------------------------------------------
*  Wire loads
* ------------------------------------------------------------------------------

Cw_inj_p      inj_p      0  {0.15f*wire_scale}
Cw_inj_n      inj_n      0  {0.15f*wire_scale}
Cw_ga_p       ga_p       0  {0.15f*wire_scale}
Cw_ga_n       ga_n       0  {0.15f*wire_scale}
Cw_ga_ps      ga_ps      0  {0.15f*wire_scale}
Cw_ga_ns      ga_ns      0  {0.15f*wire_scale}
Cw_sa_p       sa_p       0  {0.15f*wire_scale}
Cw_sa_n       sa_n       0  {0.15f*wire_scale}
Cw_sa_ps      sa_ps      0  {0.15f*wire_scale}
Cw_sa_ns      sa_ns      0  {0.15f*wire_scale}
Cw_dp_s       dp_s       0  {0.15f*wire_scale}
Cw_dn_s       dn_s       0  {0.15f*wire_scale}
Cw_dinj_p     dinj_p     0  {0.15f*wire_scale}
Cw_dinj_n     dinj_n     0  {0.15f*wire_scale}
Cw_iring      iring      0  {0.15f*wire_scale}
Cw_itail      itail      0  {0.15f*wire_scale}
Cw_iunit      iunit      0  {0.15f*wire_scale}
Cw_en_mid     en_mid     0  {0.15f*wire_scale}
Cw_i          i          0  {0.15f*wire_scale}
Cw_q          q          0  {0.15f*wire_scale}
Cw_ib         ib         0  {0.15f*wire_scale}
Cw_qb         qb         0  {0.15f*wire_scale}
