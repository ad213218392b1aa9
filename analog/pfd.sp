* ==============================================================================
*  pfd.sp - tri-state phase-frequency detector with NAND reset
* ==============================================================================

.subckt pfd ref fdiv up upb dn dnb en vdd vss

* ------------------------------------------------------------------------------
*  Reference flop
* ------------------------------------------------------------------------------
* Static flop with D tied high. arm_up is set while ref is low and cleared by
* reset. qb_up falls on the ref rising edge only while armed, so a reset that
* ends with ref still high does not set the flop again.

* arm = !(rst | ref & arm_ub), minimum size, off the edge path
Nau_pr   au_p    rst      vdd     vdd     pmos_lvt  l=20n  nfin=1
Nau_pc   arm_up  ref      au_p    vdd     pmos_lvt  l=20n  nfin=1
Nau_pf   arm_up  arm_ub   au_p    vdd     pmos_lvt  l=20n  nfin=1
Nau_nr   arm_up  rst      vss     vss     nmos_lvt  l=20n  nfin=1
Nau_nc   arm_up  ref      au_n    vss     nmos_lvt  l=20n  nfin=1
Nau_nf   au_n    arm_ub   vss     vss     nmos_lvt  l=20n  nfin=1
Nab_p    arm_ub  arm_up   vdd     vdd     pmos_lvt  l=20n  nfin=1
Nab_n    arm_ub  arm_up   vss     vss     nmos_lvt  l=20n  nfin=1

* qb = !(rst_b & (ref & arm | q)); nfin=3 stack for a fast set edge,
* nfin=1 hold devices, nfin=2 reset pull-up
Nqu_pr   qb_up   rst_b    vdd     vdd     pmos_lvt  l=20n  nfin=2
Nqu_pc   qu_p    ref      vdd     vdd     pmos_lvt  l=20n  nfin=1
Nqu_pa   qu_p    arm_up   vdd     vdd     pmos_lvt  l=20n  nfin=1
Nqu_pq   qb_up   q_up     qu_p    vdd     pmos_lvt  l=20n  nfin=1
Nqu_nr   qb_up   rst_b    qu_n1   vss     nmos_lvt  l=20n  nfin=3
Nqu_nc   qu_n1   ref      qu_n2   vss     nmos_lvt  l=20n  nfin=3
Nqu_na   qu_n2   arm_up   vss     vss     nmos_lvt  l=20n  nfin=3
Nqu_nq   qu_n1   q_up     vss     vss     nmos_lvt  l=20n  nfin=1
Nqi_p    q_up    qb_up    vdd     vdd     pmos_lvt  l=20n  nfin=2
Nqi_n    q_up    qb_up    vss     vss     nmos_lvt  l=20n  nfin=2

* ------------------------------------------------------------------------------
*  Divider flop
* ------------------------------------------------------------------------------

* same sizes as the reference flop
Nad_pr   ad_p    rst      vdd     vdd     pmos_lvt  l=20n  nfin=1
Nad_pc   arm_dn  fdiv     ad_p    vdd     pmos_lvt  l=20n  nfin=1
Nad_pf   arm_dn  arm_db   ad_p    vdd     pmos_lvt  l=20n  nfin=1
Nad_nr   arm_dn  rst      vss     vss     nmos_lvt  l=20n  nfin=1
Nad_nc   arm_dn  fdiv     ad_n    vss     nmos_lvt  l=20n  nfin=1
Nad_nf   ad_n    arm_db   vss     vss     nmos_lvt  l=20n  nfin=1
Nadb_p   arm_db  arm_dn   vdd     vdd     pmos_lvt  l=20n  nfin=1
Nadb_n   arm_db  arm_dn   vss     vss     nmos_lvt  l=20n  nfin=1

Nqd_pr   qb_dn   rst_b    vdd     vdd     pmos_lvt  l=20n  nfin=2
Nqd_pc   qd_p    fdiv     vdd     vdd     pmos_lvt  l=20n  nfin=1
Nqd_pa   qd_p    arm_dn   vdd     vdd     pmos_lvt  l=20n  nfin=1
Nqd_pq   qb_dn   q_dn     qd_p    vdd     pmos_lvt  l=20n  nfin=1
Nqd_nr   qb_dn   rst_b    qd_n1   vss     nmos_lvt  l=20n  nfin=3
Nqd_nc   qd_n1   fdiv     qd_n2   vss     nmos_lvt  l=20n  nfin=3
Nqd_na   qd_n2   arm_dn   vss     vss     nmos_lvt  l=20n  nfin=3
Nqd_nq   qd_n1   q_dn     vss     vss     nmos_lvt  l=20n  nfin=1
Nqdi_p   q_dn    qb_dn    vdd     vdd     pmos_lvt  l=20n  nfin=2
Nqdi_n   q_dn    qb_dn    vss     vss     nmos_lvt  l=20n  nfin=2

