* ==============================================================================
*  mmd.sp - 8 to 15 TSPC multi-modulus divider, retimed
* ==============================================================================

.subckt mmd clk p2 p1 p0 en fdiv vdd vss

* Each 2/3 cell holds three TSPC flops on its own input clock:
*   toggle  q1' = !(q1 | q2)
*   swallow q2' = q1 & mod_in & p
*   mod     q3' = q1 & mod_in, which is mod_out of the cell
* Flop outputs are the inverted stage-3 nodes (q1b, q2b, q3b). fdiv is
* mod_out of cell 1 retimed by one more flop, high for one clk period.
*
* p is sampled 4, 2 and 1 clk periods before each fdiv rising edge (cells 3,
* 2, 1). A word that settles after an fdiv rising edge and less than 4 clk
* periods later therefore sets the length of the next whole cycle, the one
* that starts at the following fdiv rising edge.
*
* With en low the gated clock rests low and each stage-3 node is pulled
* high, so no dynamic node floats and fdiv rests low even if clk runs on.

* ------------------------------------------------------------------------------
*  Clock gate
* ------------------------------------------------------------------------------

* nfin=6 output drives the four flops of cell 1 and the retiming flop
Ng_pc    ckg_b    clk      vdd      vdd   pmos_lvt  l=20n  nfin=2
Ng_pe    ckg_b    en       vdd      vdd   pmos_lvt  l=20n  nfin=2
Ng_nc    ckg_b    clk      ng_x     vss   nmos_lvt  l=20n  nfin=2
Ng_ne    ng_x     en       vss      vss   nmos_lvt  l=20n  nfin=2
Ng_op    ckg      ckg_b    vdd      vdd   pmos_lvt  l=20n  nfin=6
Ng_on    ckg      ckg_b    vss      vss   nmos_lvt  l=20n  nfin=6

* ------------------------------------------------------------------------------
*  Cell 1, clocked by the gated clk
* ------------------------------------------------------------------------------

* full clk rate: nfin=2 clock, evaluate and logic devices
* en pull-ups are nfin=1, they only hold a static level

* toggle flop, stage 1 = !(q1b & q2b)
Nt1_u0   t1_x     q1b_1    vdd      vdd   pmos_lvt  l=20n  nfin=2
Nt1_u1   t1_x     q2b_1    vdd      vdd   pmos_lvt  l=20n  nfin=2
Nt1_uc   t1_s1    ckg      t1_x     vdd   pmos_lvt  l=20n  nfin=2
Nt1_d0   t1_s1    q1b_1    t1_y     vss   nmos_lvt  l=20n  nfin=2
Nt1_d1   t1_y     q2b_1    vss      vss   nmos_lvt  l=20n  nfin=2
Nt1_pp   t1_s2    ckg      vdd      vdd   pmos_lvt  l=20n  nfin=2
Nt1_pn   t1_s2    t1_s1    t1_a     vss   nmos_lvt  l=20n  nfin=2
Nt1_pc   t1_a     ckg      vss      vss   nmos_lvt  l=20n  nfin=2
Nt1_op   q1b_1    t1_s2    vdd      vdd   pmos_lvt  l=20n  nfin=2
Nt1_on   q1b_1    t1_s2    t1_b     vss   nmos_lvt  l=20n  nfin=2
Nt1_oc   t1_b     ckg      vss      vss   nmos_lvt  l=20n  nfin=2
Nt1_oe   q1b_1    en       vdd      vdd   pmos_lvt  l=20n  nfin=1

