* ==============================================================================
*  ilfd.sp - tracking injection-locked divide-by-2
* ==============================================================================

.subckt ilfd inj_p inj_n vctrl band4 band3 band2 band1 band0 range2 range1 range0 iring en
+ i q ib qb vdd vss

* ------------------------------------------------------------------------------
*  Enable
* ------------------------------------------------------------------------------

* drives the four load switches
Nenb_p    enb      en       vdd      vdd  pmos_lvt  l=20n  nfin=2
Nenb_n    enb      en       vss      vss  nmos_lvt  l=20n  nfin=2

* ------------------------------------------------------------------------------
*  Tail bias
* ------------------------------------------------------------------------------

* ring current sink, not yet mirrored into the tails
Niring_d  iring    iring    vss      vss  nmos_lvt  l=40n  nfin=16

Nbias_sw  bias_top enb      vdd      vdd  pmos_lvt  l=20n  nfin=2
Rbias     bias_top bias_n   {15k*res_scale}
* diode, tails mirror it 8x (forward) and 6x (latch)
Nbias_d   bias_n   bias_n   vss      vss  nmos_lvt  l=40n  nfin=2
Nbias_off bias_n   enb      vss      vss  nmos_lvt  l=20n  nfin=1

* ------------------------------------------------------------------------------
*  Loads
* ------------------------------------------------------------------------------

* The load is a switch plus a resistor. The resistor share (about 60 %) sets
* how far the free-running frequency moves over corners, matched to the ring.
Nload_i   load_i   enb      vdd      vdd  pmos_lvt  l=20n  nfin=3
Nload_ib  load_ib  enb      vdd      vdd  pmos_lvt  l=20n  nfin=3
Nload_q   load_q   enb      vdd      vdd  pmos_lvt  l=20n  nfin=3
Nload_qb  load_qb  enb      vdd      vdd  pmos_lvt  l=20n  nfin=3
Rload_i   load_i   i        {1.2k*res_scale}
Rload_ib  load_ib  ib       {1.2k*res_scale}
Rload_q   load_q   q        {1.2k*res_scale}
Rload_qb  load_qb  qb       {1.2k*res_scale}

* ------------------------------------------------------------------------------
*  Stage 1 (i, ib), driven by stage 2
* ------------------------------------------------------------------------------

* equal forward and latch pairs, latch gm well above the load conductance
Nfwd1_a   i        q        tail1    vss  nmos_lvt  l=20n  nfin=16
Nfwd1_b   ib       qb       tail1    vss  nmos_lvt  l=20n  nfin=16
Nlat1_a   i        ib       ltail1   vss  nmos_lvt  l=20n  nfin=16
Nlat1_b   ib       i        ltail1   vss  nmos_lvt  l=20n  nfin=16
Ntail1    tail1    bias_n   vss      vss  nmos_lvt  l=40n  nfin=16
Nltail1   ltail1   bias_n   vss      vss  nmos_lvt  l=40n  nfin=12

* ------------------------------------------------------------------------------
*  Stage 2 (q, qb), driven by stage 1 with the twist
* ------------------------------------------------------------------------------

* same sizes as stage 1
Nfwd2_a   q        ib       tail2    vss  nmos_lvt  l=20n  nfin=16
Nfwd2_b   qb       i        tail2    vss  nmos_lvt  l=20n  nfin=16
Nlat2_a   q        qb       ltail2   vss  nmos_lvt  l=20n  nfin=16
Nlat2_b   qb       q        ltail2   vss  nmos_lvt  l=20n  nfin=16
Ntail2    tail2    bias_n   vss      vss  nmos_lvt  l=40n  nfin=16
Nltail2   ltail2   bias_n   vss      vss  nmos_lvt  l=40n  nfin=12

* ------------------------------------------------------------------------------
*  Injection
* ------------------------------------------------------------------------------

* Rail-to-rail injection gates switch extra tail current at 2f. Each input
* also drives the latch tail of the other stage, which pulls in the low side
* of the lock range and loads inj_p and inj_n equally.
* 6 fins give about -12 to +24 % lock range at band 15
Ninj1     tail1    inj_p    inj1_sw  vss  nmos_lvt  l=40n  nfin=6
Ninj1_sw  inj1_sw  en       vss      vss  nmos_lvt  l=20n  nfin=4
Ninj2     tail2    inj_n    inj2_sw  vss  nmos_lvt  l=40n  nfin=6
Ninj2_sw  inj2_sw  en       vss      vss  nmos_lvt  l=20n  nfin=4
Nlinj1    ltail1   inj_n    linj1_sw vss  nmos_lvt  l=40n  nfin=6
Nlinj1_sw linj1_sw en       vss      vss  nmos_lvt  l=20n  nfin=4
Nlinj2    ltail2   inj_p    linj2_sw vss  nmos_lvt  l=40n  nfin=6
Nlinj2_sw linj2_sw en       vss      vss  nmos_lvt  l=20n  nfin=4