* ------------------------------------------------------------------------------
*  Reset path
* ------------------------------------------------------------------------------

* both set, minimum size
Nx_pu    both_b  q_up     vdd     vdd     pmos_lvt  l=20n  nfin=1
Nx_pd    both_b  q_dn     vdd     vdd     pmos_lvt  l=20n  nfin=1
Nx_nu    both_b  q_up     x_n     vss     nmos_lvt  l=20n  nfin=1
Nx_nd    x_n     q_dn     vss     vss     nmos_lvt  l=20n  nfin=1

* delay line; rvt at l=40n, nfin=1 gives about 40 ps at tt
Nd1_p    dly1    both_b   vdd     vdd     pmos_rvt  l=40n  nfin=1
Nd1_n    dly1    both_b   vss     vss     nmos_rvt  l=40n  nfin=1
Nd2_p    dly2    dly1     vdd     vdd     pmos_rvt  l=40n  nfin=1
Nd2_n    dly2    dly1     vss     vss     nmos_rvt  l=40n  nfin=1
Nd3_p    dly3    dly2     vdd     vdd     pmos_rvt  l=40n  nfin=1
Nd3_n    dly3    dly2     vss     vss     nmos_rvt  l=40n  nfin=1
Nd4_p    dly4    dly3     vdd     vdd     pmos_rvt  l=40n  nfin=1
Nd4_n    dly4    dly3     vss     vss     nmos_rvt  l=40n  nfin=1

* rst = !(dly4 & en), so en low holds both flops clear; nfin=2 drives
* four flop gates each
Nr_pd    rst     dly4     vdd     vdd     pmos_lvt  l=20n  nfin=2
Nr_pe    rst     en       vdd     vdd     pmos_lvt  l=20n  nfin=2
Nr_nd    rst     dly4     r_n     vss     nmos_lvt  l=20n  nfin=2
Nr_ne    r_n     en       vss     vss     nmos_lvt  l=20n  nfin=2
Nrb_p    rst_b   rst      vdd     vdd     pmos_lvt  l=20n  nfin=2
Nrb_n    rst_b   rst      vss     vss     nmos_lvt  l=20n  nfin=2

* ------------------------------------------------------------------------------
*  Output drivers
* ------------------------------------------------------------------------------
* Each steering pair sends its current to vp from the moment its dummy switch
* opens until its main switch opens, and both moments lie in the first 0.2 V
* of the gate edges (low on the pmos pair, high on the nmos pair). The main
* gate must therefore lag the dummy gate by the same single inverter on both
* sides, from equal inverters whose inputs are inverters too. One stage less
* on the down side left the up pulse 6 ps wider in charge (failure log 5.7).
* The up side runs one stage later than the down side as a whole, which moves
* both ends of its pulse alike.

* up dummy gate from qb, three stages; up main gate from q, four stages
Nud1_p   up_d1   qb_up    vdd     vdd     pmos_lvt  l=20n  nfin=2
Nud1_n   up_d1   qb_up    vss     vss     nmos_lvt  l=20n  nfin=2
Nud2_p   up_d2   up_d1    vdd     vdd     pmos_lvt  l=20n  nfin=2
Nud2_n   up_d2   up_d1    vss     vss     nmos_lvt  l=20n  nfin=2
Num1_p   up_m1   q_up     vdd     vdd     pmos_lvt  l=20n  nfin=2
Num1_n   up_m1   q_up     vss     vss     nmos_lvt  l=20n  nfin=2
Num2_p   up_m2   up_m1    vdd     vdd     pmos_lvt  l=20n  nfin=2
Num2_n   up_m2   up_m1    vss     vss     nmos_lvt  l=20n  nfin=2

* down dummy gate from qb, two stages; down main gate from q, three stages
Ndd1_p   dn_d1   qb_dn    vdd     vdd     pmos_lvt  l=20n  nfin=2
Ndd1_n   dn_d1   qb_dn    vss     vss     nmos_lvt  l=20n  nfin=2
Ndm1_p   dn_m1   q_dn     vdd     vdd     pmos_lvt  l=20n  nfin=2
Ndm1_n   dn_m1   q_dn     vss     vss     nmos_lvt  l=20n  nfin=2