* swallow flop, stage 1 = !(q1 & mod_in & p)
Nw1_u0   w1_x     q1_1     vdd      vdd   pmos_lvt  l=20n  nfin=2
Nw1_u1   w1_x     mod2     vdd      vdd   pmos_lvt  l=20n  nfin=2
Nw1_u2   w1_x     p0       vdd      vdd   pmos_lvt  l=20n  nfin=2
Nw1_uc   w1_s1    ckg      w1_x     vdd   pmos_lvt  l=20n  nfin=2
Nw1_d0   w1_s1    q1_1     w1_y0    vss   nmos_lvt  l=20n  nfin=2
Nw1_d1   w1_y0    mod2     w1_y1    vss   nmos_lvt  l=20n  nfin=2
Nw1_d2   w1_y1    p0       vss      vss   nmos_lvt  l=20n  nfin=2
Nw1_pp   w1_s2    ckg      vdd      vdd   pmos_lvt  l=20n  nfin=2
Nw1_pn   w1_s2    w1_s1    w1_a     vss   nmos_lvt  l=20n  nfin=2
Nw1_pc   w1_a     ckg      vss      vss   nmos_lvt  l=20n  nfin=2
Nw1_op   q2b_1    w1_s2    vdd      vdd   pmos_lvt  l=20n  nfin=2
Nw1_on   q2b_1    w1_s2    w1_b     vss   nmos_lvt  l=20n  nfin=2
Nw1_oc   w1_b     ckg      vss      vss   nmos_lvt  l=20n  nfin=2
Nw1_oe   q2b_1    en       vdd      vdd   pmos_lvt  l=20n  nfin=1

* mod flop, stage 1 = !(q1 & mod_in)
Nm1_u0   m1_x     q1_1     vdd      vdd   pmos_lvt  l=20n  nfin=2
Nm1_u1   m1_x     mod2     vdd      vdd   pmos_lvt  l=20n  nfin=2
Nm1_uc   m1_s1    ckg      m1_x     vdd   pmos_lvt  l=20n  nfin=2
Nm1_d0   m1_s1    q1_1     m1_y0    vss   nmos_lvt  l=20n  nfin=2
Nm1_d1   m1_y0    mod2     vss      vss   nmos_lvt  l=20n  nfin=2
Nm1_pp   m1_s2    ckg      vdd      vdd   pmos_lvt  l=20n  nfin=2
Nm1_pn   m1_s2    m1_s1    m1_a     vss   nmos_lvt  l=20n  nfin=2
Nm1_pc   m1_a     ckg      vss      vss   nmos_lvt  l=20n  nfin=2
Nm1_op   q3b_1    m1_s2    vdd      vdd   pmos_lvt  l=20n  nfin=2
Nm1_on   q3b_1    m1_s2    m1_b     vss   nmos_lvt  l=20n  nfin=2
Nm1_oc   m1_b     ckg      vss      vss   nmos_lvt  l=20n  nfin=2
Nm1_oe   q3b_1    en       vdd      vdd   pmos_lvt  l=20n  nfin=1

* outputs: q1 clocks the next cell, mod_out goes to the cell before
Nq1_1p   q1_1     q1b_1    vdd      vdd   pmos_lvt  l=20n  nfin=2
Nq1_1n   q1_1     q1b_1    vss      vss   nmos_lvt  l=20n  nfin=2
Nmo_1p   mod1     q3b_1    vdd      vdd   pmos_lvt  l=20n  nfin=1
Nmo_1n   mod1     q3b_1    vss      vss   nmos_lvt  l=20n  nfin=1

* ------------------------------------------------------------------------------
*  Cell 2, clocked by cell 1
* ------------------------------------------------------------------------------

* half rate: nfin=1 devices, nfin=2 q1 inverter for cell 3's clock
* en pull-ups are nfin=1, they only hold a static level

* toggle flop, stage 1 = !(q1b & q2b)
Nt2_u0   t2_x     q1b_2    vdd      vdd   pmos_lvt  l=20n  nfin=1
Nt2_u1   t2_x     q2b_2    vdd      vdd   pmos_lvt  l=20n  nfin=1
Nt2_uc   t2_s1    q1_1     t2_x     vdd   pmos_lvt  l=20n  nfin=1
Nt2_d0   t2_s1    q1b_2    t2_y     vss   nmos_lvt  l=20n  nfin=1
Nt2_d1   t2_y     q2b_2    vss      vss   nmos_lvt  l=20n  nfin=1
Nt2_pp   t2_s2    q1_1     vdd      vdd   pmos_lvt  l=20n  nfin=1
Nt2_pn   t2_s2    t2_s1    t2_a     vss   nmos_lvt  l=20n  nfin=1
Nt2_pc   t2_a     q1_1     vss      vss   nmos_lvt  l=20n  nfin=1
Nt2_op   q1b_2    t2_s2    vdd      vdd   pmos_lvt  l=20n  nfin=1
Nt2_on   q1b_2    t2_s2    t2_b     vss   nmos_lvt  l=20n  nfin=1
Nt2_oc   t2_b     q1_1     vss      vss   nmos_lvt  l=20n  nfin=1
Nt2_oe   q1b_2    en       vdd      vdd   pmos_lvt  l=20n  nfin=1