* ------------------------------------------------------------------------------
*  vctrl tuning
* ------------------------------------------------------------------------------

* Extra forward-tail current. The 12k degeneration keeps the gain near the
* ring's 25 %/V and straight across 0.25 to 0.45 V.
Ntune1    tail1    vctrl    tune1_r  vss  nmos_lvt  l=40n  nfin=2
Rtune1    tune1_r  tune1_sw {12k*res_scale}
Ntune1_sw tune1_sw en       vss      vss  nmos_lvt  l=20n  nfin=2
Ntune2    tail2    vctrl    tune2_r  vss  nmos_lvt  l=40n  nfin=2
Rtune2    tune2_r  tune2_sw {12k*res_scale}
Ntune2_sw tune2_sw en       vss      vss  nmos_lvt  l=20n  nfin=2

* ------------------------------------------------------------------------------
*  Hold state
* ------------------------------------------------------------------------------

* With en low, i and q are held low and ib and qb high, a point on the running
* cycle, so the ring restarts from the same edge. The tied-off devices give
* every output the same clamp load.
Nhold_i   i        enb      vss      vss  nmos_lvt  l=20n  nfin=1
Nhold_q   q        enb      vss      vss  nmos_lvt  l=20n  nfin=1
Nhold_ib  ib       en       vdd      vdd  pmos_lvt  l=20n  nfin=1
Nhold_qb  qb       en       vdd      vdd  pmos_lvt  l=20n  nfin=1
Ndummy_i  i        vdd      vdd      vdd  pmos_lvt  l=20n  nfin=1
Ndummy_q  q        vdd      vdd      vdd  pmos_lvt  l=20n  nfin=1
Ndummy_ib ib       vss      vss      vss  nmos_lvt  l=20n  nfin=1
Ndummy_qb qb       vss      vss      vss  nmos_lvt  l=20n  nfin=1

* ------------------------------------------------------------------------------
*  Fixed load and band bank
* ------------------------------------------------------------------------------

* sets band 31 about 1.5 % below half the ring's band 31
Cfix_i    i        vss      {7.25f*cap_scale}
Cfix_ib   ib       vss      {7.25f*cap_scale}
Cfix_q    q        vss      {7.25f*cap_scale}
Cfix_qb   qb       vss      {7.25f*cap_scale}

* A bit low closes its switch and slows the divider. An open switch leaves
* its capacitor in series with the bottom-plate wire load, so each value is
* raised until the step it makes is binary (0.314 fF per code).
* switch fins scale with the capacitor
Cbank_i4  i        bank_i4  {5.326f*cap_scale}
Cbank_i3  i        bank_i3  {2.729f*cap_scale}
Cbank_i2  i        bank_i2  {1.426f*cap_scale}
Cbank_i1  i        bank_i1  {0.768f*cap_scale}
Cbank_i0  i        bank_i0  {0.431f*cap_scale}
Nbsw_i4   bank_i4  band4    vdd      vdd  pmos_lvt  l=20n  nfin=16
Nbsw_i3   bank_i3  band3    vdd      vdd  pmos_lvt  l=20n  nfin=8
Nbsw_i2   bank_i2  band2    vdd      vdd  pmos_lvt  l=20n  nfin=4
Nbsw_i1   bank_i1  band1    vdd      vdd  pmos_lvt  l=20n  nfin=2
Nbsw_i0   bank_i0  band0    vdd      vdd  pmos_lvt  l=20n  nfin=1

Cbank_ib4 ib       bank_ib4 {5.326f*cap_scale}
Cbank_ib3 ib       bank_ib3 {2.729f*cap_scale}
Cbank_ib2 ib       bank_ib2 {1.426f*cap_scale}
Cbank_ib1 ib       bank_ib1 {0.768f*cap_scale}
Cbank_ib0 ib       bank_ib0 {0.431f*cap_scale}
Nbsw_ib4  bank_ib4 band4    vdd      vdd  pmos_lvt  l=20n  nfin=16
Nbsw_ib3  bank_ib3 band3    vdd      vdd  pmos_lvt  l=20n  nfin=8
Nbsw_ib2  bank_ib2 band2    vdd      vdd  pmos_lvt  l=20n  nfin=4
Nbsw_ib1  bank_ib1 band1    vdd      vdd  pmos_lvt  l=20n  nfin=2
Nbsw_ib0  bank_ib0 band0    vdd      vdd  pmos_lvt  l=20n  nfin=1