* Final drivers sized for an nfin=8 switch gate plus route, all four equal so
* that rise and fall asymmetries cancel within each pair. The cross-coupled
* pairs hold each pair's crossings together and are minimum size, because
* the dummy gate fights them on its way: at nfin=2 that fight slowed the up
* side's pmos pull-up more than the down side's nmos pull-down, and the
* offset moved from +1.3 ps at ss to -1.2 ps at ff.
Nou_p    up      up_d2    vdd     vdd     pmos_lvt  l=20n  nfin=2
Nou_n    up      up_d2    vss     vss     nmos_lvt  l=20n  nfin=2
Nobu_p   upb     up_m2    vdd     vdd     pmos_lvt  l=20n  nfin=2
Nobu_n   upb     up_m2    vss     vss     nmos_lvt  l=20n  nfin=2
Nxu1_p   up      upb      vdd     vdd     pmos_lvt  l=20n  nfin=1
Nxu1_n   up      upb      vss     vss     nmos_lvt  l=20n  nfin=1
Nxu2_p   upb     up       vdd     vdd     pmos_lvt  l=20n  nfin=1
Nxu2_n   upb     up       vss     vss     nmos_lvt  l=20n  nfin=1

Nod_p    dn      dn_m1    vdd     vdd     pmos_lvt  l=20n  nfin=2
Nod_n    dn      dn_m1    vss     vss     nmos_lvt  l=20n  nfin=2
Nobd_p   dnb     dn_d1    vdd     vdd     pmos_lvt  l=20n  nfin=2
Nobd_n   dnb     dn_d1    vss     vss     nmos_lvt  l=20n  nfin=2
Nxd1_p   dn      dnb      vdd     vdd     pmos_lvt  l=20n  nfin=1
Nxd1_n   dn      dnb      vss     vss     nmos_lvt  l=20n  nfin=1
Nxd2_p   dnb     dn       vdd     vdd     pmos_lvt  l=20n  nfin=1
Nxd2_n   dnb     dn       vss     vss     nmos_lvt  l=20n  nfin=1

* ------------------------------------------------------------------------------
*  Wire loads
* ------------------------------------------------------------------------------

Cw_au_p    au_p    vss  {0.15f*wire_scale}
Cw_au_n    au_n    vss  {0.15f*wire_scale}
Cw_arm_up  arm_up  vss  {0.15f*wire_scale}
Cw_arm_ub  arm_ub  vss  {0.15f*wire_scale}
Cw_qb_up   qb_up   vss  {0.15f*wire_scale}
Cw_qu_p    qu_p    vss  {0.15f*wire_scale}
Cw_qu_n1   qu_n1   vss  {0.15f*wire_scale}
Cw_qu_n2   qu_n2   vss  {0.15f*wire_scale}
Cw_q_up    q_up    vss  {0.15f*wire_scale}
Cw_ad_p    ad_p    vss  {0.15f*wire_scale}
Cw_ad_n    ad_n    vss  {0.15f*wire_scale}
Cw_arm_dn  arm_dn  vss  {0.15f*wire_scale}
Cw_arm_db  arm_db  vss  {0.15f*wire_scale}
Cw_qb_dn   qb_dn   vss  {0.15f*wire_scale}
Cw_qd_p    qd_p    vss  {0.15f*wire_scale}
Cw_qd_n1   qd_n1   vss  {0.15f*wire_scale}
Cw_qd_n2   qd_n2   vss  {0.15f*wire_scale}
Cw_q_dn    q_dn    vss  {0.15f*wire_scale}
Cw_both_b  both_b  vss  {0.15f*wire_scale}
Cw_x_n     x_n     vss  {0.15f*wire_scale}
Cw_dly1    dly1    vss  {0.15f*wire_scale}
Cw_dly2    dly2    vss  {0.15f*wire_scale}
Cw_dly3    dly3    vss  {0.15f*wire_scale}
Cw_dly4    dly4    vss  {0.15f*wire_scale}
Cw_rst     rst     vss  {0.15f*wire_scale}
Cw_r_n     r_n     vss  {0.15f*wire_scale}
Cw_rst_b   rst_b   vss  {0.15f*wire_scale}
Cw_up_d1   up_d1   vss  {0.15f*wire_scale}
Cw_up_d2   up_d2   vss  {0.15f*wire_scale}
Cw_up_m1   up_m1   vss  {0.15f*wire_scale}
Cw_up_m2   up_m2   vss  {0.15f*wire_scale}
Cw_dn_d1   dn_d1   vss  {0.15f*wire_scale}
Cw_dn_m1   dn_m1   vss  {0.15f*wire_scale}

.ends pfd