* swallow flop, stage 1 = !(q1 & mod_in & p)
Nw2_u0   w2_x     q1_2     vdd      vdd   pmos_lvt  l=20n  nfin=1
Nw2_u1   w2_x     mod3     vdd      vdd   pmos_lvt  l=20n  nfin=1
Nw2_u2   w2_x     p1       vdd      vdd   pmos_lvt  l=20n  nfin=1
Nw2_uc   w2_s1    q1_1     w2_x     vdd   pmos_lvt  l=20n  nfin=1
Nw2_d0   w2_s1    q1_2     w2_y0    vss   nmos_lvt  l=20n  nfin=1
Nw2_d1   w2_y0    mod3     w2_y1    vss   nmos_lvt  l=20n  nfin=1
Nw2_d2   w2_y1    p1       vss      vss   nmos_lvt  l=20n  nfin=1
Nw2_pp   w2_s2    q1_1     vdd      vdd   pmos_lvt  l=20n  nfin=1
Nw2_pn   w2_s2    w2_s1    w2_a     vss   nmos_lvt  l=20n  nfin=1
Nw2_pc   w2_a     q1_1     vss      vss   nmos_lvt  l=20n  nfin=1
Nw2_op   q2b_2    w2_s2    vdd      vdd   pmos_lvt  l=20n  nfin=1
Nw2_on   q2b_2    w2_s2    w2_b     vss   nmos_lvt  l=20n  nfin=1
Nw2_oc   w2_b     q1_1     vss      vss   nmos_lvt  l=20n  nfin=1
Nw2_oe   q2b_2    en       vdd      vdd   pmos_lvt  l=20n  nfin=1

* mod flop, stage 1 = !(q1 & mod_in)
Nm2_u0   m2_x     q1_2     vdd      vdd   pmos_lvt  l=20n  nfin=1
Nm2_u1   m2_x     mod3     vdd      vdd   pmos_lvt  l=20n  nfin=1
Nm2_uc   m2_s1    q1_1     m2_x     vdd   pmos_lvt  l=20n  nfin=1
Nm2_d0   m2_s1    q1_2     m2_y0    vss   nmos_lvt  l=20n  nfin=1
Nm2_d1   m2_y0    mod3     vss      vss   nmos_lvt  l=20n  nfin=1
Nm2_pp   m2_s2    q1_1     vdd      vdd   pmos_lvt  l=20n  nfin=1
Nm2_pn   m2_s2    m2_s1    m2_a     vss   nmos_lvt  l=20n  nfin=1
Nm2_pc   m2_a     q1_1     vss      vss   nmos_lvt  l=20n  nfin=1
Nm2_op   q3b_2    m2_s2    vdd      vdd   pmos_lvt  l=20n  nfin=1
Nm2_on   q3b_2    m2_s2    m2_b     vss   nmos_lvt  l=20n  nfin=1
Nm2_oc   m2_b     q1_1     vss      vss   nmos_lvt  l=20n  nfin=1
Nm2_oe   q3b_2    en       vdd      vdd   pmos_lvt  l=20n  nfin=1

* outputs: q1 clocks the next cell, mod_out goes to the cell before
Nq1_2p   q1_2     q1b_2    vdd      vdd   pmos_lvt  l=20n  nfin=2
Nq1_2n   q1_2     q1b_2    vss      vss   nmos_lvt  l=20n  nfin=2
Nmo_2p   mod2     q3b_2    vdd      vdd   pmos_lvt  l=20n  nfin=1
Nmo_2n   mod2     q3b_2    vss      vss   nmos_lvt  l=20n  nfin=1

* ------------------------------------------------------------------------------
*  Cell 3, clocked by cell 2, mod_in tied high
* ------------------------------------------------------------------------------

