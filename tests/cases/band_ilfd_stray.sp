* ==============================================================================
*  band_ilfd_stray.sp - test netlist, injection switch on an unknown bias net
* ==============================================================================

.subckt ilfd inj_p inj_n en i vdd vss
Nj1p_p    ig_p     inj_p    vdd      vdd  pmos_lvt  l=20n  nfin=16
Nj1p_n    ig_p     inj_p    vss      vss  nmos_lvt  l=20n  nfin=16
Ntj1      tail1    ig_p     inj_s    vss  nmos_lvt  l=20n  nfin=240
Nis       inj_s    vbn      vss      vss  nmos_lvt  l=20n  nfin=160
Nf1a_n    i        i        tail1    vss  nmos_slvt l=40n  nfin=240
.ends ilfd