Cbank_q4  q        bank_q4  {5.326f*cap_scale}
Cbank_q3  q        bank_q3  {2.729f*cap_scale}
Cbank_q2  q        bank_q2  {1.426f*cap_scale}
Cbank_q1  q        bank_q1  {0.768f*cap_scale}
Cbank_q0  q        bank_q0  {0.431f*cap_scale}
Nbsw_q4   bank_q4  band4    vdd      vdd  pmos_lvt  l=20n  nfin=16
Nbsw_q3   bank_q3  band3    vdd      vdd  pmos_lvt  l=20n  nfin=8
Nbsw_q2   bank_q2  band2    vdd      vdd  pmos_lvt  l=20n  nfin=4
Nbsw_q1   bank_q1  band1    vdd      vdd  pmos_lvt  l=20n  nfin=2
Nbsw_q0   bank_q0  band0    vdd      vdd  pmos_lvt  l=20n  nfin=1

Cbank_qb4 qb       bank_qb4 {5.326f*cap_scale}
Cbank_qb3 qb       bank_qb3 {2.729f*cap_scale}
Cbank_qb2 qb       bank_qb2 {1.426f*cap_scale}
Cbank_qb1 qb       bank_qb1 {0.768f*cap_scale}
Cbank_qb0 qb       bank_qb0 {0.431f*cap_scale}
Nbsw_qb4  bank_qb4 band4    vdd      vdd  pmos_lvt  l=20n  nfin=16
Nbsw_qb3  bank_qb3 band3    vdd      vdd  pmos_lvt  l=20n  nfin=8
Nbsw_qb2  bank_qb2 band2    vdd      vdd  pmos_lvt  l=20n  nfin=4
Nbsw_qb1  bank_qb1 band1    vdd      vdd  pmos_lvt  l=20n  nfin=2
Nbsw_qb0  bank_qb0 band0    vdd      vdd  pmos_lvt  l=20n  nfin=1

* ------------------------------------------------------------------------------
*  Wire loads
* ------------------------------------------------------------------------------

Cw_enb      enb      vss  {0.15f*wire_scale}
Cw_bias_top bias_top vss  {0.15f*wire_scale}
Cw_bias_n   bias_n   vss  {0.15f*wire_scale}
Cw_load_i   load_i   vss  {0.15f*wire_scale}
Cw_load_ib  load_ib  vss  {0.15f*wire_scale}
Cw_load_q   load_q   vss  {0.15f*wire_scale}
Cw_load_qb  load_qb  vss  {0.15f*wire_scale}
Cw_tail1    tail1    vss  {0.15f*wire_scale}
Cw_tail2    tail2    vss  {0.15f*wire_scale}
Cw_ltail1   ltail1   vss  {0.15f*wire_scale}
Cw_ltail2   ltail2   vss  {0.15f*wire_scale}
Cw_inj1_sw  inj1_sw  vss  {0.15f*wire_scale}
Cw_inj2_sw  inj2_sw  vss  {0.15f*wire_scale}
Cw_linj1_sw linj1_sw vss  {0.15f*wire_scale}
Cw_linj2_sw linj2_sw vss  {0.15f*wire_scale}
Cw_tune1_r  tune1_r  vss  {0.15f*wire_scale}
Cw_tune2_r  tune2_r  vss  {0.15f*wire_scale}
Cw_tune1_sw tune1_sw vss  {0.15f*wire_scale}
Cw_tune2_sw tune2_sw vss  {0.15f*wire_scale}
Cw_bank_i4  bank_i4  vss  {0.15f*wire_scale}
Cw_bank_i3  bank_i3  vss  {0.15f*wire_scale}
Cw_bank_i2  bank_i2  vss  {0.15f*wire_scale}
Cw_bank_i1  bank_i1  vss  {0.15f*wire_scale}
Cw_bank_i0  bank_i0  vss  {0.15f*wire_scale}
Cw_bank_ib4 bank_ib4 vss  {0.15f*wire_scale}
Cw_bank_ib3 bank_ib3 vss  {0.15f*wire_scale}
Cw_bank_ib2 bank_ib2 vss  {0.15f*wire_scale}
Cw_bank_ib1 bank_ib1 vss  {0.15f*wire_scale}
Cw_bank_ib0 bank_ib0 vss  {0.15f*wire_scale}
Cw_bank_q4  bank_q4  vss  {0.15f*wire_scale}
Cw_bank_q3  bank_q3  vss  {0.15f*wire_scale}
Cw_bank_q2  bank_q2  vss  {0.15f*wire_scale}
Cw_bank_q1  bank_q1  vss  {0.15f*wire_scale}
Cw_bank_q0  bank_q0  vss  {0.15f*wire_scale}
Cw_bank_qb4 bank_qb4 vss  {0.15f*wire_scale}
Cw_bank_qb3 bank_qb3 vss  {0.15f*wire_scale}
Cw_bank_qb2 bank_qb2 vss  {0.15f*wire_scale}
Cw_bank_qb1 bank_qb1 vss  {0.15f*wire_scale}
Cw_bank_qb0 bank_qb0 vss  {0.15f*wire_scale}

.ends ilfd