* quarter rate and below: nfin=1 throughout
* en pull-ups are nfin=1, they only hold a static level

* toggle flop, stage 1 = !(q1b & q2b)
Nt3_u0   t3_x     q1b_3    vdd      vdd   pmos_lvt  l=20n  nfin=1
Nt3_u1   t3_x     q2b_3    vdd      vdd   pmos_lvt  l=20n  nfin=1
Nt3_uc   t3_s1    q1_2     t3_x     vdd   pmos_lvt  l=20n  nfin=1
Nt3_d0   t3_s1    q1b_3    t3_y     vss   nmos_lvt  l=20n  nfin=1
Nt3_d1   t3_y     q2b_3    vss      vss   nmos_lvt  l=20n  nfin=1
Nt3_pp   t3_s2    q1_2     vdd      vdd   pmos_lvt  l=20n  nfin=1
Nt3_pn   t3_s2    t3_s1    t3_a     vss   nmos_lvt  l=20n  nfin=1
Nt3_pc   t3_a     q1_2     vss      vss   nmos_lvt  l=20n  nfin=1
Nt3_op   q1b_3    t3_s2    vdd      vdd   pmos_lvt  l=20n  nfin=1
Nt3_on   q1b_3    t3_s2    t3_b     vss   nmos_lvt  l=20n  nfin=1
Nt3_oc   t3_b     q1_2     vss      vss   nmos_lvt  l=20n  nfin=1
Nt3_oe   q1b_3    en       vdd      vdd   pmos_lvt  l=20n  nfin=1

* swallow flop, stage 1 = !(q1 & mod_in & p)
Nw3_u0   w3_x     q1_3     vdd      vdd   pmos_lvt  l=20n  nfin=1
Nw3_u1   w3_x     p2       vdd      vdd   pmos_lvt  l=20n  nfin=1
Nw3_uc   w3_s1    q1_2     w3_x     vdd   pmos_lvt  l=20n  nfin=1
Nw3_d0   w3_s1    q1_3     w3_y0    vss   nmos_lvt  l=20n  nfin=1
Nw3_d1   w3_y0    p2       vss      vss   nmos_lvt  l=20n  nfin=1
Nw3_pp   w3_s2    q1_2     vdd      vdd   pmos_lvt  l=20n  nfin=1
Nw3_pn   w3_s2    w3_s1    w3_a     vss   nmos_lvt  l=20n  nfin=1
Nw3_pc   w3_a     q1_2     vss      vss   nmos_lvt  l=20n  nfin=1
Nw3_op   q2b_3    w3_s2    vdd      vdd   pmos_lvt  l=20n  nfin=1
Nw3_on   q2b_3    w3_s2    w3_b     vss   nmos_lvt  l=20n  nfin=1
Nw3_oc   w3_b     q1_2     vss      vss   nmos_lvt  l=20n  nfin=1
Nw3_oe   q2b_3    en       vdd      vdd   pmos_lvt  l=20n  nfin=1

* mod flop, stage 1 = !(q1 & mod_in)
Nm3_u0   m3_x     q1_3     vdd      vdd   pmos_lvt  l=20n  nfin=1
Nm3_uc   m3_s1    q1_2     m3_x     vdd   pmos_lvt  l=20n  nfin=1
Nm3_d0   m3_s1    q1_3     vss      vss   nmos_lvt  l=20n  nfin=1
Nm3_pp   m3_s2    q1_2     vdd      vdd   pmos_lvt  l=20n  nfin=1
Nm3_pn   m3_s2    m3_s1    m3_a     vss   nmos_lvt  l=20n  nfin=1
Nm3_pc   m3_a     q1_2     vss      vss   nmos_lvt  l=20n  nfin=1
Nm3_op   q3b_3    m3_s2    vdd      vdd   pmos_lvt  l=20n  nfin=1
Nm3_on   q3b_3    m3_s2    m3_b     vss   nmos_lvt  l=20n  nfin=1
Nm3_oc   m3_b     q1_2     vss      vss   nmos_lvt  l=20n  nfin=1
Nm3_oe   q3b_3    en       vdd      vdd   pmos_lvt  l=20n  nfin=1

* outputs: q1 clocks the next cell, mod_out goes to the cell before
Nq1_3p   q1_3     q1b_3    vdd      vdd   pmos_lvt  l=20n  nfin=1
Nq1_3n   q1_3     q1b_3    vss      vss   nmos_lvt  l=20n  nfin=1
Nmo_3p   mod3     q3b_3    vdd      vdd   pmos_lvt  l=20n  nfin=1
Nmo_3n   mod3     q3b_3    vss      vss   nmos_lvt  l=20n  nfin=1

* ------------------------------------------------------------------------------
*  Retiming flop
* ------------------------------------------------------------------------------

* nfin=2 clock and evaluate devices like cell 1; nfin=3 output drives the
* PFD input and the logic clock
Nr_u0    r_x      mod1     vdd      vdd   pmos_lvt  l=20n  nfin=1
Nr_uc    r_s1     ckg      r_x      vdd   pmos_lvt  l=20n  nfin=1
Nr_d0    r_s1     mod1     vss      vss   nmos_lvt  l=20n  nfin=1
Nr_pp    r_s2     ckg      vdd      vdd   pmos_lvt  l=20n  nfin=2
Nr_pn    r_s2     r_s1     r_a      vss   nmos_lvt  l=20n  nfin=2
Nr_pc    r_a      ckg      vss      vss   nmos_lvt  l=20n  nfin=2
Nr_op    fdiv_b   r_s2     vdd      vdd   pmos_lvt  l=20n  nfin=2
Nr_on    fdiv_b   r_s2     r_b      vss   nmos_lvt  l=20n  nfin=2
Nr_oc    r_b      ckg      vss      vss   nmos_lvt  l=20n  nfin=2
Nr_oe    fdiv_b   en       vdd      vdd   pmos_lvt  l=20n  nfin=1

Nfo_p    fdiv     fdiv_b   vdd      vdd   pmos_lvt  l=20n  nfin=3
Nfo_n    fdiv     fdiv_b   vss      vss   nmos_lvt  l=20n  nfin=3

* ------------------------------------------------------------------------------
*  Wire loads
* ------------------------------------------------------------------------------

Cw_ckg_b    ckg_b    vss  {0.15f*wire_scale}
Cw_ng_x     ng_x     vss  {0.15f*wire_scale}
Cw_ckg      ckg      vss  {0.15f*wire_scale}
Cw_t1_x     t1_x     vss  {0.15f*wire_scale}
Cw_t1_s1    t1_s1    vss  {0.15f*wire_scale}
Cw_t1_y     t1_y     vss  {0.15f*wire_scale}
Cw_t1_s2    t1_s2    vss  {0.15f*wire_scale}
Cw_t1_a     t1_a     vss  {0.15f*wire_scale}
Cw_t1_b     t1_b     vss  {0.15f*wire_scale}
Cw_q1b_1    q1b_1    vss  {0.15f*wire_scale}
Cw_w1_y0    w1_y0    vss  {0.15f*wire_scale}
Cw_w1_y1    w1_y1    vss  {0.15f*wire_scale}
Cw_w1_x     w1_x     vss  {0.15f*wire_scale}
Cw_w1_s1    w1_s1    vss  {0.15f*wire_scale}
Cw_w1_s2    w1_s2    vss  {0.15f*wire_scale}
Cw_w1_a     w1_a     vss  {0.15f*wire_scale}
Cw_w1_b     w1_b     vss  {0.15f*wire_scale}
Cw_q2b_1    q2b_1    vss  {0.15f*wire_scale}
Cw_m1_y0    m1_y0    vss  {0.15f*wire_scale}
Cw_m1_x     m1_x     vss  {0.15f*wire_scale}
Cw_m1_s1    m1_s1    vss  {0.15f*wire_scale}
Cw_m1_s2    m1_s2    vss  {0.15f*wire_scale}
Cw_m1_a     m1_a     vss  {0.15f*wire_scale}
Cw_m1_b     m1_b     vss  {0.15f*wire_scale}
Cw_q3b_1    q3b_1    vss  {0.15f*wire_scale}
Cw_q1_1     q1_1     vss  {0.15f*wire_scale}
Cw_mod1     mod1     vss  {0.15f*wire_scale}
Cw_t2_x     t2_x     vss  {0.15f*wire_scale}
Cw_t2_s1    t2_s1    vss  {0.15f*wire_scale}
Cw_t2_y     t2_y     vss  {0.15f*wire_scale}
Cw_t2_s2    t2_s2    vss  {0.15f*wire_scale}
Cw_t2_a     t2_a     vss  {0.15f*wire_scale}
Cw_t2_b     t2_b     vss  {0.15f*wire_scale}
Cw_q1b_2    q1b_2    vss  {0.15f*wire_scale}
Cw_w2_y0    w2_y0    vss  {0.15f*wire_scale}
Cw_w2_y1    w2_y1    vss  {0.15f*wire_scale}
Cw_w2_x     w2_x     vss  {0.15f*wire_scale}
Cw_w2_s1    w2_s1    vss  {0.15f*wire_scale}
Cw_w2_s2    w2_s2    vss  {0.15f*wire_scale}
Cw_w2_a     w2_a     vss  {0.15f*wire_scale}
Cw_w2_b     w2_b     vss  {0.15f*wire_scale}
Cw_q2b_2    q2b_2    vss  {0.15f*wire_scale}
Cw_m2_y0    m2_y0    vss  {0.15f*wire_scale}
Cw_m2_x     m2_x     vss  {0.15f*wire_scale}
Cw_m2_s1    m2_s1    vss  {0.15f*wire_scale}
Cw_m2_s2    m2_s2    vss  {0.15f*wire_scale}
Cw_m2_a     m2_a     vss  {0.15f*wire_scale}
Cw_m2_b     m2_b     vss  {0.15f*wire_scale}
Cw_q3b_2    q3b_2    vss  {0.15f*wire_scale}
Cw_q1_2     q1_2     vss  {0.15f*wire_scale}
Cw_mod2     mod2     vss  {0.15f*wire_scale}
Cw_t3_x     t3_x     vss  {0.15f*wire_scale}
Cw_t3_s1    t3_s1    vss  {0.15f*wire_scale}
Cw_t3_y     t3_y     vss  {0.15f*wire_scale}
Cw_t3_s2    t3_s2    vss  {0.15f*wire_scale}
Cw_t3_a     t3_a     vss  {0.15f*wire_scale}
Cw_t3_b     t3_b     vss  {0.15f*wire_scale}
Cw_q1b_3    q1b_3    vss  {0.15f*wire_scale}
Cw_w3_y0    w3_y0    vss  {0.15f*wire_scale}
Cw_w3_x     w3_x     vss  {0.15f*wire_scale}
Cw_w3_s1    w3_s1    vss  {0.15f*wire_scale}
Cw_w3_s2    w3_s2    vss  {0.15f*wire_scale}
Cw_w3_a     w3_a     vss  {0.15f*wire_scale}
Cw_w3_b     w3_b     vss  {0.15f*wire_scale}
Cw_q2b_3    q2b_3    vss  {0.15f*wire_scale}
Cw_m3_x     m3_x     vss  {0.15f*wire_scale}
Cw_m3_s1    m3_s1    vss  {0.15f*wire_scale}
Cw_m3_s2    m3_s2    vss  {0.15f*wire_scale}
Cw_m3_a     m3_a     vss  {0.15f*wire_scale}
Cw_m3_b     m3_b     vss  {0.15f*wire_scale}
Cw_q3b_3    q3b_3    vss  {0.15f*wire_scale}
Cw_q1_3     q1_3     vss  {0.15f*wire_scale}
Cw_mod3     mod3     vss  {0.15f*wire_scale}
Cw_r_x      r_x      vss  {0.15f*wire_scale}
Cw_r_s1     r_s1     vss  {0.15f*wire_scale}
Cw_r_s2     r_s2     vss  {0.15f*wire_scale}
Cw_r_a      r_a      vss  {0.15f*wire_scale}
Cw_r_b      r_b      vss  {0.15f*wire_scale}
Cw_fdiv_b   fdiv_b   vss  {0.15f*wire_scale}

.ends mmd
